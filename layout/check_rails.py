#!/usr/bin/env python3
"""Rail check of a frame-only array."""

# python3 layout/check_rails.py ARRAY.gds [...]
#
# signoff's lvs refuses a schematic with no device, so it cannot compare a
# frame-only array. This check stands in for it. A frame-only array holds no
# via, so each net is one metal, and the check asks that every piece of VCC,
# VEE and VBT runs from the left outline edge to the right one under its own
# label, and that the ring's Metal1 is one piece. Contacts join only the
# ring's ptap1 to its Metal1.

import json
import sys
from pathlib import Path

import klayout.db as db

# layers by the kit's names, as the LEF writer reads them from the kit
from write_lef import LAYERS

FRAME = json.loads(Path(__file__).with_name("frame.json").read_text())

# the net of each frame layer
RAILS = {"VEE": "TopMetal1", "VCC": "TopMetal2", "VBT": "Metal3"}
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class RailError(Exception):
    """A reason why an array cannot be checked."""


def flat(layout, top, layer):
    """The merged shapes of one layer, all levels, in um."""
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return region.merged()


def labels(layout, top, layer):
    """The text labels of one layer, all levels, as (name, point)."""
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.trans.disp.x, text.trans.disp.y)))
        shapes.next()
    return found


def faults(path):
    """List what breaks the rails of the frame-only array in a GDS."""
    layers = LAYERS
    if not Path(path).is_file():
        raise RailError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RailError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RailError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu
    found = []

    # outline, from the slices' prBoundary
    outline = flat(layout, top, layers["prBoundary.boundary"]).bbox()
    if outline.empty():
        raise RailError(f"{top.name} has no prBoundary")
    if outline.height() * dbu < FRAME["height"] - 1e-6:
        raise RailError(f"{top.name} is lower than one row")

    # no via, so that no two nets can meet
    for cut in CUTS:
        if not flat(layout, top, layers[f"{cut}.drawing"]).is_empty():
            found.append(f"{top.name}: {cut} shapes in a frame-only array")

    # each rail piece edge to edge, under its label
    for net, metal in RAILS.items():
        pieces = list(flat(layout, top, layers[f"{metal}.drawing"]).each())
        if not pieces:
            found.append(f"{top.name}: no {net} on {metal}")
        for piece in pieces:
            box = piece.bbox()
            if box.left > outline.left or box.right < outline.right:
                found.append(f"{top.name}: {net} piece at y {box.bottom * dbu:g} does not reach both edges")
            named = {name for name, point in labels(layout, top, layers[f"{metal}.text"]) if piece.inside(point)}
            if named != {net}:
                found.append(f"{top.name}: {net} piece at y {box.bottom * dbu:g} carries the labels {sorted(named)}")

    # the ring's Metal1 in one piece
    ring = list(flat(layout, top, layers["Metal1.drawing"]).each())
    if len(ring) != 1:
        found.append(f"{top.name}: the ring's Metal1 is {len(ring)} pieces, expected one")
    return found


def main():
    if len(sys.argv) < 2:
        sys.exit("check_rails: no GDS given")
    bad = 0
    for path in sys.argv[1:]:
        try:
            found = faults(path)
        except RailError as error:
            print(f"check_rails: error: {error}")
            bad += 1
            continue
        for fault in found:
            print(f"check_rails: {fault}")
        bad += len(found)
        print(f"check_rails: {path} checked, {len(found)} faults")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
