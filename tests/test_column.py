# ------------------------------------------------------------------------------
# test_column.py    column bench read and write timing
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import column

VDD     = 0.55
CASES   = Path(__file__).parent / "cases"
STEP    = 0.05e-9
STOP    = 1000e-9
READS   = [(740e-9, 1, 0x5555), (940e-9, 2, 0xAAAA)]
WRITES  = {1: 168e-9, 2: 368e-9}


def ramp(time, at, low, high, edge=1e-9):
    """A straight edge from low to high that crosses the middle at time at."""
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0, 1)


def clock(time):
    """The 40 MHz bench clock on the 1.8 V rail, rising at 0, 25, 50 ns with 1 ns edges."""
    phase = np.mod(time, 25e-9)
    return 1.8 * np.clip(np.minimum(phase / 1e-9, (13.5e-9 - phase) / 1e-9), 0, 1)


def build(access=None, splits=None, writes=None, stuck=None):
    """Waveforms of two writes and two reads with chosen access times (by read and bit), splits and write times."""
    time = np.arange(0, STOP, STEP)
    access = access or {}
    splits = splits or {}
    writes = writes or {}
    found = {"time": time, "clk": clock(time), "sae": np.zeros_like(time)}
    for sample_at, address, word in READS:
        capture = sample_at - 190e-9 + 0.5e-9
        found["sae"] += ramp(time, capture + 40e-9, 0, VDD) - ramp(time, capture + 80e-9, 0, VDD)
        found[f"wl{address}"] = ramp(time, capture + 18e-9, 0, VDD) - ramp(time, capture + 38e-9, 0, VDD)
    for column_index in column.COLUMNS:
        # the latch starts at the complement of the first read
        level = VDD * (1 - ((READS[0][2] >> column_index) & 1))
        q = np.full_like(time, level)
        bl = np.full_like(time, VDD)
        blb = np.full_like(time, VDD)
        for number, (sample_at, address, word) in enumerate(READS):
            capture = sample_at - 190e-9 + 0.5e-9
            bit = (word >> column_index) & 1
            split = splits.get((number, column_index), 0.1)
            # the split grows from h1 and peaks at SAE, on the side that reads 0
            swing = split * np.clip((time - capture - 12.5e-9) / 27.5e-9, 0, 1)
            swing[time > capture + 90e-9] = 0
            if bit:
                blb -= swing
            else:
                bl -= swing
            if (number, column_index) == stuck:
                continue
            at = capture + access.get((number, column_index), 50e-9)
            new = VDD * bit
            q = np.where(time < at - 0.5e-9, q, q + (new - level) * ramp(time, at, 0, 1))
            level = new
        found[f"q{column_index}"] = q
        found[f"bl{column_index}"] = bl
        found[f"blb{column_index}"] = blb
    starts = []
    for row, opened in WRITES.items():
        found[f"wwl{row}"] = ramp(time, opened, 0, VDD) - ramp(time, opened + 50e-9, 0, VDD)
        word = READS[row - 1][2]
        for column_index in column.COLUMNS:
            bit = ((word ^ 0xFFFF) >> column_index) & 1
            starts.append((row, column_index, bit))
            flip = opened + writes.get((row, column_index), 10e-9)
            # the rising node reaches 90 % at flip
            rising = ramp(time, flip - 0.4e-9, 0, VDD)
            falling = VDD - rising
            q_name = column.cell_node(row, column_index, "q")
            qb_name = column.cell_node(row, column_index, "qb")
            found[q_name], found[qb_name] = (rising, falling) if bit == 0 else (falling, rising)
    for row in range(column.ROWS):
        found.setdefault(f"wl{row}", np.zeros_like(time))
        found.setdefault(f"wwl{row}", np.zeros_like(time))
    found["pre_b"] = sum(ramp(time, capture + 1e-9, 0, VDD) - ramp(time, fall, 0, VDD)
                         for capture, fall in zip(CAPTURES, PRE_B_FALLS))
    return found, starts


CAPTURES    = [150.5e-9, 350.5e-9, 550.5e-9, 750.5e-9]
PRE_B_FALLS = [capture + 88.5e-9 for capture in CAPTURES]
SAE_LATE    = [capture + 45e-9 for capture in CAPTURES[2:]]


def linger(found, name, at, level):
    """A word line that still sits at level for 2 ns either side of at."""
    time = found["time"]
    found[name] = np.where(np.abs(time - at) <= 2e-9, level, found[name])


def wave_file(path, found):
    names = ["time"] + [name for name in found if name != "time"]
    header = " ".join(names[:1] + [f"v({name})" for name in names[1:]])
    np.savetxt(path, np.column_stack([found[name] for name in names]), header=header, comments="")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_access_split_and_write_known():
    found, starts = build(access={(1, 13): 52e-9}, splits={(0, 14): 0.083}, writes={(2, 15): 17e-9})
    errors, access, split, _ = column.read_figures(found, READS, VDD)
    assert errors == 0
    assert access == pytest.approx(52e-9, abs=0.05e-9)
    assert split == pytest.approx(0.083, abs=1e-3)
    write, _ = column.write_figures(found, starts, VDD)
    assert write == pytest.approx(17e-9, abs=0.05e-9)


def test_access_counts_from_the_capture_edge_not_the_falling_one():
    found, _ = build(access={(0, 12): 30e-9})
    access = column.read_figures(found, READS, VDD)[1]
    # 50 ns for every other bit, so the worst stays 50 ns from the rising edge
    assert access == pytest.approx(50e-9, abs=0.05e-9)


@pytest.mark.parametrize("late", [(0, 12), (1, 15)])
def test_worst_access_in_either_read(late):
    found, _ = build(access={late: 57e-9, (0, 13): 51e-9})
    assert column.read_figures(found, READS, VDD)[1] == pytest.approx(57e-9, abs=0.05e-9)


@pytest.mark.parametrize("small", [(0, 15), (1, 12)])
def test_least_split_in_either_read(small):
    found, _ = build(splits={small: 0.04, (0, 13): 0.07})
    assert column.read_figures(found, READS, VDD)[2] == pytest.approx(0.04, abs=1e-3)


@pytest.mark.parametrize("slow", [(1, 12), (2, 13)])
def test_worst_write_in_either_row(slow):
    found, starts = build(writes={slow: 24e-9, (1, 14): 12e-9})
    assert column.write_figures(found, starts, VDD)[0] == pytest.approx(24e-9, abs=0.05e-9)


def test_wrong_way_split_is_negative():
    found, _ = build()
    found["bl12"], found["blb12"] = found["blb12"], found["bl12"]
    assert column.read_figures(found, READS, VDD)[2] == pytest.approx(-0.1, abs=1e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_a_bit_that_keeps_its_old_value_is_an_error():
    found, _ = build(stuck=(1, 14))
    errors, access, _, lines = column.read_figures(found, READS, VDD)
    assert errors == 1 and access is None
    assert any("bit 14" in line for line in lines)


def test_a_bit_that_never_switches_is_an_error():
    found, _ = build()
    found["q12"] = np.full_like(found["time"], VDD)
    errors, access, _, lines = column.read_figures(found, [(740e-9, 1, 0x5555)], VDD)
    assert errors == 1 and access is None
    assert any("unproven" in line for line in lines)


def test_a_cell_that_never_flips_has_no_write_time():
    found, starts = build()
    found[column.cell_node(2, 13, "q")] = np.zeros_like(found["time"])
    assert column.write_figures(found, starts, VDD)[0] is None


def test_a_row_never_written_has_no_write_time():
    found, starts = build()
    found["wwl2"] = np.zeros_like(found["time"])
    write, lines = column.write_figures(found, starts, VDD)
    assert write is None and any("never rose" in line for line in lines)


def test_budget_steps_known():
    found, _ = build()
    lines = column.read_budget(found, READS, VDD)
    # WL crosses 90 % 0.4 ns after its mid point at capture + 18 ns, h1 at capture + 12.5 ns
    assert "WL at 90 % 5.90 ns after h1" in lines[0]
    assert "SAE at 50 % 2.50 ns after h3" in lines[1]


def test_missing_vector(tmp_path):
    found, _ = build()
    del found["sae"]
    with pytest.raises(ValueError, match="sae"):
        column.read_figures(column.waves(wave_file(tmp_path / "w.txt", found)), READS, VDD)


def test_garbled_file():
    with pytest.raises(ValueError):
        column.waves(CASES / "column_garbled.txt")


def test_no_capture_edge():
    found, _ = build()
    with pytest.raises(ValueError, match="clock edge"):
        column.read_figures(found, [(740e-9 + 12.5e-9, 1, 0x5555)], VDD)


# ------------------------------------------------------------------------------
# Word lines at the capture edges
# ------------------------------------------------------------------------------

def test_capture_edges_of_every_access():
    found, _ = build()
    edges = column.capture_edges(found, READS)
    assert edges == pytest.approx(CAPTURES, abs=0.05e-9)


def test_word_line_left_known():
    found, _ = build()
    linger(found, "wwl1", CAPTURES[1], 0.12)
    highest, lines = column.word_line_figures(found, READS, VDD)
    assert highest == pytest.approx(0.12, abs=1e-3)
    assert "capture at 350.5 ns: highest word line WWL1 at 120.0 mV" in lines


def test_word_lines_closed():
    found, _ = build()
    highest, lines = column.word_line_figures(found, READS, VDD)
    assert highest == pytest.approx(0, abs=1e-6)
    # three captures, two reads and four precharge openings
    assert len(lines) == 9


def test_sample_points_known():
    found, _ = build()
    points = [at for _, at in column.sample_points(found, READS, VDD)]
    assert points == pytest.approx(sorted(CAPTURES[1:] + SAE_LATE + PRE_B_FALLS), abs=0.05e-9)


def test_word_line_left_after_sae_caught():
    found, _ = build()
    linger(found, "wl1", SAE_LATE[0], 0.15)
    highest, lines = column.word_line_figures(found, READS, VDD)
    assert highest == pytest.approx(0.15, abs=1e-3)
    assert "SAE + 5 ns at 595.5 ns: highest word line WL1 at 150.0 mV" in lines


def test_word_line_left_at_precharge_caught():
    found, _ = build()
    linger(found, "wwl1", PRE_B_FALLS[0], 0.12)
    highest, lines = column.word_line_figures(found, READS, VDD)
    assert highest == pytest.approx(0.12, abs=1e-3)
    assert "PRE_B fall at 239.0 ns: highest word line WWL1 at 120.0 mV" in lines


def test_precharge_rising_edge_is_not_the_sample():
    found, _ = build()
    linger(found, "wl2", PRE_B_FALLS[3], 0.1)
    assert column.word_line_figures(found, READS, VDD)[0] == pytest.approx(0.1, abs=1e-3)
    # PRE_B upside down falls at each capture in place of the precharge opening
    found["pre_b"] = VDD - found["pre_b"]
    assert column.word_line_figures(found, READS, VDD)[0] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(("wl5", 0.05), ("wwl2", 0.08)), (("wwl2", 0.08), ("wl5", 0.05))])
def test_highest_word_line_in_either_order(first, second):
    found, _ = build()
    linger(found, first[0], CAPTURES[2], first[1])
    linger(found, second[0], CAPTURES[3], second[1])
    assert column.word_line_figures(found, READS, VDD)[0] == pytest.approx(0.08, abs=1e-3)


@pytest.mark.parametrize("first, second", [(("wl1", 0.04), ("wwl2", 0.09)), (("wwl2", 0.09), ("wl1", 0.04))])
def test_highest_over_sae_and_precharge_in_either_order(first, second):
    found, _ = build()
    linger(found, first[0], SAE_LATE[0], first[1])
    linger(found, second[0], PRE_B_FALLS[1], second[1])
    assert column.word_line_figures(found, READS, VDD)[0] == pytest.approx(0.09, abs=1e-3)


def test_first_capture_left_out():
    found, _ = build()
    linger(found, "wl3", CAPTURES[0], 0.3)
    linger(found, "wl4", CAPTURES[1], 0.02)
    assert column.word_line_figures(found, READS, VDD)[0] == pytest.approx(0.02, abs=1e-3)


def test_missing_word_line():
    found, _ = build()
    del found["wwl7"]
    with pytest.raises(ValueError, match="wwl7"):
        column.word_line_figures(found, READS, VDD)


def test_missing_precharge(tmp_path):
    found, _ = build()
    del found["pre_b"]
    with pytest.raises(ValueError, match="pre_b"):
        column.word_line_figures(column.waves(wave_file(tmp_path / "w.txt", found)), READS, VDD)


def test_precharge_that_never_opens():
    found, _ = build()
    found["pre_b"] = np.where(found["time"] > CAPTURES[2], VDD, found["pre_b"])
    with pytest.raises(ValueError, match="PRE_B never fell"):
        column.word_line_figures(found, READS, VDD)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def test_main_prints_every_figure(tmp_path, capsys):
    found, starts = build(access={(0, 15): 55e-9}, writes={(1, 12): 21e-9})
    waves = wave_file(tmp_path / "column.txt", found)
    expect = tmp_path / "e"
    expect.write_text("\n".join([f"start {r} {c} {b}" for r, c, b in starts]
                                + [f"read {at * 1e9:g} {address} {word:04X}" for at, address, word in READS]) + "\n")
    log = tmp_path / "run.log"
    log.write_text("\n".join(f"start_r{r}c{c} = {VDD if b else -VDD}" for r, c, b in starts) + "\n")
    assert column.main(["--waves", str(waves), "--expect", str(expect), "--log", str(log), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "read_errors = 0" in out
    assert "t_read_ns = 55.000" in out
    assert "t_write_ns = 21.000" in out
    assert "split_mv = 100.00" in out
    assert "wl_left_mv = 0.00" in out
