# ------------------------------------------------------------------------------
# wm.py    write margin of one cell
# ------------------------------------------------------------------------------
# Reads the write curve (Q against forced QB, BL low) and the hold curve
# (QB against forced Q) that benches/wm.sp writes into the run folder.

import sys

from measure import butterfly

WRITE_SIDE = "wm_write.dat"
HOLD_SIDE  = "wm_hold.dat"


def main():
    return butterfly.report("wm", "margin_mv", WRITE_SIDE, HOLD_SIDE, butterfly.write_margin)


if __name__ == "__main__":
    sys.exit(main())
