#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# snm_square.py  hold SNM from the butterfly of two curves
# ----------------------------------------------------------------------------
"""Largest square in each lobe of a bitcell butterfly.

The first curve is the sweep of Q with QB recorded, the second the sweep of
QB with Q recorded. Both are plain two-column files (input, output) as ngspice
wrdata writes them. Without arguments the files are read from $SIGNOFF_DIR, or
from the current directory when it is not set.

The square side of a lobe is the largest distance between the two curves along
a 45 degree line, measured along either axis. Both curves are piecewise linear,
so the distance is taken exactly at the union of their breakpoints.
"""

import math
import os
import sys

import numpy as np

FORWARD_FILE = "snm_forward.dat"
BACKWARD_FILE = "snm_backward.dat"

# Lobes smaller than this fraction of the supply are taken as noise
LOBE_FLOOR = 0.01


class CurveError(Exception):
    pass


def read_curve(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CurveError(f"{path}: cannot read ({error})") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two columns")
        try:
            pair = [float(field) for field in fields]
        except ValueError as error:
            raise CurveError(f"{path}:{number}: not a number") from error
        if not all(math.isfinite(value) for value in pair):
            raise CurveError(f"{path}:{number}: value not finite")
        rows.append(pair)

    if len(rows) < 3:
        raise CurveError(f"{path}: fewer than three points")
    curve = np.array(rows)
    if np.any(np.diff(curve[:, 0]) <= 0):
        raise CurveError(f"{path}: sweep is not strictly increasing")
    return curve


def rotated(x, y, path):
    """Return (u, v) with u along (1, -1) and v along (1, 1)."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    if np.any(np.diff(u) <= 0):
        raise CurveError(f"{path}: not a falling inverter characteristic")
    return u, v


def lobes(forward, backward, forward_name="forward", backward_name="backward"):
    """Return (low, high) square sides in volts.

    The low lobe is the one on the Q < QB side of the butterfly, the high
    lobe the one on the Q > QB side.
    """
    # Both in the (Q, QB) plane, the backward curve reversed so u rises
    u_forward, v_forward = rotated(forward[:, 0], forward[:, 1], forward_name)
    u_backward, v_backward = rotated(
        backward[::-1, 1], backward[::-1, 0], backward_name
    )

    start = max(u_forward[0], u_backward[0])
    stop = min(u_forward[-1], u_backward[-1])
    if stop <= start:
        raise CurveError("curves do not overlap")
    grid = np.union1d(u_forward, u_backward)
    grid = grid[(grid >= start) & (grid <= stop)]
    distance = np.interp(grid, u_forward, v_forward) - np.interp(
        grid, u_backward, v_backward
    )

    span = max(np.ptp(forward[:, 0]), np.ptp(backward[:, 0]))
    floor = LOBE_FLOOR * span

    # Split into runs of one sign above the floor
    regions = []
    for value in distance:
        sign = 1 if value > floor else -1 if value < -floor else 0
        if sign == 0:
            continue
        if regions and regions[-1][0] == sign:
            regions[-1][1] = max(regions[-1][1], abs(value))
        else:
            regions.append([sign, abs(value)])

    if len(regions) != 2 or regions[0][0] == regions[1][0]:
        raise CurveError(f"curves form {len(regions)} lobes, not two")

    # A lobe must close at a stable point, not run off the end of a sweep
    if abs(distance[0]) > floor or abs(distance[-1]) > floor:
        raise CurveError("a lobe is open at the end of the sweep")
    low = regions[0][1] / math.sqrt(2)
    high = regions[1][1] / math.sqrt(2)
    return low, high


def main(argv):
    if len(argv) == 3:
        forward_path, backward_path = argv[1], argv[2]
    elif len(argv) == 1:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        forward_path = os.path.join(folder, FORWARD_FILE)
        backward_path = os.path.join(folder, BACKWARD_FILE)
    else:
        print("usage: snm_square.py [FORWARD BACKWARD]", file=sys.stderr)
        return 2

    try:
        forward = read_curve(forward_path)
        backward = read_curve(backward_path)
        low, high = lobes(forward, backward, forward_path, backward_path)
    except CurveError as error:
        print(f"snm_square: {error}", file=sys.stderr)
        return 1

    print(f"lobe_low_mv = {low * 1e3:.3f}")
    print(f"lobe_high_mv = {high * 1e3:.3f}")
    print(f"hold_mv = {min(low, high) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
