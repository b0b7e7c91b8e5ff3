# ------------------------------------------------------------------------------
# snm.py    hold noise margin of one cell
# ------------------------------------------------------------------------------
# Reads the two half-cell curves that benches/snm.sp writes into the run
# folder and prints the side of the largest square in the smaller lobe.

import os
import sys

from measure import butterfly

Q_SIDE  = "snm_q.dat"
QB_SIDE = "snm_qb.dat"


def measure(folder):
    q_side = butterfly.read_curve(os.path.join(folder, Q_SIDE))
    qb_side = butterfly.read_curve(os.path.join(folder, QB_SIDE))
    return butterfly.noise_margin(q_side, qb_side)


def main():
    try:
        margin = measure(butterfly.run_folder())
    except butterfly.CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
