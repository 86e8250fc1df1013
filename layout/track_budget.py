"""Track plan budget from the kit's extraction rules."""

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
FRAME = ROOT / "layout" / "frame.json"
sys.path.insert(0, str(ROOT / "layout"))

from write_lef import LAYERS  # noqa: E402

# two tracks this long, so that their ends add little
LENGTH_UM = 100.0

# gaps tried for the least that meets the budget, in um, on this step
STEP_UM = 0.1
LARGEST_GAP_UM = 4.0

# Magic's run on one pair may take no longer than this
TIMEOUT_S = 120


class BudgetError(Exception):
    """An extraction that the budget cannot read."""


def fail(message):
    sys.exit(f"track_budget: {message}")


def magic_rc():
    """The kit's Magic start-up file."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise BudgetError(f"no Magic start-up file at {path}")
    return path


def pair_layout(path, width, gap):
    """Write two Metal2 tracks, P and N, `gap` apart edge to edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    metal = layout.layer(*LAYERS["Metal2.drawing"])
    label = layout.layer(*LAYERS["Metal2.text"])
    top.shapes(metal).insert(db.DBox(0.0, 0.0, LENGTH_UM, width))
    top.shapes(metal).insert(db.DBox(0.0, width + gap, LENGTH_UM, 2 * width + gap))
    top.shapes(label).insert(db.DText("P", db.DTrans(LENGTH_UM / 2.0, width / 2.0)))
    top.shapes(label).insert(db.DText("N", db.DTrans(LENGTH_UM / 2.0, 1.5 * width + gap)))
    layout.write(str(path))


def read_capacitances(text):
    """Coupling and ground capacitance of P, in fF, from Magic's netlist."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BudgetError(f"unparsed capacitor line '{line}'")
        match = re.fullmatch(r"([0-9.eE+-]+)([fpa]?)", fields[3])
        if not match:
            raise BudgetError(f"unparsed capacitance '{fields[3]}'")
        value = float(match.group(1)) * {"f": 1.0, "p": 1e3, "a": 1e-3, "": 1e15}[match.group(2)]
        found[frozenset(fields[1:3])] = value
    coupling = found.get(frozenset(("P", "N")))
    ground = [value for nodes, value in found.items() if "P" in nodes and "N" not in nodes]
    if coupling is None or len(ground) != 1:
        raise BudgetError("the netlist lacks P to N or P to ground")
    return coupling, ground[0]


def extract(width, gap):
    """Coupling and ground capacitance per um of a track, in aF/um."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        pair_layout(folder / "pair.gds", width, gap)
        script = folder / "extract.tcl"
        script.write_text("gds read pair.gds\nload pair\nextract all\next2spice cthresh 0\next2spice -o pair.spice\nquit -noprompt\n")
        try:
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)],
                                 cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise BudgetError("magic is not on PATH")
        except subprocess.TimeoutExpired:
            raise BudgetError(f"Magic took longer than {TIMEOUT_S} s")
        netlist = folder / "pair.spice"
        if run.returncode != 0 or not netlist.is_file():
            raise BudgetError(f"Magic failed: {run.stderr.strip()[-300:]}")
        coupling, ground = read_capacitances(netlist.read_text())
    return coupling * 1e3 / LENGTH_UM, ground * 1e3 / LENGTH_UM


def cost_share(coupling, ground):
    """What the coupling across a pair costs, counted twice, as a share of
    the track's capacitance to ground."""
    if ground <= 0 or coupling < 0:
        raise BudgetError(f"capacitances {coupling} and {ground} aF/um make no share")
    return 2.0 * coupling / ground


def least_gap(width, share, extract=extract):
    """The least gap on the step whose cost share is within `share`."""
    steps = int(round(LARGEST_GAP_UM / STEP_UM))
    for step in range(1, steps + 1):
        gap = round(step * STEP_UM, 6)
        coupling, ground = extract(width, gap)
        if cost_share(coupling, ground) <= share:
            return gap, coupling, ground
    raise BudgetError(f"no gap up to {LARGEST_GAP_UM} um meets a share of {share}")


def pair_gaps(frame):
    """The edge-to-edge gap between the P and N track of each pair."""
    width = frame["track_width"]
    gaps = []
    for pair, (p_y, n_y) in enumerate(frame["tracks"]):
        if not p_y > n_y:
            raise BudgetError(f"pair {pair}: P at y {p_y} is not above N at y {n_y}")
        gaps.append(round(p_y - n_y - width, 6))
    return gaps


def short_pairs(frame, gap):
    """The pairs drawn closer than `gap`."""
    return [pair for pair, drawn in enumerate(pair_gaps(frame)) if drawn < gap - 1e-9]


def main():
    frame = json.loads(FRAME.read_text())
    try:
        share = frame["track_budget"]["pair_share"]
        width = frame["track_width"]
        print(f"track_budget: a pair's coupling, counted twice, within {share:.0%} of a track's ground capacitance", flush=True)
        gap, coupling, ground = least_gap(width, share)
        print(f"track_budget: least P to N gap {gap:g} um: coupling {coupling:.2f} and ground {ground:.2f} aF/um, "
              f"share {cost_share(coupling, ground):.3f}")
        for pair, drawn in enumerate(pair_gaps(frame)):
            print(f"track_budget: pair {pair} is drawn {drawn:g} um apart")
        short = short_pairs(frame, gap)
    except BudgetError as error:
        fail(str(error))
    if short:
        fail(f"pairs {', '.join(map(str, short))} are closer than the budget's {gap:g} um")
    print("track_budget: every pair meets the budget")


if __name__ == "__main__":
    main()
