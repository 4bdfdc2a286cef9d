#!/usr/bin/env python3
# ----------------------------------------------------------------------
# check_rules.py   own LU.b and wide-metal spacing measurement
# ----------------------------------------------------------------------
import argparse
import math
import pathlib
import sys

import klayout.db as db

# ----------------------------------------------------------------------
# SG13G2 layers, layer and datatype
# ----------------------------------------------------------------------
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# ----------------------------------------------------------------------
# Rules, in um
# ----------------------------------------------------------------------
LUB_LIMIT = 20.0
LUB_STEP = 0.001
DISC_SIDES = 512

# name, layer, line wider than, run above, least space
WIDE_RULES = [
    ("metal1_e", METAL1, 0.30, 1.0, 0.22),
    ("metal1_f", METAL1, 10.0, 10.0, 0.60),
    ("metal2_e", METAL2, 0.39, 1.0, 0.24),
    ("metal2_f", METAL2, 10.0, 10.0, 0.60),
    ("metal3_e", METAL3, 0.39, 1.0, 0.24),
    ("metal3_f", METAL3, 10.0, 10.0, 0.60),
    ("metal4_e", METAL4, 0.39, 1.0, 0.24),
    ("metal4_f", METAL4, 10.0, 10.0, 0.60),
    ("metal5_e", METAL5, 0.39, 1.0, 0.24),
    ("metal5_f", METAL5, 10.0, 10.0, 0.60),
    ("topmetal2_br", TOPMETAL2, 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, top_name):
    if not pathlib.Path(path).is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"no cell {top_name} in {path}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------
# As in the kit's deck, PWell is everything outside NWell and the PWell
# block, N+ Activ is Activ not covered by pSD or the nSD block, and a tie
# is Activ under pSD in PWell. The kit's LU.b flags an N+ area only when
# all of it lies beyond 20 um, so every point is measured here instead.
def latchup_regions(layout, top):
    nwell = shapes(layout, top, NWELL)
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    pwell_block = shapes(layout, top, PWELL_BLOCK)
    nsd_block = shapes(layout, top, NSD_BLOCK)

    outside = nwell + pwell_block
    nplus = (activ - (psd + nsd_block)) - outside
    ties = (activ & psd) - outside
    return nplus.merged(), ties.merged()


def disc(radius):
    """Polygon inscribed in a circle of the radius, so coverage never reads short."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
              for k in range(DISC_SIDES)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disc(radius)).merged()


def latchup_worst(nplus, ties, dbu):
    """Smallest reach from the ties that covers every N+ point, in um."""
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside NWell to judge for LU.b")
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ Activ outside NWell) for LU.b")

    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if uncovered(nplus, ties, low).is_empty():
        return 0.0, None
    step = max(1, round(LUB_STEP / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    # centre of what the last short reach leaves, within a step of the worst point
    far = uncovered(nplus, ties, low).bbox().center()
    return high * dbu, (far.x * dbu, far.y * dbu)


# ----------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------
# The wide part is the line opened by half the width, so a line of exactly
# that width has none, as in the kit's deck. The space is checked on the
# whole layer, because in a check of the layer against its own wide part
# KLayout lets the coincident edges shield each other and nothing is found.
# The kit's own M2.e and M2.f, run with KLayout 0.30.12, flag no 0.5 um
# pair 0.23 um apart nor a 10.5 um pair 0.5 um apart for that reason.
# A gap counts where one side runs along the wide part for more than the
# run, and both of its edge pairs merge into one marker.
def wide_violations(layout, top, rule, dbu):
    _, layer, width, run, space = rule
    metal = shapes(layout, top, layer)
    if metal.is_empty():
        return 0
    source = metal - shapes(layout, top, IND) if layer == TOPMETAL2 else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    least_run = round(run / dbu)
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection,
                              None, least_run + 1, None)
    wide_edges = wide.edges()
    markers = db.Region()
    for pair in pairs.each():
        if any((db.Edges([edge]) & wide_edges).length() > least_run
               for edge in (pair.first, pair.second)):
            markers.insert(pair.polygon(0))
    return markers.merged().count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b reach and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        dbu = layout.dbu
        nplus, ties = latchup_regions(layout, top)
        worst, where = latchup_worst(nplus, ties, dbu)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    beyond = nplus.interacting(uncovered(nplus, ties, round(LUB_LIMIT / dbu))).count()
    print(f"lub_nplus_areas = {nplus.count()}")
    print(f"lub_ties = {ties.count()}")
    print(f"lub_worst_um = {worst:.3f}")
    if where:
        print(f"lub_worst_x_um = {where[0]:.3f}")
        print(f"lub_worst_y_um = {where[1]:.3f}")
    print(f"lub_areas_beyond = {beyond}")

    total = 0
    for rule in WIDE_RULES:
        count = wide_violations(layout, top, rule, dbu)
        print(f"wide_space_{rule[0]} = {count}")
        total += count
    print(f"wide_space_violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
