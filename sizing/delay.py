#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# delay.py    inverter and NAND2 delay against load
# ------------------------------------------------------------------------------

import argparse
import csv
from pathlib import Path

from sizing import analysis, ngspice

CORNERS = {"tt": 27, "ss": 0, "ff": 70, "sf": 70, "fs": 0}
SUPPLIES = [0.55, 0.60, 0.65]
LOADS_FF = [2, 5, 10, 20, 50, 100]
FLAVOURS = {
    "std": (("nfet_01v8", 0.42, 0.15), ("pfet_01v8", 1.0, 0.15)),
    "lvt": (("nfet_01v8_lvt", 0.42, 0.15), ("pfet_01v8_lvt", 0.84, 0.35)),
}
HALF_PERIOD_US = 10
EDGE_NS = 1


def mos(name, drain, gate, source, body, device):
    model, width, length = device
    diffusion = width * 0.29
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width} l={length} "
            f"as={diffusion:.4f} ad={diffusion:.4f} ps={2 * (width + 0.29):.4f} pd={2 * (width + 0.29):.4f}")


def inverter(name, a, y, flavour):
    nfet, pfet = FLAVOURS[flavour]
    return [mos(f"{name}n", y, a, "0", "0", nfet), mos(f"{name}p", y, a, "vdd", "vdd", pfet)]


def nand2(name, a, y, flavour):
    """Switching input A on the device next to the output; B is held at VDD."""
    nfet, pfet = FLAVOURS[flavour]
    return [mos(f"{name}na", y, a, f"{name}_mid", "0", nfet), mos(f"{name}nb", f"{name}_mid", "vdd", "0", "0", nfet),
            mos(f"{name}pa", y, a, "vdd", "vdd", pfet), mos(f"{name}pb", y, "vdd", "vdd", "vdd", pfet)]


def deck(corner, supply):
    period = 2 * HALF_PERIOD_US
    lines = [f"* gate delay {corner} {supply} V", ngspice.model_line(corner), f".temp {CORNERS[corner]}",
             f"VDD vdd 0 {supply}",
             f"VIN src 0 pulse(0 {supply} 1u {EDGE_NS}n {EDGE_NS}n {HALF_PERIOD_US}u {period}u)"]
    chains = []
    for flavour in FLAVOURS:
        for gate, build in (("inv", inverter), ("nand2", nand2)):
            for load in LOADS_FF:
                tag = f"{flavour}_{gate}_{load}"
                lines += inverter(f"drv_{tag}", "src", f"in_{tag}", flavour)
                lines += build(f"dut_{tag}", f"in_{tag}", f"out_{tag}", flavour)
                lines.append(f"C_{tag} out_{tag} 0 {load}f")
                chains.append((flavour, gate, load, f"in_{tag}", f"out_{tag}"))
    vectors = " ".join(f"v({node})" for *_, a, y in chains for node in (a, y))
    lines += [".control", f"tran 1n {1 + period + 1}u 0 20n", f"wrdata edges {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", chains


def edge_delay(time, signal, level, rising, start, stop):
    """Delay in ns from start, or blank where the output does not switch before stop."""
    try:
        edge = analysis.crossing(time, signal, level, rising, after=start)
    except ValueError:
        return ""
    return f"{1e9 * (edge - start):.3f}" if edge <= stop else ""


def table(out, work):
    rows = []
    for corner in CORNERS:
        for supply in SUPPLIES:
            text, chains = deck(corner, supply)
            folder = Path(work, f"{corner}_{supply:g}")
            ngspice.run(text, folder, "delay")
            time, waves = analysis.read_columns(folder / "edges", 2 * len(chains))
            half = supply / 2
            for index, (flavour, gate, load, *_) in enumerate(chains):
                node_in, node_out = waves[2 * index], waves[2 * index + 1]
                # The driver inverts, so the gate input falls first at 1 us and rises half a period later.
                try:
                    fall_in = analysis.crossing(time, node_in, half, rising=False, after=0.5e-6)
                    rise_in = analysis.crossing(time, node_in, half, rising=True, after=fall_in)
                except ValueError:
                    # The driving inverter itself fails to switch (an off LVT PMOS can outleak the NMOS at fs).
                    rows.append([flavour, gate, corner, CORNERS[corner], supply, load, "", ""])
                    continue
                rise = edge_delay(time, node_out, half, True, fall_in, rise_in)
                fall = edge_delay(time, node_out, half, False, rise_in, time[-1])
                rows.append([flavour, gate, corner, CORNERS[corner], supply, load, rise, fall])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    std, lvt = FLAVOURS["std"], FLAVOURS["lvt"]
    with open(out / "delay.csv", "w", newline="") as handle:
        handle.write(f"# 50 % delays of one gate driven by a like inverter; std = {std[0][0]} {std[0][1]}/{std[0][2]} with "
                     f"{std[1][0]} {std[1][1]}/{std[1][2]}, lvt = {lvt[0][0]} {lvt[0][1]}/{lvt[0][2]} with {lvt[1][0]} "
                     f"{lvt[1][1]}/{lvt[1][2]}; NAND2 stacks two such NMOS; blank where the gate or its driver does not switch within {HALF_PERIOD_US} us; typed out by sizing/delay.py, regenerate rather than edit\n")
        writer = csv.writer(handle)
        writer.writerow(["flavour", "gate", "corner", "temp_c", "vdd_v", "load_ff", "tplh_ns", "tphl_ns"])
        writer.writerows(rows)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Build the inverter and NAND2 delay table from ngspice transients.")
    parser.add_argument("--out", default="sizing/tables")
    parser.add_argument("--work", default="build/sizing/delay")
    arguments = parser.parse_args()
    table(arguments.out, arguments.work)
