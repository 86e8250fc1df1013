"""Generated current-density table."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "doc" / "spec_density.py"
LIMITS = ROOT / "layout" / "density.json"
FRAME = ROOT / "layout" / "frame.json"


def run(limits, target, frame=FRAME):
    return subprocess.run([sys.executable, str(GENERATOR), str(limits), str(frame), str(target)],
                          capture_output=True, text=True)


def test_committed_table_equals_the_generated_one(tmp_path):
    print("regenerating doc/spec_density.rst")
    target = tmp_path / "spec_density.rst"
    result = run(LIMITS, target)
    assert result.returncode == 0, result.stderr
    assert target.read_text() == (ROOT / "doc" / "spec_density.rst").read_text()


def test_missing_limit_fails(tmp_path):
    print("dropping the rppd limit")
    limits = json.loads(LIMITS.read_text())
    del limits["rppd_ma_per_um"]
    (tmp_path / "limits.json").write_text(json.dumps(limits))
    result = run(tmp_path / "limits.json", tmp_path / "out.rst")
    assert result.returncode != 0
    assert "rppd_ma_per_um" in result.stderr


def test_frame_without_a_rail_fails(tmp_path):
    print("dropping the VCC rail from the frame")
    frame = json.loads(FRAME.read_text())
    del frame["vcc_rail"]
    (tmp_path / "frame.json").write_text(json.dumps(frame))
    result = run(LIMITS, tmp_path / "out.rst", frame=tmp_path / "frame.json")
    assert result.returncode != 0
    assert "vcc_rail" in result.stderr


def test_rail_capacity_is_width_times_the_limit():
    print("checking the VEE rail's figure: 8 um of TopMetal1 at 15 mA per um")
    frame = json.loads(FRAME.read_text())
    width = frame["vee_rail"][1] - frame["vee_rail"][0]
    assert f"   * - VEE rail\n     - TopMetal1\n     - {width:g}\n     - {15 * width:.4g}" in (ROOT / "doc" / "spec_density.rst").read_text()


def test_garbled_limits_fail(tmp_path):
    print("reading a garbled limit file")
    (tmp_path / "limits.json").write_text("{")
    result = run(tmp_path / "limits.json", tmp_path / "out.rst")
    assert result.returncode != 0
