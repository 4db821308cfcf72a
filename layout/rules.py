import math
import os
import sys

import klayout.db as db

# layer numbers as in the kit's KLayout layer properties and the SG13G2 Layout Rules,
# section 2 (Layer Table)
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "NWell")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# SG13G2 Layout Rules, section 7.2.2 (Additional Rules for Substrate and NWell Ties)
LATCHUP_RULE = "LU.b"
LATCHUP_LIMIT = 20.0

# SG13G2 Layout Rules, sections 5.16 (Metal1), 5.17 (Metal(n=2-5)) and 5.25 (TopMetal2):
# rule, layer, width above, parallel run above, least space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# neighbours are searched up to this multiple of the rule's space
SEARCH = 10

CIRCLE_POINTS = 256


class Unmeasurable(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise Unmeasurable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"{path}: unreadable ({error})")
    return layout


def top_cell(layout):
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Unmeasurable(f"the layout has {len(tops)} top cells, not one")
    return tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def missing_layers(layout, cell):
    missing = [name for name in REQUIRED if region(layout, cell, name).is_empty()]
    if all(region(layout, cell, name).is_empty() for name in METALS):
        missing.append("any metal")
    return missing


def circle(radius):
    # vertices are truncated toward the centre, so the grown ties never reach past the true
    # radius and the distance errs long, by a few nanometres at 20 um
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


# N+ area and substrate tie as defined in the SG13G2 Layout Rules, section 4.2 (Special Layer
# Configuration). nSD:drawing is left out, as in the kit's KLayout DRC deck, because the
# document admits it only where it repeats pSD (rhigh).
def latchup_layers(layout, cell):
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    frame = db.Region(cell.bbox())
    pwell = (frame - (nwell | region(layout, cell, "PWell:block"))) | region(layout, cell, "PWell")
    nplus = activ - (psd | region(layout, cell, "nSD:block"))
    return nplus & pwell, (activ & psd) & pwell


def farthest(nplus, ties):
    """Largest distance (dbu) from any point of nplus to the ties, and where it is reached."""
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, nplus.bbox().center()

    # convex pieces grow far faster than a tie ring with its hole; they must not be merged again
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    def uncovered(radius):
        return nplus - pieces.minkowski_sum(circle(radius))

    low, high = 0, int((nplus + ties).bbox().perimeter() / 2) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(low).bbox().center()


def least_space(metal, wide, space, run):
    """Least space (dbu) beside the wide part over a parallel run above run, searched to
    SEARCH times the space; None when nothing is that near."""
    options = dict(whole_edges=False, metrics=db.Metrics.Projection, min_projection=run + 1,
                   shielded=True, zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    reach = SEARCH * space

    # the wide part is checked against the rest of its layer and against itself, because a
    # check against the whole layer is shielded by the wide part's own coincident edges and
    # misses the space between two wide lines (the kit's DRC deck does so)
    pairs = list(wide.separation_check(metal - wide, reach, **options))
    pairs += list(wide.space_check(reach, **options))
    if not pairs:
        return None, None
    nearest = min(pairs, key=lambda pair: pair.distance())
    return nearest.distance(), nearest.bbox().center()


def measure(layout):
    cell = top_cell(layout)
    missing = missing_layers(layout, cell)
    if missing:
        raise Unmeasurable("the layout has no " + ", ".join(missing))
    dbu = layout.dbu

    def units(value):
        return int(round(value / dbu))

    def microns(point):
        return None if point is None else (point.x * dbu, point.y * dbu)

    def result(rule, what, kind, limit, found, where, none, reach):
        # margins are taken on the database grid, so a space exactly at its limit passes
        if found is None:
            value = gap = None
        elif math.isinf(found):
            value, gap = math.inf, -math.inf
        else:
            value = found * dbu
            gap = (units(limit) - found if kind == "max" else found - units(limit)) * dbu
        return {"rule": rule, "what": what, "kind": kind, "limit": limit, "value": value,
                "margin": gap, "at": microns(where), "none": none, "reach": reach}

    distance, where = farthest(*latchup_layers(layout, cell))
    results = [result(LATCHUP_RULE, "N+ outside n-wells to the nearest substrate tie", "max",
                      LATCHUP_LIMIT, distance, where, "no N+ outside n-wells", None)]

    for rule, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        drawn = metal
        if layer == "TopMetal2":
            # not checked within inductors (section 5.25, note 1)
            drawn = metal - region(layout, cell, "IND")
        half = units(width / 2)
        wide = drawn.sized(-half).sized(half) & metal
        found, where = None, None
        if not wide.is_empty():
            found, where = least_space(metal, wide, units(space), units(run))
        results.append(result(rule, f"{layer} wider than {width:g} um, run above {run:g} um", "min",
                              space, found, where, "none drawn" if wide.is_empty() else None,
                              SEARCH * space))
    return results


def line(result):
    sign = "<=" if result["kind"] == "max" else ">="
    figure, margin, where = result["none"], "", ""
    if result["value"] is None and not result["none"]:
        figure = f"none within {result['reach']:g} um"
        margin = f"margin > {result['reach'] - result['limit']:.3f}"
    elif result["value"] is not None and math.isinf(result["value"]):
        figure, margin = "no tie at all", "margin -inf"
    elif result["value"] is not None:
        figure = f"{result['value']:.3f} um"
        margin = f"margin {result['margin']:+.3f}"
        where = "at ({:.2f}, {:.2f})".format(*result["at"])
    return (f"{result['rule']:<7} {result['what']:<48} {figure:>18}   limit {sign} "
            f"{result['limit']:.3f}   {margin:<15} {where}").rstrip()


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/gds/rsb_core.gds"
    try:
        results = measure(read(path))
    except Unmeasurable as error:
        print(f"rules: cannot measure: {error}")
        return 2

    print(f"rules: {path}")
    for result in results:
        print(line(result))
    failed = [result["rule"] for result in results
              if result["margin"] is not None and result["margin"] < 0]
    print("rules: fail " + " ".join(failed) if failed else "rules: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
