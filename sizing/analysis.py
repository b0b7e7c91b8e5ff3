# ------------------------------------------------------------------------------
# analysis.py    curve arithmetic for the sizing tables
# ------------------------------------------------------------------------------

import math

import numpy as np


def read_columns(path, count):
    """wrdata output: x, y pairs for each vector. Returns x and the count y columns."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * count} columns and 2 or more rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def gm_over_id(vgs, current):
    """gm/ID in 1/V from a drain current against gate voltage; current must be positive."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if np.any(current <= 0):
        raise ValueError("gm/ID needs a positive current at every point")
    return np.gradient(np.log(current), vgs)


def threshold(vgs, current, level):
    """Gate voltage at which a rising current first reaches level (constant-current threshold)."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    above = np.nonzero(current >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"the current does not cross {level:g} A inside the sweep")
    index = above[0]
    low, high = math.log(current[index - 1]), math.log(current[index])
    share = (math.log(level) - low) / (high - low)
    return vgs[index - 1] + share * (vgs[index] - vgs[index - 1])


def value_at(x, y, where):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if not x[0] <= where <= x[-1]:
        raise ValueError(f"{where:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(where, x, y))


def crossing(time, signal, level, rising, after=0.0):
    """First time after 'after' at which the signal crosses level in the given direction."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    above = signal >= level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    edges = [index for index in edges if time[index + 1] > after]
    if not edges:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")
    index = edges[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def sigma(values):
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))
