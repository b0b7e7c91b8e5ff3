# ------------------------------------------------------------------------------
# snm.py    hold noise margin of one cell
# ------------------------------------------------------------------------------
# Reads the two half-cell curves that benches/snm.sp writes into the run
# folder and prints the side of the largest square in the smaller lobe.

import sys

from measure import butterfly

Q_SIDE  = "snm_q.dat"
QB_SIDE = "snm_qb.dat"


def main():
    return butterfly.report("snm", "snm_mv", Q_SIDE, QB_SIDE, butterfly.noise_margin)


if __name__ == "__main__":
    sys.exit(main())
