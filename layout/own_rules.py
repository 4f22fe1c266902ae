#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# own_rules.py    latch-up tie distance and wide-metal spacing
# ------------------------------------------------------------------------------
"""Measure two of the kit's rules on drawn blocks, beside the kit's own deck.

LU.b: every part of an N+ area outside an n-well must lie within 20 um of a
substrate tie (p+ Activ outside an n-well). The largest distance is printed.

Wide-metal spacing: the space beside a line wider than a threshold, over a
parallel run above a threshold, must be at least the rule's value. The
smallest such space found is printed for every layer and rule.

Usage: own_rules.py GDS [GDS ...]. Exit 0 within every rule, 1 on a
violation, 2 on a layout that cannot be read (nothing is measured then).
Needs the klayout Python module.
"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# ==============================================================================
# Rules (um)
# ==============================================================================
LATCHUP_DISTANCE = 20.0

# layer, line wider than, parallel run above, smallest space
WIDE_SPACING = [
    ("Metal1",     0.30,  1.0,  0.22),
    ("Metal1",    10.0,  10.0,  0.60),
    ("Metal2",     0.39,  1.0,  0.24),
    ("Metal2",    10.0,  10.0,  0.60),
    ("Metal3",     0.39,  1.0,  0.24),
    ("Metal3",    10.0,  10.0,  0.60),
    ("Metal4",     0.39,  1.0,  0.24),
    ("Metal4",    10.0,  10.0,  0.60),
    ("Metal5",     0.39,  1.0,  0.24),
    ("Metal5",    10.0,  10.0,  0.60),
    ("TopMetal2",  5.0,  50.0,  5.00),
]

# Spaces up to twice the rule plus 1 um are reported, so a block within the
# rule still shows its closest wide-line space.
SEARCH_FACTOR = 2.0
SEARCH_EXTRA  = 1.0

# Every drawn block has devices and first metal; the other layers may be absent.
REQUIRED = ("Activ.drawing", "Metal1.drawing")
USED = REQUIRED + ("pSD.drawing", "nSD.block", "NWell.drawing") + tuple(
    f"{name}.drawing" for name in sorted({rule[0] for rule in WIDE_SPACING}))

CIRCLE_POINTS = 256
DISTANCE_STEP = 0.005


class LayoutError(Exception):
    pass


# ==============================================================================
# Input
# ==============================================================================
def layer_map():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise LayoutError(f"layer map not found: {path}")
    numbers = {}
    try:
        for entry in ElementTree.parse(path).getroot().iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if name and source and "/" in source:
                layer, datatype = source.split("@")[0].split("/")
                numbers[name.strip()] = (int(layer), int(datatype))
    except (ElementTree.ParseError, ValueError) as error:
        raise LayoutError(f"layer map {path} unreadable: {error}")
    missing = [name for name in USED if name not in numbers]
    if missing:
        raise LayoutError(f"layer map {path} lacks {', '.join(missing)}")
    return numbers


def read_block(path, numbers):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    regions = {}
    for name in USED:
        index = layout.find_layer(*numbers[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    for name in REQUIRED:
        if regions[name].is_empty():
            raise LayoutError(f"{path}: no shapes on {name} {numbers[name][0]}/{numbers[name][1]}")
    return top.name, layout.dbu, regions


# ==============================================================================
# LU.b
# ==============================================================================
def circle(radius, dbu):
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def reached(nplus, ties, radius, dbu):
    """True when every point of nplus lies within radius of ties."""
    if radius <= 0:
        return (nplus - ties).is_empty()
    return (nplus - ties.minkowski_sum(circle(radius, dbu))).is_empty()


def latchup(regions, dbu):
    """Largest distance from N+ outside NWell to a substrate tie, in um (None: no N+)."""
    nwell = regions["NWell.drawing"]
    activ = regions["Activ.drawing"]
    psd = regions["pSD.drawing"]
    nplus = activ - psd - regions["nSD.block"] - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # The circle is inscribed, so each step errs towards the larger distance.
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + DISTANCE_STEP
    for _ in range(64):
        if high - low <= DISTANCE_STEP:
            break
        middle = (low + high) / 2
        if reached(nplus, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high


# ==============================================================================
# Wide-metal spacing
# ==============================================================================
def smallest_space(metal, width, run, rule, dbu):
    """Smallest space beside parts wider than width over a run above run (um, None: none found)."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    narrow = metal - wide
    search = round((SEARCH_FACTOR * rule + SEARCH_EXTRA) / dbu)
    projection = round(run / dbu) + 1
    options = dict(whole_edges=False, metrics=db.Metrics.Projection, ignore_angle=None,
                   min_projection=projection, max_projection=None, shielded=True,
                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    pairs = wide.space_check(search, **options)
    pairs += wide.separation_check(narrow, search, **options)
    distances = [pair.distance() for pair in pairs.each() if pair.distance() > 0]
    return min(distances) * dbu if distances else None


# ==============================================================================
# Report
# ==============================================================================
def measure(path, name, dbu, regions):
    violations = 0
    print(f"{name}  ({path})")

    distance = latchup(regions, dbu)
    if distance is None:
        figure, verdict = "no N+ Activ outside NWell", "nothing to measure"
    elif math.isinf(distance):
        figure, verdict = "N+ Activ outside NWell with no substrate tie", "VIOLATION"
        violations += 1
    else:
        figure = f"largest distance {distance:8.3f} um"
        verdict = "within rule" if distance <= LATCHUP_DISTANCE else "VIOLATION"
        violations += distance > LATCHUP_DISTANCE
    print(f"  {'LU.b':<10} {'N+ to substrate tie':<34} {figure:<44} limit {LATCHUP_DISTANCE:5.2f} um  {verdict}")

    for layer, width, run, rule in WIDE_SPACING:
        metal = regions[f"{layer}.drawing"]
        condition = f"width > {width:g} um, run > {run:g} um"
        if metal.is_empty():
            figure, verdict = "no shapes", "nothing to measure"
        else:
            space = smallest_space(metal, width, run, rule, dbu)
            if space is None:
                reach = SEARCH_FACTOR * rule + SEARCH_EXTRA
                figure, verdict = f"no such space under {reach:g} um", "within rule"
            else:
                figure = f"smallest space   {space:8.3f} um"
                verdict = "within rule" if space >= rule - dbu / 2 else "VIOLATION"
                violations += space < rule - dbu / 2
        print(f"  {layer:<10} {condition:<34} {figure:<44} rule  {rule:5.2f} um  {verdict}")
    return violations


def main(arguments):
    if not arguments or arguments[0] in ("-h", "--help"):
        print(__doc__.strip())
        return 2
    try:
        numbers = layer_map()
        blocks = [(path, *read_block(path, numbers)) for path in arguments]
    except LayoutError as error:
        print(f"own_rules: ERROR {error}", file=sys.stderr)
        print("own_rules: not measured")
        return 2

    violations = sum(measure(path, name, dbu, regions) for path, name, dbu, regions in blocks)
    if violations:
        print(f"own_rules: {violations} VIOLATION(S)")
        return 1
    print(f"own_rules: {len(blocks)} block(s) within LU.b and the wide-metal spacing rules")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
