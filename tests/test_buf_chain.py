"""PRBS7 chain bench, buf_chain.py."""

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import buf_chain as bench  # noqa: E402

SCRIPT = ROOT / "benches" / "buf_chain.py"
PS = 1e-12


# Synthetic waveforms

def ramps(edges, level, slope, start, stop):
    """Points of a waveform that steps between -level and +level with
    linear ramps of the given slope, crossing zero at each (time, +1 or -1)."""
    half = level / slope
    time = [start]
    values = [-edges[0][1] * level]
    for crossing, direction in edges:
        time += [crossing - half, crossing + half]
        values += [-direction * level, direction * level]
    time.append(stop)
    values.append(values[-1])
    return np.array(time), np.array(values)


def bit_waveform(bits, unit, levels, ramp=0.01 * PS):
    """A waveform that holds levels[i] across bit i, with short ramps at
    the bit starts, plus one bit of the last level either side."""
    time, values = [-unit], [levels[0]]
    for index, level in enumerate(levels):
        time += [index * unit + ramp, (index + 1) * unit - ramp]
        values += [level, level]
    time.append((len(levels) + 1) * unit)
    values.append(levels[-1])
    return np.array(time), np.array(values)


def write_waveform(path, time, columns, header=None):
    """A wrdata file as the deck writes it."""
    names = header if header is not None else ["time", *bench.COLUMNS]
    lines = [" ".join(f"{name:<17}" for name in names)]
    for row in zip(time, *columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# Crossings and jitter

@pytest.mark.parametrize("offsets", [
    [-0.3, 0.2, 0.5, 0.1, 0.0, 0.4],
    [0.2, 0.5, 0.1, 0.0, 0.4, -0.3],
    [0.5, 0.2, -0.3, 0.1, 0.0, 0.4],
], ids=["early first", "early last", "late first"])
def test_crossing_spread(offsets):
    print(f"six crossings {offsets} ps after their boundaries, 20 ps delay")
    unit = 15.625 * PS
    boundaries = [(index + 1) * unit for index in range(len(offsets))]
    directions = [1 if index % 2 == 0 else -1 for index in range(len(offsets))]
    expected = [boundary + 20 * PS + offset * PS for boundary, offset in zip(boundaries, offsets)]

    # points only at the ramp ends, so each crossing is interpolated
    time, values = ramps(list(zip(expected, directions)), 0.3, 0.3 / (2 * PS), 0.0, 200 * PS)
    found, ways = bench.crossings(time, values)
    assert found == pytest.approx(expected, abs=1e-16)
    assert list(ways) == directions
    assert bench.jitter(boundaries, found) == pytest.approx(0.8 * PS, abs=1e-16)


def test_crossing_on_a_point():
    print("a waveform that touches zero on a simulator point")
    found, ways = bench.crossings([0.0, 1.0, 2.0, 3.0], [-1.0, 0.0, 1.0, -1.0])
    assert list(found) == pytest.approx([1.0, 2.5])
    assert list(ways) == [1, -1]


def test_pairing_needs_one_crossing_per_edge():
    print("pairing crossings with source edges")
    edges = [(10 * PS, 1, 0), (20 * PS, -1, 1), (30 * PS, 1, 2)]
    paired = bench.pair_edges(edges, [15 * PS, 25 * PS, 35 * PS], [1, -1, 1], "stage 4")
    assert list(paired) == pytest.approx([15 * PS, 25 * PS, 35 * PS])

    # a lost crossing, one against its edge, one before its edge
    with pytest.raises(bench.BenchError, match="2 crossings for 3"):
        bench.pair_edges(edges, [15 * PS, 25 * PS], [1, -1], "stage 4")
    with pytest.raises(bench.BenchError, match="runs against"):
        bench.pair_edges(edges, [15 * PS, 25 * PS, 35 * PS], [1, 1, 1], "stage 4")
    with pytest.raises(bench.BenchError, match="before its source edge"):
        bench.pair_edges(edges, [15 * PS, 19 * PS, 35 * PS], [1, -1, 1], "stage 4")


def test_spread_needs_two_crossings():
    print("a spread of one crossing")
    with pytest.raises(bench.BenchError):
        bench.jitter([1.0], [2.0])


# Delays and edges

@pytest.mark.parametrize("rise, fall", [(5.0, 7.0), (7.0, 5.0)])
def test_delays_rise_and_fall_apart(rise, fall):
    print(f"buffer 4 delays of {rise} ps rising and {fall} ps falling")
    directions = [1, -1, 1, -1, 1, -1]
    first = [index * 20 * PS for index in range(6)]
    second = [time + (rise if way > 0 else fall) * PS for time, way in zip(first, directions)]
    delays = bench.mean_delays(first, second, directions)
    assert delays["rise"] == pytest.approx(rise * PS)
    assert delays["fall"] == pytest.approx(fall * PS)


def test_delays_need_both_directions():
    print("delays of rising edges alone")
    with pytest.raises(bench.BenchError, match="fall"):
        bench.mean_delays([0.0, 1.0], [0.5, 1.5], [1, 1])


def half_edges(rise, fall, low=3.9, high=4.2, edges=6, spacing=30 * PS, short=None):
    """A P half with linear edges lasting rise and fall (0 to 100 %), and
    the times at which each passes its midpoint. Edge short, if given,
    turns back halfway up."""
    time, values, middles, ways = [0.0], [low], [], []
    now = 10 * PS
    level = low
    for index in range(edges):
        way = 1 if index % 2 == 0 else -1
        length = rise if way > 0 else fall
        target = high if way > 0 else low
        if index == short:
            target = 0.5 * (low + high) + 0.25 * (high - low)
            length *= 0.75
        time += [now, now + length]
        values += [level, target]
        middles.append(now + length * (0.5 * (high - low)) / abs(target - level))
        ways.append(way)
        level = target
        now += spacing
    time.append(now + spacing)
    values.append(level)
    return np.array(time), np.array(values), np.array(middles), np.array(ways)


@pytest.mark.parametrize("rise, fall", [(10.0, 5.0), (5.0, 10.0)])
def test_transition_times_rise_and_fall_apart(rise, fall):
    print(f"P half rising over {rise} ps and falling over {fall} ps, 0 to 100 %")
    time, values, middles, ways = half_edges(rise * PS, fall * PS)
    found = bench.transition_times(time, values, middles, ways, 3.9, 4.2)
    assert found["rise"] == pytest.approx(0.6 * rise * PS)
    assert found["fall"] == pytest.approx(0.6 * fall * PS)
    assert found["rise_count"] == 3 and found["fall_count"] == 3
    assert found["rise_missed"] == 0 and found["fall_missed"] == 0


def test_an_edge_short_of_80_percent_is_left_out_and_counted():
    print("the third edge turns back at 75 %")
    time, values, middles, ways = half_edges(10 * PS, 10 * PS, short=2)
    found = bench.transition_times(time, values, middles, ways, 3.9, 4.2)
    assert found["rise_missed"] == 1 and found["rise_count"] == 2
    assert found["rise"] == pytest.approx(6 * PS)


def test_no_complete_edge_fails():
    print("a P half that never reaches 80 %")
    time, values, middles, ways = half_edges(10 * PS, 10 * PS, edges=2, short=0)
    with pytest.raises(bench.BenchError, match="no rise edge"):
        bench.transition_times(time, values, middles, ways, 3.9, 4.2)


# Static levels

def test_static_levels_settled_and_not():
    print("holds that settle, then a high hold still moving at its end")
    hold = 500 * PS
    time = np.array([0.0, hold, hold + 5 * PS, (2 - bench.STATIC_WINDOW) * hold, 2 * hold])
    low, high = bench.static_levels(time, np.array([-0.3, -0.3, 0.3, 0.3, 0.3]), hold)
    assert (low, high) == pytest.approx((-0.3, 0.3))

    # a drift of 6.2 mV against a swing of 597 mV is past 1 %, 5.8 mV is not
    for drift, settles in ((0.0062, False), (0.0058, True)):
        values = np.array([-0.3, -0.3, 0.3 - drift, 0.3 - drift, 0.3])
        if settles:
            bench.static_levels(time, values, hold)
        else:
            with pytest.raises(bench.BenchError, match="high hold moves"):
                bench.static_levels(time, values, hold)


# Eye

UNIT = 10 * PS
BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("weak", ["first", "last"])
def test_known_eye(weak):
    print(f"the weakest 1 and 0 {weak} in the pattern")
    levels = [0.3 if bit else -0.3 for bit in BITS]
    ones = [index for index, bit in enumerate(BITS) if bit]
    zeros = [index for index, bit in enumerate(BITS) if not bit]
    one, zero = (ones[0], zeros[0]) if weak == "first" else (ones[-1], zeros[-1])
    levels[one] = 0.12
    levels[zero] = -0.18
    time, values = bit_waveform(BITS, UNIT, levels)
    starts = [index * UNIT for index in range(len(BITS))]
    eye, phase = bench.eye_height(time, values, starts, BITS, 0.0, UNIT)
    assert eye == pytest.approx(0.30)
    assert 0 <= phase < UNIT


@pytest.mark.parametrize("open_part", ["early", "late"])
def test_best_phase_early_or_late(open_part):
    print(f"bits open only in the {open_part} third of the UI")
    time = np.arange(-UNIT, (len(BITS) + 1) * UNIT, 0.01 * UNIT)
    index = np.clip(np.floor(time / UNIT).astype(int), 0, len(BITS) - 1)
    fraction = time / UNIT - np.floor(time / UNIT)
    wide = fraction < 1 / 3 if open_part == "early" else fraction > 2 / 3
    values = np.where(np.array(BITS)[index] == 1, 1.0, -1.0) * np.where(wide, 0.3, 0.05)
    starts = [position * UNIT for position in range(len(BITS))]
    eye, phase = bench.eye_height(time, values, starts, BITS, 0.0, UNIT)
    print(f"  eye {eye * 1e3:.1f} mV at {phase / UNIT:.3f} UI")
    assert eye == pytest.approx(0.6)
    assert (0 < phase < UNIT / 3) if open_part == "early" else (2 * UNIT / 3 < phase < UNIT)


def test_eye_samples_must_lie_in_the_waveform():
    print("an anchor that puts samples past the end")
    time, values = bit_waveform(BITS, UNIT, [0.3 if bit else -0.3 for bit in BITS])
    starts = [index * UNIT for index in range(len(BITS))]
    with pytest.raises(bench.BenchError, match="past the waveform"):
        bench.eye_height(time, values, starts, BITS, 5 * UNIT, UNIT)


def rung(eye, swing=0.6):
    return bench.RateResult(64, swing, eye, 0.0, 0.0, 0.0)


def test_half_swing_limit():
    print("an eye just above and just below half the static swing")
    assert bench.rung_passes(rung(0.3 * (1 + 1e-6)))
    assert bench.rung_passes(rung(0.3))
    assert not bench.rung_passes(rung(0.3 * (1 - 1e-6)))


def test_max_rate_needs_every_lower_rung():
    print("ladders with a failing rung low, in the middle and none")
    good, bad = rung(0.5), rung(0.2)
    assert bench.max_rate({32: good, 64: good, 80: good}) == 80
    assert bench.max_rate({32: good, 64: good, 80: bad, 100: good}) == 64
    assert bench.max_rate({100: good, 32: good, 64: bad}) == 32
    assert bench.max_rate({32: bad, 64: good}) == 0


# Waveform files

def good_file(path, stop=100 * PS):
    time = np.linspace(0.0, stop, 11)
    return write_waveform(path, time, [np.zeros(11), np.zeros(11), np.full(11, 4.2)])


def test_waveform_reads(tmp_path):
    print("a whole waveform file")
    waveform = bench.read_waveform(good_file(tmp_path / "good.txt"), 100 * PS)
    assert len(waveform.time) == 11 and set(waveform.columns) == set(bench.COLUMNS)


def test_missing_waveform_fails(tmp_path):
    print("no waveform file")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_waveform(tmp_path / "none.txt", 100 * PS)


def test_truncated_waveform_fails(tmp_path):
    print("a waveform that ends at 90 of 100 ps")
    good_file(tmp_path / "short.txt", stop=90 * PS)
    with pytest.raises(bench.BenchError, match="before the stop time"):
        bench.read_waveform(tmp_path / "short.txt", 100 * PS)


@pytest.mark.parametrize("damage", ["number", "columns", "header", "empty", "time", "nan"])
def test_garbled_waveform_fails(tmp_path, damage):
    print(f"a waveform file with a garbled {damage}")
    path = good_file(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    if damage == "number":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "columns":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "header":
        lines[0] = lines[0].replace(bench.MEASURED, "v(line4)")
    elif damage == "empty":
        lines = []
    elif damage == "time":
        lines[5], lines[6] = lines[6], lines[5]
    else:
        lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_waveform(path, 100 * PS)


def signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_bad_waveform_fails_the_bench(monkeypatch, tmp_path, damage, capsys):
    print(f"the bench on a {damage} waveform")
    signoff_environment(monkeypatch, tmp_path)
    path = tmp_path / "wave.txt"
    if damage == "truncated":
        good_file(path, stop=100 * PS)
    elif damage == "garbled":
        good_file(path, stop=1e-6)
        lines = path.read_text().splitlines()
        lines[3] = lines[3].replace("e", "?")
        path.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(bench, "simulate", lambda *arguments: (path, 0.0))
    with pytest.raises(SystemExit) as exit_:
        bench.main(["knit_buf"])
    assert exit_.value.code not in (0, None)
    print(f"  exits with {exit_.value.code!r}")


def fake_ngspice(tmp_path, body):
    """An ngspice on PATH that runs body."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("body, message", [("exit 3", "ngspice failed"), ("exit 0", "cannot read the waveform")],
                         ids=["ngspice fails", "ngspice writes nothing"])
def test_failed_simulation_fails_the_bench(tmp_path, body, message):
    print(f"the bench as a command, with an ngspice that runs '{body}'")
    folder = fake_ngspice(tmp_path, body)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", SIGNOFF_HEADER="header.spice",
                       SIGNOFF_NETLIST="cells.spice", SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(SCRIPT), "knit_buf"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0 and message in result.stderr
    assert "max_rate_gbps" not in result.stdout


def test_bench_needs_signoff_environment(monkeypatch):
    print("the bench without SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_:
        bench.main(["knit_buf"])
    assert exit_.value.code not in (0, None)


# Pattern and deck

def test_pattern_edges_at_the_bit_starts():
    print("source edges of the 64 Gb/s pattern")
    pattern = bench.make_pattern(64)
    edges = pattern.edges()
    assert edges[0] == (pattern.hold, 1, None)
    assert len(pattern.bits) == bench.LEAD_BITS + 2 * 127 + bench.TAIL_BITS
    chosen = bench.measured_edges(pattern, edges)
    assert len(chosen) == 128
    for position in chosen:
        time, way, index = edges[position]
        assert time == pytest.approx(pattern.start + index * pattern.unit)
        assert way == (1 if pattern.bits[index] else -1) and pattern.bits[index] != pattern.bits[index - 1]


def test_sinks_steer_the_line_current():
    print("the two PWL sinks at 64 Gb/s")
    pattern = bench.make_pattern(64)
    current = bench.line_current()
    assert current == pytest.approx(3e-3)

    def points(text):
        numbers = [float(word) for word in text.split()]
        return numbers[0::2], numbers[1::2]

    times_a, sink_a = points(bench.sink_pwl(pattern, current, 0))
    times_n, sink_n = points(bench.sink_pwl(pattern, current, 1))
    assert times_a == times_n
    assert sink_a[0] == sink_n[0] == pytest.approx(current / 2)
    assert all(a + n == pytest.approx(current) for a, n in zip(sink_a[1:], sink_n[1:]))

    # each ramp is one edge long and centred on its bit start
    for (time, way, _), start in zip(pattern.edges(), range(2, len(times_a), 2)):
        assert (times_a[start] + times_a[start + 1]) / 2 == pytest.approx(time)
        assert times_a[start + 1] - times_a[start] == pytest.approx(bench.EDGE_PS * PS)
        assert sink_n[start + 1] == pytest.approx(current if way > 0 else 0.0)


def test_deck_holds_the_chain():
    print("the 64 Gb/s deck")
    pattern = bench.make_pattern(64)
    text = bench.deck("knit_buf", pattern, "header.spice", "cells.spice", "chain_64.txt")
    instances = [line for line in text.splitlines() if line.startswith("X") and line.endswith(" knit_buf")]
    replicas = [line for line in text.splitlines() if line.startswith("XREPLICA")]
    assert len(instances) == bench.STAGES and len(replicas) == bench.STAGES
    assert len({line.split()[7] for line in instances}) == bench.STAGES
    assert "X5 line4 line4_n line5 line5_n VCC VEE VBT5 knit_buf" in instances
    assert "XLOAD line5 line5_n VCC VEE line_load" in text
    assert "set num_threads=1" in text and "VCC VCC 0 {vdd}" in text
    tran = next(line for line in text.splitlines() if line.startswith(".tran")).split()
    assert float(tran[4]) == pytest.approx(pattern.unit / bench.STEPS_PER_UI)
    assert float(tran[2]) == pytest.approx(pattern.stop)


# Closed form of a single pole

def first_order(pattern, level, tau, delay, time):
    """A single-pole response of time constant tau to ideal steps of
    +-level at the pattern's edges, delayed by delay."""
    edges = [edge for edge, _, _ in pattern.edges()]
    targets = [1 if way > 0 else -1 for _, way, _ in pattern.edges()]

    # the value at each edge, from the one before
    values = [-level]
    for index in range(1, len(edges)):
        target = level * targets[index - 1]
        values.append(target + (values[-1] - target) * math.exp(-(edges[index] - edges[index - 1]) / tau))
    edges, targets, values = np.array(edges), level * np.array(targets), np.array(values)

    shifted = time - delay
    last = np.searchsorted(edges, shifted, side="right") - 1
    result = np.full(time.shape, -level)
    after = last >= 0
    result[after] = targets[last[after]] + (values[last[after]] - targets[last[after]]) * np.exp(
        -(shifted[after] - edges[last[after]]) / tau)
    return result


def test_first_order_chain_in_closed_form(tmp_path):
    print("a single-pole stage 4, tau 8 ps, at 64 Gb/s, through the whole analysis")
    level, tau = 0.3, 8 * PS
    delay_before, delay_after = 14 * PS, 20 * PS
    pattern = bench.make_pattern(64)
    unit = pattern.unit
    time = np.arange(0.0, pattern.stop + 0.05 * PS, 0.05 * PS)
    time[-1] = pattern.stop
    before = first_order(pattern, level, tau, delay_before, time)
    after = first_order(pattern, level, tau, delay_after, time)
    path = write_waveform(tmp_path / "chain_64.txt", time, [before, after, 3.9 + after / 2])
    result = bench.analyse(pattern, bench.read_waveform(path, pattern.stop), True)

    # A transition leaves from y0 and crosses zero tau * ln((level + |y0|) / level)
    # later. The latest leaves a settled level, after ln 2. The earliest
    # leaves a single bit after a settled run, which got to
    # level * (1 - 2 exp(-UI / tau)). Runs shorter than settled change this
    # by terms in exp(-2 UI / tau) and less, under 0.1 % here.
    decay = math.exp(-unit / tau)
    latest = tau * math.log(2.0)
    earliest = tau * math.log(2.0 - 2.0 * decay)
    ddj = latest - earliest
    print(f"  DDJ in closed form {ddj / PS:.4f} ps, by the bench {result.jitter['ddj'] / PS:.4f} ps")
    assert result.jitter["ddj"] == pytest.approx(ddj, rel=0.01)

    # the static swing, buffer 4's delay, and 20 to 80 % of an exponential
    # edge towards a settled level, tau * ln(0.8 / 0.2) wherever it starts
    assert result.static_swing == pytest.approx(2 * level, rel=1e-6)
    assert result.jitter["delays"]["rise"] == pytest.approx(delay_after - delay_before, abs=0.01 * PS)
    assert result.jitter["delays"]["fall"] == pytest.approx(delay_after - delay_before, abs=0.01 * PS)
    assert result.jitter["transitions"]["rise"] == pytest.approx(tau * math.log(4.0), rel=0.002)
    assert result.jitter["transitions"]["fall"] == pytest.approx(tau * math.log(4.0), rel=0.002)
    assert result.jitter["transitions"]["rise_missed"] == 0

    # The eye is widest at the end of a bit, where a single 1 after a
    # settled 0 has got to level * (1 - 2 exp(-UI / tau)). The phase grid
    # of 1/16 UI may miss that point by a slope of under 0.03 V per ps.
    eye = 2 * level * (1 - 2 * decay)
    print(f"  eye in closed form {eye * 1e3:.1f} mV, by the bench {result.eye * 1e3:.1f} mV")
    assert eye * 0.9 <= result.eye <= eye * 1.001
    assert result.anchor == pytest.approx(delay_after + latest, abs=0.01 * PS)


# Follower currents

def follower_currents(least_p, least_n, count=101):
    """Currents of 1.4 mA with one dip each, P's and N's apart."""
    time = np.linspace(0.0, 100 * PS, count)
    p = np.full(count, 1.4e-3)
    n = np.full(count, 1.4e-3)
    p[30] = least_p
    n[60] = least_n
    return time, {"xqfollow_p": p, "xqfollow_n": n}


@pytest.mark.parametrize("least_p, least_n", [(0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3)])
def test_follower_least_share_either_half(least_p, least_n):
    print(f"P dips to {least_p * 1e3:.1f} mA and N to {least_n * 1e3:.1f} mA")
    time, currents = follower_currents(least_p, least_n)
    shares = bench.follower_shares(time, currents, 0.0, 100 * PS)
    worst = min(shares.values(), key=lambda share: share["share"])
    assert worst["least"] == pytest.approx(0.3e-3)
    assert worst["share"] == pytest.approx(0.3e-3 / ((100 * 1.4e-3 + 0.3e-3) / 101))


def follower_limit():
    """Row buf_follower_least's bound, as a share."""
    rows = tomllib.loads((ROOT / "signoff" / "knit.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "buf_follower_least")["min"] / 100


@pytest.mark.parametrize("factor, passes", [(1.001, True), (0.999, False)])
def test_follower_share_limit(factor, passes):
    limit = follower_limit()
    print(f"a follower's least current at {factor} of {limit:.0%} of its mean")

    # one dip d among 100 points of 1: its share is 101 d / (100 + d)
    share = limit * factor
    dip = 100 * share / (101 - share)
    values = np.ones(101)
    values[50] = dip
    found = bench.follower_shares(np.linspace(0.0, 100 * PS, 101), {"xqfollow_p": values}, 0.0, 100 * PS)
    assert found["xqfollow_p"]["share"] == pytest.approx(share)
    assert (found["xqfollow_p"]["share"] >= limit) == passes


def test_follower_window_without_points_fails():
    print("a follower window that holds no points")
    time, currents = follower_currents(0.3e-3, 0.5e-3)
    with pytest.raises(bench.BenchError, match="no points"):
        bench.follower_shares(time, currents, 200 * PS, 300 * PS)


def test_follower_without_current_fails():
    print("a follower that carries no current")
    time, currents = follower_currents(0.3e-3, 0.5e-3)
    currents["xqfollow_n"] = np.zeros_like(time)
    with pytest.raises(bench.BenchError, match="no current"):
        bench.follower_shares(time, currents, 0.0, 100 * PS)


def test_missing_follower_file_fails(tmp_path):
    print("no follower current file")
    pattern = bench.make_pattern(64)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.analyse_followers(pattern, tmp_path / "chain_64_followers.txt")


def test_deck_saves_the_followers():
    print("the deck writes buffer 4's follower currents")
    text = bench.deck("knit_buf", bench.make_pattern(64), "header.spice", "cells.spice", "chain_64.txt")
    assert "@q.x4.xqfollow_p.qnpn13g2[ic]" in text and "@q.x4.xqfollow_n.qnpn13g2[ic]" in text
    assert "wrdata chain_64_followers.txt xqfollow_p xqfollow_n" in text
