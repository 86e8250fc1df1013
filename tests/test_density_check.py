"""Tests of the current-density check."""

import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import density_check as check  # noqa: E402

LIMITS = check.read_limits()

NETLIST = """* toy, extracted
.subckt toy P VCC
X0 VCC P VCC rppd l=1u w={width}u b=0
Rw0 P P__t0 1.5
.ends
"""


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def cuts_in(cell, layer, x, y, count):
    """Via1 cuts from (x, y) up, four to a row, 0.41 um apart."""
    for index in range(count):
        left = x + 0.41 * (index % 4)
        bottom = y + 0.41 * (index // 4)
        cell.shapes(layer).insert(box(left, bottom, left + 0.19, bottom + 0.19))


def toy_cell():
    """An empty layout of 1 nm units with its top cell "toy"."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("toy")


def metal2_pin(layout, top, shape, name):
    """A Metal2 shape with a pin over it and a label at its centre."""
    top.shapes(check.layer_of(layout, "Metal2")).insert(shape)
    top.shapes(check.layer_of(layout, "Metal2", "pin")).insert(shape)
    top.shapes(check.layer_of(layout, "Metal2", "text")).insert(db.DText(name, db.DTrans(shape.center().x, shape.center().y)))


def toy_layout(path, wire=1.0, top_cuts=1, bottom_cuts=1, second_pin=False, rppd_pads=2, pin="P", lone_pin=None,
               landing=10.0):
    """An rppd whose top pad feeds pin P through a Metal1 wire to a
    landing at y `landing`, and whose bottom pad sits under the VCC rail;
    `lone_pin` names a pin on a Metal2 strip that no device joins."""
    layout, top = toy_cell()
    metal1, metal2, via1 = (check.layer_of(layout, name) for name in ("Metal1", "Metal2", "Via1"))

    # the resistor's own head pads
    resistor = layout.create_cell("rppd")
    resistor.shapes(metal1).insert(box(0.0, -1.5, 2.0, 0.0))
    resistor.shapes(metal1).insert(box(0.0, 5.0, 2.0, 6.0))
    if rppd_pads == 3:
        resistor.shapes(metal1).insert(box(0.0, 2.0, 2.0, 3.0))
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans()))

    # bottom pad up to the VCC rail
    cuts_in(top, via1, 0.1, -1.2, bottom_cuts)
    metal2_pin(layout, top, box(-1.0, -1.7, 4.5, 0.2), "VCC")

    # top pad along a wire to a landing under pin P
    top.shapes(metal1).insert(box(0.5, 6.0, 0.5 + wire, landing))
    top.shapes(metal1).insert(box(0.0, landing, 4.5, landing + 1.5))
    cuts_in(top, via1, 0.1, landing + 0.4, top_cuts)
    pins = [box(0.0, landing, 4.5, landing + 1.5)] + ([box(0.0, 20.0, 4.5, 21.5)] if second_pin else [])
    for shape in pins:
        metal2_pin(layout, top, shape, pin)
    if second_pin:
        top.shapes(metal2).insert(box(4.0, landing, 4.5, 21.5))

    # a strip with a pin of its own and no device, as VBT passes a slice
    if lone_pin:
        metal2_pin(layout, top, box(-1.0, 30.0, 4.5, 30.8), lone_pin)
    layout.write(str(path))
    return path


def judge_toy(tmp_path, currents, width=2.0, temperature=27.0, die=27.0, **drawing):
    """Items of the toy, one state per current in mA, into terminal 0,
    with the resistor at `temperature` on a die at `die`."""
    path = toy_layout(tmp_path / "toy.gds", **drawing)
    layout = check.read_layout(path, "toy")
    graph = check.build_graph(layout)
    _, devices, _ = check.read_subcircuit(NETLIST.format(width=width), "toy")
    pairs, net_of, net_pairs = check.match_devices("toy", layout, graph, devices)
    indices = check.terminal_indices(layout, graph, devices, pairs, net_of, net_pairs)
    states = [{("X0", 0): current, ("X0", 1): -current, ("X0", 2): 0.0} for current in currents]
    heat = check.Heat({"X0": temperature}, pairs, die)
    return check.judge(layout, graph, devices, states, indices, LIMITS, heat)


def item(items, kind, text=""):
    found = [entry for entry in items if entry.kind == kind and text in entry.where]
    assert len(found) == 1, [entry.where for entry in found]
    return found[0]


# Limits

def test_metal_limits_at_their_edges():
    print("checking the metal limits at each width edge")
    assert LIMITS.capacity("Metal1", 0.36) == pytest.approx(0.36)
    assert LIMITS.capacity("Metal1", 0.37) == pytest.approx(0.37)
    assert LIMITS.capacity("Metal2", 0.3) == pytest.approx(0.6)
    assert LIMITS.capacity("Metal2", 1.6) == pytest.approx(3.2)
    assert LIMITS.capacity("TopMetal1", 2.0) == pytest.approx(30.0)
    assert LIMITS.cuts["Via1"] == pytest.approx(0.4)
    assert LIMITS.rppd_ma_per_um == pytest.approx(1.2)


def test_allowance_is_the_tail_rows_limit():
    print("checking the allowance against the tail rows of knit.limits.toml")
    limits = tomllib.loads((ROOT / "signoff" / "knit.limits.toml").read_text())
    tails = {row["max"] for row in limits["spec"] if row["name"].endswith("_tail")}
    assert tails == {10}
    assert LIMITS.allowance == pytest.approx(1.0 + max(tails) / 100.0)
    raised = check.with_allowance([{("X0", 0): 2.0}, {("X0", 0): -1.0}], LIMITS)
    assert raised == [{("X0", 0): pytest.approx(2.2)}, {("X0", 0): pytest.approx(-1.1)}]


def test_rises_missing_garbled_or_unsettled_fail():
    print("checking the thermal-node lines: mean, window start and window end")
    good = "rise xqtail 0 12.5 12.5 12.5\nrise xqtail 1 13.0 12.95 13.0\n"
    assert check.read_rises(good, ["xqtail"], 2, 0.1) == {"xqtail": [pytest.approx(12.5), pytest.approx(13.0)]}
    with pytest.raises(check.CheckError, match="no rise"):
        check.read_rises("rise xqtail 0 12.5 12.5 12.5\n", ["xqtail"], 2, 0.1)
    with pytest.raises(check.CheckError, match="garbled"):
        check.read_rises("rise xqtail 0 hot 1 1\nrise xqtail 1 13.0 13.0 13.0\n", ["xqtail"], 2, 0.1)
    with pytest.raises(check.CheckError, match="garbled"):
        check.read_rises("rise xqtail 0 12.5 12.5\nrise xqtail 1 13.0 13.0 13.0\n", ["xqtail"], 2, 0.1)
    with pytest.raises(check.CheckError, match="garbled"):
        check.read_rises("rise xqtail 0 nan 12.5 12.5\nrise xqtail 1 13.0 13.0 13.0\n", ["xqtail"], 2, 0.1)


def test_a_rise_that_moves_across_its_window_fails():
    print("checking a rise that drifts 0.125 K, then 0.13 K, across its window, against 0.125 K")
    settled = "rise xrload_p 0 8.0 8.0 8.125\n"
    assert check.read_rises(settled, ["xrload_p"], 1, 0.125)["xrload_p"] == [pytest.approx(8.0)]
    for line in ("rise xrload_p 0 8.0 8.0 8.13\n", "rise xrload_p 0 8.0 8.13 8.0\n"):
        with pytest.raises(check.CheckError, match="not settled"):
            check.read_rises(line, ["xrload_p"], 1, 0.125)


def test_limits_missing_or_garbled_fail(tmp_path):
    print("checking that a missing or garbled limit file fails")
    with pytest.raises(check.CheckError):
        check.read_limits(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"metals": {}}')
    with pytest.raises(check.CheckError):
        check.read_limits(tmp_path / "bad.json")


# Items of a drawn layout

def test_via_at_its_limit_passes_and_just_past_fails(tmp_path):
    print("checking one Via1 at 0.4 mA and at 0.401 mA")
    at = item(judge_toy(tmp_path, [0.4], wire=2.0), "cut", "Via1 (0.10, -1.20")
    assert at.current == pytest.approx(0.4)
    assert at.share <= 1.0
    past = item(judge_toy(tmp_path, [0.401], wire=2.0), "cut", "Via1 (0.10, -1.20")
    assert past.share > 1.0


def test_metal_width_at_its_limit_passes_and_just_past_fails(tmp_path):
    print("checking a 1 um Metal1 wire at 1.0 mA and at 1.001 mA")
    at = item(judge_toy(tmp_path, [1.0], wire=1.0, top_cuts=4, bottom_cuts=4), "metal", "Metal1 (0.00, 5.00")
    assert at.current == pytest.approx(1.0)
    assert at.share == pytest.approx(1.0)
    past = item(judge_toy(tmp_path, [1.001], wire=1.0, top_cuts=4, bottom_cuts=4), "metal", "Metal1 (0.00, 5.00")
    assert past.share > 1.0


def test_narrow_wire_takes_the_narrow_limit(tmp_path):
    print("checking a 0.3 um Metal1 wire against the 0.36 mA limit")
    wire = item(judge_toy(tmp_path, [0.36], wire=0.3, top_cuts=1, bottom_cuts=1), "metal", "Metal1 (0.00, 5.00")
    assert wire.capacity == pytest.approx(0.36)
    assert wire.share == pytest.approx(1.0)


def test_rppd_width_at_its_limit_passes_and_just_past_fails(tmp_path):
    print("checking a 2 um rppd at 2.4 mA and at 2.401 mA")
    at = item(judge_toy(tmp_path, [2.4], width=2.0, wire=3.0, top_cuts=7, bottom_cuts=7), "resistor")
    assert at.share == pytest.approx(1.0)
    past = item(judge_toy(tmp_path, [2.401], width=2.0, wire=3.0, top_cuts=7, bottom_cuts=7), "resistor")
    assert past.share > 1.0


def test_larger_state_wins_in_either_order(tmp_path):
    print("checking that the larger of two states is taken, in both orders")
    for currents in ([0.2, 0.3], [0.3, 0.2]):
        items = judge_toy(tmp_path, currents, wire=1.0)
        assert item(items, "resistor").current == pytest.approx(0.3)
        assert item(items, "cut", "Via1 (0.10, 10.40").current == pytest.approx(0.3)


def test_largest_share_wins_in_either_order():
    print("checking that the summary takes the largest share, in both orders")
    small = check.Item("cut", "a", 0.2, 0.4)
    large = check.Item("cut", "b", 0.6, 0.4)
    for items in ([small, large], [large, small]):
        figures = check.summary(items)
        assert figures["share"] == pytest.approx(1.5)
        assert figures["cut_share"] == pytest.approx(1.5)
        assert figures["metal_share"] == 0.0


def test_stacked_pad_needs_nested_footprints():
    print("checking which pads count as a straight stack")
    reach = 300
    collector = db.Box(0, 0, 3700, 440)
    row = db.Box(115, 125, 3585, 315)
    assert check.stacked([collector, row], reach)
    assert check.stacked([row, collector], reach)

    # a row under half the strip leaves a run along it
    half = db.Box(115, 125, 1700, 315)
    assert not check.stacked([collector, half], reach)

    # arrays along the two arms of an L share only a corner
    across = db.Box(0, 0, 3000, 300)
    down = db.Box(0, 0, 300, 3000)
    assert not check.stacked([across, down], reach)
    assert not check.stacked([down, across], reach)


def test_end_joint_to_a_narrow_strip_is_judged_on_the_strip(tmp_path):
    print("checking that a 0.3 um wire joining a pad is judged at 0.3 um")
    wire = item(judge_toy(tmp_path, [0.5], wire=0.3, top_cuts=2, bottom_cuts=2), "metal", "Metal1 (0.00, 5.00")
    assert wire.capacity == pytest.approx(0.36)
    assert wire.share > 1.0


# Inputs that the check cannot judge

def test_pin_that_joins_no_device_is_left_out(tmp_path):
    print("checking that a pin on a strip with no device, such as VBT, passes the device match")
    items = judge_toy(tmp_path, [0.3], lone_pin="VBT")
    assert item(items, "resistor").current == pytest.approx(0.3)


def test_pin_on_a_device_net_missing_from_the_netlist_fails(tmp_path):
    print("checking that a pin whose device net the netlist lacks still fails")
    with pytest.raises(check.CheckError, match="pin Q has no net"):
        judge_toy(tmp_path, [0.3], pin="Q")


def test_pass_through_net_fails(tmp_path):
    print("checking that a net with two pin shapes fails")
    with pytest.raises(check.CheckError, match="pass-through"):
        judge_toy(tmp_path, [0.3], second_pin=True)


def test_unexpected_device_shape_fails(tmp_path):
    print("checking that an rppd with three pads fails")
    with pytest.raises(check.CheckError, match="head pads"):
        judge_toy(tmp_path, [0.3], rppd_pads=3)


def test_unknown_device_cell_fails(tmp_path):
    print("checking that a device the check cannot rate fails")
    layout = db.Layout()
    top = layout.create_cell("toy")
    resistor = layout.create_cell("rsil")
    resistor.shapes(check.layer_of(layout, "Metal1")).insert(box(0.0, 0.0, 1.0, 0.3))
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans()))
    layout.write(str(tmp_path / "rsil.gds"))
    with pytest.raises(check.CheckError, match="no kit device"):
        check.read_layout(tmp_path / "rsil.gds", "toy")


def test_missing_layout_fails(tmp_path):
    print("checking that a missing layout fails")
    with pytest.raises(check.CheckError, match="no layout"):
        check.read_layout(tmp_path / "none.gds", "toy")


def test_missing_and_garbled_currents_fail():
    print("checking that a missing or garbled current fails")
    meters = {"vam_x0_0": ("X0", 0), "vam_x0_1": ("X0", 1)}
    good = "current vam_x0_0 0 1e-3\ncurrent vam_x0_1 0 -1e-3\n"
    assert check.read_currents(good, meters, 1)[0][("X0", 0)] == pytest.approx(1.0)
    with pytest.raises(check.CheckError, match="no current"):
        check.read_currents("current vam_x0_0 0 1e-3\n", meters, 1)
    with pytest.raises(check.CheckError, match="garbled"):
        check.read_currents("current vam_x0_0 0 \ncurrent vam_x0_1 0 -1e-3\n", meters, 1)
    with pytest.raises(check.CheckError, match="garbled"):
        check.read_currents("current vam_x0_0 0 nan\ncurrent vam_x0_1 0 -1e-3\n", meters, 1)


def test_garbled_netlist_fails():
    print("checking that an unknown device or a missing cell fails")
    with pytest.raises(check.CheckError, match="unknown device"):
        check.read_subcircuit(".subckt toy P VCC\nM1 P VCC VCC VCC nmos\n.ends\n", "toy")
    with pytest.raises(check.CheckError, match="no subcircuit"):
        check.read_subcircuit(NETLIST.format(width=2), "other")
    with pytest.raises(check.CheckError, match="nodes"):
        check.read_subcircuit(".subckt toy P VCC\nX0 P VCC rppd w=2u\n.ends\n", "toy")


def test_bench_without_settled_window_fails():
    print("checking that a static bench without a settled window fails")
    with pytest.raises(check.CheckError, match="settled"):
        check.state_windows("* deck\n.tran 1p 1n\n.control\nrun\n.endc\n")
    windows = check.state_windows("meas tran a avg v(y) from=40n to=50n\nmeas tran b avg v(y) from=90n to=100n\n")
    assert windows == [(pytest.approx(40e-9), pytest.approx(50e-9)), (pytest.approx(90e-9), pytest.approx(100e-9))]


def test_ammeters_keep_the_device_and_its_nodes():
    print("checking the netlist with a meter on every terminal")
    ports, devices, others = check.read_subcircuit(NETLIST.format(width=2), "toy")
    text, meters = check.ammeter_subcircuit("toy", ports, devices, others)
    assert "vam_x0_0 VCC vam_x0_0_node 0" in text
    assert "X0 vam_x0_0_node vam_x0_1_node vam_x0_2_node rppd l=1u w=2u b=0" in text
    assert "Rw0 P P__t0 1.5" in text
    assert meters == {"vam_x0_0": ("X0", 0), "vam_x0_1": ("X0", 1), "vam_x0_2": ("X0", 2)}


# One figure against a hand calculation

def test_line_load_current_matches_the_line_sink():
    """knit_buf's bench sinks 3 mA from A, and XRLOAD_P feeds that and the
    follower's base current, under 5 uA at a current gain of 300 or more.
    The check reports it with the tails' 10 % allowance."""
    report = ROOT / "build" / "signoff" / "knit.sim.buf_density" / "spec" / "buf_density" / "tt" / "density.txt"
    report.unlink(missing_ok=True)

    # the run exits 1 while a row misses, so judge by its report
    print("running buf_density at tt through signoff sim")
    result = subprocess.run(["signoff", "sim", "signoff/knit.toml", "buf_density", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    assert "buf_density tt: metal_share=" in result.stdout, result.stdout + result.stderr
    assert report.is_file()
    lines = [line for line in report.read_text().splitlines() if "rppd" in line and line.rstrip().endswith("vcc to a")]
    assert len(lines) == 1, lines
    current = float(lines[0].split()[1])
    print(f"XRLOAD_P carries {current:.3f} mA, the hand calculation 1.1 x (3.000 to 3.005) mA")
    assert 1.1 * 2.9995 <= current <= 1.1 * 3.0055


def thermal_rows():
    """The rows of thermal.txt from buf_density at tt, run if missing."""
    report = ROOT / "build" / "signoff" / "knit.sim.buf_density" / "spec" / "buf_density" / "tt" / "thermal.txt"
    if not report.is_file():
        subprocess.run(["signoff", "sim", "signoff/knit.toml", "buf_density", "--corner", "tt"], cwd=ROOT,
                       capture_output=True, text=True)
    lines = report.read_text().splitlines()
    columns = lines[0].split()
    return [dict(zip(columns, line.split())) for line in lines[1:]]


def test_junction_rise_matches_power_times_thermal_resistance():
    """The kit's npn13G2 has rth = 3260 (4 / Nx)^0.9 K/W; the tail's rise
    read from its thermal node must equal its power times that."""
    tail = [row for row in thermal_rows() if row["device"] == "xqtail" and row["point"] == "0" and row["state"] == "0"]
    assert len(tail) == 1, tail
    nx = int(tail[0]["size"].split("=")[1])
    power, rise = float(tail[0]["power_mw"]), float(tail[0]["rise_k"])
    expected = 3260.0 * (4.0 / nx) ** 0.9 * power / 1000.0
    print(f"XQTAIL: {power:.3f} mW, rise {rise:.2f} K, hand calculation {expected:.2f} K")
    assert rise == pytest.approx(expected, rel=0.05)


def rppd_length(w, l, b, ps=0.18):
    """Effective length in um of the kit's rppd of b bends and legs l long,
    as its model card counts it (resistors_mod.lib): weff = w + 0.006 um
    and leff = (b + 1) l + (2 / 1.85 weff + ps) b."""
    weff = w + 0.006
    return (b + 1) * l + (2.0 / 1.85 * weff + ps) * b


def rppd_conductance(w, l, b, ps=0.18):
    """Thermal conductance in W/K of the kit's rppd, from the terms of its
    model card (resistors_mod.lib and r3_cmc): gth = gth0 + gthp p + gtha a
    + gthc 2 over weff and leff, with gth0 = gthc = 1e-12 W/K,
    gthp = 2e-6 W/K/um, gtha = 6e-6 W/K/um2."""
    weff = w + 0.006
    leff = rppd_length(w, l, b, ps)
    return 1e-12 + 2e-6 * (2 * leff + 2 * weff) + 6e-6 * leff * weff + 1e-12 * 2


def test_rppd_rise_matches_power_over_its_thermal_conductance():
    """XRLOAD_P carries the line sink's 3 mA in state 1; its rise read from
    the rppd's thermal node must equal its power over the conductance that
    the model card gives for its size."""
    rows = [row for row in thermal_rows() if row["device"] == "xrload_p" and row["point"] == "0"]
    assert len(rows) == 2, rows
    row = max(rows, key=lambda row: float(row["power_mw"]))
    size = dict(part.split("=") for part in row["size"].split(","))
    w, l = (check.spice_number(size[key]) * 1e6 for key in ("w", "l"))
    b = int(size["b"])
    conductance = rppd_conductance(w, l, b)
    power, rise = float(row["power_mw"]), float(row["rise_k"])
    expected = power / 1000.0 / conductance
    print(f"XRLOAD_P w={w:g} l={l:g}: {power:.3f} mW, gth {conductance * 1e6:.1f} uW/K, "
          f"rise {rise:.2f} K, hand calculation {expected:.2f} K")
    assert float(row["current_ma"]) == pytest.approx(3.0, rel=0.01)
    assert rise == pytest.approx(expected, rel=0.02)


def test_one_more_cut_on_one_half_is_found_in_either_order():
    print("checking the via arrays of pair halves")
    box = db.Box(0, 0, 190, 190)

    def pairs(p_cuts, n_cuts):
        arrays = [("Via1", 0, 1, p_cuts, box), ("Via1", 2, 3, n_cuts, box), ("Via2", 4, 5, 2, box), ("Via2", 6, 7, 2, box)]
        graph = check.Graph([], arrays, {}, [], [])
        net_of = {0: 10, 1: 10, 2: 11, 3: 11, 4: 12, 5: 12, 6: 13, 7: 13}
        net_pairs = {10: "cascode_p", 11: "cascode_n", 12: "a", 13: "a_n"}
        return check.unequal_pairs(graph, net_of, net_pairs)

    assert pairs(4, 4) == []
    assert pairs(4, 5) == [("cascode_p", "cascode_n")]
    assert pairs(5, 4) == [("cascode_p", "cascode_n")]


# Temperature rule

# Black's factor at 125 C from the constants of layout/density.json:
# Ea / (n k) = 0.95 / 8.617333e-5 = 11024.2 K, and
# 1 / 398.15 - 1 / 378.15 = -1.32836e-4 / K, so exp(-1.46441) = 0.23121.
FACTOR_125 = 0.23121


def test_derating_is_one_at_the_rated_temperature_and_below():
    print("checking Black's factor at 105 C, at 0 C and just past 105 C")
    assert LIMITS.rated_c == 105
    assert LIMITS.derating(105.0) == 1.0
    assert LIMITS.derating(0.0) == 1.0
    assert LIMITS.derating(-40.0) == 1.0
    assert LIMITS.derating(105.01) < 1.0


def test_derating_at_125_c_equals_the_hand_calculation():
    print(f"checking Black's factor at 125 C against {FACTOR_125}")
    assert (LIMITS.activation_ev, LIMITS.exponent) == (0.95, 1.0)
    assert LIMITS.derating(125.0) == pytest.approx(FACTOR_125, rel=1e-4)


def test_missing_or_garbled_temperature_fails():
    print("checking that a shape without a usable temperature fails")
    for temperature in (math.nan, math.inf, None, "hot", -300.0):
        with pytest.raises(check.CheckError, match="no temperature"):
            LIMITS.derating(temperature)
    heat = check.Heat({"X0": 110.0}, {0: "X0", 1: "X1"}, 100.0)
    with pytest.raises(check.CheckError, match="no temperature"):
        heat.of({1}, LIMITS)
    with pytest.raises(check.CheckError, match="no temperature"):
        heat.of({2}, LIMITS)


def test_limit_at_105_c_is_todays(tmp_path):
    print("checking one Via1 and the rppd at 105 C: the limits of density.json")
    items = judge_toy(tmp_path, [0.4], wire=2.0, temperature=105.0, die=100.0)
    assert item(items, "cut", "Via1 (0.10, -1.20").capacity == pytest.approx(0.4)
    assert item(items, "resistor").capacity == pytest.approx(2.4)


def test_limit_at_125_c_is_derated(tmp_path):
    print("checking the rppd's head cut at 125 C, and its width at the die's rating")
    items = judge_toy(tmp_path, [0.09], wire=2.0, temperature=125.0, die=100.0)
    head = item(items, "cut", "Via1 (0.10, -1.20")
    assert head.capacity == pytest.approx(0.4 * FACTOR_125, rel=1e-4)
    assert head.temperature == pytest.approx(125.0)
    assert item(items, "resistor").capacity == pytest.approx(2.4 * LIMITS.derating(100.0 + LIMITS.margin))

    # just past the derated cut
    past = item(judge_toy(tmp_path, [0.4 * FACTOR_125 * 1.01], wire=2.0, temperature=125.0, die=100.0), "cut", "Via1 (0.10, -1.20")
    assert past.share > 1.0


def test_own_terminal_metal_takes_the_device_temperature_far_from_it(tmp_path):
    print("checking the landing's cut, 4 um past the zone, on the resistor's own Metal1")
    items = judge_toy(tmp_path, [0.05], wire=2.0, temperature=125.0, die=100.0)
    landing = item(items, "cut", "Via1 (0.10, 10.40")
    assert landing.temperature == pytest.approx(125.0)


def test_shape_in_no_zone_takes_the_die_and_its_margin(tmp_path):
    print("checking pin P's Metal2, far from the resistor, on a 120 C die")
    items = judge_toy(tmp_path, [0.1], wire=2.0, temperature=125.0, die=120.0)
    pad = item(items, "metal", "Metal2 (0.00, 10.00")
    assert pad.temperature == pytest.approx(120.0 + LIMITS.margin)
    assert pad.factor == pytest.approx(LIMITS.derating(125.0))


def test_shape_just_outside_the_zone_keeps_the_die_rating(tmp_path):
    """The toy rppd's outline ends at y = 6 um; pin P's Metal2 pad starts
    at the landing."""
    outline_top = 6.0
    for gap, hot in ((0.01, False), (-0.01, True)):
        landing = outline_top + LIMITS.zone + gap
        print(f"checking a Metal2 pad {LIMITS.zone + gap:.2f} um above the resistor's outline")
        items = judge_toy(tmp_path, [0.05], wire=2.0, temperature=125.0, die=100.0, landing=landing)
        pad = item(items, "metal", f"Metal2 (0.00, {landing:.2f}")
        assert pad.temperature == pytest.approx(125.0 if hot else 100.0 + LIMITS.margin)


def test_rails_in_a_zone_are_left_to_the_frame(tmp_path):
    print("checking that the VCC rail over the resistor's head is no item of the check")
    items = judge_toy(tmp_path, [0.1], wire=2.0, temperature=125.0, die=100.0)
    assert not [entry for entry in items if entry.kind == "metal" and "(-1.00, -1.70" in entry.where]


def rating_of(boxes, zone, hot=125.0, cold=105.0):
    """The binding width, capacity and temperature of a Metal2 polygon made
    of boxes, a place being hot where it overlaps the zone box."""
    region = db.Region()
    for shape in boxes:
        region.insert(db.Box(*(round(value * 1000) for value in shape)))
    polygon = next(region.merged().each())
    zone = db.Box(*(round(value * 1000) for value in zone))
    capacity, width, temperature = check.metal_rating("Metal2", polygon, lambda place: hot if place.overlaps(zone) else cold,
                                                      LIMITS, 0.001)
    return width, capacity * LIMITS.derating(temperature), temperature


def test_straight_wire_that_runs_into_a_zone_is_hot_along_its_length():
    print("checking a 1 um wire 10 um long whose last micrometre lies in a zone")
    width, capacity, temperature = rating_of([(0.0, 0.0, 1.0, 10.0)], (-5.0, 9.0, 5.0, 20.0))
    assert width == pytest.approx(1.0)
    assert temperature == pytest.approx(125.0)
    assert capacity == pytest.approx(2.0 * FACTOR_125, rel=1e-4)


def test_widening_wire_is_rated_part_by_part():
    print("checking a wire 7 um wide inside a zone and 1 um wide outside it")
    boxes = [(0.0, 0.0, 1.0, 10.0), (-3.0, 10.0, 4.0, 17.0)]
    width, capacity, temperature = rating_of(boxes, (-5.0, 10.5, 5.0, 20.0))
    assert (width, temperature) == (pytest.approx(1.0), pytest.approx(105.0))
    assert capacity == pytest.approx(2.0)

    # the same wire with its narrow part in the zone binds there
    width, capacity, temperature = rating_of(boxes, (-5.0, -5.0, 5.0, 1.0))
    assert (width, temperature) == (pytest.approx(1.0), pytest.approx(125.0))


def two_resistor_layout(path):
    """Two rppd side by side between VCC and P, their top pads joined by
    one Metal1 bar that lies in both zones."""
    layout, top = toy_cell()
    metal1, metal2, via1 = (check.layer_of(layout, name) for name in ("Metal1", "Metal2", "Via1"))
    for x in (0.0, 4.0):
        resistor = layout.create_cell("rppd")
        resistor.shapes(metal1).insert(box(0.0, -1.5, 2.0, 0.0))
        resistor.shapes(metal1).insert(box(0.0, 5.0, 2.0, 6.0))
        top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(x, 0.0)))
        cuts_in(top, via1, x + 0.1, -1.2, 4)
    top.shapes(metal1).insert(box(0.0, 6.0, 6.0, 6.5))
    metal2_pin(layout, top, box(-1.0, -1.7, 7.0, 0.2), "VCC")
    cuts_in(top, via1, 2.6, 6.1, 2)
    metal2_pin(layout, top, box(2.5, 6.0, 3.5, 7.0), "P")
    layout.write(str(path))
    return path


TWO_RESISTORS = """* two resistors, extracted
.subckt toy P VCC
X0 VCC P VCC rppd l=1u w=2u b=0
X1 VCC P VCC rppd l=1u w=2u b=0
.ends
"""


def test_shape_of_two_devices_takes_the_hotter_in_either_order(tmp_path):
    path = two_resistor_layout(tmp_path / "two.gds")
    layout = check.read_layout(path, "toy")
    graph = check.build_graph(layout)
    _, devices, _ = check.read_subcircuit(TWO_RESISTORS, "toy")
    pairs, net_of, net_pairs = check.match_devices("toy", layout, graph, devices)
    indices = check.terminal_indices(layout, graph, devices, pairs, net_of, net_pairs)
    states = [{("X0", 0): 0.2, ("X0", 1): -0.2, ("X0", 2): 0.0, ("X1", 0): 0.2, ("X1", 1): -0.2, ("X1", 2): 0.0}]
    for temperatures in ((110.0, 120.0), (120.0, 110.0)):
        print(f"checking the bar between resistors at {temperatures[0]:g} C and {temperatures[1]:g} C")
        heat = check.Heat(dict(zip(("X0", "X1"), temperatures)), pairs, 100.0)
        items = check.judge(layout, graph, devices, states, indices, LIMITS, heat)
        bar = item(items, "metal", "Metal1 (0.00, 5.00; 6.00, 6.50)")
        assert bar.temperature == pytest.approx(120.0)
        assert bar.factor == pytest.approx(LIMITS.derating(120.0))


def test_hottest_point_wins_in_either_order():
    print("checking that a device takes its hottest point, in both orders")
    cold = check.Point(0.0, 4.326, rises={"xqtail": [18.0, 17.0], "x6": [5.0, 5.5]})
    hot = check.Point(100.0, 4.074, rises={"xqtail": [12.0, 11.0], "x6": [8.0, 7.0]})
    models = {"xqtail": "npn13g2", "x6": "rppd"}
    for points in ([cold, hot], [hot, cold]):
        temperatures = check.device_temperatures(points, models, LIMITS)
        assert temperatures["xqtail"][1] == "100 C, vdd 4.074 V"
        assert temperatures["x6"][1] == "100 C, vdd 4.074 V"


def test_device_temperature_holds_the_margin_and_the_allowance():
    """A device runs at the die, plus the margin for its neighbours' heat,
    plus its own rise raised as the allowance raises its power: by 1.1 in
    an npn13G2 and by 1.21 in an rppd."""
    point = check.Point(100.0, 4.326, rises={"xqtail": [10.0], "x6": [10.0]})
    temperatures = check.device_temperatures([point], {"xqtail": "npn13g2", "x6": "rppd"}, LIMITS)
    print(f"checking 10 K rises on a 100 C die: {temperatures}")
    assert LIMITS.allowance == pytest.approx(1.1)
    assert temperatures["xqtail"][0] == pytest.approx(100.0 + LIMITS.margin + 11.0)
    assert temperatures["x6"][0] == pytest.approx(100.0 + LIMITS.margin + 12.1)
    with pytest.raises(check.CheckError, match="no thermal model"):
        check.device_temperatures([point], {"xqtail": "npn13g2"}, LIMITS)


# Points, header and deck

def test_points_are_the_headroom_rows(tmp_path):
    print("reading the headroom points of signoff/knit.limits.toml")
    points = check.headroom_points()
    assert sorted(points) == [(0.0, 4.074), (0.0, 4.326), (100.0, 4.074), (100.0, 4.326)]

    row = '[[spec]]\nname = "{name}"\nfigure = "{name}_headroom.vce_max"\nmax = 1.6\n{at}\n'
    cases = {
        "unequal": row.format(name="a", at="at = { temp = [0, 100], vdd = [4.074, 4.326] }")
                   + row.format(name="b", at="at = { temp = [0, 90], vdd = [4.074, 4.326] }"),
        "none": '[[spec]]\nname = "a"\nfigure = "a_static.swing"\nmax = 1\n',
        "garbled": row.format(name="a", at='at = { temp = ["hot"], vdd = [4.074] }'),
        "no vdd": row.format(name="a", at="at = { temp = [0, 100] }"),
    }
    for name, text in cases.items():
        print(f"checking a limits file whose headroom points are {name}")
        (tmp_path / "limits.toml").write_text(text)
        with pytest.raises(check.CheckError):
            check.headroom_points(tmp_path / "limits.toml")
    with pytest.raises(check.CheckError):
        check.headroom_points(tmp_path / "none.toml")


def test_header_takes_the_point():
    print("checking the header at 100 C and 4.326 V")
    header = "* ss\n.lib models.lib hbt_wcs\n.temp 27\n.param vdd=4.2\n"
    text = check.header_at(header, 100.0, 4.326)
    assert ".temp 100\n" in text and ".param vdd=4.326\n" in text and ".temp 27" not in text
    for garbled in ("* ss\n.param vdd=4.2\n", "* ss\n.temp 27\n", "* ss\n.temp 27\n.temp 0\n.param vdd=4.2\n"):
        with pytest.raises(check.CheckError, match="once each"):
            check.header_at(garbled, 100.0, 4.326)


def test_deck_is_stretched_and_every_rppd_heats():
    print("checking the stretched sources, the .tran line and sw_et")
    assert check.stretched("IA A VEE PWL(0 0 50n 0 50.1n 3m)", 20) == "IA A VEE PWL(0 0 1e-06 0 1.002e-06 3m)"
    assert check.stretched("VCC VCC 0 {vdd}", 20) == "VCC VCC 0 {vdd}"
    assert check.stretched_tran(".tran 10p 100n", 20) == ".tran 2e-10 2e-06"
    for line in ("IA A VEE PULSE(0 3m 0 1n 1n 5n 10n)", "IA A VEE PWL(0 0 50n)", "IA A VEE PWL(0 0 {t1} 3m)"):
        with pytest.raises(check.CheckError):
            check.stretched(line, 20)
    with pytest.raises(check.CheckError):
        check.stretched_tran(".tran 10p", 20)
    assert check.electrothermal("X6 a b VEE rppd l=0.885u w=3u b=0") == "X6 a b VEE rppd l=0.885u w=3u b=0 sw_et=1"
    assert check.electrothermal("XR a b c rppd w=1e-6 l=1e-6 sw_et=0") == "XR a b c rppd w=1e-6 l=1e-6 sw_et=1"
    assert check.electrothermal("XQ1 c b e VEE npn13G2 Nx=2") == "XQ1 c b e VEE npn13G2 Nx=2"


def test_bench_includes_are_written_out_with_their_resistors_heating():
    print("checking that the fixtures' rppd heat as the cell's do")
    body, _ = check.bench_circuit((ROOT / "benches" / "buf_static.sp").read_text())
    lines = [check.electrothermal(line) for line in body]
    fixtures = [line for line in lines if line.split()[:1] in (["XRREPLICA"], ["XRL_P"], ["XRL_N"])]
    assert len(fixtures) == 3 and all(line.endswith("sw_et=1") for line in fixtures)
    with pytest.raises(check.CheckError, match="include"):
        check.bench_circuit("* deck\n.include benches/none.sp\n.tran 1p 1n\n")


def test_ruby_derating_equals_the_checks():
    """The generators draw hot shapes with Knit.derating of the frame
    library; it must give the check's factor."""
    script = ROOT / "build" / "derating_probe.rb"
    script.parent.mkdir(exist_ok=True)
    temperatures = [0.0, 105.0, 110.0, 118.5, 125.0]
    script.write_text('require_relative "../layout/knit_frame"\n'
                      f'{temperatures}.each {{ |t| puts "#{{t}} #{{Knit.derating(t)}}" }}\n')
    environment = dict(os.environ)
    environment.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run([os.environ.get("KLAYOUT", "klayout"), "-zz", "-r", str(script)], capture_output=True, text=True,
                            env=environment, timeout=300)
    print(result.stdout + result.stderr)
    factors = dict(tuple(map(float, line.split())) for line in result.stdout.splitlines() if len(line.split()) == 2)
    assert sorted(factors) == temperatures
    for temperature, factor in factors.items():
        assert factor == pytest.approx(LIMITS.derating(temperature), rel=1e-9)
