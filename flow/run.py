#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    stock ORFS flow of the sequencer, its timing and power
# ------------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402

FLOW     = ROOT / "flow"
DESIGN   = "seq"
PLATFORM = "sky130hd"
THREADS  = 2
CORNERS  = ("slow", "fast")
SCOPE    = "workload_tb/dut"

# Kit Liberty of the 1.8 V rail, by corner
LIBERTY = {
    "slow":    "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "hot":     "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


class FlowError(Exception):
    pass


def load_stimulus():
    spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def run(command, log, env=None, cwd=ROOT):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def openroad(script, log, settings):
    env = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    text = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(script)], log, env)
    misses = flow.spef_misses(text)
    if misses:
        raise FlowError(f"{len(misses)} SPEF lines not placed on the design, see {log}")
    return text


# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

def stock_flow(work, flow_home):
    orfs = work / "orfs"
    # make judges steps by date only, so a run always starts from synthesis
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={THREADS}", "finish"], work / "flow.log")
    results = orfs / "results" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.gds", logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    return results, logs


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def timing(work, results, kit):
    setup, hold = {}, {}
    for corner in CORNERS:
        reports = work / "timing" / corner
        reports.mkdir(parents=True, exist_ok=True)
        openroad(FLOW / "timing.tcl", reports / "openroad.log", {
            "FLOW_LIBERTY": kit / LIBERTY[corner], "FLOW_ODB": results / "6_final.odb",
            "FLOW_SPEF": results / "6_final.spef", "FLOW_SDC": FLOW / "constraint.sdc",
            "FLOW_REPORTS": reports})
        setup[corner] = flow.worst_slack(flow.text_of(reports / "setup.rpt"), f"{corner} setup report")
        hold[corner] = flow.worst_slack(flow.text_of(reports / "hold.rpt"), f"{corner} hold report")
    area, core_area = flow.areas(flow.text_of(work / "timing" / CORNERS[0] / "area.rpt"))
    return setup, hold, area, core_area


# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------
# The access workload is the power bench's (benches/stimulus.py), and its
# window the power bench's average: six accesses from the second capture on.
# The window is moved a quarter period early, so no edge falls on either end.

FIRST_ACCESS = 1
LAST_ACCESS  = 7


def event_lines(stimulus, accesses):
    changes = stimulus.inputs(accesses)
    times = sorted({at for levels in changes.values() for at, _ in levels})
    state = {name: 0 for name in changes}
    lines = []
    for at in times:
        for name, levels in changes.items():
            for when, level in levels:
                if when == at:
                    state[name] = int(bool(level))
        address = sum(state[f"A{bit}"] << bit for bit in range(4))
        data = sum(state[f"D{bit}"] << bit for bit in range(stimulus.WIDTH))
        lines.append(f"{round(at * 1000)} {state['CS']} {state['WE']} {address:x} {data:04x}")
    return lines


def workloads(folder, stimulus):
    """Event files, the window in ps and the phase pulses expected in it, by workload."""
    accesses = stimulus.power_accesses()
    window = [round((stimulus.capture_ns(index) - stimulus.PERIOD_NS / 4) * 1000)
              for index in (FIRST_ACCESS, LAST_ACCESS)]
    inside = accesses[FIRST_ACCESS:LAST_ACCESS]
    # The idle run holds CS low and every other input still, with the clock running.
    events = {"access": event_lines(stimulus, accesses), "idle": ["0 0 0 0 0000"]}
    expected = {
        "access": {"word_line_pulses": len(inside),
                   "write_line_pulses": sum(kind == "W" for kind, _, _ in inside),
                   "sense_pulses": sum(kind == "R" for kind, _, _ in inside)},
        "idle": {"word_line_pulses": 0, "write_line_pulses": 0, "sense_pulses": 0},
    }
    files = {}
    for name, lines in events.items():
        files[name] = folder / f"{name}.events"
        files[name].write_text("\n".join(lines) + "\n")
    return files, window, expected


def simulate(folder, label, sources, depth, events, window, expected):
    """VCD files of each workload from one build of the testbench."""
    binary = folder / f"{label}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary),
         str(FLOW / "workload_tb.sv")] + [str(source) for source in sources], folder / f"{label}_iverilog.log")
    files = {}
    for name, path in events.items():
        vcd = folder / f"{label}_{name}.vcd"
        text = run(["vvp", "-n", str(binary), f"+events={path}", f"+vcd={vcd}", f"+depth={depth}",
                    f"+from={window[0]}", f"+to={window[1]}"], folder / f"{label}_{name}.log")
        counted = flow.figures(text)
        for pulse, count in expected[name].items():
            if counted.get(pulse) != count:
                raise FlowError(f"{label} {name} run: {counted.get(pulse)} {pulse.replace('_', ' ')}, expected {count}")
        files[name] = vcd
    return files


def activity(work, stimulus, results, models):
    folder = work / "activity"
    folder.mkdir(parents=True, exist_ok=True)
    events, window, expected = workloads(folder, stimulus)
    rtl = simulate(folder, "rtl", [ROOT / "rtl" / "seq.sv"], 1, events, window, expected)
    # The final netlist runs the same workloads on the kit's functional cell
    # models. It checks the layout's logic, and its VCD holds every cell pin.
    netlist = simulate(folder, "netlist", [results / "6_final.v", models / "primitives.v",
                                           models / "sky130_fd_sc_hd.v"], 2, events, window, expected)
    return rtl, netlist


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power(work, results, kit, rtl, netlist):
    runs = {"access": ("typical", rtl["access"], False), "idle_clock": ("typical", rtl["idle"], False),
            "fast": ("fast", rtl["idle"], False), "hot": ("hot", rtl["idle"], False),
            "access_netlist": ("typical", netlist["access"], True)}
    folder = work / "power"
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for name, (corner, vcd, every_pin) in runs.items():
        report = folder / f"{name}.rpt"
        openroad(FLOW / "power.tcl", folder / f"{name}.log", {
            "FLOW_LIBERTY": kit / LIBERTY[corner], "FLOW_ODB": results / "6_final.odb",
            "FLOW_SPEF": results / "6_final.spef", "FLOW_SDC": FLOW / "constraint.sdc",
            "FLOW_VCD": vcd, "FLOW_SCOPE": SCOPE, "FLOW_REPORT": report})
        text = flow.text_of(report)
        annotated, left = flow.annotation(text, str(report))
        if annotated == 0 or (every_pin and left):
            raise FlowError(f"{report}: {annotated} pins annotated from {vcd}, {left} left")
        found[name] = flow.power(text, str(report))
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_work").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = environment_path("FLOW_HOME")
        cells = environment_path("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
        kit, models = cells / "lib", cells / "verilog"
        for name in LIBERTY.values():
            if not (kit / name).is_file():
                raise FlowError(f"no Liberty {kit / name}")
        stimulus = load_stimulus()

        results, logs = stock_flow(work, flow_home)
        flow_minutes = (time.monotonic() - started) / 60
        route_log = flow.text_of(logs / "5_2_route.log")
        drc = flow.route_violations(route_log)
        antennas = flow.antenna_violations(route_log)
        setup, hold, area, core_area = timing(work, results, kit)
        rtl, netlist = activity(work, stimulus, results, models)
        powers = power(work, results, kit, rtl, netlist)
    except (FlowError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    setup_corner, setup_worst = flow.worst(setup)
    hold_corner, hold_worst = flow.worst(hold)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {drc + antennas}")
    print(f"area_um2 = {area:.2f}")
    print(f"core_area_um2 = {core_area:.2f}")
    print(f"power_access_uw = {powers['access'][0] * 1e6:.4f}")
    print(f"power_access_netlist_uw = {powers['access_netlist'][0] * 1e6:.4f}")
    print(f"power_idle_clock_uw = {powers['idle_clock'][0] * 1e6:.4f}")
    print(f"leakage_fast_nw = {powers['fast'][1] * 1e9:.4f}")
    print(f"leakage_hot_nw = {powers['hot'][1] * 1e9:.4f}")
    print(f"flow_minutes = {flow_minutes:.2f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
