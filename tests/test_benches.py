"""Static benches and tail_check.py."""

import json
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

# A tail of Nx emitters copies the replica's reference current Nx times,
# with RE scaled alike; Nx comes from the schematic, the reference from
# the fixture.
REFERENCE = re.search(r"^IREF VCC VBT (\S+)m$", (ROOT / "benches" / "fixtures.sp").read_text(), re.M)
REPLICA_MA = float(REFERENCE.group(1))

# The 3 % covers the base currents taken from IREF and the replica running
# cooler than the tails.
TAIL_TOLERANCE = 0.03

# the static bench of each built slice: every bench of signoff/knit.toml
# whose post script is tail_check.py, with the cell its deck names
STATIC = [bench["name"] for bench in tomllib.loads((ROOT / "signoff" / "knit.toml").read_text())["bench"]
          if "tail_check.py" in bench.get("post", "")]
BENCHES = {bench: re.search(r'echo "bench cell (\w+)"', (ROOT / "benches" / f"{bench}.sp").read_text()).group(1)
           for bench in STATIC}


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


def run_tail_check(log_text, folder):
    """Run tail_check.py as signoff would, on a run.log in folder."""
    (folder / "run.log").write_text(log_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(TAIL_CHECK)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# tail_check on written cases

@pytest.mark.parametrize("case, error_pct, worst", [
    ("buf_over", 10.333, "xqtail"),
    ("buf_under", 10.333, "xqtail"),
    ("buf_inside", 9.667, "xqtail"),
    ("ef_worst_first", 12.0, "xqtail1_p"),
    ("ef_worst_last", 12.0, "xqtail2_n"),
])
def test_tail_error(case, error_pct, worst, tmp_path):
    print(f"tail_check on {case}")
    result = run_tail_check((CASES / f"{case}.txt").read_text(), tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["tail_error_pct"] == [pytest.approx(error_pct, abs=1e-3)]
    assert f"worst tail {worst}:" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("ef_missing", "no current printed for xqtail2_n"),
    ("buf_no_value", "garbled tail line"),
    ("buf_garbled", "garbled tail line"),
    ("buf_nan", "garbled tail line"),
    ("buf_zero", "no tail current"),
    ("buf_unknown", "xqdiode is no tail of the schematic"),
    ("buf_no_cell", "names 0 cells"),
    ("unknown_cell", "knit_nothing has no schematic"),
])
def test_tail_check_fails(case, message, tmp_path):
    print(f"tail_check on {case}, must fail")
    result = run_tail_check((CASES / f"{case}.txt").read_text(), tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert "tail_error_pct" not in result.stdout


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


@pytest.mark.parametrize("bench", BENCHES)
def test_swing_and_sense(bench, outputs):
    found = figures(outputs[bench])
    swing = found["swing_mvppd"][0]
    print(f"{bench}: swing {swing:.1f} mVppd, calculated {SWING_MVPPD:.0f} mVppd")
    assert swing == pytest.approx(SWING_MVPPD, rel=SWING_TOLERANCE)

    # check that Y is high when A is high, by half the swing in each state
    high = found["y_high"][0] - found["y_n_high"][0]
    low = found["y_low"][0] - found["y_n_low"][0]
    print(f"{bench}: Y - Y_N is {1000 * high:.1f} mV with A high, {1000 * low:.1f} mV with A low")
    assert 1000 * high == pytest.approx(SWING_MVPPD / 2, rel=SWING_TOLERANCE)
    assert 1000 * low == pytest.approx(-SWING_MVPPD / 2, rel=SWING_TOLERANCE)


@pytest.mark.parametrize("bench", BENCHES)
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


# Resistor-biased followers of knit_buf: the follower's emitter sits one VBE
# below its base, and rppd 0.5 um x 6 um is 6 / 0.5 x 260 ohm of body plus
# 35 ohm um / 0.5 um of contact at each end.
FOLLOWER_RESISTOR_OHM = 6 / 0.5 * 260 + 2 * 35 / 0.5
FOLLOWER_VBE = 0.85
FOLLOWER_TOLERANCE = 0.05


def test_follower_currents(outputs):
    found = figures(outputs["buf_static"])
    for device in ("xqfollow_p", "xqfollow_n"):
        currents = found[f"follower_{device}_ma"]
        assert len(currents) == 2

        # base at 0 V in one state, -0.3 V in the other, to VEE at -4.2 V
        expected = sorted(1000 * (4.2 - level - FOLLOWER_VBE) / FOLLOWER_RESISTOR_OHM for level in (0.0, 0.3))
        print(f"buf_static: {device} {currents} mA, calculated {expected} mA")
        for current, calculated in zip(sorted(currents), expected):
            assert current == pytest.approx(calculated, rel=FOLLOWER_TOLERANCE)
