"""Tiler of slice arrays."""

import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
TILER = ROOT / "layout" / "knit_tile.rb"
BLANK = ROOT / "layout" / "knit_blank.rb"
FRAME = json.loads((ROOT / "layout" / "frame.json").read_text())
HEIGHT = FRAME["height"]
COLUMN = FRAME["column"]

KLAYOUT = os.environ.get("KLAYOUT", "klayout")
ENV = dict(os.environ)
ENV.setdefault("KLAYOUT_PATH", os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))


def klayout(script, **variables):
    command = [KLAYOUT, "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    result = subprocess.run(command, capture_output=True, text=True, env=ENV, cwd=ROOT, timeout=300)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def slices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slices")
    for columns in (2, 3):
        print(f"building knit_blank{columns}")
        result = klayout(BLANK, columns=columns, out=folder / f"knit_blank{columns}.gds")
        assert result.returncode == 0
    return folder


def tile(folder, description, name="array"):
    path = folder / f"{name}.json"
    path.write_text(description if isinstance(description, str) else json.dumps(description))
    out = folder / f"{name}.gds"
    return klayout(TILER, description=path, out=out), out


# three rows: row 1 on row 0's VCC, a column to the right; row 2 on row 1's
# VEE, a column to the left
THREE_ROWS = {
    "name": "tile_test",
    "layout": "{folder}/{cell}.gds",
    "rows": [
        {"slices": ["knit_blank2", "knit_blank3"]},
        {"slices": ["knit_blank2"], "shares": "VCC", "shift": 1},
        {"slices": ["knit_blank3"], "shares": "VEE", "shift": -1},
    ],
    "ports": {"BIAS1": {"row": 1, "slice": 0, "pin": "VBT"}},
}


def described(folder, **changes):
    description = json.loads(json.dumps(THREE_ROWS).replace("{folder}", str(folder)))
    description.update(changes)
    return description


def texts(layout):
    top = layout.top_cells()[0]
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, round(shape.dtext.x, 3), round(shape.dtext.y, 3)))
    return sorted(found)


@pytest.fixture(scope="module")
def three_rows(slices):
    result, out = tile(slices, described(slices), "three_rows")
    assert result.returncode == 0
    layout = db.Layout()
    layout.read(str(out))
    return layout


def test_rows_are_mirrored_and_shifted(three_rows):
    print("placement of three rows")
    top = three_rows.top_cells()[0]
    assert top.name == "tile_test"
    placed = sorted((inst.cell.name, inst.dcplx_trans.is_mirror(), round(inst.dcplx_trans.disp.x, 3), round(inst.dcplx_trans.disp.y, 3))
                    for inst in top.each_inst())
    for row in placed:
        print(row)
    assert placed == sorted([
        ("knit_blank2", False, 0.0, 0.0),
        ("knit_blank3", False, 2 * COLUMN, 0.0),
        ("knit_blank2", True, COLUMN, 2 * HEIGHT),
        ("knit_blank3", False, -COLUMN, 2 * HEIGHT),
    ])


def test_each_row_keeps_its_rails_and_vbt(three_rows):
    print("row labels of three rows")
    found = texts(three_rows)
    vcc = sum(FRAME["vcc_rail"]) / 2.0
    vee = sum(FRAME["vee_rail"]) / 2.0
    vbt = FRAME["vbt_y"]

    # row 0 upright at y 0, row 1 mirrored at y HEIGHT, row 2 upright at 2 HEIGHT
    expected = {
        "VCC": [vcc, 2 * HEIGHT - vcc, 2 * HEIGHT + vcc],
        "VEE": [vee, 2 * HEIGHT - vee, 2 * HEIGHT + vee],
        "VBT": [vbt, 2 * HEIGHT - vbt, 2 * HEIGHT + vbt],
    }
    for name, heights in expected.items():
        at = sorted(y for text, _, y in found if text == name)
        print(f"{name} at y {at}")
        assert at == pytest.approx(sorted(heights))

    # a row's pieces merge into one label across the row
    vcc_x = sorted(x for text, x, y in found if text == "VCC")
    assert vcc_x == pytest.approx(sorted([2.5 * COLUMN, 2 * COLUMN, 0.5 * COLUMN]))


def test_named_port_on_its_slice_pin(three_rows):
    print("port BIAS1 on the VBT pin of row 1")
    found = [(x, y) for text, x, y in texts(three_rows) if text == "BIAS1"]
    print(found)
    assert found == [pytest.approx((2 * COLUMN, 2 * HEIGHT - FRAME["vbt_y"]))]


def test_missing_gds_fails(slices):
    print("a row names a slice with no GDS")
    description = described(slices)
    description["rows"][1]["slices"] = ["knit_blank99"]
    result, out = tile(slices, description, "missing")
    assert result.returncode != 0
    assert "knit_blank99: no layout" in result.stderr + result.stdout
    assert not out.exists()


def test_garbled_description_fails(slices):
    print("a description cut short")
    text = json.dumps(described(slices))
    result, out = tile(slices, text[: len(text) // 2], "garbled")
    assert result.returncode != 0
    assert "is no JSON" in result.stderr + result.stdout
    assert not out.exists()


@pytest.mark.parametrize("change, says", [
    ({"ports": {"BIAS1": {"row": 1, "slice": 0, "pin": "A"}}}, "has no pin A"),
    ({"ports": {"BIAS1": {"row": 3, "slice": 0, "pin": "VBT"}}}, "no row 3"),
    ({"rows": [{"slices": ["knit_blank2"]}, {"slices": ["knit_blank2"], "shares": "VDD"}]}, "not VCC or VEE"),
    ({"rows": [{"slices": ["knit_blank2"]}, {"slices": ["knit_blank2"], "shares": "VCC", "shift": 0.5}]}, "whole number"),
    ({"rowz": []}, "unknown key 'rowz'"),
])
def test_bad_description_fails(slices, change, says):
    print(f"description with {change}")
    result, out = tile(slices, described(slices, **change), "bad")
    assert result.returncode != 0
    assert says in result.stderr + result.stdout
    assert not out.exists()


@pytest.mark.parametrize("order, refused", [
    (["knit_buf", "knit_ef"], False),
    (["knit_ef", "knit_buf"], True),
    (["knit_buf", "knit_blank2", "knit_ef"], False),
])
def test_pins_meet_at_each_junction(slices, tmp_path, order, refused):
    print(f"row {' | '.join(order)}, refused: {refused}")
    for name in ("knit_buf", "knit_ef"):
        built = ROOT / "build" / "gds" / f"{name}.gds"
        assert built.is_file(), f"{built} is missing; run make first"
        (tmp_path / f"{name}.gds").write_bytes(built.read_bytes())
    (tmp_path / "knit_blank2.gds").write_bytes((slices / "knit_blank2.gds").read_bytes())
    description = {"name": "junction", "layout": f"{tmp_path}/{{cell}}.gds", "rows": [{"slices": order}]}
    result, out = tile(tmp_path, description)
    if refused:
        assert result.returncode != 0
        pins = sorted(FRAME["tracks"][0])
        assert f"knit_ef | knit_buf: pins at y [] meet pins at y {pins}" in result.stdout + result.stderr
    else:
        assert result.returncode == 0 and out.is_file()
