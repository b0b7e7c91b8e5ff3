#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# devices.py    gm/ID tables with forward body bias
# ------------------------------------------------------------------------------

import argparse
import csv
from pathlib import Path

import numpy as np

from sizing import analysis, ngspice

DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0]),
    "pfet_01v8":     ("p", [0.15, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
    "pfet_01v8_hvt": ("p", [0.15, 0.5, 1.0]),
}
CORNERS = {"tt": [0, 27, 70], "ss": [0, 27, 70], "ff": [0, 27, 70]}
FORWARD_BIAS = [0.0, 0.15, 0.3, 0.45, 0.65]
FITTED_BIAS = 0.3
VDS = 0.6
WIDTH = 1.0
TABLE_VGS = np.round(np.arange(0.10, 0.651, 0.05), 3)
SWEEP_STEP = 0.005
THRESHOLD_CURRENT = 100e-9


def deck(polarity, corner, temp):
    """All devices of one polarity, drain at VDS, gate and body swept from shared sources."""
    sign = 1 if polarity == "n" else -1
    lines = [f"* {polarity}-channel sweep {corner} {temp} C", ngspice.model_line(corner), f".temp {temp}",
             "VG gate 0 0", "VB 0 body 0" if polarity == "p" else "VB body 0 0"]
    vectors = []
    for device, (kind, lengths) in DEVICES.items():
        if kind != polarity:
            continue
        for length in lengths:
            name = f"{device}_{str(length).replace('.', 'p')}"
            diffusion = WIDTH * 0.29
            lines.append(f"VD_{name} d_{name} 0 {sign * VDS}")
            lines.append(f"X_{name} d_{name} gate 0 body sky130_fd_pr__{device} w={WIDTH} l={length} "
                         f"as={diffusion:.4f} ad={diffusion:.4f} ps={2 * (WIDTH + 0.29):.4f} pd={2 * (WIDTH + 0.29):.4f}")
            vectors.append((device, length, f"i(vd_{name})"))
    stop = sign * 0.9
    lines += [".control", "foreach bias " + " ".join(f"{bias:g}" for bias in FORWARD_BIAS), "  alter vb dc = $bias",
              f"  dc vg 0 {stop} {sign * SWEEP_STEP}",
              "  wrdata sweep_$bias " + " ".join(vector for *_, vector in vectors),
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def tables(out, work):
    rows, summary = [], []
    for corner, temps in CORNERS.items():
        for temp in temps:
            for polarity in "np":
                text, vectors = deck(polarity, corner, temp)
                folder = Path(work, f"{polarity}_{corner}_{temp}")
                ngspice.run(text, folder, "sweep")
                for bias in FORWARD_BIAS:
                    gate, currents = analysis.read_columns(folder / f"sweep_{bias:g}", len(vectors))
                    vgs = np.abs(gate)
                    for (device, length, _), current in zip(vectors, currents):
                        current = np.abs(current) / WIDTH
                        ratio = analysis.gm_over_id(vgs, current)
                        marked = "yes" if bias > FITTED_BIAS + 1e-9 else "no"
                        for point in TABLE_VGS:
                            rows.append([device, corner, temp, length, bias, point,
                                         f"{analysis.value_at(vgs, current, point):.4e}",
                                         f"{analysis.value_at(vgs, ratio, point):.2f}", marked])
                        summary.append([device, corner, temp, length, bias,
                                        threshold_mv(vgs, current, length),
                                        f"{analysis.value_at(vgs, current, 0.55):.4e}",
                                        f"{analysis.value_at(vgs, current, 0.65):.4e}",
                                        f"{current[0]:.4e}",
                                        f"{1e3 * np.log(10) / ratio[vgs < 0.3].max():.1f}", marked])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write(out / "gmid.csv", "gm/ID and drain current per um of width, VDS 0.6 V",
          ["device", "corner", "temp_c", "l_um", "forward_bias_v", "vgs_v", "id_a_per_um", "gm_id_per_v", "extrapolated"], rows)
    write(out / "devices.csv", "threshold (100 nA x W/L, gate swept to 0.9 V), on and off current per um, VDS 0.6 V",
          ["device", "corner", "temp_c", "l_um", "forward_bias_v", "vth_mv", "id055_a_per_um", "id065_a_per_um",
           "ioff_a_per_um", "swing_mv_per_dec", "extrapolated"], summary)


def threshold_mv(vgs, current, length):
    """Blank where the threshold current flows at zero gate voltage or is not reached by 0.9 V."""
    level = THRESHOLD_CURRENT / length
    if current[0] >= level or current[-1] < level:
        return ""
    return f"{1e3 * analysis.threshold(vgs, current, level):.1f}"


def write(path, about, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {about}; typed out by sizing/{Path(__file__).name}, regenerate rather than edit\n")
        handle.write(f"# extrapolated = yes where the forward body bias exceeds the {FITTED_BIAS} V fitted range of the kit's models\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Build the gm/ID and device tables from ngspice sweeps.")
    parser.add_argument("--out", default="sizing/tables")
    parser.add_argument("--work", default="build/sizing/devices")
    arguments = parser.parse_args()
    tables(arguments.out, arguments.work)
