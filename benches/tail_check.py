"""Tail-current check of a static bench."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "benches" / "fixtures.sp"
REFERENCE_LINE = re.compile(r"^IREF VCC VBT (\S+)m$", re.M)

# an npn13G2 of a schematic: name, collector, base, emitter, substrate, Nx
DEVICE_LINE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) npn13G2 .*\bNx=(\d+)\s*$", re.M | re.I)
CELL_LINE = re.compile(r"bench cell (\w+)")
TAIL_LINE = re.compile(r"tail_(\w+)_ma = (\S+)")


def fail(message):
    sys.exit(f"tail_check: {message}")


def read_log(path):
    """Return the cell and the printed currents of each tail, in mA."""
    cells = []
    tails = {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()

        # cell line echoed by the deck
        if line.startswith("bench cell"):
            match = CELL_LINE.fullmatch(line)
            if not match:
                fail(f"garbled cell line: {line!r}")
            cells.append(match.group(1))
            continue

        # tail figures, one line per tail and input state
        if not line.startswith("tail_"):
            continue
        match = TAIL_LINE.fullmatch(line)
        if not match:
            fail(f"garbled tail line: {line!r}")
        try:
            current = float(match.group(2))
        except ValueError:
            fail(f"garbled tail line: {line!r}")
        if not math.isfinite(current):
            fail(f"garbled tail line: {line!r}")

        # reject zero, which ngspice gives for a probe of a missing device
        if current <= 0:
            fail(f"no tail current: {line!r}")
        tails.setdefault(match.group(1), []).append(current)

    if len(cells) != 1:
        fail(f"{path} names {len(cells)} cells, expected one 'bench cell' line")
    return cells[0], tails


def read_design(cell, schematic=None):
    """Return the design current of each tail of the cell, in mA.

    A tail is an npn13G2 whose base is on VBT. It copies the replica's
    reference current once for each emitter, as its emitter resistor is
    scaled alike.
    """
    schematic = schematic or ROOT / "cells" / f"{cell}.cdl"
    if not schematic.is_file():
        fail(f"{cell} has no schematic {schematic}")
    reference = REFERENCE_LINE.search(FIXTURES.read_text())
    if not reference:
        fail(f"no IREF VCC VBT line in {FIXTURES.name}")
    reference_ma = float(reference.group(1))
    design = {}
    for name, _, base, _, _, emitters in DEVICE_LINE.findall(schematic.read_text()):
        if base.upper() == "VBT":
            design[name.lower()] = reference_ma * int(emitters)
    if not design:
        fail(f"{schematic.name} has no npn13G2 with its base on VBT")
    return design


def main():
    # inputs; a schematic given as the one argument stands in for the cell's own
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    if len(sys.argv) > 2:
        fail("usage: tail_check.py [SCHEMATIC]")
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.is_file():
        fail(f"{log} is missing")
    cell, tails = read_log(log)
    design = read_design(cell, Path(sys.argv[1]) if len(sys.argv) > 1 else None)

    # both lists must name the same tails
    missing = sorted(set(design) - set(tails))
    if missing:
        fail(f"{cell}: no current printed for {', '.join(missing)}")
    unknown = sorted(set(tails) - set(design))
    if unknown:
        fail(f"{cell}: {', '.join(unknown)} is no tail of the schematic")

    # largest relative error over every printed value
    worst = max(
        ((abs(current / design[device] - 1) * 100, device, current)
         for device, currents in tails.items() for current in currents),
        key=lambda item: item[0])
    error, device, current = worst
    print(f"tail_error_pct = {error:.3f}")
    print(f"worst tail {device}: {current:g} mA, design {design[device]:g} mA")


if __name__ == "__main__":
    main()
