#!/usr/bin/env python3
"""Slice LEF writer."""

# python3 layout/write_lef.py GDS CELL OUT.lef --verilog cells/CELL.v

import argparse
import os
import re
import sys

import klayout.db as db

# Layers by the kit's names, from the kit's layer properties
KIT_FOLDER = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
LAYER_FILE = os.path.join(KIT_FOLDER, "tech", "sg13g2.lyp")


def kit_layers(path):
    """Return {"Name.purpose": (layer, datatype)} of the kit's layer properties."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"write_lef: cannot read the kit's layers: {error}")
    found = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
    if not found:
        sys.exit(f"write_lef: no layers in {path}")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in found}


LAYERS = kit_layers(LAYER_FILE)

# Metal stack, LEF name and GDS layer
METALS = [(name, LAYERS[f"{name}.drawing"][0])
          for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")]

# GDS datatypes of a metal
DRAWING = LAYERS["Metal1.drawing"][1]
PIN = LAYERS["Metal1.pin"][1]
FILLER = LAYERS["Metal1.filler"][1]
LABEL = LAYERS["Metal1.text"][1]

# Outline
BOUNDARY = LAYERS["prBoundary.boundary"]

# Ports with a fixed role, direction and use
FIXED_PORTS = {
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
    "VBT": ("INPUT", "ANALOG"),
}

# Rails that every slice has
RAILS = ("VCC", "VEE")

# Verilog directions in LEF terms
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}

# Slices stack into rows by mirroring about the x axis (LEF symmetry X).
# They are never rotated, and a mirror about the y axis would turn the
# signal tracks round, so that outputs left by the input edge.
SYMMETRY = "X"


class LefError(Exception):
    """A reason why no LEF can be written."""


def read_verilog(path, cell):
    """Return {port: LEF direction} of module CELL in a Verilog file."""

    # Read the file
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read Verilog {path}: {error}")

    # Drop comments
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    # Cut out the module
    match = re.search(
        r"\bmodule\s+" + re.escape(cell) + r"\b(.*?)\bendmodule\b", text, flags=re.S
    )
    if not match:
        raise LefError(f"no module {cell} in {path}")
    body = match.group(1)

    # Collect each declaration, up to ';', ')' or the next direction
    ports = {}
    declaration = re.compile(
        r"\b(input|output|inout)\b(.*?)(?=[;)]|\binput\b|\boutput\b|\binout\b)", re.S
    )
    for keyword, names in declaration.findall(body):
        if "[" in names:
            declared = " ".join(f"{keyword}{names}".split())
            raise LefError(f"vector port '{declared}' in {path}, slices have scalar ports only")
        words = re.sub(r"\b(wire|reg|logic|tri|var|signed|unsigned)\b", " ", names)
        for name in (word.strip() for word in words.split(",")):
            if not name:
                continue
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
                raise LefError(f"cannot read port '{name}' of {cell} in {path}")
            direction = DIRECTIONS[keyword]
            if ports.get(name, direction) != direction:
                raise LefError(f"port {name} of {cell} has two directions in {path}")
            ports[name] = direction
    if not ports:
        raise LefError(f"module {cell} in {path} declares no input or output")
    return ports


def read_layout(path, cell):
    """Return the layout of a GDS and its cell CELL."""

    # Read the GDS
    if not os.path.isfile(path):
        raise LefError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LefError(f"cannot read GDS {path}: {reason}")

    # Find the cell
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"no cell {cell} in {path}")

    # Check the grid, which 3 decimals must hold
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"database unit of {path} is {layout.dbu} um, expected 0.001")
    return layout, top


def top_shapes(layout, top, layer, datatype):
    """Return the shapes of one layer in the top cell alone."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return list(top.shapes(index).each())


def read_outline(layout, top):
    """Return the prBoundary rectangle of the top cell."""

    # Take the one boundary shape
    shapes = [shape for shape in top_shapes(layout, top, *BOUNDARY) if not shape.is_text()]
    if not shapes:
        layer = f"{BOUNDARY[0]}/{BOUNDARY[1]}"
        raise LefError(f"cell {top.name} has no prBoundary ({layer}) in its top cell")
    if len(shapes) > 1:
        raise LefError(f"cell {top.name} has {len(shapes)} prBoundary shapes, expected one")

    # Check that it is a rectangle from (0,0)
    polygon = shapes[0].polygon
    outline = polygon.bbox()
    if not polygon.is_box():
        raise LefError(f"prBoundary of {top.name} is not a rectangle")
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(
            f"prBoundary of {top.name} starts at ({outline.left * layout.dbu:.3f},"
            f" {outline.bottom * layout.dbu:.3f}), expected (0,0)"
        )
    return outline


def read_ports(layout, top):
    """Return {port: {metal: [polygons]}} from the labelled pin shapes."""
    ports = {}
    for metal, layer in METALS:

        # Gather pin shapes and labels on this metal
        pins = [shape.polygon for shape in top_shapes(layout, top, layer, PIN)
                if not shape.is_text()]
        labels = [shape.text for shape in top_shapes(layout, top, layer, LABEL) if shape.is_text()]
        owners = [set() for _ in pins]

        # Put each label on the pin shapes under it
        for label in labels:
            name = label.string.strip()
            point = label.trans.disp
            where = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise LefError(f"label '{label.string}' on {metal} at {where} is no port name")
            under = [index for index, pin in enumerate(pins) if pin.inside(point)]
            if not under:
                raise LefError(
                    f"label {name} on {metal} at {where} has no {metal} pin rectangle"
                    f" ({layer}/{PIN}) under it"
                )
            for index in under:
                owners[index].add(name)

        # Give each pin shape its one port
        for pin, names in zip(pins, owners):
            box = pin.bbox()
            where = f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"
            if not names:
                raise LefError(f"pin shape on {metal} at {where} has no label")
            if len(names) > 1:
                names = " ".join(sorted(names))
                raise LefError(f"pin shape on {metal} at {where} has labels that disagree: {names}")
            ports.setdefault(names.pop(), {}).setdefault(metal, []).append(pin)

        # Refuse pins of two ports that touch
        named = [(name, db.Region(pin))
                 for name in sorted(ports) for pin in ports[name].get(metal, [])]
        for first, (name, region) in enumerate(named):
            for other, other_region in named[first + 1:]:
                if other != name and region.interacting(other_region).count():
                    raise LefError(f"pins {name} and {other} touch on {metal}")
    return ports


def pin_directions(ports, verilog, cell):
    """Return {port: (direction, use)}, checked against the Verilog model."""
    roles = {}

    # Check the rails
    for rail in RAILS:
        if rail not in ports:
            raise LefError(f"cell {cell} has no {rail} label on metal")

    # Check labels against the model
    for name in sorted(ports):
        if name in FIXED_PORTS:
            roles[name] = FIXED_PORTS[name]
        elif name in verilog:
            roles[name] = (verilog[name], "SIGNAL")
        else:
            raise LefError(f"label {name} is neither a supply nor a Verilog port of {cell}")

    # Check the model against labels
    missing = sorted(set(verilog) - set(ports))
    if missing:
        raise LefError(f"Verilog port {missing[0]} of {cell} has no label on metal")
    return roles


def shape_rows(polygons):
    """Return sorted, distinct ('RECT' or 'POLYGON', coordinates) rows of convex pieces."""
    rows = set()
    for polygon in polygons:

        # Split rectilinear shapes into rectangles
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            if piece.is_box():
                box = piece.bbox()
                rows.add(("RECT", (box.left, box.bottom, box.right, box.top)))
            else:
                points = tuple(c for point in piece.each_point_hull() for c in (point.x, point.y))
                rows.add(("POLYGON", points))
    return sorted(rows, key=lambda row: (row[0] == "POLYGON", row[1]))


def read_obstructions(layout, top, ports):
    """Return {metal: region} of all flattened metal that no pin covers."""

    # Shapes past the outline, such as the shared ptap1 ring's metal, stay
    # whole, as the rails of the kit's own standard cells do. Slits (datatype
    # 24) are not cut out, so OBS may cover a little more than the metal.
    obstructions = {}
    for metal, layer in METALS:

        # Flatten drawing, fill and pin shapes of every level
        region = db.Region()
        for datatype in (DRAWING, FILLER, PIN):
            index = layout.find_layer(layer, datatype)
            if index is not None:
                region.insert(top.begin_shapes_rec(index))

        # Take away the pins of this metal
        for shapes in ports.values():
            for pin in shapes.get(metal, []):
                region -= db.Region(pin)
        region.merge()
        if not region.is_empty():
            obstructions[metal] = region
    return obstructions


def format_lef(cell, gds, outline, ports, roles, obstructions, dbu):
    """Return the LEF text."""

    def um(value):
        return f"{value * dbu:.3f}"

    def geometry(rows, indent):
        lines = []
        for kind, coordinates in rows:
            lines.append(f"{indent}{kind} {' '.join(um(c) for c in coordinates)} ;")
        return lines

    # Header, following the kit's macro LEFs, whose UNITS come from the
    # technology LEF (DATABASE MICRONS 1000)
    lines = [
        f"# Generated by layout/write_lef.py from {os.path.basename(gds)}. Do not edit this file.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
        f"  SYMMETRY {SYMMETRY} ;",
    ]

    # Pins in name order, metals in stack order
    for name in sorted(ports):
        direction, use = roles[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, _ in METALS:
            if metal in ports[name]:
                lines.append(f"      LAYER {metal} ;")
                lines += geometry(shape_rows(ports[name][metal]), "        ")
        lines += ["    END", f"  END {name}"]

    # Obstructions
    if obstructions:
        lines.append("  OBS")
        for metal, _ in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += geometry(shape_rows(obstructions[metal].each()), "      ")
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell, out, verilog_path):
    """Write the LEF of CELL in GDS to OUT."""

    # Read the views
    print(f"write_lef: reading {gds} cell {cell}")
    verilog = read_verilog(verilog_path, cell)
    layout, top = read_layout(gds, cell)

    # Find outline, pins and obstructions
    outline = read_outline(layout, top)
    ports = read_ports(layout, top)
    roles = pin_directions(ports, verilog, cell)
    obstructions = read_obstructions(layout, top, ports)
    text = format_lef(cell, gds, outline, ports, roles, obstructions, layout.dbu)

    # Write through a temporary file
    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    partial = out + ".partial"
    with open(partial, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)
    os.replace(partial, out)
    count = sum(len(shape_rows(region.each())) for region in obstructions.values())
    print(f"write_lef: wrote {out}, {len(ports)} pins, {count} OBS shapes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a slice from its GDS.")
    parser.add_argument("gds", help="slice GDS")
    parser.add_argument("cell", help="slice cell name")
    parser.add_argument("out", help="LEF file to write")
    parser.add_argument("--verilog", required=True, help="Verilog model, cells/CELL.v")
    arguments = parser.parse_args(argv)
    try:
        write_lef(arguments.gds, arguments.cell, arguments.out, arguments.verilog)
    except LefError as error:
        reason = " ".join(str(error).split())
        print(f"write_lef: error: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
