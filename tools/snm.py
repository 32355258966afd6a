#!/usr/bin/env python3
# =============================================================================
#  snm.py                        read SNM from a butterfly sweep pair
# =============================================================================

import math
import os
import sys

import numpy as np

import sweep
from sweep import SweepError

FORCED_Q_FILE = "butterfly_q.dat"
FORCED_QB_FILE = "butterfly_qb.dat"
COLUMNS = ["v-sweep", "v(vdd)", "v(xdut.q)", "v(xdut.qb)"]

# Sweep ends must reach the rails within this share of VDD
END_TOLERANCE = 0.01
# A forced node may sit this far from its source (forcing resistor drop)
FORCE_TOLERANCE = 1e-3
# Lobes smaller than this are numerical ripple, not a stable state
LOBE_FLOOR = 1e-4
GRID_POINTS = 20001


def read_sweep(path):
    return sweep.read_sweep(path, COLUMNS, 10)


def check_sweep(path, data, forced_column):
    swept = data[:, 0]
    vdd = float(np.median(data[:, 1]))
    if vdd <= 0:
        raise SweepError(f"{path}: supply {vdd} V")
    if np.any(np.diff(swept) <= 0):
        raise SweepError(f"{path}: sweep does not rise monotonically")
    if swept[0] > END_TOLERANCE * vdd or swept[-1] < (1 - END_TOLERANCE) * vdd:
        raise SweepError(
            f"{path}: sweep covers {swept[0]:.3f} to {swept[-1]:.3f} V, "
            f"not 0 to {vdd:.3f} V (truncated)")
    if np.max(np.abs(data[:, forced_column] - swept)) > FORCE_TOLERANCE:
        raise SweepError(f"{path}: {COLUMNS[forced_column]} does not follow the sweep")
    return vdd


# -----------------------------------------------------------------------------
#  Largest square per lobe
# -----------------------------------------------------------------------------

def rotate(x, y):
    # Axes turned by 45 degrees: a square's diagonal lies along v at fixed u
    return (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)


def lobe_squares(q_forced, qb_forced):
    """Side of the largest square in each lobe, upper-left first, in volts.

    q_forced holds (Q, QB) with Q swept; qb_forced holds (Q, QB) with QB swept.
    """
    u_a, v_a = rotate(q_forced[:, 0], q_forced[:, 1])
    u_b, v_b = rotate(qb_forced[:, 0], qb_forced[:, 1])

    # Q swept upward moves u upward; QB swept upward moves it downward
    u_b, v_b = u_b[::-1], v_b[::-1]
    for name, u in (("QB against Q", u_a), ("Q against QB", u_b)):
        if np.any(np.diff(u) <= 0):
            raise SweepError(f"transfer curve {name} folds back")

    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high <= low:
        raise SweepError("transfer curves do not overlap")
    u = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)

    # Split into runs of one sign; the metastable point is a change from + to -
    sign = np.where(gap > 0, 1, -1)
    edges = np.flatnonzero(np.diff(sign)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(u)]))
    runs = [(sign[start], start, stop) for start, stop in zip(starts, stops)]

    best = None
    for left, right in zip(runs, runs[1:]):
        if left[0] > 0 and right[0] < 0:
            upper_left = gap[left[1]:left[2]].max() / math.sqrt(2)
            lower_right = -gap[right[1]:right[2]].min() / math.sqrt(2)
            if best is None or min(upper_left, lower_right) > min(best):
                best = (upper_left, lower_right)

    if best is None or min(best) < LOBE_FLOOR:
        raise SweepError("butterfly has no two lobes (cell is not bistable)")
    return best


def read_snm(folder):
    q_path = os.path.join(folder, FORCED_Q_FILE)
    qb_path = os.path.join(folder, FORCED_QB_FILE)
    q_data = read_sweep(q_path)
    qb_data = read_sweep(qb_path)
    vdd_q = check_sweep(q_path, q_data, 2)
    vdd_qb = check_sweep(qb_path, qb_data, 3)
    if abs(vdd_q - vdd_qb) > 1e-3:
        raise SweepError(f"supplies differ between sweeps: {vdd_q} and {vdd_qb} V")
    return lobe_squares(q_data[:, 2:4], qb_data[:, 2:4])


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        upper_left, lower_right = read_snm(folder)
    except SweepError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {1000 * min(upper_left, lower_right):.2f}")
    print(f"snm_upper_left_mv = {1000 * upper_left:.2f}")
    print(f"snm_lower_right_mv = {1000 * lower_right:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
