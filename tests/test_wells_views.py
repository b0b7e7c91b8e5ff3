# ------------------------------------------------------------------------------
# test_wells_views.py    every cell and tile has its wells view beside it
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Netlists that instantiate cells or tiles, and the views that must pair up.
NETLISTS = ["cells/array16x16.sp", "benches/column.sp", "benches/iread.sp",
            "benches/snm.sp", "benches/wm.sp", "benches/retention.sp",
            "benches/latch.sp", "benches/tile.sp"]
PAIRS = {"cell10t": "cell10t_wells", "tile4x4": "tile4x4_wells"}


def joined(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(text):
    """(model, nodes) of every X line."""
    found = []
    for line in joined(text):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and len(words) > 2:
            found.append((words[-1], words[1:-1]))
    return found


def unpaired(text):
    """Row lines (WL, WWL, WWLB) used by a cell or tile view with no wells view on the same lines."""
    views = instances(text)
    misses = []
    for core, wells in PAIRS.items():
        core_rows = [tuple(nodes[-5:-2]) if core == "cell10t" else tuple(nodes[8:-2])
                     for model, nodes in views if model == core]
        wells_rows = [tuple(nodes[:3]) if wells == "cell10t_wells" else tuple(nodes[:-2])
                      for model, nodes in views if model == wells]
        for rows in set(core_rows):
            if core_rows.count(rows) != wells_rows.count(rows):
                misses.append((core, rows))
    return misses


CELL_AND_WELLS = """
XCELL_R0C0 BL0 BLB0 WL0 WWL0 WWLB0 VDD VSS cell10t
XWELLS_R0C0 WL0 WWL0 WWLB0 VDD VSS cell10t_wells
"""


def test_a_paired_cell_passes():
    assert unpaired(CELL_AND_WELLS) == []


def test_a_cell_without_wells_is_found():
    text = CELL_AND_WELLS + "XCELL_R1C0 BL0 BLB0 WL1 WWL1 WWLB1 VDD VSS cell10t\n"
    assert unpaired(text) == [("cell10t", ("WL1", "WWL1", "WWLB1"))]


def test_wells_on_the_wrong_row_are_found():
    text = CELL_AND_WELLS.replace("XWELLS_R0C0 WL0 WWL0 WWLB0", "XWELLS_R0C0 WL1 WWL1 WWLB1")
    assert unpaired(text) == [("cell10t", ("WL0", "WWL0", "WWLB0"))]


def test_a_tile_without_wells_is_found():
    tile = ("XTILE BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 WL0 WL1 WL2 WL3 WWL0 WWL1 WWL2 WWL3\n"
            "+ WWLB0 WWLB1 WWLB2 WWLB3 VDD VSS tile4x4\n")
    assert len(unpaired(tile)) == 1
    wells = "XTILE_WELLS WL0 WL1 WL2 WL3 WWL0 WWL1 WWL2 WWL3 WWLB0 WWLB1 WWLB2 WWLB3 VDD VSS tile4x4_wells\n"
    assert unpaired(tile + wells) == []


@pytest.mark.parametrize("netlist", NETLISTS)
def test_every_project_netlist_pairs_its_views(netlist):
    path = ROOT / netlist
    assert path.exists(), f"{netlist} is missing"
    text = path.read_text()
    assert any(model in PAIRS for model, _ in instances(text)), f"{netlist} holds no cell or tile"
    assert unpaired(text) == []


# ------------------------------------------------------------------------------
# Tile views
# ------------------------------------------------------------------------------

def elements(text):
    """Element lines of a netlist, dot lines dropped."""
    return [" ".join(line.split()) for line in joined(text) if not line.startswith(".")]


def split_views(lvs, wire):
    """Transistors of each view and the wire view's other elements."""
    lvs_lines, wire_lines = elements(lvs), elements(wire)
    return ([line for line in lvs_lines if line[0] in "xX"], [line for line in lvs_lines if line[0] not in "xX"],
            [line for line in wire_lines if line[0] in "xX"], [line for line in wire_lines if line[0] not in "xX"])


def test_the_lvs_view_is_the_wire_view_without_its_capacitors():
    lvs = (ROOT / "cells/tile4x4.sp").read_text()
    wire = (ROOT / "cells/tile4x4_wire.sp").read_text()
    lvs_devices, lvs_other, wire_devices, wire_other = split_views(lvs, wire)
    assert lvs_devices == wire_devices and len(lvs_devices) == 162
    assert lvs_other == []
    assert wire_other and all(line[0] in "cC" for line in wire_other)


def test_a_capacitor_in_the_lvs_view_or_a_lost_device_is_found():
    lvs = "XA Q QB VDD VDD pfet\nXB Q QB VSS VSS nfet\n"
    wire = lvs + "CW Q VSS 1f\n"
    assert split_views(lvs + "CW Q VSS 1f\n", wire)[1] == ["CW Q VSS 1f"]
    lost = split_views(lvs, wire.replace("XB Q QB VSS VSS nfet\n", ""))
    assert lost[0] != lost[2]


def test_each_pair_of_rows_has_its_ring_decoupling():
    for netlist, pairs in (("cells/tile4x4.sp", 2), ("cells/array16x16.sp", 8)):
        decaps = [line for line in elements((ROOT / netlist).read_text()) if line.startswith("XDECAP_P")]
        assert len(decaps) == pairs, netlist
        assert all(line.split()[1:5] == ["VDD", "VSS", "VDD", "VDD"] for line in decaps), netlist
