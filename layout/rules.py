#!/usr/bin/env python3
"""Latch-up and wide-metal spacing check on GDS files."""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64

# name, layers, width above (um), parallel run above (um), least space (um)
WIDE_SPACING = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def read_layer_map(purposes=(".drawing", ".block")):
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, LAYER_PROPERTIES)
    if not root or not os.path.isfile(path):
        raise CheckError(f"no layer map at {path} (is PDK_ROOT set?)")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "." not in name or "/" not in source:
            continue
        if purposes and not name.endswith(purposes):
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def load(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    if layout.top_cells() == []:
        raise CheckError(f"{path}: holds no cell")
    return layout


def region(layout, layers, name):
    if name not in layers:
        raise CheckError(f"layer {name} is not in the layer map")
    index = layout.find_layer(*layers[name])
    merged = db.Region()
    if index is None:
        return merged
    for top in layout.top_cells():
        merged += db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def circle(radius_um, dbu):
    # Circumscribe the polygon so that its inner radius is the reach
    radius = radius_um / dbu / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latch_up(layout, layers):
    nwell = region(layout, layers, "NWell.drawing")
    pwell_block = region(layout, layers, "PWell.block")
    active = region(layout, layers, "Activ.drawing")
    p_implant = region(layout, layers, "pSD.drawing")
    n_block = region(layout, layers, "nSD.block")
    contact = region(layout, layers, "Cont.drawing")

    substrate = active - nwell - pwell_block
    n_plus = substrate - p_implant - n_block
    ties = (substrate & p_implant).interacting(contact)

    # Grow every tie by the reach and keep what N+ is left outside
    reach = db.Region()
    disk = circle(TIE_REACH_UM, layout.dbu)
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(disk, False))
    reach.merge()
    far = n_plus - reach
    return far.count()


def wide_spacing(layout, layers, layer_names, width, run, space):
    dbu = layout.dbu
    total = 0
    for name in layer_names:
        metal = region(layout, layers, f"{name}.drawing")
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                       None, round(run / dbu) + 1, None)
        total += pairs.count()
    return total


def check(path, layers):
    layout = load(path)
    counts = [("LU.b", latch_up(layout, layers))]
    for rule, layer_names, width, run, space in WIDE_SPACING:
        counts.append((rule, wide_spacing(layout, layers, layer_names, width, run, space)))
    return counts


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]")
        return 2
    try:
        layers = read_layer_map()
    except CheckError as error:
        print(f"error: {error}")
        return 2
    status = 0
    for path in paths:
        print(f"checking {path}")
        try:
            counts = check(path, layers)
        except CheckError as error:
            print(f"  error: {error}")
            status = 2
            continue
        for rule, count in counts:
            print(f"  {rule}: {count} violations")
            if count and status == 0:
                status = 1
    print("rules: " + ("clean" if status == 0 else "FAILED"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
