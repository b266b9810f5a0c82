#!/usr/bin/env python3
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"
TIE_REACH = 20.0

# rule, layer, least space, wide above, run above (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.60, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.60, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.60, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]
FRONT_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub", "IND"]


class InputError(Exception):
    pass


def drawing(name):
    return name if "." in name else name + ".drawing"


def kit_layers():
    if not os.environ.get("PDK_ROOT"):
        raise InputError("PDK_ROOT is not set")
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise InputError(f"kit layer map {path} unreadable: {error}")

    layers = {}
    for entry in root.iter("properties"):
        match = re.match(r"(\d+)/(\d+)", entry.findtext("source", ""))
        if match and entry.findtext("name"):
            layers[entry.findtext("name")] = (int(match[1]), int(match[2]))

    wanted = [drawing(name) for name in FRONT_LAYERS + [rule[1] for rule in SPACING_RULES]]
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise InputError(f"kit layer map {path} names no {', '.join(missing)}")
    return layers


def read_top(path, known):
    if not os.path.isfile(path):
        raise InputError("no such file")
    with open(path, "rb") as stream:
        header = stream.read(4)
    if not header:
        raise InputError("empty file")
    if header != GDS_HEADER:
        raise InputError("not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"unreadable GDS ({str(error).splitlines()[0]})")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{len(tops)} top cells, one expected")
    top = tops[0]
    if all(db.Region(top.begin_shapes_rec(index)).count() == 0 for index in layout.layer_indexes()):
        raise InputError(f"top cell {top.name} holds no shapes")

    # a layer that the kit does not name points at another layer set, whose metal would read as empty
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not top.bbox_per_layer(index).empty():
            raise InputError(f"shapes on {info.layer}/{info.datatype}, a layer the kit does not name")
    return layout, top


def flat(layout, top, layers, name):
    number, datatype = layers[drawing(name)]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def at(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def tie_distance(point, tie_edges):
    return min(edge.euclidian_distance(point) for edge in tie_edges)


def check_latchup(layout, top, layers):
    dbu = layout.dbu
    shapes = {name: flat(layout, top, layers, name) for name in FRONT_LAYERS}

    # the kit's deck derivations of N+ active, p-well and substrate tie
    digisub_gap = shapes["DigiSub"] - shapes["DigiSub"].sized(-1)
    pwell = db.Region(top.bbox()) - shapes["PWell.block"] - shapes["NWell"] - digisub_gap
    nactiv = shapes["Activ"] - (shapes["pSD"] + shapes["nSD.block"])
    ptap = (shapes["Activ"] & shapes["pSD"]) & pwell
    nact_fet = nactiv & pwell

    # reach of the ties as a 128-sided disc with its corners on the circle, so that a diagonal
    # distance reads at most 6 nm short of the true one and the check errs on the strict side
    radius = TIE_REACH / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 128)),
                                round(radius * math.sin(2 * math.pi * k / 128))) for k in range(128)])
    outside = nact_fet - ptap.minkowski_sum(disc)
    if outside.is_empty():
        return 0, ""

    count = nact_fet.interacting(outside).count()
    if ptap.is_empty():
        return count, f"no substrate tie in the cell, N+ at {at(outside.bbox().center(), dbu)}"
    tie_edges = list(ptap.edges().each())
    worst, place = max((tie_distance(point, tie_edges), point)
                       for polygon in outside.each() for point in polygon.each_point_hull())
    return count, f"worst {worst * dbu:.3f} um from a substrate tie at {at(place, dbu)}"


def check_spacing(layout, top, layers, layer, space, wide_above, run_above):
    dbu = layout.dbu
    metal = flat(layout, top, layers, layer)
    if layer == "TopMetal2":
        wide_source = metal - flat(layout, top, layers, "IND")
    else:
        wide_source = metal
    half = round(wide_above / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return 0, ""

    # shielding is off because a wide neighbour's own edge hides it from the wide layer, so a pair
    # with metal between its edges is dropped here instead, and the projection metric keeps that
    # test to the parallel run
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection, None,
                                   round(run_above / dbu) + 1, None, False)

    # two wide lines report each other, once from either side
    unique = {}
    for pair in pairs.each():
        if (db.Region(pair.polygon(0)) & metal).is_empty():
            unique.setdefault(str(pair.bbox()), pair)
    if not unique:
        return 0, ""
    worst = min(unique.values(), key=lambda pair: pair.distance())
    return len(unique), f"worst {worst.distance() * dbu:.3f} um space at {at(worst.bbox().center(), dbu)}"


def check_file(path, layers):
    known = set(layers.values())
    layout, top = read_top(path, known)
    results = [("LU.b", *check_latchup(layout, top, layers))]
    for rule, layer, space, wide_above, run_above in SPACING_RULES:
        results.append((rule, *check_spacing(layout, top, layers, layer, space, wide_above, run_above)))

    print(f"{path}: top cell {top.name}")
    for rule, count, detail in results:
        print(f"{top.name:16s} {rule:7s} {count:4d} {detail}".rstrip())
    return sum(count for _, count, _ in results)


def main(paths):
    if not paths:
        print("usage: rule_check.py CELL.gds ...", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
    except InputError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    violations = 0
    unjudged = 0
    for path in paths:
        try:
            violations += check_file(path, layers)
        except (InputError, RuntimeError) as error:
            print(f"{path}: {error}, not judged", file=sys.stderr)
            unjudged += 1

    print(f"{len(paths) - unjudged} of {len(paths)} files judged, {violations} violations")
    if unjudged:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
