#!/usr/bin/env python3
# =============================================================================
#  write_margin.py               bitline flip voltage from a write sweep
# =============================================================================

import os
import sys

import numpy as np

import sweep
from sweep import SweepError

SWEEP_FILE = "write_sweep.dat"
COLUMNS = ["v-sweep", "v(vdd)", "v(bl)", "v(xdut.q)", "v(xdut.qb)"]


def read_sweep(path):
    return sweep.read_sweep(path, COLUMNS, 3)


# -----------------------------------------------------------------------------
#  Flip point
# -----------------------------------------------------------------------------

def flip_voltage(data):
    """Bitline voltage at which Q falls through QB, in volts."""
    vdd, bitline, q, qb = float(np.median(data[:, 1])), data[:, 2], data[:, 3], data[:, 4]
    if bitline[0] < 0.99 * vdd:
        raise SweepError(f"sweep starts at BL = {bitline[0]:.3f} V, not at VDD = {vdd:.3f} V")
    if np.any(np.diff(bitline) >= 0):
        raise SweepError("bitline does not fall monotonically")
    if q[0] <= qb[0]:
        raise SweepError("cell does not hold 1 at the start of the sweep")

    # The first crossing is the flip, and Q must stay low to the end of the
    # sweep, or a glitch would be taken for the flip
    difference = q - qb
    below = np.flatnonzero(difference <= 0)
    if len(below) == 0:
        raise SweepError(f"no flip down to BL = {bitline[-1]:.3f} V")
    index = below[0]
    back = np.flatnonzero(difference[index:] > 0)
    if len(back):
        raise SweepError(f"cell flips at BL = {bitline[index]:.3f} V and back at "
                         f"BL = {bitline[index + back[0]]:.3f} V")
    before, after = difference[index - 1], difference[index]
    share = before / (before - after)
    return bitline[index - 1] + share * (bitline[index] - bitline[index - 1])


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        flip = flip_voltage(read_sweep(os.path.join(folder, SWEEP_FILE)))
    except SweepError as error:
        print(f"write_margin.py: {error}", file=sys.stderr)
        return 1
    print(f"flip_mv = {1000 * flip:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
