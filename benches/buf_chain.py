"""PRBS7 bench of a chain of five buffers."""

import json
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from prbs7 import PERIOD, prbs7  # noqa: E402

FIXTURES = ROOT / "benches" / "fixtures.sp"
FRAME = ROOT / "layout" / "frame.json"

# the chain
STAGES = 5
MEASURED_STAGE = 4

# rate ladder in Gb/s, and the rate of the jitter and delay figures
RATES_GBPS = (32, 64, 80, 100, 128, 160)
DDJ_RATE_GBPS = 64

# source edge, 0 to 100 %, the same at every rate
EDGE_PS = 4.0

# Pattern. Each static hold is long enough for stage 4 to settle at every
# rate; the PRBS lead-in washes out the holds before the measured bits; the
# tail bits and the final hold let the last measured bits reach stage 4.
HOLD_PS = 500.0
LEAD_BITS = 16
MEASURED_BITS = 2 * PERIOD
TAIL_BITS = 8
FINAL_HOLD_PS = 150.0

# the last part of each hold gives the settled levels
STATIC_WINDOW = 0.25

# stage 4 moves by no more than this share of the swing in that window
SETTLED_SHARE = 0.01

# simulator steps, bounded by count per UI
STEPS_PER_UI = 20

# sampling phases per UI for the vertical eye
PHASES_PER_UI = 16

# Eye scan span in UI. The delay of the lead-in step anchors the scan, and
# the data's mean delay may differ from it by a fair part of a UI at the
# top rungs; a wrong bit's samples give a strongly negative eye, so the
# wider scan still finds the right one.
SCAN_UI = 2.0

# a rung passes with an eye of at least this share of the static swing
EYE_SHARE = 0.5

# 20 and 80 % levels of the single-ended edges
RISE_LOW = 0.2
RISE_HIGH = 0.8

# wrdata columns: the lines before and after buffer 4, and stage 4's P half
PREVIOUS = f"stage{MEASURED_STAGE - 1}"
MEASURED = f"stage{MEASURED_STAGE}"
HALF = f"stage{MEASURED_STAGE}_p"
COLUMNS = (PREVIOUS, MEASURED, HALF)

# Followers of buffer 4, whose collector currents go to a file of their own
# at the jitter rate; row buf_follower_least bounds their least current
FOLLOWERS = ("xqfollow_p", "xqfollow_n")


class BenchError(Exception):
    """A run or waveform that the bench cannot judge."""


# Pattern

@dataclass
class Pattern:
    rate_gbps: float
    bits: list              # the PRBS bits, lead-in, measured and tail
    unit: float             # UI in s
    hold: float             # each static hold in s

    @property
    def start(self):
        """Time of the first PRBS bit."""
        return 2 * self.hold

    @property
    def stop(self):
        return self.start + len(self.bits) * self.unit + FINAL_HOLD_PS * 1e-12

    @property
    def measured(self):
        """Indices of the measured bits."""
        return range(LEAD_BITS, LEAD_BITS + MEASURED_BITS)

    def boundary(self, index):
        """Ideal start of PRBS bit index."""
        return self.start + index * self.unit

    def edges(self):
        """Every source edge as (time, +1 rising or -1 falling, bit index
        or None for the lead-in step), in time order."""
        found = [(self.hold, 1, None)]
        previous = 1
        for index, bit in enumerate(self.bits):
            if bit != previous:
                found.append((self.boundary(index), 1 if bit else -1, index))
            previous = bit
        return found


def make_pattern(rate_gbps):
    """The bench's pattern at one rate: low hold, high hold, then PRBS."""
    unit = 1e-9 / rate_gbps
    if EDGE_PS * 1e-12 >= unit:
        raise BenchError(f"a {EDGE_PS:g} ps edge does not fit a UI at {rate_gbps:g} Gb/s")
    bits = prbs7(LEAD_BITS + MEASURED_BITS + TAIL_BITS)
    return Pattern(rate_gbps, bits, unit, HOLD_PS * 1e-12)


def sink_pwl(pattern, current, on_bit):
    """PWL points of one line sink, which takes the whole current while
    the bit is on_bit: the sink on A for a 0, the sink on A_N for a 1."""
    def level(bit):
        return current if bit == on_bit else 0.0

    # Both sinks take half the current at the DC point, so that each
    # npn13G2 starts at the heat of a balanced pattern. Its thermal time
    # constant of about 5 ns is far longer than the holds and the lead-in,
    # and a start from one static state leaves a drift in the measured bits.
    half = EDGE_PS * 1e-12 / 2
    points = [(0.0, current / 2), (2 * half, level(0))]
    for time, direction, _ in pattern.edges():
        before = 0 if direction > 0 else 1
        points.append((time - half, level(before)))
        points.append((time + half, level(1 - before)))
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


# Deck

def line_current():
    """The current that a driving slice steers, in A."""
    try:
        return float(json.loads(FRAME.read_text())["line_current"]) * 1e-3
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{FRAME}: no line current ({error!r})")


def wrap(text, width=100):
    """SPICE continuation lines."""
    words = text.split()
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def deck(cell, pattern, header, netlist, waveform):
    """The chain's deck at one rate."""
    current = line_current()
    step = pattern.unit / STEPS_PER_UI
    previous = MEASURED_STAGE - 1
    lines = [f"* {cell} chain of {STAGES}, PRBS7 at {pattern.rate_gbps:g} Gb/s",
             f".include {header}",
             f".include {netlist}",
             f".include {FIXTURES}",
             "",
             "* supplies",
             "VCC VCC 0 {vdd}",
             "VEE VEE 0 0",
             "",
             "* one replica per slice"]
    lines += [f"XREPLICA{index} VBT{index} VCC VEE replica" for index in range(1, STAGES + 1)]
    lines += ["",
              "* line drive, two sinks steering the line current",
              wrap(f"IA line0 VEE PWL({sink_pwl(pattern, current, 0)})"),
              wrap(f"IA_N line0_n VEE PWL({sink_pwl(pattern, current, 1)})"),
              "",
              "* the chain, each slice loaded by the next one's input"]
    for index in range(1, STAGES + 1):
        lines.append(f"X{index} line{index - 1} line{index - 1}_n line{index} line{index}_n VCC VEE VBT{index} {cell}")
    lines += [f"XLOAD line{STAGES} line{STAGES}_n VCC VEE line_load",
              "",
              f".save v(line{previous}) v(line{previous}_n) v(line{MEASURED_STAGE}) v(line{MEASURED_STAGE}_n)",
              ".save " + " ".join(f"@q.x{MEASURED_STAGE}.{name}.qnpn13g2[ic]" for name in FOLLOWERS),
              f".tran {step:.6e} {pattern.stop:.6e} 0 {step:.6e}",
              "",
              ".control",
              "set num_threads=1",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              f"let stage{previous} = v(line{previous}) - v(line{previous}_n)",
              f"let stage4 = v(line{MEASURED_STAGE}) - v(line{MEASURED_STAGE}_n)",
              f"let stage4_p = v(line{MEASURED_STAGE})",
              f"wrdata {waveform} {' '.join(COLUMNS)}",
              *[f"let {name} = @q.x{MEASURED_STAGE}.{name}.qnpn13g2[ic]" for name in FOLLOWERS],
              f"wrdata {follower_file(waveform)} {' '.join(FOLLOWERS)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def follower_file(waveform):
    """The name of the followers' current file beside a waveform."""
    return str(waveform).replace(".txt", "_followers.txt")


def simulate(cell, pattern, header, netlist, folder):
    """Run one rate; return the waveform's path and the CPU seconds."""
    name = f"chain_{pattern.rate_gbps:g}"
    waveform = folder / f"{name}.txt"
    for stale in (waveform, Path(follower_file(waveform))):
        if stale.exists():
            stale.unlink()
    (folder / f"{name}.sp").write_text(deck(cell, pattern, header, netlist, waveform.name))

    # run one thread
    print(f"buf_chain: {pattern.rate_gbps:g} Gb/s, ngspice {folder / (name + '.sp')}", flush=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed ({result.returncode}); see {folder / (name + '.log')}")
    cpu = (finished.ru_utime - started.ru_utime) + (finished.ru_stime - started.ru_stime)
    return waveform, cpu


# Waveforms

@dataclass
class Waveform:
    time: np.ndarray
    columns: dict


def read_waveform(path, stop, names=COLUMNS):
    """Read a wrdata file with one time column and a header, which must
    reach the run's stop time."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the waveform {path} ({error.strerror})")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")

    # header
    header = lines[0].split()
    if header != ["time", *names]:
        raise BenchError(f"{path}: header {header}, not {['time', *names]}")

    # rows of numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names) + 1:
            raise BenchError(f"{path} line {number}: {len(words)} columns, not {len(names) + 1}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number}: garbled number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number}: a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds {len(rows)} points")
    data = np.array(rows)

    # time runs forward to the stop time
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path} ends at {time[-1] * 1e12:.3f} ps, before the stop time {stop * 1e12:.3f} ps")
    return Waveform(time, {name: data[:, index + 1] for index, name in enumerate(names)})


# Analysis

def crossings(time, values, level=0.0):
    """Times at which values cross level, interpolated linearly between
    points, and +1 for upward or -1 for downward crossings."""
    above = np.asarray(values) >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    first, second = np.asarray(values)[index], np.asarray(values)[index + 1]
    start, end = np.asarray(time)[index], np.asarray(time)[index + 1]
    times = start + (level - first) * (end - start) / (second - first)
    directions = np.where(second > first, 1, -1)
    return times, directions


def after(start, times, directions):
    """The crossings after start."""
    kept = np.asarray(times) > start
    return np.asarray(times)[kept], np.asarray(directions)[kept]


def pair_edges(edges, times, directions, stage):
    """The crossing of each source edge, matched in order. Every edge must
    have exactly one crossing of the same direction after it."""
    if len(times) != len(edges):
        raise BenchError(f"{stage} has {len(times)} crossings for {len(edges)} source edges")
    for (edge, direction, _), time, seen in zip(edges, times, directions):
        if seen != direction:
            raise BenchError(f"{stage}: the crossing at {time * 1e12:.2f} ps runs against the source edge at {edge * 1e12:.2f} ps")
        if time <= edge:
            raise BenchError(f"{stage}: the crossing at {time * 1e12:.2f} ps comes before its source edge at {edge * 1e12:.2f} ps")
    return np.asarray(times)


def window(time, values, start, stop, count=200):
    """Mean and peak-to-peak of values over [start, stop], from the
    linear interpolation on an even grid."""
    samples = np.interp(np.linspace(start, stop, count), time, values)
    return float(np.mean(samples)), float(np.ptp(samples))


def static_levels(time, values, hold):
    """Settled (low, high) of a waveform at the end of the low and the
    high hold. Each must move by no more than SETTLED_SHARE of the swing
    in its window."""
    start = (1 - STATIC_WINDOW) * hold
    low, low_drift = window(time, values, start, hold)
    high, high_drift = window(time, values, hold + start, 2 * hold)
    for drift, name in ((low_drift, "low"), (high_drift, "high")):
        if drift > SETTLED_SHARE * abs(high - low):
            raise BenchError(f"the {name} hold moves {drift * 1e3:.2f} mV at its end, "
                             f"more than {SETTLED_SHARE:.0%} of the swing {abs(high - low) * 1e3:.1f} mV")
    return low, high


def measured_edges(pattern, edges):
    """Positions in edges of the transitions into measured bits."""
    measured = set(pattern.measured)
    return [position for position, (_, _, index) in enumerate(edges) if index in measured]


def jitter(edge_times, crossing_times):
    """Peak-to-peak spread of crossing times against their edges."""
    offsets = np.asarray(crossing_times) - np.asarray(edge_times)
    if offsets.size < 2:
        raise BenchError(f"{offsets.size} crossings, too few for a spread")
    return float(offsets.max() - offsets.min())


def mean_delays(first, second, directions):
    """Mean of second - first, for rising and for falling edges."""
    delays = np.asarray(second) - np.asarray(first)
    directions = np.asarray(directions)
    result = {}
    for name, sign in (("rise", 1), ("fall", -1)):
        chosen = delays[directions == sign]
        if chosen.size == 0:
            raise BenchError(f"no {name} edge to take a delay from")
        result[name] = float(chosen.mean())
    return result


def transition_times(time, values, crossing_times, directions, low, high):
    """Mean 20 to 80 % time of rising and of falling edges. Each edge's
    levels are looked for between its neighbouring crossings; an edge that
    does not pass both levels there is counted and left out."""
    time = np.asarray(time)
    values = np.asarray(values)
    lower = low + RISE_LOW * (high - low)
    upper = low + RISE_HIGH * (high - low)
    lower_times, lower_ways = crossings(time, values, lower)
    upper_times, upper_ways = crossings(time, values, upper)
    found = {1: [], -1: []}
    missed = {1: 0, -1: 0}
    for position, (centre, direction) in enumerate(zip(crossing_times, directions)):
        preceding = crossing_times[position - 1] if position > 0 else -math.inf
        following = crossing_times[position + 1] if position + 1 < len(crossing_times) else math.inf

        # last start level before the crossing, first end level after it
        start_times, start_ways, end_times, end_ways = (
            (lower_times, lower_ways, upper_times, upper_ways) if direction > 0
            else (upper_times, upper_ways, lower_times, lower_ways))
        starts = start_times[(start_ways == direction) & (start_times > preceding) & (start_times <= centre)]
        ends = end_times[(end_ways == direction) & (end_times >= centre) & (end_times < following)]
        if starts.size and ends.size:
            found[direction].append(ends[0] - starts[-1])
        else:
            missed[direction] += 1
    result = {}
    for name, sign in (("rise", 1), ("fall", -1)):
        if not found[sign]:
            raise BenchError(f"no {name} edge at stage {MEASURED_STAGE} passes both the {RISE_LOW:.0%} and {RISE_HIGH:.0%} levels")
        result[name] = float(np.mean(found[sign]))
        result[f"{name}_missed"] = missed[sign]
        result[f"{name}_count"] = len(found[sign])
    return result


def eye_height(time, values, starts, bits, anchor, unit):
    """The best vertical eye over the sampling phases: the least value
    over 1 bits less the greatest over 0 bits. Returns the eye and the
    phase, from the anchor, that gives it."""
    bits = np.asarray(bits)
    if not bits.any() or bits.all():
        raise BenchError("an eye needs both 1 and 0 bits")
    starts = np.asarray(starts)
    phases = (np.arange(int(SCAN_UI * PHASES_PER_UI)) + 0.5) / PHASES_PER_UI * unit - (SCAN_UI - 1) / 2 * unit
    latest = starts.max() + anchor + phases.max()
    if latest > time[-1] or starts.min() + anchor + phases.min() < time[0]:
        raise BenchError("the eye's samples reach past the waveform")
    best = None
    for phase in phases:
        samples = np.interp(starts + anchor + phase, time, values)
        opening = samples[bits == 1].min() - samples[bits == 0].max()
        if best is None or opening > best[0]:
            best = (float(opening), float(phase))
    return best


@dataclass
class RateResult:
    rate_gbps: float
    static_swing: float
    eye: float
    phase: float
    anchor: float
    cpu: float
    jitter: dict = None
    followers: dict = None


def analyse(pattern, waveform, full):
    """The figures of one run. full adds jitter, delays and edges."""
    time = waveform.time
    line = waveform.columns[MEASURED]
    edges = pattern.edges()

    # static swing from the holds
    low, high = static_levels(time, line, pattern.hold)
    swing = high - low
    if swing <= 0:
        raise BenchError(f"stage {MEASURED_STAGE} swings {swing * 1e3:.1f} mV, against the input")

    # anchor: the delay of the lead-in step
    times, directions = crossings(time, line)
    step = [t for t, d in zip(times, directions) if pattern.hold < t < pattern.start and d > 0]
    if not step:
        raise BenchError(f"stage {MEASURED_STAGE} does not follow the lead-in step")
    anchor = step[0] - pattern.hold

    # vertical eye over the measured bits
    measured = list(pattern.measured)
    starts = [pattern.boundary(index) for index in measured]
    bits = [pattern.bits[index] for index in measured]
    eye, phase = eye_height(time, line, starts, bits, anchor, pattern.unit)
    result = RateResult(pattern.rate_gbps, swing, eye, phase, anchor, 0.0)
    if not full:
        return result

    # crossings before and after buffer 4 once the low hold has settled,
    # one for each source edge
    settled = (1 - STATIC_WINDOW) * pattern.hold
    previous_times = pair_edges(edges, *after(settled, *crossings(time, waveform.columns[PREVIOUS])),
                                f"stage {MEASURED_STAGE - 1}")
    line_times = pair_edges(edges, *after(settled, times, directions), f"stage {MEASURED_STAGE}")

    # the measured edges, and the period of each
    chosen = measured_edges(pattern, edges)
    edge_times = np.array([edges[position][0] for position in chosen])
    edge_ways = np.array([edges[position][1] for position in chosen])
    edge_periods = np.array([(edges[position][2] - LEAD_BITS) // PERIOD for position in chosen])
    crossing_times = line_times[chosen]

    # jitter, whole and by period, and the delay of buffer 4
    spread = jitter(edge_times, crossing_times)
    periods = [jitter(edge_times[edge_periods == period], crossing_times[edge_periods == period])
               for period in range(MEASURED_BITS // PERIOD)]
    delays = mean_delays(previous_times[chosen], crossing_times, edge_ways)

    # single-ended edges of the P half
    half_low, half_high = static_levels(time, waveform.columns[HALF], pattern.hold)
    transitions = transition_times(time, waveform.columns[HALF], crossing_times, edge_ways, half_low, half_high)
    result.jitter = {"ddj": spread, "periods": periods, "edges": len(chosen), "delays": delays, "transitions": transitions}
    return result


def analyse_followers(pattern, path):
    """The followers' least currents over the measured bits of a run."""
    currents = read_waveform(path, pattern.stop, names=FOLLOWERS)
    first = pattern.boundary(pattern.measured[0])
    last = pattern.boundary(pattern.measured[-1] + 1)
    return follower_shares(currents.time, currents.columns, first, last)


def follower_shares(time, currents, start, stop):
    """Each follower's least current over the measured bits, as a share
    of its mean there."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError("the follower currents hold no points in the measured bits")
    shares = {}
    for name, values in currents.items():
        mean = float(np.mean(values[inside]))
        if mean <= 0:
            raise BenchError(f"{name} carries no current in the measured bits")
        shares[name] = {"least": float(np.min(values[inside])), "mean": mean, "share": float(np.min(values[inside])) / mean}
    return shares


def rung_passes(result):
    return result.eye >= EYE_SHARE * result.static_swing


def max_rate(results):
    """The highest rung that passes with every lower rung passing, or 0."""
    best = 0
    for rate in sorted(results):
        if not rung_passes(results[rate]):
            break
        best = rate
    return best


# Output

def report(results):
    """Print the figures as 'name = number' lines."""
    ddj = results[DDJ_RATE_GBPS]
    unit = 1e-9 / DDJ_RATE_GBPS
    delays = ddj.jitter["delays"]
    edges = ddj.jitter["transitions"]
    print(f"buf_chain: {ddj.jitter['edges']} measured edges at {DDJ_RATE_GBPS} Gb/s; "
          f"{edges['rise_count']} rising and {edges['fall_count']} falling pass both the "
          f"{RISE_LOW:.0%} and {RISE_HIGH:.0%} levels, {edges['rise_missed']} and {edges['fall_missed']} do not")
    print("buf_chain: spread of each measured period alone " + ", ".join(f"{value * 1e12:.3f}" for value in ddj.jitter["periods"]) + " ps")
    print(f"ddj_ps = {ddj.jitter['ddj'] * 1e12:.4f}")
    print(f"ddj_ui = {ddj.jitter['ddj'] / unit:.5f}")
    print(f"delay_rise_ps = {delays['rise'] * 1e12:.4f}")
    print(f"delay_fall_ps = {delays['fall'] * 1e12:.4f}")
    print(f"rise_ps = {edges['rise'] * 1e12:.4f}")
    print(f"fall_ps = {edges['fall'] * 1e12:.4f}")
    print(f"static_swing_mvppd = {ddj.static_swing * 1e3:.3f}")
    shares = ddj.followers
    if not shares:
        raise BenchError("no follower currents at the jitter rate")
    for name, share in shares.items():
        print(f"buf_chain: {name.upper()} of buffer {MEASURED_STAGE} carries {share['mean'] * 1e3:.3f} mA on average "
              f"and {share['least'] * 1e3:.3f} mA at least, {share['share']:.1%}")
    print(f"follower_least_pct = {100 * min(share['share'] for share in shares.values()):.2f}")
    for rate in sorted(results):
        result = results[rate]
        verdict = "passes" if rung_passes(result) else "fails"
        print(f"buf_chain: {rate:g} Gb/s {verdict}, eye {result.eye * 1e3:.1f} of static swing {result.static_swing * 1e3:.1f} mVppd, "
              f"at {(result.anchor + result.phase) * 1e12:.2f} ps after each bit's start")
        print(f"eye_{rate:g}_mvppd = {result.eye * 1e3:.3f}")
    print(f"max_rate_gbps = {max_rate(results):g}")


# Command

def fail(message):
    sys.exit(f"buf_chain: {message}")


def run_ladder(cell, header, netlist, folder):
    """Run the rungs in order, stopping after the first that fails; the
    jitter rate always runs."""
    results = {}
    cpu = 0.0
    for rate in RATES_GBPS:
        failed = any(not rung_passes(result) for result in results.values())
        if failed and rate != DDJ_RATE_GBPS:
            print(f"buf_chain: {rate:g} Gb/s not run, a lower rung fails")
            continue
        pattern = make_pattern(rate)
        waveform, seconds = simulate(cell, pattern, header, netlist, folder)
        result = analyse(pattern, read_waveform(waveform, pattern.stop), rate == DDJ_RATE_GBPS)
        if rate == DDJ_RATE_GBPS:
            result.followers = analyse_followers(pattern, follower_file(waveform))
        result.cpu = seconds
        cpu += seconds
        print(f"buf_chain: {rate:g} Gb/s took {seconds:.1f} CPU s", flush=True)
        results[rate] = result
    return results, cpu


def main(arguments):
    if len(arguments) != 1:
        fail("usage: buf_chain.py CELL")
    cell = arguments[0]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; signoff runs this bench")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"buf_chain: {cell} at {corner}, {STAGES} in a chain, figures at stage {MEASURED_STAGE}", flush=True)
    try:
        results, cpu = run_ladder(cell, header, netlist, folder)
    except BenchError as error:
        fail(f"{cell} at {corner}: {error}")
    report(results)
    print(f"buf_chain: {len(results)} runs at {corner}, {cpu:.1f} CPU s in ngspice")


if __name__ == "__main__":
    main(sys.argv[1:])
