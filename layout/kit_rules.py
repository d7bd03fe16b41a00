import argparse
import math
import os
import sys

import klayout.db as db

# layer numbers from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT = 20.0

# name, layer, minimum space, width above which a line is wide, parallel run above which the space applies
WIDE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    WIDE_RULES.append((f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0))
    WIDE_RULES.append((f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0))
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# spacings up to this far beyond the limit are measured for the worst case
SEARCH_MARGIN = 1.0

# sides of the polygon that stands in for a circle in LU.b
CIRCLE_SIDES = 128

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"not a GDS file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS file {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"no cell named {top_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"several top cells in {path} ({names}), name one with --top")
    return layout, tops[0]


def read_layers(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def to_dbu(value, dbu):
    return int(round(value / dbu))


# latch-up

def substrate_regions(layers):
    # the kit's nact_fet and ptap, with PWell taken as everything outside NWell and PWell:block
    outside = layers["NWell"] + layers["PWell.block"]
    n_active = layers["Activ"] - layers["pSD"] - layers["nSD.block"] - outside
    ties = (layers["Activ"] & layers["pSD"]) - outside
    return n_active.merged(), ties.merged()


def circle(radius):
    # vertices truncated towards the centre, so the polygon lies inside the circle
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(n_active, ties, radius):
    reach = ties.minkowski_sum(circle(radius))
    return n_active - reach


def latchup(layers, dbu):
    # The reach of the ties is their Minkowski sum with a 128-gon inscribed in a circle, so a
    # covered point is never farther than the radius from a tie. The smallest covering radius
    # is found by bisection to one database unit. The result is an upper bound of the exact
    # largest distance, high by at most 0.03 % (6 nm at 20 um) and a few database units.
    n_active, ties = substrate_regions(layers)
    result = {"name": "LU.b", "limit": LATCHUP_LIMIT}
    if n_active.is_empty():
        result.update(worst=None, violations=0, note="no N+ active in the substrate")
        return result
    if ties.is_empty():
        result.update(worst=None, violations=n_active.count(),
                      note="N+ active in the substrate and no substrate tie at all")
        return result
    limit = to_dbu(LATCHUP_LIMIT, dbu)
    far = uncovered(n_active, ties, limit)
    violations = n_active.interacting(far).count() if not far.is_empty() else 0
    span = (n_active + ties).bbox()
    high = int(math.hypot(span.width(), span.height()) / math.cos(math.pi / CIRCLE_SIDES)) + 2
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    result.update(worst=high * dbu, violations=violations, note=None)
    return result


# wide-metal spacing

def projected_length(part, other):
    length = other.length()
    if length == 0:
        return 0.0
    return abs(part.dx() * other.dx() + part.dy() * other.dy()) / length


def run_beside_wide(pair, wide_zone):
    run = 0.0
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in db.Edges([edge]).inside_part(wide_zone).each():
            run = max(run, projected_length(part, other))
    return run


def wide_spacing(layers, rule, dbu):
    name, layer, space, width, run = rule
    result = {"name": name, "limit": space}
    metal = layers[layer]
    half = to_dbu(width / 2, dbu)
    # the parts of the metal wider than the rule's width: an opening, as in the kit's deck
    wide = metal.sized(-half).sized(half) & metal
    if layer == "TopMetal2":
        wide -= layers["IND"]
    if wide.is_empty():
        result.update(worst=None, violations=0, note=f"no {layer} wider than {width:g} um")
        return result
    # A space check on the metal alone, then a filter on the wide part. A separation check of
    # the metal against its own wide part, as in the kit's deck, lets coincident edges shield
    # the gap between two wide lines and a notch beside a wide line.
    wide_zone = wide.sized(1)
    search = to_dbu(space + SEARCH_MARGIN, dbu)
    min_run = to_dbu(run, dbu)
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, min_run + 1, None)
    distances = [pair.distance() for pair in pairs.each() if run_beside_wide(pair, wide_zone) > min_run]
    if not distances:
        result.update(worst=None, violations=0,
                      note=f"no run over {run:g} um beside wide {layer} within {space + SEARCH_MARGIN:g} um")
        return result
    limit = to_dbu(space, dbu)
    result.update(worst=min(distances) * dbu, violations=sum(1 for distance in distances if distance < limit),
                  note=None)
    return result


def report_line(result):
    worst = "none" if result["worst"] is None else f"{result['worst']:.2f} um"
    line = f"{result['name']}  worst {worst}  limit {result['limit']:.2f} um  violations {result['violations']}"
    if result["note"]:
        line += f"  ({result['note']})"
    return line


def check(path, top_name=None):
    layout, top = load(path, top_name)
    layers = read_layers(layout, top)
    if all(region.is_empty() for region in layers.values()):
        raise RuleError(f"cell {top.name} in {path} holds no shapes on the layers these rules read")
    results = [latchup(layers, layout.dbu)]
    results += [wide_spacing(layers, rule, layout.dbu) for rule in WIDE_RULES]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure latch-up tie distance and wide-metal spacing on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has several")
    arguments = parser.parse_args(argv)
    try:
        results = check(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"kit rules: ERROR {error}", file=sys.stderr)
        print("kit rules: FAIL (not checked)")
        return 2
    for result in results:
        print(report_line(result))
    violations = sum(result["violations"] for result in results)
    if violations:
        print(f"kit rules: FAIL ({violations} violations)")
        return 1
    print("kit rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
