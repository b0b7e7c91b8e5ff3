# ------------------------------------------------------------------------------
# test_flow.py    flow reports, workload and bench failures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run = load("flow_run", "flow/run.py")
stimulus = load("stimulus", "benches/stimulus.py")


def case(name):
    return flow.text_of(CASES / name)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_worst_setup_slack_known():
    # the recovery path at 6.04 ns comes first, the output path at 1.09 ns second
    assert flow.worst_slack(case("flow_setup.rpt")) == pytest.approx(1.0882, abs=1e-4)


def test_violated_hold_slack_is_negative():
    assert flow.worst_slack(case("flow_hold_violated.rpt")) == pytest.approx(-0.0966, abs=1e-4)


@pytest.mark.parametrize("setup, corner, value", [
    ({"slow": 1.0882, "fast": 2.848}, "slow", 1.0882),
    ({"slow": 2.848, "fast": 1.0882}, "fast", 1.0882),
    ({"slow": 0.9755, "fast": -0.2}, "fast", -0.2),
    ({"slow": -0.2, "fast": 0.3034}, "slow", -0.2),
])
def test_worst_corner_in_either_order(setup, corner, value):
    assert flow.worst(setup) == (corner, pytest.approx(value))


def test_no_corner():
    with pytest.raises(ValueError):
        flow.worst({})


def test_slack_against_its_verdict():
    with pytest.raises(ValueError, match="marked MET"):
        flow.worst_slack(case("flow_garbled_sign.rpt"))


def test_path_without_slack():
    with pytest.raises(ValueError, match="2 paths but 1 slack"):
        flow.worst_slack(case("flow_truncated.rpt"))


def test_report_without_slack():
    with pytest.raises(ValueError, match="no slack"):
        flow.worst_slack("Startpoint: pins_in[22] (input port clocked by clk)\n")


def test_missing_report(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        flow.text_of(tmp_path / "setup.rpt")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def test_route_violations_of_the_last_iteration():
    # 34, 4 and 3 in the earlier iterations
    assert flow.route_violations(case("flow_route.log")) == 0


def test_route_violations_left():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.route_violations(text) == 7


def test_antenna_violations_of_the_last_check():
    text = case("flow_route.log")
    assert flow.antenna_violations(text) == 0
    last = text.rindex("Found 0 net violations")
    assert flow.antenna_violations(text[:last] + "Found 3 net violations" + text[last + 22:]) == 3


def test_route_log_without_counts():
    text = "\n".join(line for line in case("flow_route.log").splitlines()
                     if "DRT-0199" not in line and "ANT-0002" not in line)
    with pytest.raises(ValueError, match="DRC count"):
        flow.route_violations(text)
    with pytest.raises(ValueError, match="antenna"):
        flow.antenna_violations(text)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_areas_known():
    assert flow.areas(case("flow_area.rpt")) == (pytest.approx(2243.40), pytest.approx(4000.09))


def test_areas_swapped():
    text = "Cell area 4000.09 um^2\nCore area 2243.40 um^2\n"
    with pytest.raises(ValueError, match="outside the core"):
        flow.areas(text)


def test_area_line_missing():
    with pytest.raises(ValueError, match="core area"):
        flow.areas("Cell area 2243.40 um^2\n")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_known():
    total, leakage = flow.power(case("flow_power.rpt"))
    assert total == pytest.approx(135.35e-6, rel=1e-4)
    assert leakage == pytest.approx(0.94715e-9, rel=1e-4)


def test_annotation_known():
    assert flow.annotation(case("flow_power.rpt")) == (49, 531)


def test_power_total_that_does_not_add_up():
    with pytest.raises(ValueError, match="add up"):
        flow.power(case("flow_power_garbled.rpt"))


def test_power_without_total():
    text = "\n".join(line for line in case("flow_power.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(ValueError, match="Total"):
        flow.power(text)
    with pytest.raises(ValueError, match="annotation"):
        flow.annotation(text.replace("vcd", "saif"))


def test_spef_misses():
    text = ("[WARNING STA-1650] results/6_final.spef line 4916, net clkbuf_0_pins_in\\[23\\] not found.\n"
            "[INFO STA-0000] unrelated\n")
    assert len(flow.spef_misses(text)) == 1
    assert flow.spef_misses("Annotated 49 pin activities.\n") == []


# ------------------------------------------------------------------------------
# Workload
# ------------------------------------------------------------------------------

def test_access_events_follow_the_power_pattern():
    lines = run.event_lines(stimulus, stimulus.power_accesses())
    # write 0 with 0xAAAA set up 90 ns ahead of the capture at 150 ns, CS 10 ns ahead
    assert lines[0] == "60000 0 1 0 aaaa"
    assert lines[1] == "140000 1 1 0 aaaa"
    # read 1 with D left at the last write, write 1 with 0x5555
    assert lines[2] == "260000 1 0 1 aaaa"
    assert lines[3] == "460000 1 1 1 5555"
    assert lines[-1] == "1660000 0 0 2 5555"
    assert len(lines) == 10


def test_window_and_pulses(tmp_path):
    files, window, expected = run.workloads(tmp_path, stimulus)
    assert window == [343750, 1543750]
    assert expected["access"] == {"word_line_pulses": 6, "write_line_pulses": 3, "sense_pulses": 3}
    assert set(expected["idle"].values()) == {0}
    assert files["idle"].read_text() == "0 0 0 0 0000\n"


def test_testbench_figures():
    text = "VCD info: dumpfile x.vcd opened for output.\nword_line_pulses = 6\nsense_pulses = 3\n"
    assert flow.figures(text) == {"word_line_pulses": 6, "sense_pulses": 3}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_fails_without_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run.main() == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert " = " not in captured.out
