#!/usr/bin/env python3
"""Substrate-tie reach (LU.b) and wide-metal spacing on a drawn GDS."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float


# a part wider than width_um needs space_um to any other metal over a run above run_um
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
    # unlike the kit deck, inductor areas are checked too
    SpacingRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]

CIRCLE_VERTICES = 64


class CheckError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    figure: str
    value: float | None
    limit_um: float
    violations: int
    extra: str = ""

    def line(self):
        if self.value is None:
            value = "none"
        elif math.isinf(self.value):
            value = "inf"
        else:
            value = f"{self.value:.3f}"
        extra = f" {self.extra}" if self.extra else ""
        return (f"{self.rule} {self.figure}={value} limit_um={self.limit_um:g}"
                f"{extra} violations={self.violations}")


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, name one")
    return layout, layout.cell(tops[0])


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LU.b

def circle(radius):
    # Vertices are truncated toward the centre, so the polygon lies inside the
    # true circle and the reach is never overstated.
    points = []
    for step in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * step / CIRCLE_VERTICES
        points.append(db.Point(math.trunc(radius * math.cos(angle)),
                               math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def unreached(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(radius))


def tie_reach(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    limit = round(TIE_REACH_UM / layout.dbu)

    # The reach is Euclidean. Every N+ point must lie in the tie region grown
    # by a 64-gon inscribed in the 20 um circle, which errs towards failing.
    outside = unreached(nplus, ties, limit)
    violations = nplus.overlapping(outside).count()

    if nplus.is_empty():
        worst = None
    elif ties.is_empty():
        worst = math.inf
    else:
        worst = worst_reach(nplus, ties, limit, outside.is_empty()) * layout.dbu

    return Finding("LU.b", "worst_um", worst, TIE_REACH_UM, violations,
                   f"n_areas={nplus.count()} ties={ties.count()}")


def worst_reach(nplus, ties, limit, reached):
    # bisect the covering radius down to 10 nm, rounded up
    step = 10
    if reached:
        low, high = 0, limit
    else:
        box = nplus.bbox() + ties.bbox()
        low, high = limit, math.ceil(math.hypot(box.width(), box.height())) + step
    while high - low > step:
        middle = (low + high) // 2
        if unreached(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


# wide-metal spacing

def wide_spacing(layout, cell, rule):
    metal = region(layout, cell, rule.layer)
    half = round(rule.width_um / 2 / layout.dbu)
    space = round(rule.space_um / layout.dbu)
    run = round(rule.run_um / layout.dbu)

    # A part exactly at the width threshold opens to nothing, so only lines
    # strictly wider count as wide.
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide part shares its outline with the metal
    # it was cut from, and with shielding on those coincident edges hide
    # notches between a wide part and a narrow finger of the same shape.
    # neighbours up to twice the space are kept for the report
    window = 2 * space
    pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian,
                                   None, run + 1, None, False)
    too_close = db.EdgePairs([pair for pair in pairs.each() if pair.distance() < space])
    markers = too_close.polygons()
    markers.merge()

    nearest = min((pair.distance() for pair in pairs.each()), default=None)
    if nearest is not None:
        nearest *= layout.dbu
    return Finding(rule.name, "min_space_um", nearest, rule.space_um, markers.count(),
                   f"width_over_um={rule.width_um:g} run_over_um={rule.run_um:g}")


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    findings = [tie_reach(layout, cell)]
    findings += [wide_spacing(layout, cell, rule) for rule in SPACING_RULES]
    return findings


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: kit_rules.py GDS [CELL]", file=sys.stderr)
        return 2

    try:
        findings = check(*argv)
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        print("kit_rules: FAIL (check could not run)")
        return 2

    for finding in findings:
        print(finding.line())
    total = sum(finding.violations for finding in findings)
    if total:
        print(f"kit_rules: FAIL ({total} violations)")
        return 1
    print("kit_rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
