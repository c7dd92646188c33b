#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py  latch-up distance and wide-metal spacing on a GDS
# ----------------------------------------------------------------------------
"""Measure LU.b and the wide-metal spacings (M1.e to M5.f, TM2.bR) on a GDS."""

import argparse
import math
import os
import sys

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# rule, layer, width above, run above, least space (um)
SPACINGS = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
]

LATCHUP_UM = 20.0
CIRCLE_POINTS = 64


# ----------------------------------------------------------------------------
# Layout access
# ----------------------------------------------------------------------------

def load(path, top_name):
    if not os.path.isfile(path):
        raise ValueError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"unreadable layout {path}: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise ValueError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    found = kdb.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def grown(ties, distance, dbu):
    """Ties grown by a Euclidean distance, as the Minkowski sum with a circle."""
    radius = distance / dbu
    # The polygon is drawn outside the circle, so no point of it lies closer
    # than the radius and the grown area never falls short.
    scale = radius / math.cos(math.pi / CIRCLE_POINTS)
    circle = kdb.Polygon([kdb.Point(round(scale * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                    round(scale * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                          for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle)


def latchup(layout, top):
    """Farthest distance from N+ Activ in the P-well to a contacted pSD tie, in um."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    n_active = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if n_active.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf

    low, high = 0.0, 2 * LATCHUP_UM
    if not (n_active - grown(ties, high, dbu)).is_empty():
        return math.inf
    while high - low > 0.01:
        middle = (low + high) / 2
        if (n_active - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_space(layout, top, layer, width, run, space):
    """Least space beside a line wider than width over a run above run, in um.

    Only pairs closer than twice the rule are seen, so None means none closer.
    """
    dbu = layout.dbu
    metal = region(layout, top, METALS[layer])
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.separation_check(wide, round(2 * space / dbu), False,
                                   kdb.Metrics.Projection, None,
                                   round(run / dbu) + 1, None)
    distances = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
    return min(distances) if distances else None


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def measure(path, top_name=None):
    """Rows of (rule, figure text, passed)."""
    layout, top = load(path, top_name)
    rows = []

    distance = latchup(layout, top)
    figure = "no tie" if math.isinf(distance) else f"{distance:.2f} um"
    rows.append(("LU.b", f"farthest N+ {figure} (max {LATCHUP_UM:g})", distance <= LATCHUP_UM))

    for rule, layer, width, run, space in SPACINGS:
        least = wide_space(layout, top, layer, width, run, space)
        if least is None:
            rows.append((rule, f"least space none below {2 * space:g} um (min {space:g})", True))
        else:
            rows.append((rule, f"least space {least:.3f} um (min {space:g})", least >= space - 1e-6))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds more than one")
    args = parser.parse_args(argv)

    try:
        rows = measure(args.gds, args.top)
    except ValueError as error:
        print(f"layout FAIL  {error}")
        return 1

    for rule, figure, passed in rows:
        print(f"{rule:<7} {'PASS' if passed else 'FAIL'}  {figure}")
    failed = [rule for rule, _, passed in rows if not passed]
    print(f"rules {'FAIL' if failed else 'PASS'}  {len(failed)} of {len(rows)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
