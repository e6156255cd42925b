#!/usr/bin/env python3

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# KIT LAYERS (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# KIT RULE VALUES, um
LATCHUP_DISTANCE = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    space: float
    width: float   # the wider line must exceed this
    run: float     # the parallel run must exceed this


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0), WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [WideRule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                   WideRule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

DISK_POINTS = 512


class LayoutError(Exception):
    pass


@dataclass
class Result:
    name: str
    summary: str
    violations: list = field(default_factory=list)


# INPUT

def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read as a layout ({str(error).splitlines()[0]})")

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: expected one top cell, found {names}; name one with --top")
        cell = tops[0]
    return layout, cell


def layer_region(layout, cell, layer):
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == layer:
            region += db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def database_units(value, dbu):
    return round(value / dbu)


def where(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# LU.B LATCH-UP

def disk(radius):
    # Vertices sit on the circle, so the flats fall short of the radius by under 1 nm at 20 um.
    step = 2 * math.pi / DISK_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_POINTS)])


def within(region, radius):
    """Every point within radius of region."""
    # One disk per vertex and one band per edge give the Minkowski sum with a disk. This is
    # about a hundred times faster than Region.minkowski_sum with a fine disk on a tie ring.
    reach = region.dup()
    circle = disk(radius)
    for edge in region.edges().each():
        reach.insert(circle.moved(edge.p1.x, edge.p1.y))
        length = edge.length()
        normal = db.Vector(round(-edge.dy() * radius / length), round(edge.dx() * radius / length))
        reach.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
    reach.merge()
    return reach


def farthest(points, ties):
    """Largest distance from any part of points to the nearest tie, in database units."""
    box = points.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (points - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    dbu = layout.dbu
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    digisub = layer_region(layout, cell, DIGISUB)
    if activ.is_empty():
        raise LayoutError("no Activ shapes, so LU.b cannot be measured")

    # Same derivation as the kit's deck, with PWell everywhere outside NWell and PWell:block
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, database_units(0.001, dbu)))
    pwell = chip - layer_region(layout, cell, PWELL_BLOCK) - nwell - digisub_gap
    n_plus = (activ - (psd + layer_region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    if n_plus.is_empty():
        raise LayoutError("no N+ Activ outside NWell, so LU.b cannot be measured")

    far = n_plus - within(ties, database_units(LATCHUP_DISTANCE, dbu))
    if ties.is_empty():
        reach = "no substrate tie"
    else:
        reach = f"farthest N+ point {farthest(n_plus, ties) * dbu:.3f} um from a tie"
    result = Result("LU.b", f"N+ areas {n_plus.count()}, substrate ties {ties.count()}, {reach}")
    for piece in far.each():
        result.violations.append(f"{where(piece.bbox(), dbu)}: N+ Activ beyond "
                                 f"{LATCHUP_DISTANCE:g} um of every substrate tie")
    return result


# WIDE-LINE SPACING

def wide_spacing(rule, metal, wide_source, dbu):
    half = database_units(rule.width / 2, dbu)
    wide = wide_source.sized(-half).sized(half)

    space = database_units(rule.space, dbu)
    run = database_units(rule.run, dbu) + 1
    pairs = wide.edges().separation_check(metal.edges(), space, False, db.Metrics.Projection, None, run, None)

    # Two wide lines give the same pair from either side, so pairs are counted by their merged markers
    markers = pairs.polygons()
    markers.merge()
    result = Result(rule.name, f"{rule.metal} shapes {metal.count()}, wide parts {wide.count()}")
    for marker in markers.each():
        box = marker.bbox()
        distance = min(pair.distance() for pair in pairs.each() if pair.bbox().touches(box))
        result.violations.append(f"{where(box, dbu)}: space {distance * dbu:.3f} um, below {rule.space:g} um "
                                 f"beside a line wider than {rule.width:g} um over more than {rule.run:g} um")
    return result


def wide_lines(layout, cell):
    metals = {name: layer_region(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise LayoutError("no shapes on Metal1 to Metal5 or TopMetal2, so the wide-line rules cannot be measured")

    # The kit's TM2.bR leaves TopMetal2 under IND out of the wide lines
    sources = dict(metals)
    sources["TopMetal2"] = metals["TopMetal2"] - layer_region(layout, cell, IND)
    return [wide_spacing(rule, metals[rule.metal], sources[rule.metal], layout.dbu) for rule in WIDE_RULES]


def check(path, top=None):
    layout, cell = load(path, top)
    return [latchup(layout, cell)] + wide_lines(layout, cell)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and the wide-line spacing rules of IHP SG13G2, measured on the flattened top cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--top", help="top cell (default the only top cell)")
    options = parser.parse_args(argv)

    try:
        results = check(options.gds, options.top)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    failed = 0
    for result in results:
        print(f"{result.name} violations = {len(result.violations)} ({result.summary})")
        for violation in result.violations:
            print(f"  at {violation}")
        failed += len(result.violations)
    print("kit rules " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
