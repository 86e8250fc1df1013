"""Stage delay of knit_buf, schematic against extracted."""

import argparse
import contextlib
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

import buf_chain as bench  # noqa: E402

CELL = "knit_buf"
BENCH = "buf_chain"

# corners of the sign-off run that the study reads
CORNERS = ("tt", "ss")

# at most three ngspice runs at once, each on one thread
JOBS = 3

# The full extracted chain must give the chain bench's own figures of the
# same run, which it prints to four decimals. A swapped edge shows wherever
# rise and fall differ by more than twice this.
AGREEMENT_PS = 0.02

# wiring capacitance against the run's own figure of it
WIRING_TOLERANCE_FF = 0.01

# the netlists of each corner, from the schematic to the full extraction
KINDS = {
    "schematic": "schematic",
    "devices": "extracted devices, no wiring",
    "wiring_c": "extracted devices and wiring C",
    "extracted": "extracted with wiring R and C",
}

# parts of the difference, each the step from one netlist to the next
PARTS = (
    ("devices as extracted", "devices", "schematic"),
    ("wiring C", "wiring_c", "devices"),
    ("wiring R", "extracted", "wiring_c"),
)

DELAY_LINE = re.compile(r"^delay_(rise|fall)_ps = (\S+)\s*$")


class StudyError(Exception):
    """An input or a run that the study cannot use."""


def progress(message):
    print(f"delay_split: {message}", file=sys.stderr, flush=True)


def shown(path):
    """A path relative to the project, where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Sign-off run

@dataclass
class Run:
    folder: Path
    commit: str
    inputs: dict            # project file: sha256, as the run read it
    wiring_ff: float        # the run's figure of the cell's wiring C


def read_run(folder, commit):
    """The parts of a finished sign-off run that the study needs."""
    folder = Path(folder)
    report = folder / "report.json"
    try:
        data = json.loads(report.read_text())
    except OSError as error:
        raise StudyError(f"no finished sign-off run in {folder}: cannot read {report.name} ({error.strerror})")
    except ValueError as error:
        raise StudyError(f"{report}: garbled ({error})")
    try:
        inputs = dict(data["inputs"])
        wiring = float(data["figures"][f"{CELL}.wiring_fF"])
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{report}: no inputs or no {CELL}.wiring_fF ({error!r})")
    needed = [folder / "netlists" / f"{CELL}.spice", folder / "spice" / ".spiceinit"]
    for corner in CORNERS:
        needed += [bench_folder(folder, corner) / name for name in ("header.spice", "cells.spice", "command.log")]
    missing = [shown(path) for path in needed if not path.is_file()]
    if missing:
        raise StudyError(f"the run in {folder} lacks {', '.join(missing)}")
    return Run(folder, commit, inputs, wiring)


def bench_folder(folder, corner):
    return Path(folder) / "spec" / BENCH / corner


def bench_delays(path):
    """The chain bench's stage delays in s, from the log of its run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path} ({error.strerror})")
    found = {}
    for line in text.splitlines():
        match = DELAY_LINE.match(line.strip())
        if not match:
            continue
        edge, word = match.groups()
        if edge in found:
            raise StudyError(f"{path} prints delay_{edge}_ps twice")
        try:
            value = float(word)
        except ValueError:
            raise StudyError(f"{path}: garbled delay_{edge}_ps {word!r}")
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{path}: delay_{edge}_ps = {word} is no delay")
        found[edge] = value * 1e-12
    missing = [edge for edge in ("rise", "fall") if edge not in found]
    if missing:
        raise StudyError(f"{path} prints no delay_{missing[0]}_ps")
    return found


def file_as_run_read_it(run, name, root=ROOT):
    """The text of a project file whose sha256 the run recorded: the
    working tree's copy, or else the newest committed version with that
    digest. Returns the text and where it came from."""
    digest = run.inputs.get(name)
    if not digest:
        raise StudyError(f"the run in {run.folder} records no digest of {name}")
    path = Path(root) / name
    if path.is_file() and hashlib.sha256(path.read_bytes()).hexdigest() == digest:
        return path.read_text(), "the working tree"

    # the file's history, newest first
    listed = subprocess.run(["git", "-C", str(root), "log", "--format=%H", "--", name], capture_output=True, text=True)
    if listed.returncode != 0:
        raise StudyError(f"git cannot list the history of {name}: {listed.stderr.strip()}")
    for commit in listed.stdout.split():
        shown_file = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{name}"], capture_output=True)
        if shown_file.returncode == 0 and hashlib.sha256(shown_file.stdout).hexdigest() == digest:
            return shown_file.stdout.decode(), f"commit {commit[:7]}"
    raise StudyError(f"no version of {name}, in the working tree or its history, is the one that the run in {run.folder} read")


# Netlists

def subcircuit(text, source):
    """The lines of .subckt CELL to its .ends, both included."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\s", line, re.I)]
    if len(starts) != 1:
        raise StudyError(f"{source} holds {len(starts)} .subckt {CELL}")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return lines[starts[0]:index + 1]
        if re.match(r"\.subckt\b", lines[index], re.I):
            break
    raise StudyError(f"{source}: .subckt {CELL} has no .ends")


def schematic_netlist(text, source):
    """The schematic's subcircuit as signoff simulates it. signoff names
    a kit device without an X by adding one; the study wants none such."""
    lines = subcircuit(text, source)
    for line in lines[1:-1]:
        words = line.split()
        if words and not words[0].startswith("*") and words[0][0] not in "Xx":
            raise StudyError(f"{source}: {words[0]} is not a subcircuit call")
    return "\n".join([f"* {CELL}, schematic", *lines, ""])


@dataclass
class Element:
    name: str
    nodes: list
    rest: list              # model and parameters, or the value


@dataclass
class Extracted:
    header: str             # the .subckt line
    devices: list           # Element, the cell's devices and the floating ties
    resistors: list         # Element, the wiring R
    capacitors: list        # Element, the wiring C

    def wiring_ff(self):
        return sum(float(element.rest[0]) for element in self.capacitors) * 1e15


def net_of(node):
    """The net that a piece of wiring belongs to: NET__PIECE is NET's."""
    return node.split("__", 1)[0]


def read_extracted(text, source):
    """The RC netlist that signoff wrote, split into devices, wiring R and
    wiring C. Every line must be one that the study knows."""
    lines = subcircuit(text, source)
    found = Extracted(lines[0], [], [], [])
    for number, line in enumerate(lines[1:-1], start=2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0]

        # wiring R and C: NAME NODE NODE VALUE
        if name.startswith(("Rw", "Cw")):
            if len(words) != 4:
                raise StudyError(f"{source}: {name} has {len(words)} words, not 4")
            try:
                value = float(words[3])
            except ValueError:
                raise StudyError(f"{source}: {name} has the garbled value {words[3]!r}")
            if not math.isfinite(value) or value <= 0:
                raise StudyError(f"{source}: {name} has the value {words[3]}")
            element = Element(name, words[1:3], words[3:])
            if name.startswith("Rw"):
                if net_of(words[1]) != net_of(words[2]):
                    raise StudyError(f"{source}: {name} joins the nets {net_of(words[1])} and {net_of(words[2])}")
                found.resistors.append(element)
            else:
                found.capacitors.append(element)

        # devices, nodes up to the model; ties of floating pieces
        elif name[0] in "Xx":
            keyed = [index for index, word in enumerate(words) if "=" in word]
            model = (keyed[0] if keyed else len(words)) - 1
            if model < 2:
                raise StudyError(f"{source} line {number}: {name} has no nodes")
            found.devices.append(Element(name, words[1:model], words[model:]))
        elif name.startswith("Rfloat") and len(words) == 4:
            found.devices.append(Element(name, words[1:3], words[3:]))
        else:
            raise StudyError(f"{source} line {number}: unknown element {name}")
    if not found.devices or not found.resistors or not found.capacitors:
        raise StudyError(f"{source} holds {len(found.devices)} devices, {len(found.resistors)} wiring resistors "
                         f"and {len(found.capacitors)} wiring capacitors; it needs some of each")
    return found


def merged_nodes(resistors):
    """{node: the node it becomes} once every wiring resistor is shorted.
    A group takes the name of its net where that is a node of it."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for resistor in resistors:
        first, second = (root(node) for node in resistor.nodes)
        if first != second:
            parent[first] = second
    groups = defaultdict(list)
    for node in {node for resistor in resistors for node in resistor.nodes}:
        groups[root(node)].append(node)
    names = {}
    for members in groups.values():
        plain = [node for node in members if "__" not in node]
        name = plain[0] if plain else min(members)
        names.update({node: name for node in members})
    return names


def variant(extracted, short_resistors, keep_capacitors):
    """The extracted subcircuit with its wiring R shorted or kept and its
    wiring C kept or left out."""
    names = merged_nodes(extracted.resistors) if short_resistors else {}

    def rename(element):
        nodes = [names.get(node, node) for node in element.nodes]
        return " ".join([element.name, *nodes, *element.rest]), nodes

    lines = [f"* {CELL}, wiring R {'shorted' if short_resistors else 'kept'}, "
             f"wiring C {'kept' if keep_capacitors else 'left out'}", extracted.header]
    lines += [rename(element)[0] for element in extracted.devices]
    if not short_resistors:
        lines += [rename(element)[0] for element in extracted.resistors]
    if keep_capacitors:
        for element in extracted.capacitors:
            line, nodes = rename(element)

            # a capacitor inside one shorted net holds no charge
            if nodes[0] != nodes[1]:
                lines.append(line)
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


def shorted_capacitors(extracted):
    """The wiring capacitors whose two ends become one node once the
    wiring R is shorted."""
    names = merged_nodes(extracted.resistors)
    return [element for element in extracted.capacitors
            if names.get(element.nodes[0], element.nodes[0]) == names.get(element.nodes[1], element.nodes[1])]


# Chain runs

def chain_delays(pattern, waveform):
    """Stage delay of buffer 4 in s, rising and falling, from a waveform
    of the chain bench's deck."""
    try:
        result = bench.analyse(pattern, bench.read_waveform(waveform, pattern.stop), True)
    except bench.BenchError as error:
        raise StudyError(f"{waveform}: {error}")
    return dict(result.jitter["delays"])


def run_chain(header, netlist, folder):
    """Stage delays from the chain bench's deck at its jitter rate on one
    netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    pattern = bench.make_pattern(bench.DDJ_RATE_GBPS)

    # The bench's own CPU count takes in every ngspice that ends meanwhile,
    # which overcounts runs side by side; the caller counts instead.
    try:
        waveform, _ = bench.simulate(CELL, pattern, header, netlist, folder)
    except bench.BenchError as error:
        raise StudyError(f"{folder}: {error}")
    return chain_delays(pattern, waveform)


def mean(delays):
    return (delays["rise"] + delays["fall"]) / 2


def difference(later, earlier):
    """later - earlier, rise and fall."""
    return {edge: later[edge] - earlier[edge] for edge in ("rise", "fall")}


def disagreement(study, logged):
    """The larger of the rise and fall differences in s between the
    study's delays and the chain bench's."""
    return max(abs(study[edge] - logged[edge]) for edge in ("rise", "fall"))


def check_agreement(corner, study, logged):
    """Fail unless the study's delays of the extracted chain are the
    chain bench's own, edge by edge."""
    gap = disagreement(study, logged)
    if gap > AGREEMENT_PS * 1e-12:
        raise StudyError(f"at {corner} the extracted chain gives a delay {gap * 1e12:.4f} ps away from the one "
                         f"that {BENCH} printed in the run, more than {AGREEMENT_PS} ps")


# One run folder

def measure_run(run, work, jobs):
    """Delays of every netlist at every corner, as {corner: {kind: delays}},
    the bench's own delays, notes on the inputs and the CPU seconds."""
    work.mkdir(parents=True, exist_ok=True)

    # the schematic and the fixtures that the run read
    schematic_text, schematic_from = file_as_run_read_it(run, f"cells/{CELL}.cdl")
    fixtures_text, fixtures_from = file_as_run_read_it(run, "benches/fixtures.sp")
    netlists = {"schematic": work / f"{CELL}.schematic.spice"}
    netlists["schematic"].write_text(schematic_netlist(schematic_text, f"cells/{CELL}.cdl from {schematic_from}"))
    fixtures = work / "fixtures.sp"
    fixtures.write_text(fixtures_text)

    # the extracted netlist and its variants
    source = run.folder / "netlists" / f"{CELL}.spice"
    text = source.read_text()
    extracted = read_extracted(text, source)
    if abs(extracted.wiring_ff() - run.wiring_ff) > WIRING_TOLERANCE_FF:
        raise StudyError(f"{source} holds {extracted.wiring_ff():.3f} fF of wiring C, "
                         f"the run's figure {CELL}.wiring_fF is {run.wiring_ff:.3f} fF")
    netlists["extracted"] = source
    for kind, short, keep in (("devices", True, False), ("wiring_c", True, True)):
        netlists[kind] = work / f"{CELL}.{kind}.spice"
        netlists[kind].write_text(variant(extracted, short, keep))

    # the bench must have run this netlist
    logged = {}
    for corner in CORNERS:
        if text not in bench_folder(run.folder, corner).joinpath("cells.spice").read_text():
            raise StudyError(f"{BENCH} at {corner} in {run.folder} ran another netlist than {shown(source)}")
        logged[corner] = bench_delays(bench_folder(run.folder, corner) / "command.log")

    # Runs, with the run's own start-up file and fixtures. The bench
    # reads its fixtures and environment when it writes a deck.
    original, bench.FIXTURES = bench.FIXTURES, fixtures
    os.environ.update(SPICE_USERINIT_DIR=str(run.folder / "spice"), PDK="ihp-sg13g2",
                      OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    tasks = [(corner, kind) for corner in CORNERS for kind in KINDS]

    def one(task):
        corner, kind = task
        progress(f"{corner}, {KINDS[kind]}")
        return run_chain(bench_folder(run.folder, corner) / "header.spice", netlists[kind], work / corner / kind)

    # the bench prints its progress, which is not the study's output
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with contextlib.redirect_stdout(sys.stderr), ThreadPoolExecutor(jobs) as pool:
            results = dict(zip(tasks, pool.map(one, tasks)))
    finally:
        bench.FIXTURES = original
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    delays = {corner: {kind: results[(corner, kind)] for kind in KINDS} for corner in CORNERS}
    cpu = (finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime)

    # the full netlist against the bench's own figures
    for corner in CORNERS:
        check_agreement(corner, delays[corner]["extracted"], logged[corner])
    inside = shorted_capacitors(extracted)
    notes = {"schematic": schematic_from, "fixtures": fixtures_from, "resistors": len(extracted.resistors),
             "capacitors": len(extracted.capacitors), "wiring_ff": extracted.wiring_ff(),
             "inside": len(inside), "inside_ff": sum(float(element.rest[0]) for element in inside) * 1e15}
    return delays, logged, notes, cpu


# Output

def row(label, delays, width=34):
    return f"  {label:<{width}} {delays['rise'] * 1e12:8.4f} {delays['fall'] * 1e12:8.4f} {mean(delays) * 1e12:8.4f}"


def block(run, delays, logged, notes, cpu):
    """The lines of one run folder."""
    lines = [f"run {shown(run.folder)}, commit {run.commit}",
             f"schematic cells/{CELL}.cdl from {notes['schematic']}, fixtures benches/fixtures.sp from {notes['fixtures']}, "
             f"both as the run read them",
             f"extracted netlists/{CELL}.spice: {notes['resistors']} wiring resistors, {notes['capacitors']} wiring capacitors "
             f"of {notes['wiring_ff']:.3f} fF in all (the run's {CELL}.wiring_fF {run.wiring_ff:.3f}); "
             f"with the wiring R shorted, {notes['inside']} of them ({notes['inside_ff']:.3f} fF) join one node and drop out"]
    for corner in CORNERS:
        found = delays[corner]
        lines += ["", f"at {corner}, stage delay of buffer 4 in ps      rise     fall     mean"]
        lines += [row(description, found[kind]) for kind, description in KINDS.items()]
        gap = disagreement(found["extracted"], logged[corner])
        lines.append(row(f"{BENCH} in the run", logged[corner]) + f"  (study {gap * 1e12:.4f} ps off)")
        lines.append(row("extracted less schematic", difference(found["extracted"], found["schematic"])))
        lines += [row(f"  {label}", difference(found[later], found[earlier])) for label, later, earlier in PARTS]
    lines += ["", f"{len(CORNERS) * len(KINDS)} ngspice runs, {cpu:.0f} CPU s"]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("FOLDER", "COMMIT"),
                        help="a folder that `signoff run signoff/knit.toml` wrote, and the commit it ran at")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "review" / "delay_split")
    parser.add_argument("--jobs", type=int, default=JOBS)
    options = parser.parse_args(arguments)
    runs = options.run or [(str(ROOT / "build" / "signoff" / "knit"), "not given")]

    try:
        found = [read_run(folder, commit) for folder, commit in runs]
    except StudyError as error:
        sys.exit(f"delay_split: {error}")

    print(f"{CELL} in the chain of five of benches/{BENCH}.py, PRBS7 at {bench.DDJ_RATE_GBPS} Gb/s: the stage delay of "
          f"buffer {bench.MEASURED_STAGE} is the mean time from stage {bench.MEASURED_STAGE - 1}'s differential zero "
          f"crossing to stage {bench.MEASURED_STAGE}'s over the measured rising and falling edges")
    print("each step below the difference adds one part: the devices as extracted, then the wiring C "
          "with the wiring R shorted, then the wiring R")
    print("the extracted rppd carry postsim=1, with which the kit's model leaves part of each resistor's own "
          "capacitance and contact resistance to the extraction, so the devices step can be negative")
    try:
        for index, run in enumerate(found, start=1):
            progress(f"run {index} of {len(found)}, {run.folder}")
            delays, logged, notes, cpu = measure_run(run, options.work / f"run{index}", options.jobs)
            print()
            print("\n".join(block(run, delays, logged, notes, cpu)), flush=True)
    except StudyError as error:
        sys.exit(f"delay_split: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
