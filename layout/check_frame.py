"""Frame check of a slice's LEF."""

import json
import re
import sys
from pathlib import Path

FRAME = Path(__file__).with_name("frame.json")
PORTS = Path(__file__).with_name("ports.json")
TOLERANCE = 0.0005

# Metal2 spacing kept from a track: M2.b, and M2.e beside a track wider than
# 0.39 um
SPACE = 0.21
WIDE_SPACE = 0.24
WIDE = 0.39


def rectangles(block, owner):
    """Return the RECTs of a PIN or OBS block as (layer, x1, y1, x2, y2)."""
    rects = []
    layer = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if layer is None or len(words) != 6:
                raise ValueError(f"garbled RECT in {owner}: {line.strip()}")
            rects.append((layer, *map(float, words[1:5])))
    return rects


def obstructions(text):
    """Return the OBS rectangles."""
    match = re.search(r"^\s*OBS\n(.*?)^\s*END\s*$", text, re.M | re.S)
    return rectangles(match.group(1), "OBS") if match else []


def parse(text):
    """Return the macro's name, size and pin rectangles by pin."""
    macro = re.search(r"^MACRO (\S+)", text, re.M)
    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)
    if not macro or not size:
        raise ValueError("the LEF has no MACRO or no SIZE")
    pins = {}
    for match in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        rects = rectangles(match.group(2), f"PIN {match.group(1)}")
        if not rects:
            raise ValueError(f"PIN {match.group(1)} has no RECT")
        pins[match.group(1)] = rects
    return macro.group(1), float(size.group(1)), float(size.group(2)), pins


def near(a, b):
    return abs(a - b) <= TOLERANCE


def covers(rects, layer, x1, y1, x2, y2):
    """True if one rectangle on layer covers the box."""
    return any(r[0] == layer and r[1] <= x1 + TOLERANCE and r[2] <= y1 + TOLERANCE
               and r[3] >= x2 - TOLERANCE and r[4] >= y2 - TOLERANCE for r in rects)


def track_space(frame):
    """Return the Metal2 spacing that a track of the frame needs."""
    return WIDE_SPACE if frame["track_width"] > WIDE else SPACE


def line_pins(plan):
    """Return {pin: (edges, pair, side)} of a slice's line ports, and {pin: x or None} of its column pins."""
    lines = {}
    for entry in plan.get("lines", []):
        edges = ("left", "right") if entry["edge"] == "both" else (entry["edge"],)
        for side, key in enumerate(("p", "n")):
            if key in entry:
                known = lines.get(entry[key])
                lines[entry[key]] = (tuple(sorted(set(edges + (known[0] if known else ())))), entry["pair"], side)
    columns = {}
    for entry in plan.get("columns", []):
        for side, key in enumerate(("p", "n")):
            if key in entry:
                columns[entry[key]] = entry["x"][side] if "x" in entry else None
    return lines, columns


def faults(text, frame, plan):
    """List what in a slice's LEF breaks the frame and the slice's port plan."""
    name, width, height, pins = parse(text)
    found = []

    # outline
    if not near(height, frame["height"]):
        found.append(f"{name}: height {height:g} is not {frame['height']:g}")
    columns = width / frame["column"]
    if width <= 0 or not near(width, round(columns) * frame["column"]):
        found.append(f"{name}: width {width:g} is no whole number of {frame['column']:g} um columns")

    # rails and VBT, edge to edge
    rails = [("VEE", "TopMetal1", frame["vee_rail"]), ("VCC", "TopMetal2", frame["vcc_rail"]),
             ("VBT", "Metal3", [frame["vbt_y"] - frame["vbt_width"] / 2, frame["vbt_y"] + frame["vbt_width"] / 2])]
    for pin, layer, (y1, y2) in rails:
        if not covers(pins.get(pin, []), layer, 0.0, y1, width, y2):
            found.append(f"{name}: {pin} does not run edge to edge on {layer} at y {y1:g} to {y2:g}")

    # track pairs that no line port uses stay free of Metal2
    lines, column_ports = line_pins(plan)
    half = frame["track_width"] / 2
    space = track_space(frame)
    used = {pair for _, pair, _ in lines.values()}
    metal2 = [r for rects in pins.values() for r in rects if r[0] == "Metal2"]
    metal2 += [r for r in obstructions(text) if r[0] == "Metal2"]
    for pair, (p_y, n_y) in enumerate(frame["tracks"]):
        if pair in used:
            continue
        low, high = min(p_y, n_y) - half - space, max(p_y, n_y) + half + space
        if any(r[2] < high and r[4] > low for r in metal2):
            found.append(f"{name}: Metal2 on free track pair {pair}")

    # line ports on their planned pair and edge
    for pin, (edges, pair, side) in sorted(lines.items()):
        rects = pins.get(pin)
        if rects is None:
            found.append(f"{name}: no PIN {pin}")
            continue
        y = frame["tracks"][pair][side]
        for edge in edges:
            x1 = 0.0 if edge == "left" else width - frame["pin_length"]
            if not covers(rects, "Metal2", x1, y - half, x1 + frame["pin_length"], y + half):
                found.append(f"{name}: {pin} is not on track pair {pair} at the {edge} edge, y {y:g}")

    # a used pair stays clear of an edge where it has no pin, so that it
    # meets no pin of the neighbour there
    for pair, (p_y, n_y) in enumerate(frame["tracks"]):
        if pair not in used:
            continue
        low, high = min(p_y, n_y) - half - space, max(p_y, n_y) + half + space
        for edge in ("left", "right"):
            if any(p == pair and edge in edges for edges, p, _ in lines.values()):
                continue
            x1, x2 = (0.0, frame["pin_length"] + space) if edge == "left" else (width - frame["pin_length"] - space, width)
            if any(r[1] < x2 and r[3] > x1 and r[2] < high and r[4] > low for r in metal2):
                found.append(f"{name}: Metal2 of pair {pair} reaches the {edge} edge, where the slice has no pin on it")

    # column ports: Metal4 on their planned grid line, off every track and edge
    track_ys = [y for pair in frame["tracks"] for y in pair]
    for pin, x in sorted(column_ports.items()):
        rects = pins.get(pin)
        if rects is None:
            found.append(f"{name}: no PIN {pin}")
            continue
        for layer, x1, y1, x2, y2 in rects:
            on_track = layer == "Metal2" and any(y1 < y + half and y2 > y - half for y in track_ys)
            at_edge = x1 <= TOLERANCE or x2 >= width - TOLERANCE
            centre = (x1 + x2) / 2
            on_grid = near(centre / frame["column"], round(centre / frame["column"]))
            if layer != "Metal4" or on_track or at_edge or not on_grid:
                found.append(f"{name}: {pin} is no Metal4 column pin on the grid, off the tracks and edges")
            elif x is not None and not near(centre, x):
                found.append(f"{name}: {pin} is at x {centre:g}, planned at x {x:g}")

    # every pin is a rail, VBT or a planned port
    planned = set(lines) | set(column_ports) | {"VCC", "VEE", "VBT"}
    for pin in sorted(set(pins) - planned):
        found.append(f"{name}: PIN {pin} is not in the port plan")
    return found


def main():
    frame = json.loads(FRAME.read_text())
    ports = json.loads(PORTS.read_text())
    bad = 0
    for path in sys.argv[1:]:
        text = Path(path).read_text()
        name = parse(text)[0]
        if name not in ports:
            sys.exit(f"check_frame: {name} has no entry in {PORTS.name}")
        for fault in faults(text, frame, ports[name]):
            print(f"check_frame: {fault}")
            bad += 1
        print(f"check_frame: {path} checked")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
