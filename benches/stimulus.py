#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stimulus.py    access patterns typed out as bench sources
# ------------------------------------------------------------------------------
# python3 benches/stimulus.py NAME [--out DIR] writes stim_NAME.inc and, where
# the pattern reads, stim_NAME.expect.

import argparse
import os
import sys

ROWS   = 16
WIDTH  = 16
VDIG   = 1.8

PERIOD_NS = 25.0
ACCESS_NS = 200.0
EDGE_NS   = 1.0
RESET_NS  = 30.0
FIRST_NS  = 150.0
SETUP_NS  = 90.0
SELECT_NS = 10.0
SAMPLE_NS = 190.0
MACRO     = "xsram.xarray"
TILE      = 4

RULE = "* " + "-" * 78


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def checkerboard(address):
    return 0x5555 if address % 2 == 0 else 0xAAAA


def distinct(address):
    """A different word at each address, so a dead or shorted address bit shows."""
    byte = (address & 0xF) | ((~address & 0xF) << 4)
    return byte | (byte << 8)


def macro_accesses():
    accesses = [("W", address, checkerboard(address)) for address in range(ROWS)]
    accesses += [("R", address, None) for address in range(ROWS)]
    accesses += [("W", address, distinct(address)) for address in range(ROWS)]
    accesses += [("R", address, None) for address in range(ROWS)]
    return accesses


def power_accesses():
    accesses = []
    for address in range(4):
        accesses.append(("W", address, checkerboard(address) ^ 0xFFFF))
        accesses.append(("R", address ^ 1, None))
    return accesses


def traffic_accesses():
    """A new row at every access: writes of the inverse checkerboard, each read a word unlike the last."""
    accesses = [("W", 0, checkerboard(0) ^ 0xFFFF), ("R", ROWS - 1, None)]
    for address in range(1, ROWS):
        accesses += [("W", address, checkerboard(address) ^ 0xFFFF), ("R", address - 1, None)]
    return accesses + [("R", ROWS - 1, None)]


def short_accesses():
    return [("W", 0, 0x5555), ("W", 1, 0xAAAA), ("R", 0, None), ("R", 1, None)]


def column_accesses():
    """Row 1 then row 2 with the complement, both read back, every write flipping its cells."""
    return [("W", 1, 0x5555), ("W", 2, 0xAAAA), ("R", 1, None), ("R", 2, None)]


def tile_accesses():
    """Checkerboard into the tile's four rows, read back, then its complement, read back."""
    accesses = [("W", address, checkerboard(address)) for address in range(TILE)]
    accesses += [("R", address, None) for address in range(TILE)]
    accesses += [("W", address, checkerboard(address) ^ 0xFFFF) for address in range(TILE)]
    accesses += [("R", address, None) for address in range(TILE)]
    return accesses


def forward_accesses():
    """Row 1 flipped from the checkerboard and read back."""
    return [("W", 1, checkerboard(1) ^ 0xFFFF), ("R", 1, None)]


PATTERNS = {"macro": macro_accesses, "power": power_accesses, "short": short_accesses,
            "column": column_accesses, "tile": tile_accesses, "forward": forward_accesses,
            "traffic": traffic_accesses}
STARTS   = {"macro": True, "power": True, "short": True, "column": True, "tile": True,
            "forward": True, "traffic": True}

# D driven during the reads of a pattern. The column bench reads with every
# data bit at 1, the case in which a write driver could touch BLB.
READ_DATA = {"column": 0xFFFF}

# Rows that a pattern never writes start from the checkerboard of the hold
# bench, so that no cell of the whole array starts balanced.
FILLED   = {"power", "forward", "traffic"}


# ------------------------------------------------------------------------------
# Cell nodes
# ------------------------------------------------------------------------------
# The column bench holds rows 0 to 3 of the last four columns in one flat tile
# (xtile, inner nets R1C0_Q), and every other cell as its own instance.

def array_cell(row, column, node):
    return f"{MACRO}.xcell_r{row}c{column}.{node}"


def column_cell(row, column, node):
    first = WIDTH - TILE
    if row < TILE and column >= first:
        return f"xtile.r{row}c{column - first}_{node}"
    return f"xcell_r{row}c{column}.{node}"


def tile_cell(row, column, node):
    return f"xtile.r{row}c{column}_{node}"


def forward_cell(row, column, node):
    return f"xarray.xcell_r{row}c{column}.{node}"


CELLS = {"column": column_cell, "tile": tile_cell, "forward": forward_cell}

# Amplifier output latches that start at the complement of their first read,
# by the instance path of each column's amplifier.
LATCHES = {"macro": "xsram.xcolumn{column}.xsense", "power": "xsram.xcolumn{column}.xsense",
           "traffic": "xsram.xcolumn{column}.xsense", "forward": "xcolumn{column}.xsense"}

# The tile bench holds columns 0 to 3 alone.
STARTED_COLUMNS = {"tile": range(TILE)}


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def capture_ns(index):
    return FIRST_NS + index * ACCESS_NS


def pwl(levels, start_level):
    """PWL points for (time in ns, level) changes, with EDGE_NS edges."""
    points, level = [(0.0, start_level)], start_level
    for time, new in levels:
        if new == level:
            continue
        points += [(time, level), (time + EDGE_NS, new)]
        level = new
    return " ".join(f"{time:g}n {VDIG if value else 0:g}" for time, value in points)


def source(name, points):
    words = f"V{name} {name} 0 PWL({points})".split(" ")
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + 1 + len(word) > 79:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def inputs(accesses, read_data=None):
    """Level changes of CS, WE, A and D, SETUP_NS before each capture and away from every clock edge."""
    changes = {"CS": [], "WE": []}
    changes.update({f"A{bit}": [] for bit in range(4)})
    changes.update({f"D{bit}": [] for bit in range(WIDTH)})
    # An idle sequencer starts on the first rising edge that sees CS, so CS
    # rises only within the half-tick before the first capture.
    changes["CS"].append((capture_ns(0) - SELECT_NS, 1))
    for index, (kind, address, word) in enumerate(accesses):
        at = capture_ns(index) - SETUP_NS
        changes["WE"].append((at, kind == "W"))
        for bit in range(4):
            changes[f"A{bit}"].append((at, (address >> bit) & 1))
        data = word if kind == "W" else read_data
        if data is not None:
            for bit in range(WIDTH):
                changes[f"D{bit}"].append((at, (data >> bit) & 1))
    changes["CS"].append((capture_ns(len(accesses)) - SETUP_NS, 0))
    return changes


def stored_words(accesses):
    """Expected reads (capture index, address, word), starting from the complement of each first write."""
    first = {}
    for kind, address, word in accesses:
        if kind == "W" and address not in first:
            first[address] = word
    memory = {address: word ^ 0xFFFF for address, word in first.items()}
    reads = []
    for index, (kind, address, word) in enumerate(accesses):
        if kind == "W":
            memory[address] = word
        else:
            if address not in memory:
                raise ValueError(f"read of address {address} before any write")
            reads.append((index, address, memory[address]))
    return first, reads


def starting_words(name, accesses):
    """Word that each started row holds before the first capture."""
    first, _ = stored_words(accesses)
    words = {address: word ^ 0xFFFF for address, word in first.items()}
    if name in FILLED:
        for address in range(ROWS):
            words.setdefault(address, checkerboard(address))
    return dict(sorted(words.items()))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def include_lines(name, accesses, starts):
    start = starting_words(name, accesses)
    cell = CELLS.get(name, array_cell)
    stop = capture_ns(len(accesses)) + ACCESS_NS / 2
    lines = [RULE, f"* stim_{name}.inc    {name} access pattern on the digital rail", RULE,
             "* Typed out by benches/stimulus.py; regenerate it, never edit it.", ""]
    for kind, address, word in accesses:
        lines.append(f"* {kind} {address:2d}" + (f" 0x{word:04X}" if word is not None else ""))
    lines += ["", f".csparam stim_stop={stop:g}n", f".csparam stim_first={capture_ns(0):g}n", ""]

    lines += [RULE, "* Clock and reset", RULE]
    lines.append(f"VCLK CLK 0 PULSE(0 {VDIG:g} 0 {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    lines.append(f"VRST_N RST_N 0 PWL(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {VDIG:g})")
    lines.append("")

    lines += [RULE, "* Access inputs", RULE]
    for net, levels in inputs(accesses, READ_DATA.get(name)).items():
        lines += source(net, pwl(levels, 0))

    if starts:
        lines += ["", RULE, "* Starting state, the complement of each cell's first write", RULE]
        if name in FILLED:
            lines.append("* Rows never written hold the checkerboard.")
        columns = STARTED_COLUMNS.get(name, range(WIDTH))
        for address, word in start.items():
            for column in columns:
                bit = (word >> column) & 1
                q, qb = cell(address, column, "q"), cell(address, column, "qb")
                high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
                lines.append(f".ic v({q})={high} v({qb})={low}")
        lines += ["", "* Checked before the first capture"]
        check = capture_ns(0) - 10
        for address in start:
            for column in columns:
                q, qb = cell(address, column, "q"), cell(address, column, "qb")
                lines.append(f".save v({q}) v({qb})")
                measure = f"start_r{address}c{column}"
                lines.append(f".meas tran {measure}_q find v({q}) at={check:g}n")
                lines.append(f".meas tran {measure}_qb find v({qb}) at={check:g}n")
                lines.append(f".meas tran {measure} param='{measure}_q-{measure}_qb'")

    _, reads = stored_words(accesses)
    if name in LATCHES and reads:
        word = reads[0][2] ^ 0xFFFF
        lines += ["", RULE, "* Output latches, the complement of their first read", RULE]
        for column in range(WIDTH):
            amplifier = LATCHES[name].format(column=column)
            high, low = ("{vdd}", "0") if (word >> column) & 1 else ("0", "{vdd}")
            lines.append(f".ic v(q{column})={high} v({amplifier}.qb)={low}")
    return lines


def hold_lines():
    lines = [RULE, "* stim_hold.inc    checkerboard held by every cell", RULE,
             "* Typed out by benches/stimulus.py; regenerate it, never edit it.", ""]
    for row in range(ROWS):
        word = checkerboard(row)
        for column in range(WIDTH):
            cell = f"{MACRO}.xcell_r{row}c{column}"
            high, low = ("{vdd}", "0") if (word >> column) & 1 else ("0", "{vdd}")
            lines.append(f".ic v({cell}.q)={high} v({cell}.qb)={low}")
    lines += ["", "* Output latches, holding the checkerboard of row 0"]
    for column in range(WIDTH):
        amplifier = LATCHES["macro"].format(column=column)
        high, low = ("{vdd}", "0") if (checkerboard(0) >> column) & 1 else ("0", "{vdd}")
        lines.append(f".ic v(q{column})={high} v({amplifier}.qb)={low}")
    return lines


def expect_lines(name, accesses, starts):
    _, reads = stored_words(accesses)
    lines = [f"* stim_{name}.expect    words that the {name} pattern must read back",
             "* Typed out by benches/stimulus.py; regenerate it, never edit it."]
    if starts:
        for address, word in starting_words(name, accesses).items():
            for column in STARTED_COLUMNS.get(name, range(WIDTH)):
                lines.append(f"start {address} {column} {(word >> column) & 1}")
    for index, address, word in reads:
        lines.append(f"read {capture_ns(index) + SAMPLE_NS:g} {address} {word:04X}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="type out an access pattern as bench sources")
    parser.add_argument("name", choices=sorted(PATTERNS) + ["hold"])
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    options = parser.parse_args(arguments)
    os.makedirs(options.out, exist_ok=True)
    if options.name == "hold":
        with open(os.path.join(options.out, "stim_hold.inc"), "w") as handle:
            handle.write("\n".join(hold_lines()) + "\n")
        return 0
    accesses = PATTERNS[options.name]()
    starts = STARTS[options.name]
    with open(os.path.join(options.out, f"stim_{options.name}.inc"), "w") as handle:
        handle.write("\n".join(include_lines(options.name, accesses, starts)) + "\n")
    if starts and any(kind == "R" for kind, _, _ in accesses):
        with open(os.path.join(options.out, f"stim_{options.name}.expect"), "w") as handle:
            handle.write("\n".join(expect_lines(options.name, accesses, starts)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
