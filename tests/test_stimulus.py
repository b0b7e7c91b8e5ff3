# ------------------------------------------------------------------------------
# test_stimulus.py    access patterns and their expected read-back
# ------------------------------------------------------------------------------

import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("stimulus", "benches/stimulus.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)


def test_the_second_pass_gives_every_address_its_own_word():
    words = [stimulus.distinct(address) for address in range(16)]
    assert len(set(words)) == 16
    assert stimulus.distinct(0) == 0xF0F0 and stimulus.distinct(5) == 0xA5A5


def test_each_address_bit_changes_the_second_word():
    for bit in range(4):
        assert stimulus.distinct(0) != stimulus.distinct(1 << bit)


def test_the_macro_writes_then_reads_every_address_twice():
    accesses = stimulus.macro_accesses()
    assert len(accesses) == 64
    assert [kind for kind, _, _ in accesses[:16]] == ["W"] * 16
    assert [address for _, address, _ in accesses[16:32]] == list(range(16))
    first, reads = stimulus.stored_words(accesses)
    assert [word for _, _, word in reads[:2]] == [0x5555, 0xAAAA]
    assert [word for _, _, word in reads[16:18]] == [0xF0F0, 0xE1E1]


def test_cells_start_at_the_complement_of_their_first_write():
    first, _ = stimulus.stored_words([("W", 3, 0x00FF), ("R", 3, None)])
    lines = stimulus.include_lines("case", [("W", 3, 0x00FF), ("R", 3, None)], True)
    ic = [line for line in lines if line.startswith(".ic") and "xcell_r3c0." in line]
    assert ic == [".ic v(xsram.xarray.xcell_r3c0.q)=0 v(xsram.xarray.xcell_r3c0.qb)={vdd}"]
    expect = stimulus.expect_lines("case", [("W", 3, 0x00FF), ("R", 3, None)], True)
    assert "start 3 0 0" in expect and "start 3 8 1" in expect


def test_cs_rises_just_before_the_first_capture_and_stays_high():
    changes = stimulus.inputs(stimulus.short_accesses())
    rises = [time for time, level in changes["CS"] if level]
    assert rises[0] == stimulus.capture_ns(0) - stimulus.SELECT_NS
    assert 0 < stimulus.SELECT_NS < stimulus.PERIOD_NS / 2
    assert changes["CS"][-1] == (stimulus.capture_ns(4) - stimulus.SETUP_NS, 0)


def test_a_read_before_any_write_fails():
    with pytest.raises(ValueError):
        stimulus.stored_words([("R", 2, None)])


def test_the_power_bench_starts_every_cell_and_reads_real_data():
    accesses = stimulus.power_accesses()
    words = stimulus.starting_words("power", accesses)
    assert sorted(words) == list(range(16))
    assert words[0] == 0x5555 and words[1] == 0xAAAA
    assert words[4] == stimulus.checkerboard(4) and words[5] == stimulus.checkerboard(5)
    _, reads = stimulus.stored_words(accesses)
    assert reads[0][1:] == (1, 0xAAAA)
    lines = stimulus.include_lines("power", accesses, True)
    assert sum(line.startswith(".ic v(xsram.xarray.") for line in lines) == 256


def test_only_the_power_and_forward_patterns_fill_unwritten_rows():
    assert sorted(stimulus.starting_words("column", stimulus.column_accesses())) == [1, 2]
    assert sorted(stimulus.starting_words("forward", stimulus.forward_accesses())) == list(range(16))


def test_output_latches_start_at_the_complement_of_their_first_read():
    lines = stimulus.include_lines("power", stimulus.power_accesses(), True)
    assert ".ic v(q0)={vdd} v(xsram.xcolumn0.xsense.qb)=0" in lines
    assert ".ic v(q1)=0 v(xsram.xcolumn1.xsense.qb)={vdd}" in lines
    lines = stimulus.include_lines("macro", stimulus.macro_accesses(), True)
    assert ".ic v(q0)=0 v(xsram.xcolumn0.xsense.qb)={vdd}" in lines
    assert not any("xsense" in line for line in stimulus.include_lines("column", stimulus.column_accesses(), True))


def test_the_traffic_pattern_opens_another_row_at_every_access():
    accesses = stimulus.traffic_accesses()
    assert len(accesses) == 33
    assert [kind for kind, _, _ in accesses[:4]] == ["W", "R", "W", "R"]
    addresses = [address for _, address, _ in accesses]
    assert all(before != after for before, after in zip(addresses, addresses[1:]))
    assert addresses[:5] == [0, 15, 1, 0, 2] and addresses[-2:] == [14, 15]


def test_every_traffic_write_flips_its_row_and_every_later_read_flips_q():
    accesses = stimulus.traffic_accesses()
    start = stimulus.starting_words("traffic", accesses)
    assert start == {address: stimulus.checkerboard(address) for address in range(16)}
    for kind, address, word in accesses:
        if kind == "W":
            assert word == start[address] ^ 0xFFFF
    _, reads = stimulus.stored_words(accesses)
    words = [word for _, _, word in reads]
    assert words[:3] == [0xAAAA, 0xAAAA, 0x5555]
    assert all(before ^ after == 0xFFFF for before, after in zip(words[1:], words[2:]))
    lines = stimulus.include_lines("traffic", accesses, True)
    assert ".ic v(q0)=0 v(xsram.xcolumn0.xsense.qb)={vdd}" not in lines
    assert ".ic v(q0)={vdd} v(xsram.xcolumn0.xsense.qb)=0" in lines
