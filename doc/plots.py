#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    datasheet plots from named runs
# ------------------------------------------------------------------------------
# python3 doc/plots.py PLOT --run FOLDER_OR_RECORD --out PNG. Every figure
# carries a footer naming the run that it was drawn from and whether that run
# simulated the schematic or the extracted tile.

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import butterfly, column

WIDTH_IN  = 6.0
HEIGHT_IN = 3.6
DPI       = 110
FIGURE    = re.compile(r"^([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


# ------------------------------------------------------------------------------
# Common
# ------------------------------------------------------------------------------

def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def footer(figure, text):
    figure.text(0.01, 0.01, f"{text}; plotted at commit {commit()}", fontsize=6.5, color="0.35",
                ha="left", va="bottom")


def save(figure, out):
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def one_folder(run, pattern):
    found = sorted(Path(run).glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots: {run}: expected one {pattern}, found {len(found)}")
    return found[0]


def record_commit(path):
    for line in Path(path).read_text().splitlines():
        if line.startswith("commit "):
            return line.split()[1]
    raise SystemExit(f"plots: {path}: the record names no commit")


def record_figures(path):
    """Blocks of a record, each headed by a 'corner' or 'run' line, as a list of (label, figures)."""
    blocks, label = [], None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] in (["corner"], ["run"]) and len(words) == 2:
            label = words[1]
            blocks.append((label, {}))
            continue
        match = FIGURE.match(line.strip())
        if match and label is not None:
            blocks[-1][1][match.group(1)] = float(match.group(2))
    if not blocks:
        raise SystemExit(f"plots: {path}: no figures")
    return blocks


# ------------------------------------------------------------------------------
# Hold butterfly
# ------------------------------------------------------------------------------

def plot_butterfly(run, out):
    folder = one_folder(run, "spec/snm/*/snm_q.dat").parent
    q_side = butterfly.read_curve(str(folder / "snm_q.dat"))
    qb_side = butterfly.read_curve(str(folder / "snm_qb.dat"))
    margin = butterfly.noise_margin(q_side, qb_side) * 1e3

    figure, axes = plt.subplots(figsize=(HEIGHT_IN + 0.6, HEIGHT_IN + 0.4))
    axes.plot(q_side[0], q_side[1], label="Q against forced QB")
    axes.plot(qb_side[1], qb_side[0], label="QB against forced Q")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Hold butterfly, {folder.name}, 0.55 V: SNM {margin:.1f} mV", fontsize=9)
    footer(figure, f"schematic, snm bench, {run}")
    save(figure, out)


# ------------------------------------------------------------------------------
# Read and write waveforms
# ------------------------------------------------------------------------------

def column_waves(run):
    """One corner's folder of a column run, such as RUN/spec/column/ss."""
    folder = one_folder(run, "column.txt").parent
    return folder, column.waves(folder / "column.txt")


def window(found, start, stop):
    keep = (found["time"] >= start) & (found["time"] <= stop)
    return {name: values[keep] for name, values in found.items()}


def access(run, capture_ns):
    """Folder, time from the capture edge in ns, and the waveforms of one access."""
    folder, found = column_waves(run)
    edges = column.crossings(found["time"], found["clk"], column.CLOCK_LEVEL, True)
    capture = float(edges[np.argmin(np.abs(edges - capture_ns * 1e-9))])
    part = window(found, capture - 5e-9, capture + 90e-9)
    return folder, (part["time"] - capture) * 1e9, part


def plot_access(run, out, capture_ns, title, traces, legend):
    """Clock and the traces (vector, label, width) of one access of the column run."""
    folder, time, part = access(run, capture_ns)
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.plot(time, part["clk"] / 3, color="0.6", label="CLK / 3 (1.8 V rail)")
    for name, label, width in traces:
        axes.plot(time, part[name], label=label, linewidth=width)
    axes.set_xlabel("time from the capturing clock edge (ns)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc=legend)
    axes.set_title(f"{title}, {folder.name}", fontsize=9)
    footer(figure, f"extracted tile in the column bench, {run}")
    save(figure, out)


def plot_read(run, out, capture_ns=550.0, row=1, bit=12):
    traces = [(f"wl{row}", f"WL{row}", 1.5), ("sae", "SAE", 1.5), (f"bl{bit}", f"BL{bit}", 1.5),
              (f"blb{bit}", f"BLB{bit}", 1.5), (f"q{bit}", f"Q{bit}", 2)]
    plot_access(run, out, capture_ns, f"Read of row {row}, bit {bit} (tile cell)", traces, "lower right")


def plot_write(run, out, capture_ns=150.0, row=1, bit=12):
    cell = f"xtile.r{row}c{bit - column.TILE_FIRST}"
    traces = [(f"wl{row}", f"WL{row}", 1.5), (f"wwl{row}", f"WWL{row}", 1.5), (f"bl{bit}", f"BL{bit}", 1.5),
              (f"blb{bit}", f"BLB{bit}", 1.5), (f"{cell}_q", "cell Q", 2), (f"{cell}_qb", "cell QB", 2)]
    plot_access(run, out, capture_ns, f"Write of row {row}, bit {bit} (tile cell)", traces, "center right")


# ------------------------------------------------------------------------------
# Offset histogram
# ------------------------------------------------------------------------------

def plot_offset(run, out):
    offsets = []
    for log in sorted(Path(run).glob("spec/sa/*/post.log")):
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) == "offset_mv":
                offsets.append(float(match.group(2)))
    if len(offsets) < 10:
        raise SystemExit(f"plots: {run}: {len(offsets)} offsets, too few for a histogram")
    offsets = np.array(offsets)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.hist(offsets, bins=12, color="C0", edgecolor="white")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.grid(alpha=0.3)
    axes.set_title(f"Sense amplifier offset, {len(offsets)} mismatch samples, tt: "
                   f"mean {offsets.mean():.1f} mV, sigma {offsets.std(ddof=1):.1f} mV", fontsize=9)
    footer(figure, f"schematic, sa bench, {run}")
    save(figure, out)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def plot_hold(record, out):
    points = []
    for label, figures in record_figures(record):
        match = re.search(r"temp_(-?[0-9.]+)", label)
        if not match or "hold_ua" not in figures:
            raise SystemExit(f"plots: {record}: run {label} has no temperature or no hold_ua")
        points.append((float(match.group(1)), figures["hold_ua"], figures.get("hold_digital_ua", np.nan)))
    points.sort()
    temperature, core, digital = (np.array(column_values) for column_values in zip(*points))

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.semilogy(temperature, core, "o-", label="VDD rail")
    axes.semilogy(temperature, digital, "s--", label="1.8 V output cells")
    axes.axhline(3.0, color="C3", linewidth=1, label="limit, 3 uA at 70 C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("hold current (uA)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    axes.set_title("Macro hold current, ff, 0.65 V, clock stopped", fontsize=9)
    footer(figure, f"schematic, hold bench, record {record} of commit {record_commit(record)}")
    save(figure, out)


def plot_power(record, out):
    blocks = record_figures(record)
    labels = [label for label, _ in blocks]
    try:
        core = np.array([figures["power_vdd_uw"] for _, figures in blocks])
        digital = np.array([figures["power_digital_uw"] for _, figures in blocks])
    except KeyError as missing:
        raise SystemExit(f"plots: {record}: a corner lacks {missing}") from None

    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.bar(labels, core, label="VDD rail")
    axes.bar(labels, digital, bottom=core, label="1.8 V output cells")
    axes.axhline(12.0, color="C3", linewidth=1, label="limit at tt, 12 uW")
    axes.set_ylabel("power (uW)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7)
    axes.set_title("Power, alternating writes and reads at 5 MHz", fontsize=9)
    footer(figure, f"schematic, power bench, record {record} of commit {record_commit(record)}")
    save(figure, out)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

PLOTS = {"butterfly": plot_butterfly, "read": plot_read, "write": plot_write,
         "offset": plot_offset, "hold": plot_hold, "power": plot_power}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("--run", required=True, help="run folder of signoff sim, or a record")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    if not Path(options.run).exists():
        raise SystemExit(f"plots: {options.run}: no such run")
    PLOTS[options.plot](options.run, options.out)
    print(f"plots: wrote {options.out}")


if __name__ == "__main__":
    main()
