"""knit_ef headroom study and its figures."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "review" / "ef_headroom"))

import ef_headroom as study  # noqa: E402

OUTPUT = (ROOT / "doc" / "review" / "ef_headroom" / "output.txt").read_text()
OLD = (ROOT / "tests" / "cases" / "headroom" / "knit_ef_tails.cdl").read_text()

# one op run's print lines for a one-transistor cell
CELL = """.subckt knit_ef A A_N Y Y_N VCC VEE VBT
XQFOLLOW1_P VCC A FOLLOW1_P VEE npn13G2 Nx=1
.ends knit_ef
"""
PRINTED = """vcc = 4.2
a = 4.2
x1.follow1_p = 3.35
@q.x1.xqfollow1_p.qnpn13g2[vbc] = -0.01
"""
POINT = ("tt", 0, 4.074, 1, 1)


# Netlists

def test_case_keeps_the_old_circuit():
    print("checking that the case holds the four tails and says why it is kept")
    assert OLD.splitlines()[0].startswith("* ") and "VCE and VBC" in OLD.splitlines()[0]
    subcircuit = study.read_cell(ROOT / "tests" / "cases" / "headroom" / "knit_ef_tails.cdl", "knit_ef")
    tails = [name for name, _, base, _ in study.transistors(subcircuit) if base == "vbt"]
    assert sorted(tails) == ["xqtail1_n", "xqtail1_p", "xqtail2_n", "xqtail2_p"]


def test_missing_subcircuit_and_transistor_fail(tmp_path):
    print("checking that a netlist without knit_ef, or without an npn13G2, fails")
    (tmp_path / "other.sp").write_text(".subckt other A\n.ends other\n")
    with pytest.raises(study.StudyError, match="no subcircuit knit_ef"):
        study.read_cell(tmp_path / "other.sp", "knit_ef")
    with pytest.raises(study.StudyError, match="no npn13G2"):
        study.self_heating(".subckt knit_ef A\nXR1 A B VEE rppd w=1e-6 l=1e-6\n.ends\n", 0)


def test_self_heating_is_set_on_every_transistor():
    print("checking selft on schematic and extracted lines alike")
    text = study.self_heating(CELL + "XQ2 c b e VEE npn13g2 nx=2\n", 0)
    assert text.count("npn13G2 selft=0") == 2


# Headroom readings

def test_readings_from_printed_nodes():
    print("checking VCE and VBC from port and inner nodes")
    reading, = study.readings(PRINTED, CELL, POINT)
    assert reading.vce == pytest.approx(4.2 - 3.35)
    assert reading.vbc == pytest.approx(0.0)
    assert reading.intrinsic == pytest.approx(-0.01)


def test_missing_or_garbled_reading_fails():
    print("checking that a node or probe that was not printed fails")
    with pytest.raises(study.StudyError, match="no voltage printed for node follow1_p"):
        study.readings(PRINTED.replace("x1.follow1_p = 3.35", ""), CELL, POINT)
    with pytest.raises(study.StudyError, match="no intrinsic VBC"):
        study.readings(PRINTED.replace("= -0.01", "= bad"), CELL, POINT)


def test_largest_wins_in_either_order():
    print("checking that the largest reading is taken, in both orders")
    low = study.Reading("xqa", 1.2, 0.05, 0.2, POINT)
    high = study.Reading("xqb", 1.3, 0.01, 0.1, POINT)
    for found in ([low, high], [high, low]):
        assert study.largest(found, "vce").device == "xqb"
        assert study.largest(found, "vbc").device == "xqa"
        assert study.largest(found, "intrinsic").device == "xqa"
    with pytest.raises(study.StudyError):
        study.largest([], "vce")


# Edges

def test_edges_of_a_trapezoid():
    print("checking 20 to 80 % times and delays on a known wave")
    ui = 100e-12
    time = np.linspace(0, 1e-9, 100001)

    # a line that rises over 10 ps at 200 ps and falls over 20 ps at 500 ps,
    # and an output 3 ps later
    def wave(delay):
        up = np.clip((time - 200e-12 - delay) / 10e-12, 0, 1)
        down = np.clip((time - 500e-12 - delay) / 20e-12, 0, 1)
        return up - down

    line = wave(0.0) - 0.5
    output = wave(3e-12) - 0.5
    figures = study.edge_figures(time, line, output, wave(3e-12), time > 50e-12, ui)
    assert figures["rise"] == pytest.approx(6e-12, rel=1e-3)
    assert figures["fall"] == pytest.approx(12e-12, rel=1e-3)
    assert figures["delay_rise"] == pytest.approx(3e-12, rel=1e-3)
    assert figures["delay_fall"] == pytest.approx(3e-12, rel=1e-3)


def test_flat_output_fails():
    print("checking that a run with no edges fails")
    time = np.linspace(0, 1e-9, 1001)
    flat = np.zeros_like(time)
    with pytest.raises(study.StudyError, match="too few edges"):
        study.edge_figures(time, flat, flat, flat, time > 0, 100e-12)


# Figures quoted from the study

def all_points(label):
    """The VCE and terminal VBC over all points of one circuit in output.txt."""
    block = re.search(rf"^{label}: \d+ points.*?all points:\n(.*?)\n  self-heating on", OUTPUT, re.M | re.S).group(1)
    vce = float(re.search(r"VCE max (\S+) V", block).group(1))
    vbc = float(re.search(r"VBC max (\S+) V at the terminals", block).group(1))
    return vce, vbc


def test_quoted_figures_are_the_studys():
    print("checking doc/spec.rst and signoff/pending against output.txt")
    old_vce, old_vbc = all_points("old")
    new_vce, new_vbc = all_points("new")
    print(f"old {old_vce} V, {old_vbc:+} V; new {new_vce} V, {new_vbc:+} V")
    assert old_vce > 1.6 and new_vce < 1.6 and new_vbc < 0.3
    spec = (ROOT / "doc" / "spec.rst").read_text()
    pending = (ROOT / "signoff" / "pending").read_text()
    assert f"VCE of up to {old_vce:.3f} V" in spec
    assert f"VBC of up to {old_vbc:+.3f} V" in spec
    assert f"finds {new_vce:.3f} V at most" in pending
    assert f"finds {new_vbc:+.3f} V at most" in pending
