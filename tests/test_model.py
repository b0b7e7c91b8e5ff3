# ------------------------------------------------------------------------------
# test_model.py    block figures, sense fit and model read timing
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import model

CASES = Path(__file__).parent / "cases"
VDD   = 0.55
STEP  = 0.01e-9


def ramp(time, at, low, high, edge=0.2e-9):
    """A straight edge from low to high that crosses the middle at time at."""
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0, 1)


# ------------------------------------------------------------------------------
# Currents and capacitances
# ------------------------------------------------------------------------------

def stepped_line(capacitance, moved, leak_before=0.0, leak_after=0.0):
    """A line of known capacitance that a source moves by moved volts at 5 ns, through 100 Ohm."""
    time = np.arange(0, 40e-9, STEP)
    settle = 100 * capacitance
    start = VDD if moved < 0 else 0.0
    voltage = start + moved * (1 - np.exp(-np.clip(time - 5e-9, 0, None) / settle))
    charging = np.gradient(voltage, time) * capacitance
    leak = np.where(time < 5e-9, leak_before, leak_after)
    # the source's current is positive into its plus terminal
    return time, -(charging + leak), voltage


@pytest.mark.parametrize("moved", [-0.15, 0.55])
def test_capacitance_known_either_way(moved):
    time, current, voltage = stepped_line(58e-15, moved)
    assert model.capacitance(time, current, voltage) * 1e15 == pytest.approx(58, rel=0.01)


def test_capacitance_leaves_out_dc_before_and_after():
    time, current, voltage = stepped_line(200e-15, VDD, leak_before=5e-6, leak_after=20e-6)
    assert model.capacitance(time, current, voltage) * 1e15 == pytest.approx(200, rel=0.01)


def test_capacitance_of_a_line_that_does_not_move():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(ValueError, match="moved"):
        model.capacitance(time, np.zeros_like(time), np.full_like(time, VDD))


def test_supplied_current_is_positive_for_a_draining_source():
    time = np.linspace(0, 2e-6, 2001)
    found = {"time": time,
             "i(vdd)": np.where(time < 0.5e-6, -5e-9, -2e-9),
             "i(vbl)": np.full_like(time, -0.5e-9)}
    assert model.supplied(found, ["vdd", "vbl"], model.SETTLE_WINDOW) * 1e9 == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("one, zero", [(-600e-9, -650e-9), (-650e-9, -600e-9)])
def test_weakest_read_in_either_order(one, zero):
    time = np.linspace(0, 40e-9, 401)
    found = {"time": time, "i(vone_blb)": np.full_like(time, one), "i(vzero_bl)": np.full_like(time, zero)}
    assert model.weakest(found, ["vone_blb", "vzero_bl"], model.READ_WINDOW) * 1e9 == pytest.approx(600)


def test_supplied_current_of_a_missing_source():
    time = np.linspace(0, 2e-6, 11)
    with pytest.raises(ValueError, match="vwwlb"):
        model.supplied({"time": time, "i(vdd)": time}, ["vdd", "vwwlb"], model.SETTLE_WINDOW)


def test_average_of_a_ramp():
    time = np.linspace(0, 10, 11)
    assert model.average(time, time, 2.5, 7.5) == pytest.approx(5.0)


def test_average_outside_the_run():
    time = np.linspace(0, 1.5e-6, 11)
    with pytest.raises(ValueError, match="no waveform"):
        model.average(time, time, *model.SETTLE_WINDOW)


def test_short_run_fails():
    with pytest.raises(ValueError, match="short"):
        model.waves(CASES / "model_short.txt", 2e-6)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        model.waves(CASES / "column_garbled.txt", 2e-9)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossing_known_in_each_direction():
    time = np.arange(0, 60e-9, STEP)
    line = ramp(time, 12e-9, 0, 1.8) - ramp(time, 40e-9, 0, 1.8)
    assert model.crossing(time, line, 0.9, True, 0) * 1e9 == pytest.approx(12, abs=0.02)
    assert model.crossing(time, line, 0.9, False, 0) * 1e9 == pytest.approx(40, abs=0.02)


def test_crossing_that_never_comes():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(ValueError, match="rising"):
        model.crossing(time, np.zeros_like(time), 0.9, True, 0)


# ------------------------------------------------------------------------------
# Sense delay
# ------------------------------------------------------------------------------

SAE_AT = 12e-9


def amplifiers(cases):
    """Amplifiers with a split (V, positive reads 1) and a delay (s) each, latches opposite their answer."""
    time = np.arange(0, 60e-9, STEP)
    found = {"time": time}
    for index, (split, delay) in enumerate(cases):
        found[f"bl{index}"] = np.full_like(time, VDD if split > 0 else VDD + split)
        found[f"blb{index}"] = np.full_like(time, VDD - split if split > 0 else VDD)
        if split > 0:
            found[f"q{index}"] = ramp(time, SAE_AT + delay, 0, VDD)
        else:
            found[f"q{index}"] = ramp(time, SAE_AT + delay, VDD, 0)
    return found


def test_sense_points_known():
    found = amplifiers([(0.2, 15e-9), (-0.2, 16e-9)])
    points = model.sense_points(found, 2, VDD, SAE_AT)
    assert points[0] == pytest.approx((200.0, 15.0, True), abs=0.02)
    assert points[1] == pytest.approx((200.0, 16.0, False), abs=0.02)


def test_sense_point_of_a_latch_already_at_its_answer():
    found = amplifiers([(0.2, 15e-9)])
    found["q0"] = np.full_like(found["time"], VDD)
    with pytest.raises(ValueError, match="unproven"):
        model.sense_points(found, 1, VDD, SAE_AT)


def test_sense_point_of_a_wrong_answer():
    found = amplifiers([(0.2, 15e-9)])
    found["q0"] = np.zeros_like(found["time"])
    with pytest.raises(ValueError, match="crossing"):
        model.sense_points(found, 1, VDD, SAE_AT)


@pytest.mark.parametrize("rise, fall", [(14.0, 16.5), (16.5, 14.0)])
def test_worse_of_reading_one_and_zero_in_either_order(rise, fall):
    pairs = model.worst_by_pair([(100.0, rise, True), (102.0, fall, False)])
    assert pairs == [pytest.approx((101.0, 16.5))]


def test_pairs_out_of_order():
    with pytest.raises(ValueError, match="pair"):
        model.worst_by_pair([(100.0, 14.0, False), (100.0, 15.0, True)])
    with pytest.raises(ValueError, match="pairs"):
        model.worst_by_pair([(100.0, 14.0, True)])


def test_fit_known():
    splits = [27.5, 44.0, 66.0, 99.0, 148.5, 220.0, 330.0, 467.5]
    pairs = [(split, 5.0 + 2.0 * math.log(550.0 / split)) for split in splits]
    t0, tau, residual = model.fit_sense(pairs, 550.0)
    assert t0 == pytest.approx(5.0, abs=1e-9)
    assert tau == pytest.approx(2.0, abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_fit_residual_known():
    pairs = [(55.0, 10.0), (110.0, 9.0), (220.0, 8.0), (440.0, 7.0)]
    pairs[1] = (110.0, 9.5)
    assert model.fit_sense(pairs, 550.0)[2] > 0.2


@pytest.mark.parametrize("pairs", [[(100.0, 5.0), (200.0, 4.0)],
                                   [(100.0, 5.0), (100.0, 5.1), (100.0, 5.2)],
                                   [(0.0, 5.0), (100.0, 4.0), (200.0, 3.0)],
                                   [(100.0, 5.0), (200.0, 4.0), (600.0, 3.0)]])
def test_fit_refuses(pairs):
    with pytest.raises(ValueError):
        model.fit_sense(pairs, 550.0)


@pytest.mark.parametrize("slow_first", [True, False])
def test_least_resolved_split_in_either_order(slow_first):
    pairs = [(27.5, 31.0), (44.0, 24.0), (66.0, 16.0)]
    if not slow_first:
        pairs.reverse()
    assert model.least_resolved(pairs, 25.0) == pytest.approx(44.0)


def test_no_split_resolved():
    with pytest.raises(ValueError, match="resolved"):
        model.least_resolved([(27.5, 31.0), (44.0, 26.0)], 25.0)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def icarus(*reads):
    """Icarus output of reads given as (capture, expected word, [(time, Q)...]), Q unknown at the start."""
    lines = ["hold_current_ua = 0.500000"]
    for capture, word, changes in reads:
        lines.append(f"capture {capture:.3f} address 1 expect {word:04x}")
        lines += [f"q {at:.3f} {value}" for at, value in changes]
    return "\n".join(lines) + "\n"


def test_model_reads_known():
    text = (CASES / "model_icarus.log").read_text()
    one, zero = model.model_reads(text)
    assert one == pytest.approx(53.596, abs=1e-6)
    assert zero == pytest.approx(53.596, abs=1e-6)
    assert model.model_split(text) == pytest.approx(201.5)
    assert model.figures(text, ["hold_current_ua"]) == {"hold_current_ua": pytest.approx(0.812345)}


@pytest.mark.parametrize("ones_first", [True, False])
def test_model_reads_time_each_bit_in_either_order(ones_first):
    middle = "ffff" if ones_first else "0000"
    text = icarus((100.5, 0x5555, [(150.0, "5555")]),
                  (300.5, 0xAAAA, [(349.5, middle), (356.0, "aaaa")]))
    one, zero = model.model_reads(text)
    early, late = 49.0, 55.5
    assert (one, zero) == pytest.approx((early, late) if ones_first else (late, early))


def test_model_reads_take_the_worst_read():
    text = icarus((100.5, 0x5555, [(150.0, "5555")]),
                  (300.5, 0xAAAA, [(352.0, "aaaa")]),
                  (500.5, 0x5555, [(560.0, "5555")]))
    one, zero = model.model_reads(text)
    assert one == pytest.approx(59.5)
    assert zero == pytest.approx(59.5)


def test_a_bit_that_returns_counts_from_its_last_arrival():
    text = icarus((100.5, 0x0001, [(150.0, "0001")]),
                  (300.5, 0x0000, [(340.0, "0000"), (345.0, "0001"), (352.0, "0000")]),
                  (500.5, 0x0001, [(550.0, "0001")]))
    one, zero = model.model_reads(text)
    assert zero == pytest.approx(51.5)
    assert one == pytest.approx(49.5)


@pytest.mark.parametrize("first, second", [(180.0, 225.0), (225.0, 180.0)])
def test_least_model_split_in_either_order(first, second):
    text = f"split 588.7 {first:.3f}\nsplit 788.7 {second:.3f}\n"
    assert model.model_split(text) == pytest.approx(180.0)


def test_garbled_model_split_fails():
    with pytest.raises(ValueError, match="can't read"):
        model.model_split("split 588.7\n")


def test_an_unknown_read_fails():
    text = icarus((100.5, 0x5555, [(150.0, "5555")]), (300.5, 0xAAAA, [(350.0, "xxxx")]))
    with pytest.raises(ValueError, match="XXXX"):
        model.model_reads(text)


def test_a_wrong_read_fails():
    text = icarus((100.5, 0x5555, [(150.0, "5555")]), (300.5, 0xAAAA, [(350.0, "aaab")]))
    with pytest.raises(ValueError, match="AAAB"):
        model.model_reads(text)


def test_a_read_that_changes_nothing_fails():
    text = icarus((100.5, 0x5555, [(150.0, "5555")]), (300.5, 0x5555, []))
    with pytest.raises(ValueError, match="never changed"):
        model.model_reads(text)


def test_reads_that_switch_one_way_only_are_unproven():
    text = icarus((100.5, 0x0000, [(150.0, "0000")]), (300.5, 0x0001, [(350.0, "0001")]))
    with pytest.raises(ValueError, match="unproven"):
        model.model_reads(text)


def test_garbled_model_run_fails():
    with pytest.raises(ValueError, match="address two"):
        model.model_reads((CASES / "model_icarus_garbled.log").read_text())


def test_model_run_without_reads_fails():
    with pytest.raises(ValueError, match="nothing"):
        model.model_reads("hold_current_ua = 0.5\n")
    with pytest.raises(ValueError, match="split"):
        model.model_split("hold_current_ua = 0.5\n")


# ------------------------------------------------------------------------------
# Figures and error
# ------------------------------------------------------------------------------

def test_figures_known():
    text = "Circuit: hold\nhold_ua = 7.700000e-01\nhold_cells_lost = 0.000000e+00\n"
    assert model.figures(text, ["hold_ua", "hold_cells_lost"]) == {"hold_ua": 0.77, "hold_cells_lost": 0.0}


@pytest.mark.parametrize("text, message", [("hold_ua = 0.77\n", "hold_cells_lost"),
                                           ("hold_ua = 0.77\nhold_cells_lost = lots\n", "can't read"),
                                           ("hold_ua = 0.77\nhold_ua = 0.78\nhold_cells_lost = 0\n", "twice"),
                                           ("hold_ua = nan\nhold_cells_lost = 0\n", "finite")])
def test_figures_refused(text, message):
    with pytest.raises(ValueError, match=message):
        model.figures(text, ["hold_ua", "hold_cells_lost"])


@pytest.mark.parametrize("model_value, reference, error", [(53.6, 53.8, 0.3717), (60.0, 50.0, 20.0),
                                                           (40.0, 50.0, 20.0)])
def test_error_known_either_side(model_value, reference, error):
    assert model.error_pct(model_value, reference) == pytest.approx(error, abs=1e-3)


def test_error_against_a_reference_of_zero():
    with pytest.raises(ValueError):
        model.error_pct(1.0, 0.0)


# ------------------------------------------------------------------------------
# Sequencer harness
# ------------------------------------------------------------------------------

def test_harness_delays_known():
    delays = model.harness_delays((CASES / "model_harness.inc").read_text())
    assert delays["input"] == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert delays["logic"] == pytest.approx(0.4e-9, rel=1e-9, abs=0)
    assert delays["not"] == pytest.approx(60e-12, rel=1e-9, abs=0)
    assert delays["edge"] == pytest.approx(0.3e-9, rel=1e-9, abs=0)


def test_garbled_harness_fails():
    with pytest.raises(ValueError, match="soon"):
        model.harness_delays((CASES / "model_harness_garbled.inc").read_text())


def test_harness_without_its_logic_fails():
    text = (CASES / "model_harness.inc").read_text().replace("d_cosim", "d_other")
    with pytest.raises(ValueError, match="d_cosim"):
        model.harness_delays(text)


@pytest.mark.parametrize("text, value", [("0.35n", 0.35e-9), ("20p", 20e-12), ("1meg", 1e6),
                                         ("12.5ns", 12.5e-9), ("3e-3", 3e-3), ("5f", 5e-15)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-9, abs=0)
