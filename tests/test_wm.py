# ------------------------------------------------------------------------------
# test_wm.py    write margin between write and hold curves
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from measure import butterfly

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD   = 0.55


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def step(trip, high=VDD, low=0.0, width=0.002, points=551):
    """Inverter curve that switches from high to low over width at trip."""
    forced = np.linspace(0.0, VDD, points)
    answer = np.interp(forced, [0.0, trip - width / 2, trip + width / 2, VDD],
                       [high, high, low, low])
    return forced, answer


def write_curve(path, curve):
    np.savetxt(path, np.column_stack(curve), fmt="%.8e")


def run_wm(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.wm"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known squares
# ------------------------------------------------------------------------------
# The hold side switches at 0.30 V. With BL low the Q side stays below its
# own high level h, so the gap left between the curves is 0.30 - h.

def test_write_gap_is_trip_less_high_level():
    margin = butterfly.write_margin(step(0.25, high=0.10), step(0.30))
    assert margin == pytest.approx(0.20, abs=0.002)


def test_weaker_write_gives_smaller_gap():
    margin = butterfly.write_margin(step(0.25, high=0.20), step(0.30))
    assert margin == pytest.approx(0.10, abs=0.002)


def test_failed_write_is_negative():
    # The Q side still rises to 0.40 V, so the old lobe keeps a 0.10 V square.
    margin = butterfly.write_margin(step(0.25, high=0.40), step(0.30))
    assert margin == pytest.approx(-0.10, abs=0.002)


def test_hold_curve_as_write_curve_is_not_writable():
    margin = butterfly.write_margin(step(0.30), step(0.25, high=0.10))
    assert margin < 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_millivolts(tmp_path):
    write_curve(tmp_path / "wm_write.dat", step(0.25, high=0.10))
    write_curve(tmp_path / "wm_hold.dat", step(0.30))
    result = run_wm(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "margin_mv"
    assert float(value) == pytest.approx(200.0, abs=2.0)


def test_missing_file_fails(tmp_path):
    write_curve(tmp_path / "wm_hold.dat", step(0.30))
    result = run_wm(tmp_path)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout


@pytest.mark.parametrize("case", ["wm_garbled_write.dat", "wm_nan_write.dat"])
def test_bad_file_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / "wm_write.dat").write_text(source.read())
    write_curve(tmp_path / "wm_hold.dat", step(0.30))
    result = run_wm(tmp_path)
    assert result.returncode != 0
    assert "margin_mv" not in result.stdout
