"""knit_ef headroom and edges, with and without tails."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

from buf_chain import line_current  # noqa: E402
from prbs7 import PERIOD, prbs7  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
FIXTURES = ROOT / "benches" / "fixtures.sp"

# at most three ngspice runs at once, each on one thread
JOBS = 3

# the data pattern: PRBS7 at 64 Gb/s, its last 20 bits first as a lead-in,
# edges of 4 ps on the sinks
RATE_GBPS = 64.0
LEAD_BITS = 20
SINK_EDGE = 4e-12
START = 0.3e-9

# ngspice prints one "name = value" line per node or probe
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class StudyError(Exception):
    """An input or a run that the study cannot use."""


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Corners and limits

def read_points():
    """The corners, the headroom points and the limits, from signoff's files."""
    corners = tomllib.loads((ROOT / "signoff" / "corners.toml").read_text())["corner"]
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "knit.limits.toml").read_text())["spec"]}
    vce, vbc = rows["ef_vce"], rows["ef_vbc"]
    if vce["at"] != vbc["at"]:
        raise StudyError("the rows ef_vce and ef_vbc run at different points")
    return corners, vce["at"]["temp"], vce["at"]["vdd"], vce["max"], vbc["max"]


def header(corner, temp, vdd):
    """Model libraries, temperature and supply of one run."""
    return "\n".join([
        f".lib {MODELS}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
        f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


# Netlists

def read_cell(path, cell):
    """A cell's subcircuit from a schematic or an extracted netlist."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise StudyError(f"{path} holds no subcircuit {cell}")
    return match.group(0) + "\n"


def transistors(subcircuit):
    """Name, collector, base and emitter of every npn13G2, in lower case."""
    found = []
    for line in subcircuit.splitlines():
        words = line.lower().split()
        if len(words) > 5 and words[0].startswith("x") and words[5] == "npn13g2":
            found.append(tuple(words[:4]))
    if not found:
        raise StudyError("a subcircuit holds no npn13G2")
    return found


def self_heating(subcircuit, selft):
    """The subcircuit with self-heating set on every npn13G2."""
    transistors(subcircuit)
    return re.sub(r"\bnpn13g2\b", f"npn13G2 selft={selft}", subcircuit, flags=re.I)


# ngspice

def prepare(folder):
    """A run folder with the kit's .spiceinit, held to one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = (MODELS.parent / ".spiceinit").read_text()

    # OMP_NUM_THREADS alone leaves ngspice at two threads
    (folder / ".spiceinit").write_text(kit + "\nset num_threads=1\n")


def run_ngspice(folder, name, deck):
    """Run one deck in batch mode on one thread; return its output."""
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(output)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed on {folder / name}.sp, see {name}.txt")
    return output


# Headroom

@dataclass
class Reading:
    device: str
    vce: float
    vbc: float
    intrinsic: float
    point: tuple


def headroom_deck(subcircuit, corner, temp, vdd, state):
    """Operating point of knit_ef with A high (state 1) or low (state 0)."""
    on = f"{line_current():g}"
    sink_a, sink_a_n = ("0", on) if state else (on, "0")
    probes = " ".join(f"@q.x1.{name}.qnpn13g2[vbc]" for name, *_ in transistors(subcircuit))
    return f"""* knit_ef headroom
{header(corner, temp, vdd)}
.include {FIXTURES}
{subcircuit}
VCC VCC 0 {{vdd}}
VEE VEE 0 0
XREPLICA VBT VCC VEE replica
IA A VEE {sink_a}
IA_N A_N VEE {sink_a_n}
X1 A A_N Y Y_N VCC VEE VBT knit_ef
XLOAD Y Y_N VCC follower_load
.control
op
print all
print {probes}
.endc
.end
"""


def readings(output, subcircuit, point):
    """VCE, terminal VBC and intrinsic VBC of every npn13G2 from an op run."""
    values = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))

    # a port's node is the bench's, an inner node the instance's
    def node(net):
        for key in (f"x1.{net}", net):
            if key in values:
                return values[key]
        raise StudyError(f"{describe(point)}: no voltage printed for node {net}")

    found = []
    for device, collector, base, emitter in transistors(subcircuit):
        intrinsic = values.get(f"@q.x1.{device}.qnpn13g2[vbc]")
        if intrinsic is None:
            raise StudyError(f"{describe(point)}: no intrinsic VBC printed for {device}")
        found.append(Reading(device, node(collector) - node(emitter), node(base) - node(collector), intrinsic, point))
    return found


def largest(found, figure):
    """The reading with the largest value of one figure."""
    if not found:
        raise StudyError("no readings")
    return max(found, key=lambda reading: getattr(reading, figure))


def describe(point):
    corner, temp, vdd, state, selft = point
    return f"{corner}, {temp} C, {vdd} V, A {'high' if state else 'low'}, self-heating {'on' if selft else 'off'}"


def headroom(label, subcircuit, folder, corners, temperatures, supplies, vce_limit, vbc_limit):
    """Print the largest VCE, terminal VBC and intrinsic VBC of one circuit."""
    prepare(folder)
    work = [(corner, temp, vdd, state, selft)
            for corner in corners for temp in temperatures for vdd in supplies for state in (1, 0) for selft in (1, 0)]
    progress(f"{label}: {len(work)} operating points in {folder}")

    def run(point):
        corner, temp, vdd, state, selft = point
        name = f"{corner['name']}_{temp}_{vdd}_{state}_{selft}"
        output = run_ngspice(folder, name, headroom_deck(self_heating(subcircuit, selft), corner, temp, vdd, state))
        return readings(output, subcircuit, (corner["name"], temp, vdd, state, selft))

    with ThreadPoolExecutor(JOBS) as pool:
        found = [reading for result in pool.map(run, work) for reading in result]

    # worst of each figure, over all points and per self-heating setting
    print(f"{label}: {len(work)} points, {len(found)} device readings")
    for selft, title in ((None, "all points"), (1, "self-heating on"), (0, "self-heating off")):
        chosen = [reading for reading in found if selft is None or reading.point[4] == selft]
        vce, vbc, inner = (largest(chosen, figure) for figure in ("vce", "vbc", "intrinsic"))
        print(f"  {title}:")
        print(f"    VCE max {vce.vce:.3f} V (limit {vce_limit}), {vce.device} at {describe(vce.point)}")
        print(f"    VBC max {vbc.vbc:+.3f} V at the terminals (limit +{vbc_limit}), {vbc.device} at {describe(vbc.point)}")
        print(f"    VBC max {inner.intrinsic:+.3f} V intrinsic, {inner.device} at {describe(inner.point)}")


# Edges

def sink_pwl(bits, ui, on, invert):
    """A PWL sink that carries `on` while its bit is 1 (0 when inverted)."""
    points = [(0.0, on if bits[0] ^ invert else 0.0)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = START + index * ui
            points += [(edge - SINK_EDGE / 2, on if bits[index - 1] ^ invert else 0.0),
                       (edge + SINK_EDGE / 2, on if bits[index] ^ invert else 0.0)]
    return " ".join(f"{time:.5e} {value:.4e}" for time, value in points)


def edges_deck(buffer, follower, corner, bits, ui, devices):
    """One knit_buf driving knit_ef into the follower load."""
    # the open collectors of a driving slice steer the line current
    on = line_current()
    stop = START + len(bits) * ui
    probes = " ".join(f"@q.x2.{device}.qnpn13g2[ic]" for device in devices)
    return f"""* knit_ef edges behind knit_buf
{header(corner, corner['temp'], corner['vdd'])}
.include {FIXTURES}
{buffer}
{follower}
VCC VCC 0 {{vdd}}
VEE VEE 0 0
XREPLICA1 VBT1 VCC VEE replica
XREPLICA2 VBT2 VCC VEE replica
IA A VEE PWL({sink_pwl(bits, ui, on, invert=True)})
IA_N A_N VEE PWL({sink_pwl(bits, ui, on, invert=False)})
X1 A A_N LINE LINE_N VCC VEE VBT1 knit_buf
X2 LINE LINE_N Y Y_N VCC VEE VBT2 knit_ef
XLOAD Y Y_N VCC follower_load
.save v(LINE) v(LINE_N) v(Y) v(Y_N) {probes}
.options method=gear
.control
tran 0.05p {stop:.5e} 0 {ui / 40:.4e}
wrdata edges.dat v(LINE)-v(LINE_N) v(Y)-v(Y_N) v(Y) {probes}
.endc
.end
"""


def crossings(time, wave, level, window):
    """Interpolated times and directions (True rising) where wave crosses level."""
    above = wave - level
    index = np.where((above[:-1] * above[1:] < 0) & window[:-1])[0]
    return [(time[k] - above[k] * (time[k + 1] - time[k]) / (above[k + 1] - above[k]), bool(above[k + 1] > above[k]))
            for k in index]


def transitions(low_times, high_times, rising, ui):
    """20 to 80 % times of the edges of one direction, each inside one UI."""
    start, end = (low_times, high_times) if rising else (high_times, low_times)
    found = []
    for time, up in start:
        if up != rising:
            continue
        later = [other for other, other_up in end if other > time and other_up == rising]
        if later and later[0] - time < ui:
            found.append(later[0] - time)
    return found


def edge_figures(time, line, output, y, window, ui):
    """Mean 20 to 80 % rise and fall of y, and mean delays from the line's
    differential crossings to the output's, rising and falling, in s."""
    low, high = np.percentile(y[window], 1), np.percentile(y[window], 99)
    at20 = crossings(time, y, low + 0.2 * (high - low), window)
    at80 = crossings(time, y, low + 0.8 * (high - low), window)
    rises = transitions(at20, at80, True, ui)
    falls = transitions(at20, at80, False, ui)

    # each line crossing to the next output crossing of the same direction
    output_cross = crossings(time, output, 0.0, window)
    delays = {True: [], False: []}
    for when, up in crossings(time, line, 0.0, window):
        later = [other for other, other_up in output_cross if other > when and other_up == up]
        if later:
            delays[up].append(later[0] - when)
    if not (rises and falls and delays[True] and delays[False]):
        raise StudyError("too few edges to measure")
    return {"rise": np.mean(rises), "fall": np.mean(falls), "rises": len(rises), "falls": len(falls),
            "delay_rise": np.mean(delays[True]), "delay_fall": np.mean(delays[False])}


def edges(label, buffer, follower, corner, folder):
    """The edges of Y and the least follower currents of one run, as text."""
    prepare(folder)
    ui = 1e-9 / RATE_GBPS
    pattern = prbs7(PERIOD)
    bits = pattern[-LEAD_BITS:] + pattern
    devices = sorted(name for name, *_ in transistors(follower) if name.startswith("xqfollow"))
    if not devices:
        raise StudyError(f"{label}: no follower to probe")
    progress(f"{label}: edges at {corner['name']} in {folder}")
    run_ngspice(folder, "edges", edges_deck(buffer, follower, corner, bits, ui, devices))

    # columns: time and value of each vector in turn
    data = np.loadtxt(folder / "edges.dat")
    if data.ndim != 2 or data.shape[1] != 2 * (3 + len(devices)):
        raise StudyError(f"{label}: edges.dat at {corner['name']} has an unexpected shape {data.shape}")
    time = data[:, 0]
    window = time > START + LEAD_BITS * ui
    figures = edge_figures(time, data[:, 1], data[:, 3], data[:, 5], window, ui)
    least = {device: 1e3 * data[window, 7 + 2 * index].min() for index, device in enumerate(devices)}
    return (f"{label} at {corner['name']}: Y 20 to 80 % rise {1e12 * figures['rise']:.2f} ps, "
            f"fall {1e12 * figures['fall']:.2f} ps ({figures['rises']} and {figures['falls']} edges); "
            f"delay rise {1e12 * figures['delay_rise']:.2f} ps, fall {1e12 * figures['delay_fall']:.2f} ps\n"
            "  least follower current, mA: " + ", ".join(f"{device} {current:.3f}" for device, current in least.items()) + "\n")


# Main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", help="knit_ef with tail sources, schematic")
    parser.add_argument("new", help="knit_ef as drawn, extracted")
    parser.add_argument("buffer", help="knit_buf, extracted")
    parser.add_argument("--schematic", help="knit_ef's schematic, whose edges are printed beside the others")
    parser.add_argument("--work", default=".", help="folder for the runs")
    arguments = parser.parse_args()
    work = Path(arguments.work).resolve()
    try:
        corners, temperatures, supplies, vce_limit, vbc_limit = read_points()
        circuits = {"old": read_cell(arguments.old, "knit_ef"), "new": read_cell(arguments.new, "knit_ef")}
        buffer = read_cell(arguments.buffer, "knit_buf")

        # headroom
        print(f"Headroom: VCE and VBC of every npn13G2 at {', '.join(c['name'] for c in corners)}, "
              f"{' and '.join(f'{t} C' for t in temperatures)}, {' and '.join(f'{v} V' for v in supplies)}, "
              "A high and low, self-heating on and off")
        print("Terminal VBC is read from the node voltages, intrinsic VBC from the VBIC device's @q[vbc].")
        print(f"old: {arguments.old}\nnew: {arguments.new}")
        for label, subcircuit in circuits.items():
            headroom(label, subcircuit, work / "headroom" / label, corners, temperatures, supplies, vce_limit, vbc_limit)

        # edges, each corner on one thread; the schematic shows what wiring adds
        print()
        print(f"Edges: one knit_buf ({arguments.buffer}) drives knit_ef into the follower load, "
              f"PRBS7 at {RATE_GBPS:g} Gb/s, measured after a {LEAD_BITS}-bit lead-in")
        if arguments.schematic:
            circuits["new schematic"] = read_cell(arguments.schematic, "knit_ef")
            print(f"new schematic: {arguments.schematic}, without wiring, as old is")
        jobs = [(label, corner) for label in circuits for corner in corners]
        with ThreadPoolExecutor(JOBS) as pool:
            futures = [pool.submit(edges, label, buffer, circuits[label], corner,
                                   work / "edges" / f"{label.replace(' ', '_')}_{corner['name']}")
                       for label, corner in jobs]
            for future in futures:
                print(future.result(), end="")
    except (StudyError, OSError, KeyError) as error:
        sys.exit(f"ef_headroom: {error}")


if __name__ == "__main__":
    main()
