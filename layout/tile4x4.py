#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tile4x4.py    draws the 4 x 4 tile of cell10t
# ------------------------------------------------------------------------------
# python3 layout/tile4x4.py [--out build/gds/tile4x4.gds]

import argparse
import os

import gdstk

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA    = (68, 44)
MET2   = (69, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
NPC    = (95, 20)
LVTN   = (125, 44)

PIN  = {MET1: (68, 16), MET2: (69, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# ------------------------------------------------------------------------------
# Rules of the kit that set the pitch (um)
# ------------------------------------------------------------------------------

NWELL_WIDTH      = 0.84                 # nwell.1
DNWELL_TO_NWELL  = 4.5                  # nwell.7, deep n-well to an unrelated n-well
PDIFF_IN_NWELL   = 0.18                 # diff/tap.8, n-well enclosure of p+ diffusion
RING_OUTSIDE     = 0.4                  # nwell.5a, n-well ring past the deep n-well
RING_INSIDE      = 1.03                 # nwell.6, deep n-well past the ring's hole

# ------------------------------------------------------------------------------
# Pitch and stack of one row (um)
# ------------------------------------------------------------------------------
# A row runs from its VDD rail (y = 0) to the middle of the deep n-well it
# shares with the mirrored row above. The deep n-well keeps its spacing from
# the WWLB n-well, and the gap holds the read drivers MN7 and MN8 on the
# substrate. The n-well between the two WL p-wells is of minimum width about
# the mirror line.

ROWS    = 4
COLUMNS = 4

# pull-up MP1 and MP2 as drawn
MP_W = 0.42
MP_L = 0.75

MP_DIFF   = (0.845, 0.845 + MP_W)       # bottom and top of the pull-up's diffusion
WWLB_WELL = (0.635, max(0.635 + NWELL_WIDTH, MP_DIFF[1] + PDIFF_IN_NWELL))
DEEP_WELL = WWLB_WELL[1] + DNWELL_TO_NWELL

# A pull-up too wide for the minimum WWLB n-well pushes the deep n-well, and
# with it everything of the cell above STRETCH_Y, up by RISE. Only vertical
# wires cross STRETCH_Y, in the substrate gap above MN7 and MN8.
RISE      = WWLB_WELL[1] - WWLB_WELL[0] - NWELL_WIDTH
STRETCH_Y = 5.4
SPLIT     = (9.365 + RISE, 9.365 + RISE + NWELL_WIDTH)    # n-well between the WWL and WL p-wells
MIDDLE    = 12.565 + RISE                                 # n-well between the two WL p-wells

WIDTH  = 3.10
HEIGHT = MIDDLE + NWELL_WIDTH / 2

# decoupling PMOS in each deep n-well's ring, body on the ring
DECAP_W = 0.60
DECAP_L = 0.50

# Tile's ends past the outer columns
WELL_END     = 0.5                      # p-wells and WWLB n-well
LINE_END     = 1.75                     # WWLB, WWL and WL lines, past the VDD spine
GUARD        = (2.445, 0.645)           # middle of the guard ring's sides, x and y

# Row lines on metal 1 (bottom, top); VDD is shared with the next pair
VDD_LINE  = (-0.15, 0.15)
WWLB_LINE = (0.94, 1.17)
VSS_LINE  = (2.755, 3.055)
WWL_LINE  = (9.185 + RISE, 9.415 + RISE)
WL_LINE   = (10.155 + RISE, 10.385 + RISE)

GRID = 0.005


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def contacts(cell, x0, y0, count):
    """Column of 0.17 um contacts at a pitch of 0.34 um from (x0, y0) up."""
    for index in range(count):
        y = y0 + 0.34 * index
        box(cell, LICON, x0, y, x0 + 0.17, y + 0.17)
    return y0 + 0.34 * (count - 1) + 0.17


def fill(cell, x, y0, y1, vertical=True):
    """As many contacts as fit 0.06 um inside y0..y1, centred on x."""
    count = int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1
    first = (y0 + y1) / 2 - 0.34 * (count - 1) / 2 - 0.085
    for index in range(count):
        y = first + 0.34 * index
        if vertical:
            box(cell, LICON, x - 0.085, y, x + 0.085, y + 0.17)
        else:
            box(cell, LICON, y, x - 0.085, y + 0.17, x + 0.085)
    return first, first + 0.34 * (count - 1) + 0.17


def strap(cell, x0, y0, count):
    """Diffusion contacts with their interconnect, 0.08 um past both ends."""
    top = contacts(cell, x0, y0, count)
    box(cell, LI, x0, y0 - 0.08, x0 + 0.17, top + 0.08)


def poly_contact(cell, x0, y0):
    """Poly contact at (x0, y0) with its nitride cut."""
    box(cell, LICON, x0, y0, x0 + 0.17, y0 + 0.17)
    box(cell, NPC, x0 - 0.1, y0 - 0.1, x0 + 0.27, y0 + 0.27)


def via_stack(cell, x, y, from_li=True):
    """Metal 1 to metal 2 centred on (x, y), from the interconnect below."""
    if from_li:
        box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def label(cell, layer, text, x, y):
    box(cell, PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07)
    cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ------------------------------------------------------------------------------
# Half cell
# ------------------------------------------------------------------------------
# The left half holds MP1, MN1, MN3, MN5 and MN7; the right half is its mirror
# image. Sources on the cell edge (VDD, VSS) are shared with the neighbour.
# Gates run along the bitlines, so W is vertical and every device of a kind
# has the same orientation.

def half(cell):
    # pull-up MP1 in the WWLB n-well. Its gate starts 0.14 um into the cell and
    # the drain contact follows the gate. A gate longer than 0.75 um needs the
    # WWLB tap moved, and one wider than 0.6 um the cross-coupling.
    bottom, top = MP_DIFF
    drain = 0.14 + MP_L + 0.055
    box(cell, DIFF, -0.125, bottom, drain + 0.21, top)
    box(cell, POLY, 0.14, bottom - 0.13, 0.14 + MP_L, top + 0.13)
    contacts(cell, -0.085, bottom + 0.125, 1)
    box(cell, LI, -0.085, -0.085, 0.085, bottom + 0.375)
    box(cell, MCON, -0.085, -0.085, 0.085, 0.085)
    contacts(cell, drain, bottom + 0.125, 1)
    box(cell, PSDM, -0.25, bottom - 0.125, drain + 0.355, top + 0.125)

    # storage node Q: MP1 drain up the gap, over to MN1 and MN3
    box(cell, LI, drain, bottom + 0.045, 1.205, bottom + 0.375)
    box(cell, LI, 1.035, bottom + 0.045, 1.205, 6.125)
    box(cell, LI, 0.555, 5.955, 1.205, 6.125)

    # gate QB of MP1, MN7 and MN1
    box(cell, POLY, 0.14, top + 0.13, 0.44, 8.315)

    # read driver MN7, 1.68/0.50, on the substrate
    box(cell, DIFF, -0.125, 3.555, 0.905, 5.235)
    box(cell, POLY, 0.14, 3.425, 0.64, 5.365)
    strap(cell, -0.085, 3.63, 5)
    strap(cell, 0.695, 3.63, 5)
    box(cell, NSDM, -0.25, 3.43, 1.55, 5.36)

    # VSS of MN7 and MN1 down the cell edge to the VSS line
    box(cell, LI, -0.085, 2.82, 0.085, 8.1)
    box(cell, MCON, -0.085, 2.82, 0.085, 2.99)

    # QMID: MN7 drain, over Q on metal 1, up to MN3 and MN5
    box(cell, LI, 0.695, 3.55, 0.865, 5.785)
    box(cell, MCON, 0.695, 5.615, 0.865, 5.785)
    box(cell, MET1, 0.665, 5.555, 0.895, 6.495)
    box(cell, MET1, 0.665, 6.265, 1.415, 6.495)
    box(cell, MCON, 1.185, 6.295, 1.355, 6.465)
    box(cell, LI, 1.185, 6.295, 1.355, 12.23)

    # pull-down MN1, 0.84/0.30, and write access MN3, 1.68/0.35, in the WWL p-well.
    # Their shared drain widens to MN3's width 0.075 um clear of MN1's gate
    # line, the poly to diffusion spacing.
    box(cell, DIFF, -0.125, 7.345, 0.515, 8.185)
    box(cell, DIFF, 0.515, 7.345, 1.395, 9.025)
    box(cell, POLY, 0.78, 7.215, 1.13, 9.465)
    contacts(cell, -0.085, 7.51, 2)
    strap(cell, 0.555, 7.42, 4)
    box(cell, LI, 0.555, 5.955, 0.725, 7.5)
    strap(cell, 1.185, 7.42, 5)
    poly_contact(cell, 0.83, 9.215)
    box(cell, LI, 0.83, 9.135, 1.0, 9.465)
    box(cell, MCON, 0.83, 9.215, 1.0, 9.385)
    box(cell, NSDM, -0.25, 7.22, 1.55, 8.33)
    box(cell, NSDM, 0.37, 8.33, 1.55, 9.15)

    # WWL p-well tap
    box(cell, TAP, -0.245, 8.455, 0.245, 8.705)
    contacts(cell, -0.085, 8.495, 1)
    box(cell, LI, -0.085, 8.415, 0.085, 9.465)
    box(cell, MCON, -0.085, 9.215, 0.085, 9.385)
    box(cell, PSDM, -0.37, 8.33, 0.37, 9.2)

    # bitline access MN5, 1.68/0.35, in the WL p-well
    box(cell, DIFF, 0.515, 10.545, 1.395, 12.225)
    box(cell, POLY, 0.78, 10.105, 1.13, 12.355)
    # The bitline contacts start 0.17 um above the WL contact's interconnect,
    # so there is room for four, not five.
    strap(cell, 0.555, 10.685, 4)
    strap(cell, 1.185, 10.62, 5)
    poly_contact(cell, 0.83, 10.185)
    box(cell, LI, 0.83, 10.105, 1.0, 10.435)
    box(cell, MCON, 0.83, 10.185, 1.0, 10.355)
    via_stack(cell, 0.64, 11.45)
    box(cell, NSDM, 0.39, 10.42, 1.55, 12.35)

    # WL p-well tap
    box(cell, TAP, -0.245, 11.2, 0.245, 11.45)
    contacts(cell, -0.085, 11.24, 1)
    box(cell, LI, -0.085, 10.185, 0.085, 11.49)
    box(cell, MCON, -0.085, 10.185, 0.085, 10.355)
    box(cell, PSDM, -0.37, 11.075, 0.37, 11.575)


def middle(cell):
    # WWLB n-well tap
    box(cell, TAP, 1.425, 0.85, 1.675, 1.26)
    contacts(cell, 1.465, 0.97, 1)
    box(cell, LI, 1.465, 0.85, 1.635, 1.26)
    box(cell, MCON, 1.465, 0.97, 1.635, 1.14)
    box(cell, NSDM, 1.30, 0.72, 1.80, 1.39)

    # substrate tap
    box(cell, TAP, 1.425, 2.7, 1.675, 3.11)
    contacts(cell, 1.465, 2.82, 1)
    box(cell, LI, 1.465, 2.74, 1.635, 3.07)
    box(cell, MCON, 1.465, 2.82, 1.635, 2.99)
    box(cell, PSDM, 1.30, 2.575, 1.80, 3.235)

    # Cross-coupling on poly: each gate line reaches under the opposite storage
    # node's strap. The two branches sit at different heights, so the only
    # departure from the mirror image is their height.
    box(cell, POLY, 0.44, 1.825, 1.845, 1.975)
    box(cell, POLY, 1.845, 1.735, 2.115, 2.065)
    poly_contact(cell, 1.895, 1.815)
    box(cell, POLY, 1.255, 2.425, WIDTH - 0.44, 2.575)
    box(cell, POLY, 0.985, 2.335, 1.255, 2.665)
    poly_contact(cell, 1.035, 2.415)


def cell10t():
    drawn = gdstk.Cell("drawn")
    left = gdstk.Cell("left")
    half(left)
    for shape in left.polygons:
        drawn.add(shape.copy(), shape.copy().mirror((WIDTH / 2, 0), (WIDTH / 2, 1)))
    middle(drawn)

    cell = gdstk.Cell("cell10t")
    for shape in drawn.polygons:
        points = [(x, snap(y + RISE) if y > STRETCH_Y else y) for x, y in shape.points]
        cell.add(gdstk.Polygon(points, layer=shape.layer, datatype=shape.datatype))
    return cell


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
# Rows 0 and 1 share one deep n-well, rows 2 and 3 another. Odd rows are
# mirrored about the middle of their deep n-well.

def row_y(row, y):
    """Height in the tile of a row-relative y."""
    pair = row // 2
    base = pair * 2 * HEIGHT
    return base + (2 * HEIGHT - y if row % 2 else y)


def row_box(cell, layer, row, x0, y0, x1, y1):
    low, high = sorted((row_y(row, y0), row_y(row, y1)))
    box(cell, layer, x0, low, x1, high)


def band(cell, layer, outer, inner):
    """Rectangle outer less rectangle inner, each as (x0, y0, x1, y1)."""
    cell.add(*gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]),
                            gdstk.rectangle(inner[:2], inner[2:]), "not",
                            layer=layer[0], datatype=layer[1]))


def decap(cell, x, bottom, guard_x):
    """PMOS in the ring's left side at x, S and D on VDD, gate on the guard
    ring (VSS). Its body is the ring, so LVS sees the deep n-well's net.
    Returns the height where the ring tap can start."""
    left = x - 0.145
    diff_bottom = bottom + 0.25
    gate = diff_bottom + 0.285
    diff_top = gate + DECAP_L + 0.285
    box(cell, DIFF, left, diff_bottom, left + DECAP_W, diff_top)
    box(cell, PSDM, left - 0.125, diff_bottom - 0.125, left + DECAP_W + 0.125, diff_top + 0.125)

    # gate, out to a contact beside the diffusion and over to the guard ring
    middle = gate + DECAP_L / 2
    box(cell, POLY, x - 0.675, gate, left + DECAP_W + 0.13, gate + DECAP_L)
    box(cell, POLY, x - 0.675, middle - 0.165, x - 0.345, middle + 0.165)
    poly_contact(cell, x - 0.595, middle - 0.085)
    box(cell, LI, -guard_x - 0.15, middle - 0.085, x - 0.345, middle + 0.085)

    # source and drain under the ring tap's column, with their own via
    via_y = diff_top + 0.3
    box(cell, LICON, x - 0.085, diff_bottom + 0.06, x + 0.085, diff_bottom + 0.23)
    box(cell, LICON, x - 0.085, diff_top - 0.23, x + 0.085, diff_top - 0.06)
    box(cell, LI, x - 0.085, diff_bottom - 0.02, x + 0.085, via_y + 0.165)
    via_stack(cell, x, via_y)
    return via_y + 0.4


def tile():
    cell = gdstk.Cell("tile4x4")
    unit = cell10t()
    right = COLUMNS * WIDTH
    height = ROWS * HEIGHT
    deep_end = WELL_END + RING_INSIDE
    ring_x = WELL_END + (RING_INSIDE + RING_OUTSIDE) / 2
    guard_x, guard_y = GUARD

    for row in range(ROWS):
        for column in range(COLUMNS):
            origin = (column * WIDTH, row_y(row, 0))
            cell.add(gdstk.Reference(unit, origin, x_reflection=bool(row % 2)))

    # WWLB n-well of each row
    for row in range(ROWS):
        row_box(cell, NWELL, row, -WELL_END, WWLB_WELL[0], right + WELL_END, WWLB_WELL[1])

    # deep n-well, its ring and the n-well between the p-wells, one for each pair
    for pair in range(ROWS // 2):
        base = pair * 2 * HEIGHT
        bottom, top = base + DEEP_WELL, base + 2 * HEIGHT - DEEP_WELL
        box(cell, DNWELL, -deep_end, bottom, right + deep_end, top)
        band(cell, NWELL,
             (-deep_end - RING_OUTSIDE, bottom - RING_OUTSIDE,
              right + deep_end + RING_OUTSIDE, top + RING_OUTSIDE),
             (-WELL_END, bottom + RING_INSIDE, right + WELL_END, top - RING_INSIDE))
        for row in (2 * pair, 2 * pair + 1):
            row_box(cell, NWELL, row, -WELL_END, SPLIT[0], right + WELL_END, SPLIT[1])
        row_box(cell, NWELL, 2 * pair, -WELL_END, MIDDLE, right + WELL_END, 2 * HEIGHT - MIDDLE)

        # ring taps on both sides, up to the VDD spines; the left one starts
        # above the decoupling PMOS
        start = decap(cell, -ring_x, bottom, guard_x)
        for x, tap_bottom in ((-ring_x, start), (right + ring_x, bottom - 0.2)):
            box(cell, TAP, x - 0.205, tap_bottom, x + 0.205, top + 0.2)
            box(cell, NSDM, x - 0.33, tap_bottom - 0.125, x + 0.33, top + 0.325)
            first, last = fill(cell, x, tap_bottom, top + 0.2)
            box(cell, LI, x - 0.085, first - 0.08, x + 0.085, last + 0.08)
            for y in (max(bottom + 1.5, tap_bottom + 0.5), base + HEIGHT, top - 1.5):
                via_stack(cell, x, y)

    # low threshold over every device
    box(cell, LVTN, -0.45, 0.5, right + 0.45, height - 0.5)

    # substrate guard ring
    outer = (-guard_x - 0.205, -guard_y - 0.205, right + guard_x + 0.205, height + guard_y + 0.205)
    inner = (-guard_x + 0.205, -guard_y + 0.205, right + guard_x - 0.205, height + guard_y - 0.205)
    band(cell, TAP, outer, inner)
    band(cell, LI, outer, inner)
    band(cell, PSDM, (outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125),
         (inner[0] + 0.125, inner[1] + 0.125, inner[2] - 0.125, inner[3] - 0.125))
    for x in (-guard_x, right + guard_x):
        fill(cell, x, outer[1] + 0.35, outer[3] - 0.35)
    for y in (-guard_y, height + guard_y):
        fill(cell, y, inner[0] + 0.35, inner[2] - 0.35, vertical=False)

    # supply spines on metal 2: VDD over the ring taps, VSS over the guard ring
    for x in (-ring_x, right + ring_x):
        box(cell, MET2, x - 0.13, -0.16, x + 0.13, height + 0.16)
        for pair_line in range(ROWS // 2 + 1):
            via_stack(cell, x, pair_line * 2 * HEIGHT, from_li=False)
    for x in (-guard_x, right + guard_x):
        box(cell, MET2, x - 0.13, outer[1], x + 0.13, outer[3])
        for y in (-guard_y, height + guard_y):
            via_stack(cell, x, y)

    # row lines on metal 1
    for pair_line in range(ROWS // 2 + 1):
        y = pair_line * 2 * HEIGHT
        box(cell, MET1, -ring_x - 0.185, y + VDD_LINE[0], right + ring_x + 0.185, y + VDD_LINE[1])
    for row in range(ROWS):
        row_box(cell, MET1, row, -guard_x - 0.13, VSS_LINE[0], right + guard_x + 0.13, VSS_LINE[1])
        for x in (-guard_x, right + guard_x):
            via_stack(cell, x, row_y(row, sum(VSS_LINE) / 2))
        for name, line in (("WWLB", WWLB_LINE), ("WWL", WWL_LINE), ("WL", WL_LINE)):
            row_box(cell, MET1, row, -LINE_END, line[0], right + LINE_END, line[1])
            label(cell, MET1, f"{name}{row}", 0.15 - LINE_END, row_y(row, sum(line) / 2))

    # bitlines on metal 2
    for column in range(COLUMNS):
        for name, x in (("BL", 0.64), ("BLB", WIDTH - 0.64)):
            x += column * WIDTH
            box(cell, MET2, x - 0.13, -0.3, x + 0.13, height + 0.3)
            label(cell, MET2, f"{name}{column}", x, height + 0.15)

    label(cell, MET2, "VDD", -ring_x, HEIGHT)
    label(cell, MET2, "VSS", -guard_x, HEIGHT)

    cell.flatten()
    return cell


def main():
    parser = argparse.ArgumentParser(description="draw the 4 x 4 tile")
    parser.add_argument("--out", default="build/gds/tile4x4.gds", help="GDS file to write")
    out = parser.parse_args().out
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(tile())
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
