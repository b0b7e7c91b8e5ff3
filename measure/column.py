# ------------------------------------------------------------------------------
# column.py    read and write timing of the column bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from measure import readback

COLUMNS      = (12, 13, 14, 15)
TILE_FIRST   = 12
CLOCK_LEVEL  = 0.9          # V, half the 1.8 V digital rail
SAMPLE_DELAY = 190e-9       # s, from the capture edge to the read-back sample
EDGE_WINDOW  = 5e-9         # s, how far the capture edge may sit from its slot
WRITE_LEVEL  = 0.9          # share of VDD that a written node must reach
ROWS         = 16
ACCESS       = 200e-9       # s, one access of the sequencer
SAE_SETTLE   = 5e-9         # s, from SAE to the word-line sample of a read


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def vector_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def waves(path):
    """wrdata with one time column and a header of vector names, as a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform")
    names = [vector_name(word) for word in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise ValueError(f"{path}: can't read the waveform") from None
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names, or values not finite")
    found = dict(zip(names, data.T))
    found["time"] = data[:, 0]
    return found


def vector(found, name):
    if name not in found:
        raise ValueError(f"the waveform has no vector {name}")
    return found[name]


def crossings(time, values, level, rising):
    """Interpolated times at which values cross level, upwards or downwards."""
    above = values >= level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    start, end = values[index], values[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"no waveform at {at * 1e9:.1f} ns")
    return float(np.interp(at, time, values))


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def capture_edge(found, sample_at):
    """The rising clock edge that captured a read sampled at sample_at."""
    edges = crossings(found["time"], vector(found, "clk"), CLOCK_LEVEL, True)
    slot = sample_at - SAMPLE_DELAY
    if not len(edges) or np.min(np.abs(edges - slot)) > EDGE_WINDOW:
        raise ValueError(f"no rising clock edge near {slot * 1e9:.1f} ns")
    return float(edges[np.argmin(np.abs(edges - slot))])


def later(edges, after):
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


def read_figures(found, reads, vdd):
    """Wrong bits, the worst access time (None if a bit has none), the least split toward the stored bit, and a line for each read."""
    time = found["time"]
    errors, access, splits, lines = 0, [], [], []
    for sample_at, address, word in reads:
        capture = capture_edge(found, sample_at)
        sae = later(crossings(time, vector(found, "sae"), vdd / 2, True), capture)
        if sae is None or sae > sample_at:
            raise ValueError(f"SAE never rose in the read of row {address}")
        for column in COLUMNS:
            bit = (word >> column) & 1
            split = value_at(time, vector(found, f"bl{column}"), sae) - value_at(time, vector(found, f"blb{column}"), sae)
            splits.append(split if bit else -split)
            q = vector(found, f"q{column}")
            level = value_at(time, q, sample_at) / vdd
            if (level >= 0.5) != bool(bit) or readback.UNDECIDED[0] < level < readback.UNDECIDED[1]:
                errors += 1
                access.append(None)
                lines.append(f"row {address} bit {column}: read {level * vdd:.3f} V, expected {bit}, "
                             f"split {splits[-1] * 1e3:.1f} mV at SAE")
                continue
            # Every latch starts opposite its first read and each read flips
            # it, so a Q that already held the bit was never read.
            if (value_at(time, q, capture) >= vdd / 2) == bool(bit):
                errors += 1
                access.append(None)
                lines.append(f"row {address} bit {column}: Q already held {bit} at the capture, so the read is unproven")
                continue
            edges = crossings(time, q, vdd / 2, bool(bit))
            edges = edges[(edges > capture) & (edges < sample_at)]
            access.append(float(edges[-1]) - capture)
            lines.append(f"row {address} bit {column}: Q valid {access[-1] * 1e9:.2f} ns after the capture, "
                         f"split {splits[-1] * 1e3:.1f} mV at SAE")
    worst = None if None in access or not access else max(access)
    least = min(splits) if splits else None
    return errors, worst, least, lines


def read_budget(found, reads, vdd):
    """The word line, SAE and sense steps of each read, for the budget."""
    time, lines = found["time"], []
    falls = crossings(time, vector(found, "clk"), CLOCK_LEVEL, False)
    for sample_at, address, _ in reads:
        capture = capture_edge(found, sample_at)
        h1 = later(falls, capture)
        h3 = later(falls, h1 + 1e-9) if h1 is not None else None
        if h3 is None:
            raise ValueError(f"no falling clock edges after the capture of row {address}")
        word_line = later(crossings(time, vector(found, f"wl{address}"), 0.9 * vdd, True), h1)
        sae = later(crossings(time, vector(found, "sae"), vdd / 2, True), h3)
        steps = [f"WL at 90 % {(word_line - h1) * 1e9:.2f} ns after h1" if word_line is not None and word_line < sample_at
                 else "WL never at 90 %",
                 f"SAE at 50 % {(sae - h3) * 1e9:.2f} ns after h3" if sae is not None and sae < sample_at
                 else "SAE never at 50 %"]
        lines.append(f"row {address}: " + ", ".join(steps))
    return lines


# ------------------------------------------------------------------------------
# Word lines left open
# ------------------------------------------------------------------------------

def capture_edges(found, reads):
    """Capture edges of every access from the first one before the first read, at whole accesses before each read."""
    time = found["time"]
    edges = crossings(time, vector(found, "clk"), CLOCK_LEVEL, True)
    captures = set()
    for sample_at, _, _ in reads:
        slot = capture_edge(found, sample_at)
        while slot >= time[0]:
            near = edges[np.abs(edges - slot) <= EDGE_WINDOW]
            if not len(near):
                break
            captures.add(float(near[0]))
            slot -= ACCESS
    return sorted(captures)


def sample_points(found, reads, vdd):
    """Where a word line must be closed: each capture after the first, SAE plus 5 ns of each read and each fall of PRE_B."""
    time = found["time"]
    captures = capture_edges(found, reads)
    if len(captures) < 2:
        raise ValueError("no capture edge after the first")
    points = [(f"capture at {capture * 1e9:.1f} ns", capture) for capture in captures[1:]]

    rises = crossings(time, vector(found, "sae"), vdd / 2, True)
    for sample_at, address, _ in reads:
        capture = capture_edge(found, sample_at)
        sae = later(rises, capture)
        if sae is None or sae > sample_at:
            raise ValueError(f"SAE never rose in the read of row {address}")
        points.append((f"SAE + 5 ns at {(sae + SAE_SETTLE) * 1e9:.1f} ns", sae + SAE_SETTLE))

    falls = crossings(time, vector(found, "pre_b"), vdd / 2, False)
    for capture in captures:
        opened = later(falls, capture)
        if opened is None or opened > capture + ACCESS:
            raise ValueError(f"PRE_B never fell in the access captured at {capture * 1e9:.1f} ns")
        points.append((f"PRE_B fall at {opened * 1e9:.1f} ns", opened))
    return sorted(points, key=lambda point: point[1])


def word_line_figures(found, reads, vdd):
    """The highest WL or WWL of any row over the sample points, and a line for each point."""
    time = found["time"]
    lines, highest = [], None
    for label, at in sample_points(found, reads, vdd):
        levels = {f"{kind}{row}": value_at(time, vector(found, f"{kind}{row}"), at)
                  for kind in ("wl", "wwl") for row in range(ROWS)}
        name = max(levels, key=levels.get)
        lines.append(f"{label}: highest word line {name.upper()} at {levels[name] * 1e3:.1f} mV")
        highest = levels[name] if highest is None else max(highest, levels[name])
    return highest, lines


# ------------------------------------------------------------------------------
# Writes
# ------------------------------------------------------------------------------

def cell_node(row, column, node):
    return f"xtile.r{row}c{column - TILE_FIRST}_{node}"


def write_figures(found, starts, vdd):
    """The worst write time (None if a cell never flipped) over the tile cells that start opposite their first write."""
    time, times, lines = found["time"], [], []
    for row, column, bit in starts:
        if column not in COLUMNS:
            continue
        opened = later(crossings(time, vector(found, f"wwl{row}"), vdd / 2, True), time[0])
        node = "q" if bit == 0 else "qb"
        if opened is None:
            times.append(None)
            lines.append(f"row {row} bit {column}: WWL{row} never rose")
            continue
        flipped = later(crossings(time, vector(found, cell_node(row, column, node)), WRITE_LEVEL * vdd, True), opened)
        times.append(None if flipped is None else flipped - opened)
        lines.append(f"row {row} bit {column}: {node.upper()} rising, "
                     + ("never reached 90 %" if flipped is None else f"{times[-1] * 1e9:.2f} ns after WWL"))
    if not times:
        raise ValueError("no written cell of the tile has a starting state")
    return (None if None in times else max(times)), lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(arguments=None):
    options, vdd = readback.run_options("Read and write timing of the column bench.", "column.txt",
                                        "benches/stim_column.expect", arguments)

    reads, starts = readback.expectations(options.expect)
    if not starts:
        raise SystemExit(f"{options.expect} gives no starting state, so no write can be timed")
    wrong = readback.start_errors(Path(options.log).read_text(errors="replace"), starts, vdd)
    if wrong:
        raise SystemExit(f"{wrong} cells did not start from the state that the bench sets, so the writes prove nothing")

    found = waves(options.waves)
    errors, access, split, read_lines = read_figures(found, reads, vdd)
    write, write_lines = write_figures(found, starts, vdd)
    left, word_line_lines = word_line_figures(found, reads, vdd)
    print("\n".join(read_budget(found, reads, vdd) + read_lines + write_lines + word_line_lines))

    print(f"read_errors = {errors}")
    if split is not None:
        print(f"split_mv = {split * 1e3:.2f}")
    print(f"wl_left_mv = {left * 1e3:.2f}")
    if access is None:
        print("no t_read_ns: a bit was read wrong", file=sys.stderr)
    else:
        print(f"t_read_ns = {access * 1e9:.3f}")
    if write is None:
        print("no t_write_ns: a cell never reached 90 % of VDD", file=sys.stderr)
    else:
        print(f"t_write_ns = {write * 1e9:.3f}")
    return 0 if access is not None and write is not None else 1


if __name__ == "__main__":
    sys.exit(main())
