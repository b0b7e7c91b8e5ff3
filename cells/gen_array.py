#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_array.py    types out the array and the flat tile
# ------------------------------------------------------------------------------
# python3 cells/gen_array.py [--out DIR], by default into cells/

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

ROWS    = 16
COLUMNS = 16
TILE    = 4

# ------------------------------------------------------------------------------
# Wire estimate
# ------------------------------------------------------------------------------
# The drawn cell (layout/tile4x4.py) is 3.10 um along the word lines and
# 12.985 um along the bitlines. The wire capacitance of each line per cell is
# Magic's, from the tile drawn 8 x 4 and 4 x 8 (ROWS and COLUMNS in the
# script) less the 4 x 4 one, each through Magic's `extract all` and
# `ext2spice cthresh 0`, so that the tile's ends cancel: BL 1.78 fF, WL 1.94,
# WWL 1.97 and WWLB 1.05 as extracted. Less the coupling to the cell's inner
# nodes, which cell10t carries (BL 0.31 fF, WL 0.26, WWL 0.62, WWLB 0.31),
# and less Magic's well area capacitance at 120 aF/um2 (below), which the
# wells view carries at the kit's figure, that leaves the values here. The
# metal resistance (under 150 ohm end to end) is left out.

PITCH_ROW_UM    = 3.10
PITCH_COLUMN_UM = 12.985
WIRE_FF_PER_CELL = {"BL": 1.47, "BLB": 1.47, "WL": 0.80, "WWL": 0.47, "WWLB": 0.43}

# Magic's area capacitance of a cell's wells: WL and WWL p-wells 7.32 um2 each
# to the deep n-well, WWLB n-well 2.60 um2 to the substrate
MAGIC_WELL_FF_PER_CELL = {"WL": 0.88, "WWL": 0.88, "WWLB": 0.31}

# Magic loads the drawn tile's wells with an area capacitance of its own, so
# the tile's wells view takes the cards less it (cells/junction_models.py).
TILE_CARDS = {"patchwell_pw2dn": "patchwell_pw2dn_tile", "patchwell_ps2dn": "patchwell_ps2dn_tile",
              "patchwell_pd2nw": "patchwell_pd2nw_tile"}

# Decoupling PMOS drawn in the ring of each deep n-well (DECAP_W and DECAP_L
# in layout/tile4x4.py), one for each pair of rows. Its body is the ring, so
# LVS finds a ring that is not on VDD.
DECAP = "sky130_fd_pr__pfet_01v8 w=0.60 l=0.50 as=0.174 ad=0.174 ps=1.78 pd=1.78"

CELL_PORTS  = ["BL", "BLB", "WL", "WWL", "WWLB", "VDD", "VSS"]
WELLS_PORTS = ["WL", "WWL", "WWLB", "VDD", "VSS"]

RULE = "* " + "-" * 78


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading a cell
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Joins continuation lines and drops comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckt(path, name):
    with open(path) as handle:
        lines = logical_lines(handle.read())
    body, ports, inside = [], None, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(words)
    raise NetlistError(f"{path}: no complete .subckt {name}")


def split_element(words):
    """Name, nodes, model and parameters of one element line."""
    name = words[0]
    kind = name[0].upper()
    plain = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if kind == "X":
        nodes, model = plain[:-1], plain[-1]
    elif kind in "RCD":
        nodes, model = plain[:2], " ".join(plain[2:])
    elif kind == "Q":
        nodes, model = plain[:3], plain[3]
    else:
        raise NetlistError(f"{name}: element kind {kind} is not handled")
    return name, nodes, model, params


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def banner(filename, description):
    return [RULE, f"* {filename}    {description}", RULE,
            "* Typed out by cells/gen_array.py; regenerate it, never edit it."]


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def port_list(rows, columns, with_bitlines=True):
    ports = []
    if with_bitlines:
        ports += bus("BL", columns) + bus("BLB", columns)
    ports += bus("WL", rows) + bus("WWL", rows) + bus("WWLB", rows)
    return ports + ["VDD", "VSS"]


def continued(head, words, width=79):
    lines, line = [], head
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def decap_lines(rows):
    lines = []
    for pair in range(rows // 2):
        lines += [f"* deep n-well of rows {2 * pair} and {2 * pair + 1}",
                  f"XDECAP_P{pair} VDD VSS VDD VDD {DECAP}"]
    return lines


def cell_nets(row, column):
    return {"BL": f"BL{column}", "BLB": f"BLB{column}", "WL": f"WL{row}",
            "WWL": f"WWL{row}", "WWLB": f"WWLB{row}", "VDD": "VDD", "VSS": "VSS"}


def flatten(ports, body, row, column, models, kinds="XRCDQ"):
    """One cell's elements of the given kinds with ports mapped and inner nets and names tagged."""
    nets = cell_nets(row, column)
    tag = f"R{row}C{column}"
    lines = []
    for words in body:
        if words[0].lower() == ".model" or words[0][0].upper() not in kinds:
            continue
        name, nodes, model, params = split_element(words)
        mapped = [nets[node] if node in ports else f"{tag}_{node}" for node in nodes]
        model = models.get(model, model)
        lines.append(" ".join([f"{name[0]}{tag}_{name[1:]}"] + mapped + [model] + params))
    return lines


def local_models(body, prefix, old_prefix):
    """Model cards of a cell renamed for the flat file, and the renaming."""
    cards, names = [], {}
    for words in body:
        if words[0].lower() != ".model":
            continue
        old = words[1]
        new = prefix + old[len(old_prefix):] if old.startswith(old_prefix) else f"{prefix}_{old}"
        names[old] = new
        cards += continued(f".model {new} {words[2]}", words[3:])
    return cards, names


def check_ports(path, ports, expected):
    if ports != expected:
        raise NetlistError(f"{path}: ports {' '.join(ports)}, expected {' '.join(expected)}")


def write(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def array_lines():
    lines = banner("array16x16.sp", "16 x 16 cells with wells and wire")
    lines += [f"* Wire: cell pitch {PITCH_ROW_UM} um along the word lines and {PITCH_COLUMN_UM} um along",
              "* the bitlines, with each line's wire per cell from the extracted tile:",
              "* " + ", ".join(f"{name} {value} fF" for name, value in WIRE_FF_PER_CELL.items()) + ".", ""]
    lines += continued(".subckt array16x16", port_list(ROWS, COLUMNS))
    lines += ["", RULE, "* Cells", RULE]
    for row in range(ROWS):
        for column in range(COLUMNS):
            nets = cell_nets(row, column)
            cell = " ".join(nets[port] for port in CELL_PORTS)
            wells = " ".join(nets[port] for port in WELLS_PORTS)
            lines.append(f"XCELL_R{row}C{column} {cell} cell10t")
            lines.append(f"XWELLS_R{row}C{column} {wells} cell10t_wells")
        lines.append("")
    lines += [RULE, "* Ring decoupling", RULE] + decap_lines(ROWS) + [""]
    lines += [RULE, "* Wire", RULE]
    for column in range(COLUMNS):
        for name in ("BL", "BLB"):
            lines.append(f"C{name}{column} {name}{column} VSS {ROWS * WIRE_FF_PER_CELL[name]:.1f}f")
    for row in range(ROWS):
        for name in ("WL", "WWL", "WWLB"):
            lines.append(f"C{name}{row} {name}{row} VSS {COLUMNS * WIRE_FF_PER_CELL[name]:.1f}f")
    lines += ["", ".ends array16x16"]
    return lines


# ------------------------------------------------------------------------------
# Flat tile and its wells
# ------------------------------------------------------------------------------

def tile_lines(ports, body, wire=False):
    """The flat tile: transistors only for LVS, or with the cell's wire for simulation."""
    if wire:
        lines = banner("tile4x4_wire.sp", "flat 4 x 4 cells with their wire")
        lines += ["* The LVS view (tile4x4.sp) with the wire of cell10t's inner nodes, the",
                  "* lines' wire and Magic's well area capacitance, for benches that simulate",
                  "* the schematic tile in place of its extraction.", ""]
    else:
        lines = banner("tile4x4.sp", "flat 4 x 4 cells, the LVS view")
        lines += ["* Devices and their sizes are those of cell10t, without its wire. Inner nets",
                  "* carry the cell's row and column (R0C0_Q).", ""]
    lines += continued(".subckt tile4x4", port_list(TILE, TILE))
    for row in range(TILE):
        for column in range(TILE):
            lines += ["", f"* row {row}, column {column}"]
            lines += flatten(ports, body, row, column, {}, "XRCDQ" if wire else "XRDQ")
    lines += [""] + decap_lines(TILE)
    if wire:
        lines += ["", "* line wire and Magic's well area capacitance, as in the extracted tile"]
        for name in ("BL", "BLB"):
            lines += [f"C{name}{column} {name}{column} VSS {TILE * WIRE_FF_PER_CELL[name]:.2f}f"
                      for column in range(TILE)]
        for name in ("WL", "WWL", "WWLB"):
            femtofarads = TILE * (WIRE_FF_PER_CELL[name] + MAGIC_WELL_FF_PER_CELL[name])
            node = "VSS" if name == "WWLB" else "VDD"
            lines += [f"C{name}{row} {name}{row} {node} {femtofarads:.2f}f" for row in range(TILE)]
    lines += ["", ".ends tile4x4"]
    return lines


def tile_wells_lines(ports, body):
    cards, models = local_models(body, "tile4x4_wells", "cell10t_wells")
    models.update(TILE_CARDS)
    lines = banner("tile4x4_wells.sp", "flat wells views of the 4 x 4 tile")
    lines += ["* Junction areas and bipolar cards are those of cell10t_wells. The junctions'",
              "* area capacitance is the kit's less the part that Magic extracts.", ""]
    lines += continued(".subckt tile4x4_wells", port_list(TILE, TILE, with_bitlines=False))
    lines += [""] + cards
    for row in range(TILE):
        for column in range(TILE):
            lines += ["", f"* row {row}, column {column}"]
            lines += flatten(ports, body, row, column, models)
    lines += ["", ".ends tile4x4_wells"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="type out the array and the tile")
    parser.add_argument("--out", default=HERE, help="folder for the netlists")
    out = parser.parse_args().out
    cell_path = os.path.join(HERE, "cell10t.sp")
    wells_path = os.path.join(HERE, "cell10t_wells.sp")
    try:
        cell_ports, cell_body = read_subckt(cell_path, "cell10t")
        wells_ports, wells_body = read_subckt(wells_path, "cell10t_wells")
        check_ports(cell_path, cell_ports, CELL_PORTS)
        check_ports(wells_path, wells_ports, WELLS_PORTS)
        outputs = {
            "array16x16.sp": array_lines(),
            "tile4x4.sp": tile_lines(cell_ports, cell_body),
            "tile4x4_wire.sp": tile_lines(cell_ports, cell_body, wire=True),
            "tile4x4_wells.sp": tile_wells_lines(wells_ports, wells_body),
        }
    except NetlistError as error:
        print(f"gen_array: {error}", file=sys.stderr)
        return 1
    os.makedirs(out, exist_ok=True)
    for filename, lines in outputs.items():
        write(os.path.join(out, filename), lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
