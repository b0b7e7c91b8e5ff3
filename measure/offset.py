# ------------------------------------------------------------------------------
# offset.py    sense amplifier offset from clocked decisions
# ------------------------------------------------------------------------------
# Each rising edge of SAE is one decision. The input is the differential
# (BL - BLB) where SAE starts to rise, and the decision is Q where SAE falls
# again. The offset is the input at which the decisions step from 0 to 1.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

DECISIONS = "sa_decisions.txt"
COLUMNS = ("sae", "q", "diff")
MIN_DECISIONS = 20
MIN_SWING = 0.2
SAMPLE_LEVEL = 0.1
UNDECIDED = (0.3, 0.7)
MAX_UNDECIDED = 2
MAX_STRAYS = 2
MAX_GAP = 2e-3


class OffsetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def column_name(text):
    name = text.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path):
    """Time, SAE, Q and BL - BLB from a wrdata file with one time column and a header."""
    if not os.path.isfile(path):
        raise OffsetError(f"{path}: no such file")
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise OffsetError(f"{path}: empty")
    names = [column_name(field) for field in lines[0].split()]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise OffsetError(f"{path}: header lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise OffsetError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise OffsetError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise OffsetError(f"{path}: fewer than two rows or a value that is not finite")
    # ngspice repeats a time point at some breakpoints, so keep the last of each.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise OffsetError(f"{path}: time runs backwards")
    data = data[np.concatenate((step > 0, [True]))]
    return data[:, 0], data[:, names.index("sae")], data[:, names.index("q")], data[:, names.index("diff")]


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Interpolated instants at which signal passes level in one direction."""
    above = signal > level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def decisions(time, sae, q, diff):
    """Input in V and decision (0 or 1) of every complete SAE pulse."""
    high = float(np.max(sae))
    if high - float(np.min(sae)) < MIN_SWING:
        raise OffsetError(f"SAE swings by {high - np.min(sae):.3f} V, so it never clocked")
    starts = crossings(time, sae, SAMPLE_LEVEL * high, rising=True)
    ends = crossings(time, sae, 0.5 * high, rising=False)

    inputs, outcomes, undecided = [], [], 0
    for start in starts:
        later = ends[ends > start]
        if not len(later):
            break
        level = float(np.interp(later[0], time, q)) / high
        if UNDECIDED[0] < level < UNDECIDED[1]:
            undecided += 1
            continue
        inputs.append(float(np.interp(start, time, diff)))
        outcomes.append(1 if level >= 0.5 else 0)
    if undecided > MAX_UNDECIDED:
        raise OffsetError(f"{undecided} decisions left Q between the logic levels")
    if len(inputs) < MIN_DECISIONS:
        raise OffsetError(f"{len(inputs)} decisions, at least {MIN_DECISIONS} needed")
    return np.array(inputs), np.array(outcomes)


def step(inputs, outcomes):
    """Input at which the decisions step from 0 below to 1 above, in V."""
    order = np.argsort(inputs, kind="stable")
    inputs, outcomes = inputs[order], outcomes[order]
    count = len(outcomes)

    # Decisions that disagree with a step placed after position k, for both senses.
    ones_below = np.concatenate(([0], np.cumsum(outcomes)))
    zeros_above = (count - np.arange(count + 1)) - (ones_below[-1] - ones_below)
    strays = ones_below + zeros_above
    inverted = count - strays

    position = int(np.argmin(strays))
    if np.min(inverted) < strays[position]:
        raise OffsetError("Q is 1 below the crossing and 0 above it, so the decisions are inverted")
    if position in (0, count):
        raise OffsetError(f"all {count} decisions are {outcomes[0]}, so the ramp never crosses the offset")
    if strays[position] > MAX_STRAYS:
        raise OffsetError(f"{strays[position]} decisions disagree with a single step")
    gap = inputs[position] - inputs[position - 1]
    if gap > MAX_GAP:
        raise OffsetError(f"the ramp steps by {gap * 1e3:.2f} mV at the crossing, too coarse")
    return 0.5 * (inputs[position - 1] + inputs[position])


def measure(path):
    return step(*decisions(*read_waves(path)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Offset of the sense amplifier from a ramp of decisions.")
    parser.add_argument("waves", nargs="?", default=str(Path(os.environ.get("SIGNOFF_DIR", "."), DECISIONS)))
    options = parser.parse_args(arguments)
    try:
        offset = measure(options.waves)
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
