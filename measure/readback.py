# ------------------------------------------------------------------------------
# readback.py    macro read-back against the written words
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

WIDTH = 16
UNDECIDED = (0.3, 0.7)


def expectations(path):
    """Reads (time in s, address, word) and the starting cells (row, column, bit) of an .expect file."""
    reads, starts = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        try:
            if words[0] == "read" and len(words) == 4:
                reads.append((float(words[1]) * 1e-9, int(words[2]), int(words[3], 16)))
            elif words[0] == "start" and len(words) == 4:
                starts.append((int(words[1]), int(words[2]), int(words[3])))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: can't read '{line}'") from None
    if not reads:
        raise ValueError(f"{path} holds no read")
    return reads, starts


def waves(path, width=WIDTH):
    """wrdata of Q0 upwards: a time column and a value column for each bit."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * width or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {2 * width} finite columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1::2]


def word_at(time, bits, at, vdd):
    """The word on Q at one instant, and how many of its bits sit between the logic levels."""
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"no waveform at {at * 1e9:.1f} ns")
    width = bits.shape[1]
    levels = np.array([np.interp(at, time, bits[:, index]) for index in range(width)]) / vdd
    undecided = int(np.sum((levels > UNDECIDED[0]) & (levels < UNDECIDED[1])))
    word = sum(1 << index for index in range(width) if levels[index] >= 0.5)
    return word, undecided


def read_errors(reads, time, bits, vdd):
    """Wrong or undecided bits over every read, and a line for each word."""
    errors, lines = 0, []
    mask = (1 << bits.shape[1]) - 1
    for at, address, expected in reads:
        expected &= mask
        word, undecided = word_at(time, bits, at, vdd)
        wrong = bin(word ^ expected).count("1")
        errors += max(wrong, undecided)
        lines.append(f"address {address:2d} at {at * 1e9:8.1f} ns: read 0x{word:04X}, expected 0x{expected:04X}"
                     + (f", {undecided} bits undecided" if undecided else ""))
    return errors, lines


def start_errors(log, starts, vdd):
    """Cells that did not hold their intended start state before the first write (start_rRcC = Q - QB)."""
    found = {(int(row), int(column)): float(value)
             for row, column, value in re.findall(r"(?im)^start_r(\d+)c(\d+)\s*=\s*(\S+)", log)}
    missing = [(row, column) for row, column, _ in starts if (row, column) not in found]
    if missing:
        raise ValueError(f"the log has no start state of {len(missing)} cells, such as row {missing[0][0]} column {missing[0][1]}")
    return sum(1 for row, column, bit in starts if (found[(row, column)] > 0.5 * vdd) != bool(bit)
               or abs(found[(row, column)]) < 0.5 * vdd)


def run_options(description, waves, expect, arguments):
    """Waveform, log, expectation and supply of one run, by default from signoff's run folder."""
    parser = argparse.ArgumentParser(description=description)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--waves", default=str(Path(folder, waves)))
    parser.add_argument("--log", default=str(Path(folder, "run.log")))
    parser.add_argument("--expect", default=expect)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--width", type=int, default=WIDTH, help="bits on Q, from Q0 up")
    options = parser.parse_args(arguments)
    if not 1 <= options.width <= WIDTH:
        parser.error(f"--width must lie between 1 and {WIDTH}")
    vdd = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    return options, vdd


def main(arguments=None):
    options, vdd = run_options("Count bit errors of the macro read-back.", "readback.txt",
                               "benches/stim_macro.expect", arguments)

    reads, starts = expectations(options.expect)
    if starts:
        wrong = start_errors(Path(options.log).read_text(errors="replace"), starts, vdd)
        if wrong:
            raise SystemExit(f"{wrong} cells did not start from the state that the bench sets, so the writes prove nothing")
    time, bits = waves(options.waves, options.width)
    errors, lines = read_errors(reads, time, bits, vdd)
    print("\n".join(lines))
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    sys.exit(main())
