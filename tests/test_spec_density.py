"""Generated current-density table."""

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "doc" / "spec_density.py"
LIMITS = ROOT / "layout" / "density.json"


def run(limits, target):
    return subprocess.run([sys.executable, str(GENERATOR), str(limits), str(target)], capture_output=True, text=True)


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


def test_garbled_limits_fail(tmp_path):
    print("reading a garbled limit file")
    (tmp_path / "limits.json").write_text("{")
    result = run(tmp_path / "limits.json", tmp_path / "out.rst")
    assert result.returncode != 0
