"""Tests of the current-density check."""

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


def toy_layout(path, wire=1.0, top_cuts=1, bottom_cuts=1, second_pin=False, rppd_pads=2, pin="P", lone_pin=None):
    """An rppd whose top pad feeds pin P through a Metal1 wire, and whose
    bottom pad sits under the VCC rail; `lone_pin` names a pin on a Metal2
    strip that no device joins."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("toy")
    metal1 = check.layer_of(layout, "Metal1")
    metal2 = check.layer_of(layout, "Metal2")
    via1 = check.layer_of(layout, "Via1")

    # the resistor's own head pads
    resistor = layout.create_cell("rppd")
    resistor.shapes(metal1).insert(box(0.0, -1.5, 2.0, 0.0))
    resistor.shapes(metal1).insert(box(0.0, 5.0, 2.0, 6.0))
    if rppd_pads == 3:
        resistor.shapes(metal1).insert(box(0.0, 2.0, 2.0, 3.0))
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans()))

    # bottom pad up to the VCC rail
    cuts_in(top, via1, 0.1, -1.2, bottom_cuts)
    top.shapes(metal2).insert(box(-1.0, -1.7, 4.5, 0.2))
    top.shapes(check.layer_of(layout, "Metal2", "pin")).insert(box(-1.0, -1.7, 4.5, 0.2))
    top.shapes(check.layer_of(layout, "Metal2", "text")).insert(db.DText("VCC", db.DTrans(1.0, -0.5)))

    # top pad along a wire to a landing under pin P
    top.shapes(metal1).insert(box(0.5, 6.0, 0.5 + wire, 10.0))
    top.shapes(metal1).insert(box(0.0, 10.0, 4.5, 11.5))
    cuts_in(top, via1, 0.1, 10.4, top_cuts)
    pins = [box(0.0, 10.0, 4.5, 11.5)] + ([box(0.0, 20.0, 4.5, 21.5)] if second_pin else [])
    for shape in pins:
        top.shapes(metal2).insert(shape)
        top.shapes(check.layer_of(layout, "Metal2", "pin")).insert(shape)
        top.shapes(check.layer_of(layout, "Metal2", "text")).insert(db.DText(pin, db.DTrans(shape.center().x, shape.center().y)))
    if second_pin:
        top.shapes(metal2).insert(box(4.0, 10.0, 4.5, 21.5))

    # a strip with a pin of its own and no device, as VBT passes a slice
    if lone_pin:
        strip = box(-1.0, 30.0, 4.5, 30.8)
        top.shapes(metal2).insert(strip)
        top.shapes(check.layer_of(layout, "Metal2", "pin")).insert(strip)
        top.shapes(check.layer_of(layout, "Metal2", "text")).insert(db.DText(lone_pin, db.DTrans(1.0, 30.4)))
    layout.write(str(path))
    return path


def judge_toy(tmp_path, currents, width=2.0, **drawing):
    """Items of the toy, one state per current in mA, into terminal 0."""
    path = toy_layout(tmp_path / "toy.gds", **drawing)
    layout = check.read_layout(path, "toy")
    graph = check.build_graph(layout)
    _, devices, _ = check.read_subcircuit(NETLIST.format(width=width), "toy")
    pairs, net_of, net_pairs = check.match_devices("toy", layout, graph, devices)
    indices = check.terminal_indices(layout, graph, devices, pairs, net_of, net_pairs)
    states = [{("X0", 0): current, ("X0", 1): -current, ("X0", 2): 0.0} for current in currents]
    return check.judge(layout, graph, devices, states, indices, LIMITS)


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


def test_rises_missing_or_garbled_fail():
    print("checking the thermal-node lines")
    good = "rise xqtail 0 12.5\nrise xqtail 1 13.0\n"
    assert check.read_rises(good, ["xqtail"], 2) == {"xqtail": pytest.approx(13.0)}
    assert check.read_rises("rise xqtail 1 13.0\nrise xqtail 0 12.5\n", ["xqtail"], 2) == {"xqtail": pytest.approx(13.0)}
    with pytest.raises(check.CheckError, match="no rise"):
        check.read_rises("rise xqtail 0 12.5\n", ["xqtail"], 2)
    with pytest.raises(check.CheckError, match="garbled"):
        check.read_rises("rise xqtail 0 hot\nrise xqtail 1 13.0\n", ["xqtail"], 2)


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


def test_junction_rise_matches_power_times_thermal_resistance():
    """The kit's npn13G2 has rth = 3260 (4 / Nx)^0.9 K/W; the tail's rise
    read from its thermal node must equal its power times that."""
    report = ROOT / "build" / "signoff" / "knit.sim.buf_density" / "spec" / "buf_density" / "tt" / "thermal.txt"
    if not report.is_file():
        subprocess.run(["signoff", "sim", "signoff/knit.toml", "buf_density", "--corner", "tt"], cwd=ROOT,
                       capture_output=True, text=True)
    rows = [line.split() for line in report.read_text().splitlines()[1:]]
    tail = [row for row in rows if row[0] == "xqtail" and row[2] == "0"]
    assert len(tail) == 1, rows
    nx, power, rise = int(tail[0][1]), float(tail[0][7]), float(tail[0][8])
    expected = 3260.0 * (4.0 / nx) ** 0.9 * power / 1000.0
    print(f"XQTAIL: {power:.3f} mW, rise {rise:.2f} K, hand calculation {expected:.2f} K")
    assert rise == pytest.approx(expected, rel=0.05)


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
