#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py    threshold mismatch sigma for each device size
# ------------------------------------------------------------------------------

import argparse
import csv
import re
from pathlib import Path

import numpy as np

from sizing import analysis, ngspice

WIDTHS = [0.42, 0.84, 1.0, 2.0]
LENGTHS = {"nfet_01v8": [0.15, 0.3, 0.5, 1.0], "nfet_01v8_lvt": [0.15, 0.3, 0.5, 1.0],
           "pfet_01v8": [0.15, 0.3, 0.5, 1.0], "pfet_01v8_lvt": [0.35, 0.5, 1.0],
           "pfet_01v8_hvt": [0.15, 0.3, 0.5, 1.0]}
INSTANCES = 200
SEED = 7
CURRENT_PER_SQUARE = 100e-9
TEMP = 27


def deck(device, sizes):
    """Diode-connected copies, each fed 100 nA x W/L; each copy draws its own mismatch."""
    pfet = device.startswith("p")
    lines = [f"* {device} mismatch", ngspice.model_line("tt_mm"), f".option seed={SEED}", f".temp {TEMP}",
             "VPOS pos 0 1.8", "VNEG neg 0 -1.8"]
    names = []
    for width, length in sizes:
        current = CURRENT_PER_SQUARE * width / length
        diffusion = width * 0.29
        for copy in range(INSTANCES):
            node = f"g_{len(names)}"
            names.append((width, length, node))
            lines.append(f"X{len(names)} {node} {node} 0 0 sky130_fd_pr__{device} w={width} l={length} "
                         f"as={diffusion:.4f} ad={diffusion:.4f} ps={2 * (width + 0.29):.4f} pd={2 * (width + 0.29):.4f}")
            lines.append(f"I{len(names)} {node} neg {current:.4g}" if pfet else f"I{len(names)} pos {node} {current:.4g}")
    nodes = [f"v({node})" for *_, node in names]
    prints = ["print " + " ".join(nodes[start:start + 50]) for start in range(0, len(nodes), 50)]
    lines += [".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def gate_voltages(log, names):
    found = dict(re.findall(r"(?im)^v\((g_\d+)\)\s*=\s*(\S+)", log))
    missing = [node for *_, node in names if node not in found]
    if missing:
        raise ValueError(f"the log has no voltage for {len(missing)} nodes, such as {missing[0]}")
    return [abs(float(found[node])) for *_, node in names]


def table(out, work):
    rows = []
    for device, lengths in LENGTHS.items():
        sizes = [(width, length) for width in WIDTHS for length in lengths]
        text, names = deck(device, sizes)
        log = ngspice.run(text, Path(work, device), "mismatch")
        volts = np.array(gate_voltages(log, names))
        for width, length in sizes:
            picked = [volts[index] for index, (w, l, _) in enumerate(names) if (w, l) == (width, length)]
            area = width * length
            sigma = analysis.sigma(picked)
            rows.append([device, width, length, f"{area:.4f}", f"{1e3 * np.mean(picked):.1f}",
                         f"{1e3 * sigma:.2f}", f"{1e3 * sigma * np.sqrt(area):.2f}"])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "mismatch.csv", "w", newline="") as handle:
        handle.write(f"# gate-source voltage spread of {INSTANCES} diode-connected copies at 100 nA x W/L, tt_mm, {TEMP} C, "
                     f"seed {SEED}; typed out by sizing/mismatch.py, regenerate rather than edit\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "w_um", "l_um", "area_um2", "vgs_mean_mv", "sigma_mv", "sigma_x_sqrt_area_mv_um"])
        writer.writerows(rows)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Build the threshold mismatch table from ngspice operating points.")
    parser.add_argument("--out", default="sizing/tables")
    parser.add_argument("--work", default="build/sizing/mismatch")
    arguments = parser.parse_args()
    table(arguments.out, arguments.work)
