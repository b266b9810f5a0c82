#!/usr/bin/env python3
import re
import sys

import klayout.db as db

NWELL = (31, 0)
TOLERANCE = 0.01

# subcircuit of aruwa_core and the cell that draws its well; isolbox takes
# the outer edge of the n-well as its w and l, as the kit's own cell does
WELLS = [
    ("aruwa_well_y", "stage"),
    ("aruwa_well_rfout", "buffer"),
]


def junction_sizes(core_text):
    sizes = {}
    for name, body in re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", core_text, re.M | re.S):
        found = re.findall(r"^x\S+\s+\S+\s+\S+\s+\S+\s+isolbox\s+w=([\d.]+)u\s+l=([\d.]+)u\s*$",
                           body, re.M | re.I)
        if len(found) > 1:
            raise ValueError(f"{name} holds {len(found)} isolbox instances, not one")
        if found:
            sizes[name] = (float(found[0][0]), float(found[0][1]))
    return sizes


def drawn_box(path, layer):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{path} has no top cell")
    index = layout.find_layer(*layer)
    if index is None:
        raise ValueError(f"{path} has no layer {layer[0]}/{layer[1]}")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    if region.count() != 1:
        raise ValueError(f"{path} has {region.count()} shapes on {layer[0]}/{layer[1]}, not one")
    box = region.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def compare(core_text, gds):
    sizes = junction_sizes(core_text)
    misses = []
    for name, cell in WELLS:
        if name not in sizes:
            misses.append(f"{name}: no isolbox instance in aruwa_core")
            continue
        drawn = drawn_box(gds[cell], NWELL)
        modelled = sizes[name]
        if max(abs(drawn[0] - modelled[0]), abs(drawn[1] - modelled[1])) > TOLERANCE:
            misses.append(f"{name}: modelled {modelled[0]:g} x {modelled[1]:g} um, "
                          f"drawn {drawn[0]:g} x {drawn[1]:g} um")
        else:
            print(f"{name}: {drawn[0]:g} x {drawn[1]:g} um, as drawn")
    return misses


def main(arguments):
    if len(arguments) != 3:
        print("usage: well_check.py CORE STAGE_GDS BUFFER_GDS", file=sys.stderr)
        return 2
    core, stage, buffer = arguments
    try:
        with open(core) as handle:
            core_text = handle.read()
        misses = compare(core_text, {"stage": stage, "buffer": buffer})
    except (OSError, ValueError, RuntimeError) as error:
        print(f"well check failed: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"MISS {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
