#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# layer numbers as in the kit's libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# N+ is Activ outside pSD and nSD:block, because n-type is the default
# implant. nSD itself (7/0) is drawn only over the rhigh resistor and marks no
# N+. Outside NWell and PWell:block the substrate is p-well, so an N+ area
# outside a well is N+ Activ there and a substrate tie is P+ Activ (Activ under
# pSD) there. This follows nactiv, pactiv, pwell, ptap and nact_fet in the
# kit's libs.tech/klayout/tech/drc/ihp-sg13g2.drc. Substrate (40/0) only marks
# the ptap1 device for LVS and makes no tie.
LATCHUP_RULE = "LU.b"
LATCHUP_REACH = 20.0

CIRCLE_POINTS = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float


# values from libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
# (M1_e, M1_f, Mn_e, Mn_f, TM2_bR), where width and run must both be exceeded
SPACING_RULES = [
    SpacingRule("M1.e", (8, 0), 0.3, 1.0, 0.22),
    SpacingRule("M1.f", (8, 0), 10.0, 10.0, 0.6),
    SpacingRule("M2.e", (10, 0), 0.39, 1.0, 0.24),
    SpacingRule("M2.f", (10, 0), 10.0, 10.0, 0.6),
    SpacingRule("M3.e", (30, 0), 0.39, 1.0, 0.24),
    SpacingRule("M3.f", (30, 0), 10.0, 10.0, 0.6),
    SpacingRule("M4.e", (50, 0), 0.39, 1.0, 0.24),
    SpacingRule("M4.f", (50, 0), 10.0, 10.0, 0.6),
    SpacingRule("M5.e", (67, 0), 0.39, 1.0, 0.24),
    SpacingRule("M5.f", (67, 0), 10.0, 10.0, 0.6),
    # the kit exempts TopMetal2 inside IND (27/0), which the macro does not have
    SpacingRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    violations: int
    summary: str
    measured: bool = True


# loading

def load(path):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable ({error})")

    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"more than one top cell ({names})")

    if shapes(layout, ACTIV).is_empty():
        raise LayoutError("no Activ in the top cell")
    return layout


def shapes(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def to_microns(layout, units):
    return units * layout.dbu


# latch-up

def nplus_and_ties(layout):
    activ = shapes(layout, ACTIV)
    psd = shapes(layout, PSD)
    wells = shapes(layout, NWELL) + shapes(layout, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, NSD_BLOCK)) - wells
    ties = (activ & psd) - wells
    return nplus, ties


def reach(ties, radius):
    # vertices sit on the circle, so the reach falls short by at most 1.5 nm at 20 um
    points = [
        db.Point(
            round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
            round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)),
        )
        for step in range(CIRCLE_POINTS)
    ]
    return ties.minkowski_sum(db.Polygon(points))


def farthest_nplus(nplus, ties):
    if ties.is_empty():
        return math.inf

    # bisect on the reach radius down to one database unit
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(1.01 * math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout):
    nplus, ties = nplus_and_ties(layout)
    if nplus.is_empty():
        return Result(LATCHUP_RULE, 0, "no N+ Activ outside a well", measured=False)

    uncovered = (nplus - reach(ties, to_dbu(layout, LATCHUP_REACH))).merged()
    farthest = farthest_nplus(nplus, ties)
    if math.isinf(farthest):
        summary = "no substrate tie"
    else:
        summary = f"farthest N+ {to_microns(layout, farthest):.3f} um from a substrate tie"
    return Result(LATCHUP_RULE, uncovered.count(), f"{summary} (limit {LATCHUP_REACH:g} um)")


# wide-line spacing

def wide_pairs(metal, wide, rule, layout, distance):
    return metal.separation_check(
        wide, distance, min_projection=to_dbu(layout, rule.run) + 1
    )


def wide_spacing(layout, rule):
    metal = shapes(layout, rule.layer)
    half = to_dbu(layout, rule.width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule.name, 0, f"no line wider than {rule.width:g} um", measured=False)

    space = to_dbu(layout, rule.space)
    markers = wide_pairs(metal, wide, rule, layout, space).polygons(1).merged()

    # search twice the rule space so that a passing layout still shows its nearest line
    search = 2 * space
    nearby = [pair.distance() for pair in wide_pairs(metal, wide, rule, layout, search).each()]
    if nearby:
        summary = f"smallest space {to_microns(layout, min(nearby)):.3f} um beside a wide line"
    else:
        summary = f"no space under {to_microns(layout, search):g} um beside a wide line"
    return Result(rule.name, markers.count(), f"{summary} (limit {rule.space:g} um)")


# command line

def measure(layout):
    return [latchup(layout)] + [wide_spacing(layout, rule) for rule in SPACING_RULES]


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    errors = violations = 0
    for path in paths:
        try:
            layout = load(path)
        except LayoutError as error:
            print(f"{path}: {error}", file=sys.stderr)
            errors += 1
            continue

        print(path)
        results = measure(layout)
        for result in results:
            print(f"  {result.rule}: {result.violations} violations, {result.summary}")
            violations += result.violations
        idle = [result.rule for result in results if not result.measured]
        print(f"  nothing to measure: {', '.join(idle) if idle else 'none'}")

    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
