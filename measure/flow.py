# ------------------------------------------------------------------------------
# flow.py    reports of the sequencer's OpenROAD flow
# ------------------------------------------------------------------------------

import re
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"

SLACK       = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", re.M)
STARTPOINT  = re.compile(r"^Startpoint: ", re.M)
ROUTE_DRC   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA     = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
CELL_AREA   = re.compile(rf"^Cell area {NUMBER} um\^2\s*$", re.M)
CORE_AREA   = re.compile(rf"^Core area {NUMBER} um\^2\s*$", re.M)
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}%\s*$", re.M)
ANNOTATED   = re.compile(r"^\s*vcd\s+(\d+)\s*$", re.M)
UNANNOTATED = re.compile(r"^\s*unannotated\s+(\d+)\s*$", re.M)
SPEF_MISS   = re.compile(r"^\[WARNING STA-\d+\] .*\.spef line \d+, .* not found\.?\s*$", re.M)
FIGURE      = re.compile(rf"^(\w+) = {NUMBER}\s*$", re.M)


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def worst_slack(text, name="report"):
    """Least slack in a report_checks report, in ns."""
    found = SLACK.findall(text)
    if not found:
        raise ValueError(f"{name}: no slack")
    if len(found) != len(STARTPOINT.findall(text)):
        raise ValueError(f"{name}: {len(STARTPOINT.findall(text))} paths but {len(found)} slack lines")
    values = []
    for value, state in found:
        value = float(value)
        if (state == "VIOLATED") != (value < 0):
            raise ValueError(f"{name}: slack {value} marked {state}")
        values.append(value)
    return min(values)


def worst(per_corner):
    """The corner with the least value, and that value."""
    if not per_corner:
        raise ValueError("no corner")
    corner = min(per_corner, key=per_corner.get)
    return corner, per_corner[corner]


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_violations(text, name="route log"):
    """The detailed router's DRC count after its last iteration."""
    found = ROUTE_DRC.findall(text)
    if not found:
        raise ValueError(f"{name}: no DRC count of the detailed router")
    return int(found[-1])


def antenna_violations(text, name="route log"):
    """Nets that break the antenna rule in the last check of the routed design."""
    found = ANTENNA.findall(text)
    if not found:
        raise ValueError(f"{name}: no antenna check")
    return int(found[-1])


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def areas(text, name="area report"):
    """Standard-cell and core area in um^2."""
    cells, core = CELL_AREA.findall(text), CORE_AREA.findall(text)
    if len(cells) != 1 or len(core) != 1:
        raise ValueError(f"{name}: needs one cell area and one core area line")
    cells, core = float(cells[0]), float(core[0])
    if not 0 < cells <= core:
        raise ValueError(f"{name}: cell area {cells} um^2 outside the core's {core} um^2")
    return cells, core


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power(text, name="power report"):
    """Total and leakage power of a report_power table, in W."""
    found = POWER_TOTAL.findall(text)
    if len(found) != 1:
        raise ValueError(f"{name}: needs one Total row")
    internal, switching, leakage, total = (float(value) for value in found[0][:4])
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 0.01 * total + 1e-15:
        raise ValueError(f"{name}: Total row does not add up")
    return total, leakage


def annotation(text, name="power report"):
    """Pins whose activity came from the VCD, and pins left to propagation."""
    annotated, left = ANNOTATED.findall(text), UNANNOTATED.findall(text)
    if len(annotated) != 1 or len(left) != 1:
        raise ValueError(f"{name}: no VCD annotation count")
    return int(annotated[0]), int(left[0])


def spef_misses(text):
    """Lines of a SPEF that the timer could not place on the design."""
    return SPEF_MISS.findall(text)


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

def figures(text):
    """name = number lines, as a dict."""
    return {name: float(value) for name, value in FIGURE.findall(text)}
