# ------------------------------------------------------------------------------
# wm.py    write margin of one cell
# ------------------------------------------------------------------------------
# Reads the write curve (Q against forced QB, BL low) and the hold curve
# (QB against forced Q) that benches/wm.sp writes into the run folder.

import os
import sys

from measure import butterfly

WRITE_SIDE = "wm_write.dat"
HOLD_SIDE  = "wm_hold.dat"


def measure(folder):
    write_side = butterfly.read_curve(os.path.join(folder, WRITE_SIDE))
    hold_side = butterfly.read_curve(os.path.join(folder, HOLD_SIDE))
    return butterfly.write_margin(write_side, hold_side)


def main():
    try:
        margin = measure(butterfly.run_folder())
    except butterfly.CurveError as error:
        print(f"wm: {error}", file=sys.stderr)
        return 1
    print(f"margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
