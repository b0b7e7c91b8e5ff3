# ------------------------------------------------------------------------------
# bench.py    block runs, model run and transistor reference
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import column, model, readback

ROOT     = Path(__file__).resolve().parents[1]
DECKS    = ROOT / "benches" / "model"
HARNESS  = ROOT / "benches" / "seq_harness.inc"
SEQUENCE = ROOT / "build" / "seq.vvp"

T_EVENT      = 10e-9        # s, where the bridges of the block runs switch
HALF_TICK    = 12.5e-9      # s, half a period of the 40 MHz clock
SENSE_HIGH   = 60e-9        # s, SAE of the sense run, long enough for every split
SAE_HIGH     = 2 * HALF_TICK  # s, SAE of a read, h3 to h5
STOP         = {"cell_read": 60e-9, "cell_hold": 2e-6, "idle": 2e-6, "bitline": 40e-9,
                "word_line": 80e-9, "sense": 80e-9}
AMPLIFIERS   = 16


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, folder, log):
    """Runs a command in the folder with its output in log, and fails on a non-zero exit."""
    with open(folder / log, "w") as output:
        try:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"{command[0]} did not start: {error}") from None
    if done.returncode:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}; see {folder / log}")
    return (folder / log).read_text(errors="replace")


def spice(folder, name, body, corner):
    """Runs a top deck that takes in the corner's header and the cells, then the body."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* model bench, {name} at {corner}\n"
                    f".include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                    f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n"
                    f"{body}\n.end\n")
    log = run(["ngspice", "-b", deck.name], folder, f"{name}.log")
    # ngspice carries on after some failures, so its log is read as well.
    for line in log.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()}; see {folder / (name + '.log')}")
    return log


def block(folder, name, corner, parameters=None, outputs=None):
    """One block deck of benches/model with its parameters, and its waveforms."""
    lines = [f".param {key}={value}" for key, value in (parameters or {}).items()]
    lines.append(f".include \"{DECKS / (name + '.sp')}\"")
    files = [folder / f"{output}.txt" for output in outputs or [name]]
    for path in files:
        path.unlink(missing_ok=True)
    spice(folder, name, "\n".join(lines), corner)
    found = [model.waves(path, STOP[path.stem]) for path in files]
    return found if outputs else found[0]


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def held(found, nodes, vdd):
    """Fails unless each cell node kept its bit to the end of the run."""
    for node, bit in nodes.items():
        level = column.vector(found, node)[-1]
        if (level > vdd / 2) != bool(bit):
            raise BenchError(f"{node} lost its {bit} during the run")


def block_figures(folder, corner, vdd, delays):
    figures = {}

    reading, holding = block(folder, "cell", corner, outputs=["cell_read", "cell_hold"])
    held(reading, {"xone.q": 1, "xzero.q": 0}, vdd)
    held(holding, {"xhold.q": 1}, vdd)
    figures["cell_read_na"] = model.weakest(reading, ["vone_blb", "vzero_bl"], model.READ_WINDOW) * 1e9
    figures["cell_hold_na"] = model.supplied(
        holding, ["vhold_vdd", "vhold_bl", "vhold_blb", "vhold_wwlb"], model.SETTLE_WINDOW) * 1e9

    found = block(folder, "idle", corner)
    for name, sources in (("rowdec",       ["vrowdec_vdd"]),
                          ("ctrl_buffers", ["vctrl_vdd"]),
                          ("precharge",    ["vpre_vdd"]),
                          ("write_driver", ["vwrite_vdd", "vwrite_bl", "vwrite_blb"]),
                          ("sense_amp",    ["vsense_vdd", "vsense_bl", "vsense_blb"])):
        figures[f"{name}_idle_na"] = model.supplied(found, sources, model.SETTLE_WINDOW) * 1e9

    found = block(folder, "bitline", corner)
    time = found["time"]
    figures["bitline_ff"] = model.capacitance(time, column.vector(found, "i(vcolumn_bl)"), column.vector(found, "column_bl")) * 1e15
    figures["sense_input_ff"] = model.capacitance(time, column.vector(found, "i(vsolo_bl)"), column.vector(found, "solo_bl")) * 1e15
    figures["word_line_ff"] = model.capacitance(time, column.vector(found, "i(vrow_wl)"), column.vector(found, "row_wl")) * 1e15

    bridges = {"t_event": T_EVENT, "not_delay": delays["not"], "bridge_edge": delays["edge"]}
    found = block(folder, "word_line", corner, dict(bridges, word_line_high=2 * HALF_TICK))
    time = found["time"]
    line_on = model.crossing(time, column.vector(found, "s_wlen"), model.DIGITAL_LEVEL, True, 0)
    word_line_on = model.crossing(time, column.vector(found, "wl0"), vdd / 2, True, line_on)
    line_off = model.crossing(time, column.vector(found, "s_wlen"), model.DIGITAL_LEVEL, False, word_line_on)
    word_line_off = model.crossing(time, column.vector(found, "wl0"), vdd / 2, False, line_off)
    figures["word_line_ns"] = (word_line_on - line_on) * 1e9
    figures["word_line_off_ns"] = (word_line_off - line_off) * 1e9

    lump = figures["bitline_ff"] - figures["sense_input_ff"]
    found = block(folder, "sense", corner, dict(bridges, sense_high=SENSE_HIGH, cbl_lump=f"{lump:.3f}f"))
    time = found["time"]
    line = model.crossing(time, column.vector(found, "s_sae"), model.DIGITAL_LEVEL, True, 0)
    sae = model.crossing(time, column.vector(found, "sae"), vdd / 2, True, line)
    figures["line_ns"] = (line - T_EVENT) * 1e9
    figures["sae_ns"] = (sae - line) * 1e9
    points = model.sense_points(found, AMPLIFIERS, vdd, sae)
    pairs = model.worst_by_pair(points)
    swing = vdd * 1e3
    t0, tau, residual = model.fit_sense(pairs, swing)
    figures["sense_t0_ns"] = t0
    figures["sense_tau_ns"] = tau
    figures["sense_fit_ns"] = residual
    figures["split_min_mv"] = model.least_resolved(pairs, SAE_HIGH * 1e9)
    figures["line_delay_ns"] = (delays["input"] + delays["logic"]) * 1e9 + figures["line_ns"]
    return figures


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

PRECISION = {"_na": 6, "_ff": 3, "_ns": 4, "_mv": 3}


def printed(name, value):
    """A figure as it is printed and as the model takes it, in a fixed format."""
    places = next((places for suffix, places in PRECISION.items() if name.endswith(suffix)), 4)
    text = f"{value:.{places}f}"
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


def model_parameters(texts, vdd):
    return {
        "VDD_V":                f"{vdd:.4f}",
        "LINE_DELAY_NS":        texts["line_delay_ns"],
        "WL_DELAY_NS":          texts["word_line_ns"],
        "SAE_DELAY_NS":         texts["sae_ns"],
        "I_READ_NA":            texts["cell_read_na"],
        "C_BL_FF":              texts["bitline_ff"],
        "SENSE_T0_NS":          texts["sense_t0_ns"],
        "SENSE_TAU_NS":         texts["sense_tau_ns"],
        "SENSE_SWING_MV":       f"{vdd * 1e3:.3f}",
        "SPLIT_MIN_MV":         texts["split_min_mv"],
        "CELL_HOLD_NA":         texts["cell_hold_na"],
        "ROWDEC_IDLE_NA":       texts["rowdec_idle_na"],
        "CTRL_BUFFERS_IDLE_NA": texts["ctrl_buffers_idle_na"],
        "PRECHARGE_IDLE_NA":    texts["precharge_idle_na"],
        "WRITE_DRIVER_IDLE_NA": texts["write_driver_idle_na"],
        "SENSE_AMP_IDLE_NA":    texts["sense_amp_idle_na"],
    }


def model_run(folder, parameters):
    """Compiles the sequencer with the model and its bench into the run folder, and runs it."""
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "sram16x16.sv", ROOT / "rtl" / "seq.sv"]
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", "model.vvp"]
    command += [f"-Pmodel_tb.{name}={value}" for name, value in parameters.items()]
    run(command + [str(path) for path in sources], folder, "iverilog.log")
    output = run(["vvp", "-n", "model.vvp"], folder, "model.log")
    if re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        raise BenchError(f"the model run failed; see {folder / 'model.log'}")
    return output


# ------------------------------------------------------------------------------
# Transistor reference
# ------------------------------------------------------------------------------

def column_reference(folder, corner, vdd):
    """The column bench's read path through the corner's header and cells, timed by measure.column."""
    if not SEQUENCE.exists():
        raise BenchError(f"{SEQUENCE} is missing; run make seq")
    # d_cosim takes the sequencer from the run folder, as signoff's own runs do.
    link = folder / "seq.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(SEQUENCE)
    harness = HARNESS.read_text()
    if "$ROOT/build/seq.vvp" not in harness:
        raise BenchError(f"{HARNESS} no longer names $ROOT/build/seq.vvp")
    (folder / "seq_harness.inc").write_text(harness.replace("$ROOT/build/seq.vvp", "./seq.vvp"))

    text = (ROOT / "benches" / "column.sp").read_text().split("\n", 1)[1]
    text = include(text, "seq_harness.inc", folder / "seq_harness.inc")
    text = include(text, "stim_column.inc", ROOT / "benches" / "stim_column.inc")
    (folder / "column.txt").unlink(missing_ok=True)
    log = spice(folder, "column", text, corner)

    reads, starts = readback.expectations(ROOT / "benches" / "stim_column.expect")
    wrong = readback.start_errors(log, starts, vdd)
    if wrong:
        raise BenchError(f"{wrong} cells of the column run did not start from the state that it sets")
    found = column.waves(folder / "column.txt")
    errors, access, split, _ = column.read_figures(found, reads, vdd)
    if errors or access is None:
        raise BenchError(f"the column run read {errors} bits wrong")
    return access * 1e9, split * 1e3


def hold_reference(folder, corner, vdd):
    """The hold bench's idle macro, with the macro's own levels taken from cells/sram16x16.sp."""
    top = (ROOT / "cells" / "sram16x16.sp").read_text()
    levels = [subcircuit(top, name) for name in ("sram16x16_column", "sram16x16")]
    text = (ROOT / "benches" / "hold.sp").read_text().split("\n", 1)[1]
    text = include(text, "../cells/sram16x16.sp", None)
    text = include(text, "stim_hold.inc", ROOT / "benches" / "stim_hold.inc")
    if text.count(".control\n") != 1:
        raise BenchError("benches/hold.sp must hold one .control section")
    text = text.replace(".control\n", ".control\nset num_threads=1\nset ngbehavior=hsa\n")
    body = "\n".join([f".include \"{ROOT / 'cells' / 'array16x16.sp'}\""] + levels + [text])
    log = spice(folder, "hold", body, corner)
    found = model.figures(log, ["hold_ua", "hold_cells_lost"])
    if found["hold_cells_lost"] != 0:
        raise BenchError(f"the hold run lost {found['hold_cells_lost']:.0f} of its checked cells")
    return found["hold_ua"]


def include(text, name, path):
    """Points one .include line at a path, or drops it for None."""
    pattern = re.compile(rf"^\.include\s+\"?{re.escape(name)}\"?\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"expected one .include of {name}")
    return pattern.sub("" if path is None else f".include \"{path}\"", text)


def subcircuit(text, name):
    """One .subckt of a netlist, from its header to its .ends."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    return match.group(0)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    delays = model.harness_delays(HARNESS.read_text())

    figures = block_figures(folder, corner, vdd, delays)
    texts = {name: printed(name, value) for name, value in figures.items()}
    for name, text in texts.items():
        print(f"{name} = {text}")

    output = model_run(folder, model_parameters(texts, vdd))
    read_one, read_zero = model.model_reads(output)
    model_read = max(read_one, read_zero)
    hold_model = model.figures(output, ["hold_current_ua"])["hold_current_ua"]
    print(f"model_split_mv = {model.model_split(output):.3f}")
    print(f"model_read_one_ns = {read_one:.3f}")
    print(f"model_read_zero_ns = {read_zero:.3f}")
    print(f"model_read_ns = {model_read:.3f}")

    transistor_read, transistor_split = column_reference(folder, corner, vdd)
    print(f"transistor_split_mv = {transistor_split:.3f}")
    print(f"transistor_read_ns = {transistor_read:.3f}")
    print(f"read_error_pct = {model.error_pct(model_read, transistor_read):.3f}")

    hold_transistor = hold_reference(folder, corner, vdd)
    print(f"hold_model_ua = {hold_model:.6f}")
    print(f"hold_transistor_ua = {hold_transistor:.6f}")
    print(f"hold_error_pct = {model.error_pct(hold_model, hold_transistor):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
