# ------------------------------------------------------------------------------
# test_readback.py    macro read-back counting
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import readback

VDD = 0.6


def wave_file(path, words, period=200e-9, undecided_bit=None, width=readback.WIDTH):
    """Q0 upwards holding each word for one period, with 1 ns edges."""
    time = np.arange(0, len(words) * period, 1e-9)
    columns = []
    for bit in range(width):
        levels = np.array([VDD * ((word >> bit) & 1) for word in words])
        value = levels[np.minimum((time // period).astype(int), len(words) - 1)]
        if bit == undecided_bit:
            value = np.full_like(time, VDD / 2)
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return path


def expect_file(path, reads, starts=()):
    lines = ["* expected words"] + [f"read {at} {address} {word:04X}" for at, address, word in reads]
    lines += [f"start {row} {column} {bit}" for row, column, bit in starts]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_clean_read_back(tmp_path, capsys):
    waves = wave_file(tmp_path / "q.txt", [0x5555, 0xAAAA])
    expect = expect_file(tmp_path / "e", [(150, 0, 0x5555), (350, 1, 0xAAAA)])
    readback.main(["--waves", str(waves), "--expect", str(expect), "--vdd", str(VDD)])
    assert "bit_errors = 0" in capsys.readouterr().out


def test_every_wrong_bit_counts(tmp_path, capsys):
    waves = wave_file(tmp_path / "q.txt", [0x5555, 0xAAAA])
    # Sampling each word in the other one's period swaps all 16 bits twice.
    expect = expect_file(tmp_path / "e", [(350, 0, 0x5555), (150, 1, 0xAAAA)])
    readback.main(["--waves", str(waves), "--expect", str(expect), "--vdd", str(VDD)])
    assert "bit_errors = 32" in capsys.readouterr().out


def test_one_wrong_bit_in_either_word(tmp_path):
    time, bits = readback.waves(wave_file(tmp_path / "q.txt", [0x0001, 0x8000]))
    assert readback.read_errors([(100e-9, 0, 0x0000)], time, bits, VDD)[0] == 1
    assert readback.read_errors([(300e-9, 1, 0x0000)], time, bits, VDD)[0] == 1
    assert readback.read_errors([(300e-9, 1, 0x8000), (100e-9, 0, 0x0001)], time, bits, VDD)[0] == 0


def test_a_mid_level_bit_is_an_error(tmp_path):
    time, bits = readback.waves(wave_file(tmp_path / "q.txt", [0xFFFF], undecided_bit=3))
    errors, lines = readback.read_errors([(100e-9, 0, 0xFFFF)], time, bits, VDD)
    assert errors == 1 and "undecided" in lines[0]


def test_start_states(tmp_path):
    log = "start_r0c0 = 5.9e-01\nstart_r0c1 = -5.8e-01\n"
    assert readback.start_errors(log, [(0, 0, 1), (0, 1, 0)], VDD) == 0
    assert readback.start_errors(log, [(0, 0, 0), (0, 1, 1)], VDD) == 2
    assert readback.start_errors("start_r0c0 = 1.0e-02\n", [(0, 0, 1)], VDD) == 1
    with pytest.raises(ValueError):
        readback.start_errors(log, [(1, 0, 1)], VDD)


def test_a_wrong_start_fails_the_bench(tmp_path):
    waves = wave_file(tmp_path / "q.txt", [0x5555])
    expect = expect_file(tmp_path / "e", [(150, 0, 0x5555)], [(0, 0, 1)])
    log = tmp_path / "run.log"
    log.write_text("start_r0c0 = -5.9e-01\n")
    with pytest.raises(SystemExit):
        readback.main(["--waves", str(waves), "--expect", str(expect), "--log", str(log), "--vdd", str(VDD)])


def test_missing_and_garbled_inputs_fail(tmp_path):
    expect = expect_file(tmp_path / "e", [(150, 0, 0x5555)])
    with pytest.raises(OSError):
        readback.main(["--waves", str(tmp_path / "absent"), "--expect", str(expect), "--vdd", str(VDD)])
    garbled = tmp_path / "garbled"
    garbled.write_text("0 0.6 0 0.6\n1e-9 0.6 1e-9 0.6\n")
    with pytest.raises(ValueError):
        readback.main(["--waves", str(garbled), "--expect", str(expect), "--vdd", str(VDD)])
    bad = tmp_path / "bad"
    bad.write_text("read soon 0 5555\n")
    with pytest.raises(ValueError):
        readback.expectations(bad)
    empty = tmp_path / "empty"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        readback.expectations(empty)


def test_a_sample_outside_the_run_fails(tmp_path):
    time, bits = readback.waves(wave_file(tmp_path / "q.txt", [0x5555]))
    with pytest.raises(ValueError):
        readback.read_errors([(900e-9, 0, 0x5555)], time, bits, VDD)


def test_four_bit_tile_read_back(tmp_path, capsys):
    waves = wave_file(tmp_path / "q.txt", [0x5, 0xA], width=4)
    # The expected words are whole 16-bit words, of which Q0 to Q3 are judged.
    expect = expect_file(tmp_path / "e", [(150, 0, 0x5555), (350, 1, 0xAAAA)])
    readback.main(["--waves", str(waves), "--expect", str(expect), "--vdd", str(VDD), "--width", "4"])
    assert "bit_errors = 0" in capsys.readouterr().out
    swapped = expect_file(tmp_path / "s", [(350, 0, 0x5555), (150, 1, 0xAAAA)])
    readback.main(["--waves", str(waves), "--expect", str(swapped), "--vdd", str(VDD), "--width", "4"])
    assert "bit_errors = 8" in capsys.readouterr().out


def test_a_width_that_does_not_fit_the_file_fails(tmp_path):
    waves = wave_file(tmp_path / "q.txt", [0x5555])
    expect = expect_file(tmp_path / "e", [(150, 0, 0x5555)])
    with pytest.raises(ValueError):
        readback.main(["--waves", str(waves), "--expect", str(expect), "--vdd", str(VDD), "--width", "4"])
    with pytest.raises(SystemExit):
        readback.main(["--waves", str(waves), "--expect", str(expect), "--vdd", str(VDD), "--width", "0"])
