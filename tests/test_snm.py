# ------------------------------------------------------------------------------
# test_snm.py    hold noise margin from butterfly curves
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


def run_snm(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known squares
# ------------------------------------------------------------------------------

def test_balanced_steps_give_half_supply():
    margin = butterfly.noise_margin(step(VDD / 2), step(VDD / 2))
    assert margin == pytest.approx(VDD / 2, abs=0.002)


def test_smaller_lobe_is_taken_in_either_order():
    # Trip points 0.20 and 0.30 V give lobes of 0.20 and 0.30 V.
    upper, lower = butterfly.lobe_squares(step(0.20), step(0.30))
    assert upper == pytest.approx(0.20, abs=0.002)
    assert lower == pytest.approx(0.30, abs=0.002)
    upper, lower = butterfly.lobe_squares(step(0.30), step(0.20))
    assert upper == pytest.approx(0.30, abs=0.002)
    assert lower == pytest.approx(0.20, abs=0.002)
    assert butterfly.noise_margin(step(0.20), step(0.30)) == pytest.approx(0.20, abs=0.002)
    assert butterfly.noise_margin(step(0.30), step(0.20)) == pytest.approx(0.20, abs=0.002)


def test_lobe_follows_the_high_level():
    # A Q side that reaches only 0.45 V shrinks the Q = 1 lobe to 0.45 - 0.30 V.
    upper, lower = butterfly.lobe_squares(step(0.25, high=0.45), step(0.30))
    assert upper == pytest.approx(0.15, abs=0.002)
    assert lower == pytest.approx(0.30, abs=0.002)


def test_missing_lobe_leaves_no_margin():
    margin = butterfly.noise_margin(step(VDD / 2, high=0.15), step(VDD / 2))
    assert margin < 0.001


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_millivolts(tmp_path):
    write_curve(tmp_path / "snm_q.dat", step(0.20))
    write_curve(tmp_path / "snm_qb.dat", step(0.30))
    result = run_snm(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "snm_mv"
    assert float(value) == pytest.approx(200.0, abs=2.0)


def test_missing_file_fails(tmp_path):
    write_curve(tmp_path / "snm_q.dat", step(0.20))
    result = run_snm(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


@pytest.mark.parametrize("case", ["snm_garbled_q.dat", "snm_short_q.dat",
                                  "snm_reversed_q.dat"])
def test_bad_file_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / "snm_q.dat").write_text(source.read())
    write_curve(tmp_path / "snm_qb.dat", step(0.30))
    result = run_snm(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_unset_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.snm"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
