"""Rail check of the frame-only arrays."""

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import check_rails  # noqa: E402

CASES = ROOT / "tests" / "cases" / "frame"
ARRAYS = ROOT / "build" / "arrays"
LAYERS = check_rails.LAYERS


def frame_only():
    """Names of the arrays whose slices are all frame-only."""
    names = []
    for path in sorted(CASES.glob("*.json")):
        description = json.loads(path.read_text())
        slices = [name for row in description["rows"] for name in row["slices"]]
        if all(name.startswith("knit_blank") for name in slices):
            names.append(description["name"])
    return names


def built(name):
    path = ARRAYS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; run make first"
    return path


def edited(tmp_path, name, change):
    """A flattened copy of an array with one change applied."""
    layout = db.Layout()
    layout.read(str(built(name)))
    top = layout.top_cells()[0]
    top.flatten(True)
    change(layout, top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def cut(layer, *boxes):
    """A change that removes boxes, in um, from a layer."""
    def change(layout, top):
        index = layout.find_layer(*LAYERS[layer])
        region = db.Region(top.shapes(index))
        for box in boxes:
            region -= db.Region(db.DBox(*box).to_itype(layout.dbu))
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    return change


@pytest.mark.parametrize("name", frame_only())
def test_frame_only_arrays_pass(name):
    print(f"rails of {name}")
    assert check_rails.faults(built(name)) == []


def test_rail_cut_by_one_grid_step_fails(tmp_path):
    print("VEE of frame_blank7_pair cut by 0.001 um at the junction")
    path = edited(tmp_path, "frame_blank7_pair", cut("TopMetal1.drawing", (35.0, -1.0, 35.001, 9.0)))
    found = check_rails.faults(path)
    assert any("VEE piece" in f and "does not reach both edges" in f for f in found)
    assert not any("VCC" in f or "VBT" in f for f in found)


def test_vbt_cut_fails(tmp_path):
    print("VBT of frame_blank9_7 cut at the junction")
    path = edited(tmp_path, "frame_blank9_7", cut("Metal3.drawing", (44.9, 0.0, 45.1, 8.0)))
    assert any("VBT piece" in f for f in check_rails.faults(path))


def test_ring_cut_at_both_edges_fails(tmp_path):
    print("the ring's Metal1 of frame_blank14_pair cut at the junction, top and bottom")
    path = edited(tmp_path, "frame_blank14_pair", cut("Metal1.drawing", (69.5, -1.0, 70.5, 1.0), (69.5, 49.0, 70.5, 51.0)))
    assert any("ring's Metal1 is" in f for f in check_rails.faults(path))


def test_missing_label_fails(tmp_path):
    print("frame_blank7_pair without its VCC label")

    def unlabel(layout, top):
        top.shapes(layout.find_layer(*LAYERS["TopMetal2.text"])).clear()
    path = edited(tmp_path, "frame_blank7_pair", unlabel)
    assert any("VCC piece" in f and "labels []" in f for f in check_rails.faults(path))


def test_via_fails(tmp_path):
    print("a Via1 in frame_blank7_pair")

    def add_via(layout, top):
        index = layout.layer(*LAYERS["Via1.drawing"])
        top.shapes(index).insert(db.DBox(10.0, 20.0, 10.19, 20.19))
    path = edited(tmp_path, "frame_blank7_pair", add_via)
    assert any("Via1 shapes" in f for f in check_rails.faults(path))


def test_missing_and_garbled_inputs_fail(tmp_path):
    print("a missing GDS and one that is no GDS")
    with pytest.raises(check_rails.RailError):
        check_rails.faults(tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"no layout here")
    with pytest.raises(check_rails.RailError):
        check_rails.faults(tmp_path / "bad.gds")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "check_rails.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
