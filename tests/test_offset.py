# ------------------------------------------------------------------------------
# test_offset.py    sense amplifier offset from a decision ramp
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import offset

VDD = 0.6
CASES = Path(__file__).parent / "cases"


def ramp_file(path, crossing, start=-0.04, stop=0.04, decisions=161, inverted=False, header=True, kick=False):
    """A clocked comparator on a linear ramp of BL - BLB, with 2 ns edges and Q held between pulses.

    With kick, the input swings to the opposite sign while SAE is high.
    """
    period, high = 50e-9, 25e-9
    rows = []
    level_q = 0.0
    for index, diff in enumerate(np.linspace(start, stop, decisions)):
        begin = index * period
        answer = (diff > crossing) != inverted
        rows.append((begin, 0.0, level_q, diff))
        rows.append((begin + 2e-9, VDD, level_q, diff))
        level_q = VDD * answer
        during = -diff if kick else diff
        rows.append((begin + 8e-9, VDD, level_q, during))
        rows.append((begin + high, VDD, level_q, during))
        rows.append((begin + high + 2e-9, 0.0, level_q, diff))
    lines = [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if header:
        lines.insert(0, "time v(sae) v(q) diff")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_crossing(tmp_path, capsys):
    assert offset.main([str(ramp_file(tmp_path / "up.txt", 0.0073))]) == 0
    printed = float(capsys.readouterr().out.split("=")[1])
    assert printed == pytest.approx(7.3, abs=0.3)


def test_negative_crossing_keeps_its_sign(tmp_path):
    assert offset.measure(ramp_file(tmp_path / "down.txt", -0.0112)) == pytest.approx(-0.0112, abs=3e-4)


def test_falling_ramp_gives_the_same_crossing(tmp_path):
    rising = offset.measure(ramp_file(tmp_path / "up.txt", 0.0051))
    falling = offset.measure(ramp_file(tmp_path / "down.txt", 0.0051, start=0.04, stop=-0.04))
    assert falling == pytest.approx(rising, abs=1e-4)


def test_input_is_taken_as_sae_rises(tmp_path):
    assert offset.measure(ramp_file(tmp_path / "kick.txt", 0.0042, kick=True)) == pytest.approx(0.0042, abs=3e-4)


def test_one_stray_decision_is_tolerated(tmp_path):
    path = ramp_file(tmp_path / "stray.txt", 0.002)
    lines = path.read_text().splitlines()
    # The Q after the 20th rising edge, far below the crossing, reads 1.
    for row in range(1 + 5 * 19 + 2, 1 + 5 * 19 + 5):
        fields = lines[row].split()
        lines[row] = " ".join(fields[:2] + [f"{VDD:.9e}"] + fields[3:])
    path.write_text("\n".join(lines) + "\n")
    assert offset.measure(path) == pytest.approx(0.002, abs=3e-4)


def test_inverted_decisions_fail(tmp_path, capsys):
    assert offset.main([str(ramp_file(tmp_path / "inverted.txt", 0.003, inverted=True))]) == 1
    assert "inverted" in capsys.readouterr().err


@pytest.mark.parametrize("crossing", [0.06, -0.06])
def test_no_crossing_fails(tmp_path, capsys, crossing):
    assert offset.main([str(ramp_file(tmp_path / "flat.txt", crossing))]) == 1
    assert "never crosses" in capsys.readouterr().err


def test_coarse_ramp_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="too coarse"):
        offset.measure(ramp_file(tmp_path / "coarse.txt", 0.001, decisions=21))


def test_garbled_file_fails(capsys):
    assert offset.main([str(CASES / "offset_garbled.txt")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_header_fails(tmp_path):
    with pytest.raises(offset.OffsetError, match="header"):
        offset.measure(ramp_file(tmp_path / "bare.txt", 0.001, header=False))


def test_missing_file_fails(tmp_path, capsys):
    assert offset.main([str(tmp_path / "absent.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_repeated_time_points_are_read(tmp_path):
    path = ramp_file(tmp_path / "repeat.txt", 0.0061)
    lines = path.read_text().splitlines()
    lines.insert(40, lines[39])
    path.write_text("\n".join(lines) + "\n")
    assert offset.measure(path) == pytest.approx(0.0061, abs=3e-4)


def test_time_running_backwards_fails(tmp_path):
    path = ramp_file(tmp_path / "back.txt", 0.0061)
    lines = path.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(offset.OffsetError, match="backwards"):
        offset.measure(path)


def test_sae_that_never_clocks_fails(tmp_path):
    path = tmp_path / "idle.txt"
    path.write_text("time v(sae) v(q) diff\n" + "".join(f"{index * 1e-9} 0 0 0.001\n" for index in range(100)))
    with pytest.raises(offset.OffsetError, match="never clocked"):
        offset.measure(path)
