# ------------------------------------------------------------------------------
# test_sizing.py    sizing table arithmetic
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from sizing import analysis, delay, mismatch



# gm/ID

def test_gm_over_id_of_an_exponential():
    vgs = np.linspace(0.1, 0.4, 61)
    current = 1e-12 * np.exp(vgs / 0.04)
    assert analysis.gm_over_id(vgs, current) == pytest.approx(25.0, rel=1e-3)


def test_gm_over_id_refuses_a_zero_current():
    with pytest.raises(ValueError):
        analysis.gm_over_id([0.1, 0.2, 0.3], [1e-9, 0.0, 2e-9])


# threshold

def test_threshold_of_a_decade_per_100_mv():
    vgs = np.linspace(0.0, 0.9, 91)
    current = 1e-12 * 10 ** (vgs / 0.1)
    assert analysis.threshold(vgs, current, 1e-7) == pytest.approx(0.5, abs=1e-6)


def test_threshold_outside_the_sweep_fails():
    vgs = np.linspace(0.0, 0.9, 91)
    with pytest.raises(ValueError):
        analysis.threshold(vgs, 1e-12 * 10 ** (vgs / 0.1), 1.0)


# crossings and delays

def test_crossing_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    ramp = 0.6 * time / 10e-9
    assert analysis.crossing(time, ramp, 0.3, rising=True) == pytest.approx(5e-9)
    with pytest.raises(ValueError):
        analysis.crossing(time, ramp, 0.3, rising=False)


def test_crossing_takes_the_first_edge_after_start():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where((time > 1e-9) & (time < 3e-9), 1.0, 0.0)
    assert analysis.crossing(time, wave, 0.5, rising=False) == pytest.approx(3e-9, abs=2e-11)
    assert analysis.crossing(time, wave, 0.5, rising=True, after=0.0) == pytest.approx(1e-9, abs=2e-11)


def test_edge_delay_is_blank_past_its_window():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where(time > 6e-9, 0.6, 0.0)
    assert float(delay.edge_delay(time, wave, 0.3, True, 2e-9, 8e-9)) == pytest.approx(4.0, abs=0.02)
    assert delay.edge_delay(time, wave, 0.3, True, 2e-9, 5e-9) == ""
    assert delay.edge_delay(time, wave, 0.3, False, 2e-9, 8e-9) == ""


# spread

def test_sigma_of_known_samples():
    assert analysis.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert analysis.sigma([3.0, 1.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError):
        analysis.sigma([1.0])


def test_gate_voltages_need_every_node():
    names = [(1.0, 0.15, "g_0"), (1.0, 0.15, "g_1")]
    assert mismatch.gate_voltages("v(g_0) = 6.0e-01\nv(g_1) = -5.5e-01\n", names) == [0.6, 0.55]
    with pytest.raises(ValueError):
        mismatch.gate_voltages("v(g_0) = 6.0e-01\n", names)


# files

def test_columns_of_a_good_file(tmp_path):
    path = tmp_path / "wave"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    x, (first, second) = analysis.read_columns(path, 2)
    assert list(x) == [0, 1] and list(first) == [1, 3] and list(second) == [2, 4]


def test_columns_of_a_bad_file(tmp_path):
    with pytest.raises(OSError):
        analysis.read_columns(tmp_path / "absent", 1)
    garbled = tmp_path / "garbled"
    garbled.write_text("0 1\n1 nonsense\n")
    with pytest.raises(ValueError):
        analysis.read_columns(garbled, 1)
    short = tmp_path / "short"
    short.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(ValueError):
        analysis.read_columns(short, 2)


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    from sizing import ngspice
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        ngspice.model_line("tt")


def test_an_unset_kit_fails(monkeypatch):
    from sizing import ngspice
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError):
        ngspice.model_line("tt")
