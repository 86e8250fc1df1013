"""Static benches and tail_check.py."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tail_check  # noqa: E402
from test_density_check import rppd_length  # noqa: E402

CASES = ROOT / "tests" / "cases" / "benches"
TAIL_CHECK = ROOT / "benches" / "tail_check.py"
FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)")

# calculated values at tt
# A line swing is the steered line current times RL, 100 ohm per side.
LINE_CURRENT_MA = json.loads((ROOT / "layout" / "frame.json").read_text())["line_current"]
LINE_LOAD_OHM = 100.0
SWING_MVPPD = 2 * LINE_CURRENT_MA * LINE_LOAD_OHM

# The 5 % covers the current gain of switch and base stage and the self-heating
# of the followers, and still catches a factor of 2 or a swapped sense.
SWING_TOLERANCE = 0.05

# A resistor-biased follower that drives an output carries a current that
# follows its input, so its VBE takes Vt ln(I high / I low) of each side's
# swing; the benches run at 27 C.
THERMAL_VOLTAGE_MV = 1000 * 1.380649e-23 * (27 + 273.15) / 1.602176634e-19

# A tail of Nx emitters copies the replica's reference current Nx times,
# with RE scaled alike; Nx comes from the schematic, the reference from
# the fixture.
REFERENCE = re.search(r"^IREF VCC VBT (\S+)m$", (ROOT / "benches" / "fixtures.sp").read_text(), re.M)
REPLICA_MA = float(REFERENCE.group(1))

# The 3 % covers the base currents taken from IREF and the replica running
# cooler than the tails.
TAIL_TOLERANCE = 0.03

# the static bench of each built slice: every deck of signoff/knit.toml that
# names its cell on a 'bench cell' line, and those of them whose post script
# is tail_check.py
DECKS = [bench for bench in tomllib.loads((ROOT / "signoff" / "knit.toml").read_text())["bench"] if "deck" in bench]
BENCHES = {bench["name"]: match.group(1) for bench in DECKS
           if (match := re.search(r'echo "bench cell (\w+)"', (ROOT / bench["deck"]).read_text()))}
TAILED = [bench["name"] for bench in DECKS if "tail_check.py" in bench.get("post", "")]

# knit_ef as it was, with four tails on VBT, for tail_check's cases of
# several tails
TAILS_SCHEMATIC = ROOT / "tests" / "cases" / "headroom" / "knit_ef_tails.cdl"


def emitters(cell, device):
    """Nx of a device in the cell's schematic."""
    match = re.search(rf"^{device} .* Nx=(\d+)\s*$", (ROOT / "cells" / f"{cell}.cdl").read_text(), re.M | re.I)
    assert match, f"{device} is not in cells/{cell}.cdl"
    return int(match.group(1))


def figures(text):
    """Collect every 'name = number' line, keeping repeated names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                pass
    return found


def run_tail_check(log_text, folder, schematic=None):
    """Run tail_check.py as signoff would, on a run.log in folder."""
    (folder / "run.log").write_text(log_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(TAIL_CHECK)] + ([str(schematic)] if schematic else []), cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# tail_check on written cases

@pytest.mark.parametrize("case, error_pct, worst, schematic", [
    ("buf_over", 10.333, "xqtail", None),
    ("buf_under", 10.333, "xqtail", None),
    ("buf_inside", 9.667, "xqtail", None),
    ("ef_worst_first", 12.0, "xqtail1_p", TAILS_SCHEMATIC),
    ("ef_worst_last", 12.0, "xqtail2_n", TAILS_SCHEMATIC),
])
def test_tail_error(case, error_pct, worst, schematic, tmp_path):
    print(f"tail_check on {case}")
    result = run_tail_check((CASES / f"{case}.txt").read_text(), tmp_path, schematic)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["tail_error_pct"] == [pytest.approx(error_pct, abs=1e-3)]
    assert f"worst tail {worst}:" in result.stdout


@pytest.mark.parametrize("case, message, schematic", [
    ("ef_missing", "no current printed for xqtail2_n", TAILS_SCHEMATIC),
    ("ef_no_tail", "knit_ef.cdl has no npn13G2 with its base on VBT", None),
    ("buf_no_value", "garbled tail line", None),
    ("buf_garbled", "garbled tail line", None),
    ("buf_nan", "garbled tail line", None),
    ("buf_zero", "no tail current", None),
    ("buf_unknown", "xqdiode is no tail of the schematic", None),
    ("buf_no_cell", "names 0 cells", None),
    ("unknown_cell", "knit_nothing has no schematic", None),
])
def test_tail_check_fails(case, message, schematic, tmp_path):
    print(f"tail_check on {case}, must fail")
    result = run_tail_check((CASES / f"{case}.txt").read_text(), tmp_path, schematic)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert "tail_error_pct" not in result.stdout


def test_tail_check_with_two_schematics_fails(tmp_path):
    print("tail_check with two schematics, must fail")
    (tmp_path / "run.log").write_text((CASES / "buf_inside.txt").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(TAIL_CHECK), str(TAILS_SCHEMATIC), str(TAILS_SCHEMATIC)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_tail_check_without_log(tmp_path):
    print("tail_check with no run.log, must fail")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(TAIL_CHECK)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr


# benches against calculated values, ngspice at tt

def simulate(bench, cell, folder):
    """Run a bench on the schematic at tt, one thread, and return its output."""
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    pdk_root = Path(os.environ["PDK_ROOT"])
    ngspice_folder = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice_folder / "models"
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert models.is_dir(), f"{models} is missing"

    # add models, corner and schematic after the title line
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    header = "\n".join([
        title,
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerRES.lib res_typ",
        ".temp 27",
        ".param vdd=4.2",
        f".include {ROOT}/cells/{cell}.cdl",
    ])
    (folder / "deck.sp").write_text(header + "\n" + body)
    shutil.copy(ngspice_folder / ".spiceinit", folder / ".spiceinit")

    # run in batch mode
    print(f"ngspice {bench} at tt in {folder}")
    # NGSPICE_INPUT_DIR lets the deck's .include benches/fixtures.sp find the project
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                       NGSPICE_INPUT_DIR=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    assert result.returncode == 0, output[-2000:]
    assert not errors, errors
    return output


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    return {bench: simulate(bench, cell, tmp_path_factory.mktemp(bench))
            for bench, cell in BENCHES.items()}


def follower_loss_mv(found):
    """The swing that the output followers' VBE take, both sides together:
    every follower a bench reports whose name says it drives the output,
    knit_ef's, and none of knit_buf's, which drive a switch that steers
    its whole tail either way."""
    loss = 0.0
    for name, values in found.items():
        if name.startswith("follower_xqfollow1_") or name.startswith("follower_xqfollow2_"):
            assert len(values) == 2 and min(values) > 0, f"{name}: {values}"
            loss += THERMAL_VOLTAGE_MV * math.log(max(values) / min(values))
    return loss


@pytest.mark.parametrize("bench", BENCHES)
def test_swing_and_sense(bench, outputs):
    found = figures(outputs[bench])
    tolerance = SWING_TOLERANCE
    swing = found["swing_mvppd"][0]
    expected = SWING_MVPPD - follower_loss_mv(found)
    print(f"{bench}: swing {swing:.1f} mVppd, calculated {expected:.1f} mVppd "
          f"({SWING_MVPPD:.0f} less {SWING_MVPPD - expected:.1f} in follower VBE)")
    assert swing == pytest.approx(expected, rel=tolerance)

    # check that Y is high when A is high, by half the swing in each state
    high = found["y_high"][0] - found["y_n_high"][0]
    low = found["y_low"][0] - found["y_n_low"][0]
    print(f"{bench}: Y - Y_N is {1000 * high:.1f} mV with A high, {1000 * low:.1f} mV with A low")
    assert 1000 * high == pytest.approx(expected / 2, rel=tolerance)
    assert 1000 * low == pytest.approx(-expected / 2, rel=tolerance)


def test_every_static_bench_is_found():
    print(f"static benches {BENCHES}, with tail_check {TAILED}")
    assert BENCHES == {"buf_static": "knit_buf", "ef_static": "knit_ef"}
    assert TAILED == ["buf_static"]


@pytest.mark.parametrize("bench", TAILED)
def test_tail_currents(bench, outputs, tmp_path):
    cell = BENCHES[bench]
    found = figures(outputs[bench])
    design_table = tail_check.read_design(cell)
    printed = sorted(name[len("tail_"):-len("_ma")] for name in found if name.startswith("tail_") and name.endswith("_ma"))
    print(f"{bench}: tails printed {printed}, tails on VBT {sorted(design_table)}")
    assert printed == sorted(design_table)
    for device, design in design_table.items():
        calculated = REPLICA_MA * emitters(cell, device)
        currents = found[f"tail_{device}_ma"]
        print(f"{bench}: {device} {currents} mA, calculated {calculated:g} mA, design {design:g} mA")
        assert design == pytest.approx(calculated)
        assert len(currents) == 2
        for current in currents:
            assert current == pytest.approx(calculated, rel=TAIL_TOLERANCE)

    # read the same output through tail_check.py
    result = run_tail_check(outputs[bench], tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["tail_error_pct"][0] <= 100 * TAIL_TOLERANCE


# Resistor-biased followers: a follower's emitter sits one VBE below its
# base, and its rppd, sized in the schematic, is leff / w x 260 ohm of body
# plus 35 ohm um / w of contact at each end, with the bends of a bent rppd
# counted in leff as the kit's model counts them. knit_ef's second
# followers sit two VBE below the line.
FOLLOWER_VBE = 0.85
FOLLOWER_TOLERANCE = 0.05
FOLLOWERS = [
    ("buf_static", "xqfollow_p", "XRFOLLOW_P", 1),
    ("buf_static", "xqfollow_n", "XRFOLLOW_N", 1),
    ("ef_static", "xqfollow1_p", "XRFOLLOW1_P", 1),
    ("ef_static", "xqfollow1_n", "XRFOLLOW1_N", 1),
    ("ef_static", "xqfollow2_p", "XRFOLLOW2_P", 2),
    ("ef_static", "xqfollow2_n", "XRFOLLOW2_N", 2),
]


def resistor_ohm(cell, name):
    """The calculated resistance of an rppd of the cell's schematic."""
    match = re.search(rf"^{name} .* rppd w=(\S+)e-6 l=(\S+)e-6(?: b=(\d+) ps=(\S+)e-6)?\s*$",
                      (ROOT / "cells" / f"{cell}.cdl").read_text(), re.M)
    assert match, f"{name} is not in cells/{cell}.cdl"
    width, length = float(match.group(1)), float(match.group(2))
    bends = int(match.group(3) or 0)
    spacing = float(match.group(4) or 0)
    return rppd_length(width, length, bends, spacing) / width * 260 + 2 * 35 / width


@pytest.mark.parametrize("bench, device, resistor, stages", FOLLOWERS)
def test_follower_currents(bench, device, resistor, stages, outputs):
    found = figures(outputs[bench])
    currents = found[f"follower_{device}_ma"]
    assert len(currents) == 2

    # base of the first follower at 0 V in one state, -0.3 V in the other, to VEE at -4.2 V
    ohm = resistor_ohm(BENCHES[bench], resistor)
    expected = sorted(1000 * (4.2 - level - stages * FOLLOWER_VBE) / ohm for level in (0.0, 0.3))
    print(f"{bench}: {device} {currents} mA, calculated {expected} mA")
    for current, calculated in zip(sorted(currents), expected):
        assert current == pytest.approx(calculated, rel=FOLLOWER_TOLERANCE)
