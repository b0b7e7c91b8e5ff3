# ------------------------------------------------------------------------------
# butterfly.py    half-cell transfer curves and their squares
# ------------------------------------------------------------------------------
# Both curves are placed on one plane with x = QB and y = Q. The curve of the
# Q side is y = f(x), taken by forcing QB, and the curve of the QB side is
# x = g(y), taken by forcing Q. After a 45 degree rotation (u = (x - y)/sqrt 2,
# v = (x + y)/sqrt 2) the side of the largest axis-parallel square between the
# curves at one u is the gap in v over sqrt 2.

import math
import os
import sys

import numpy as np

MIN_POINTS = 20


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_curve(path):
    """Two columns from a wrdata file: forced voltage, answering voltage."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if rows:
                    raise CurveError(f"{path}:{number}: not a number: {line.strip()}")
                continue
            if len(values) < 2:
                raise CurveError(f"{path}:{number}: fewer than two columns")
            rows.append(values[:2])
    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: value that is not finite")
    forced, answer = data[:, 0], data[:, 1]
    if np.any(np.diff(forced) <= 0):
        raise CurveError(f"{path}: forced voltage does not rise monotonically")
    return forced, answer


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def rotate(x, y):
    return (x - y) / math.sqrt(2.0), (x + y) / math.sqrt(2.0)


def _monotonic(u, v, name):
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    if keep.sum() < MIN_POINTS:
        raise CurveError(f"{name}: curve folds back on itself")
    return u[keep], v[keep]


def gap(q_side, qb_side, points=4001):
    """u grid and v of the Q-side curve less v of the QB-side curve.

    q_side is (QB forced, Q answered); qb_side is (Q forced, QB answered).
    The gap is positive inside the lobe of the state Q = 1.
    """
    forced_qb, answer_q = q_side
    forced_q, answer_qb = qb_side
    u_a, v_a = _monotonic(*rotate(forced_qb, answer_q), "Q-side curve")
    u_b, v_b = _monotonic(*rotate(answer_qb, forced_q), "QB-side curve")
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not high > low:
        raise CurveError("the two curves share no range")
    u = np.linspace(low, high, points)
    return u, np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)


def lobe_squares(q_side, qb_side):
    """Sides of the largest squares in the Q = 1 and Q = 0 lobes (V)."""
    _, delta = gap(q_side, qb_side)
    return delta.max() / math.sqrt(2.0), (-delta).max() / math.sqrt(2.0)


def noise_margin(q_side, qb_side):
    """Static noise margin: the square of the smaller lobe (V).

    A negative value means that one lobe is missing and the cell has one
    stable state only.
    """
    return min(lobe_squares(q_side, qb_side))


def write_margin(write_side, hold_side):
    """Write margin for a write of Q from 1 to 0 (V).

    write_side is the Q-side curve with BL low; hold_side the QB-side curve.
    The margin is the smallest square between the curves on the old state's
    side, which runs from the Q = 1 end to the widest point of the new lobe.
    A negative value is the square that the old lobe still holds.
    """
    u, delta = gap(write_side, hold_side)
    opening = -delta
    right = u >= 0
    if not right.any():
        raise CurveError("the curves do not reach the diagonal")
    widest = np.flatnonzero(right)[np.argmax(opening[right])]
    return opening[: widest + 1].min() / math.sqrt(2.0)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CurveError("SIGNOFF_DIR is not set")
    return folder


def report(tool, figure, first_file, second_file, margin):
    """Prints one margin from two curves in the run folder, in mV; returns the exit code."""
    try:
        folder = run_folder()
        first = read_curve(os.path.join(folder, first_file))
        second = read_curve(os.path.join(folder, second_file))
        value = margin(first, second)
    except CurveError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {value * 1e3:.2f}")
    return 0
