"""Frame check of the committed LEF views."""

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import check_frame  # noqa: E402

FRAME = json.loads((ROOT / "layout" / "frame.json").read_text())
PORTS = json.loads((ROOT / "layout" / "ports.json").read_text())
BUF = (ROOT / "lef" / "knit_buf.lef").read_text()
EF = (ROOT / "lef" / "knit_ef.lef").read_text()
HALF = FRAME["track_width"] / 2
SPACE = check_frame.track_space(FRAME)


def track_rect(x1, x2, y):
    """A LEF RECT along the track at y."""
    return f"RECT {x1:.3f} {y - HALF:.3f} {x2:.3f} {y + HALF:.3f} ;"


def test_committed_views_keep_the_frame():
    for path in sorted((ROOT / "lef").glob("*.lef")):
        text = path.read_text()
        name = check_frame.parse(text)[0]
        print(f"checking {path.name}")
        assert check_frame.faults(text, FRAME, PORTS[name]) == []


def test_command_line_passes_on_committed_views():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "check_frame.py")] + sorted(str(p) for p in (ROOT / "lef").glob("*.lef")),
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0


def edited(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("size, expected", [
    ("SIZE 45.000 BY 50.000 ;", None),
    ("SIZE 45.001 BY 50.000 ;", "whole number"),
    ("SIZE 44.999 BY 50.000 ;", "whole number"),
    ("SIZE 45.000 BY 50.001 ;", "height"),
    ("SIZE 45.000 BY 49.999 ;", "height"),
])
def test_outline_just_past_the_limits(size, expected):
    print(f"outline {size}")
    found = check_frame.faults(edited(BUF, "SIZE 45.000 BY 50.000 ;", size), FRAME, PORTS["knit_buf"])
    if expected is None:
        # a width a column more or less still fits; the VBT pin then misses the new edge
        assert not [f for f in found if "height" in f or "whole number" in f]
    else:
        assert any(expected in f for f in found)


def test_output_pin_a_little_off_its_track():
    print("Y moved 0.01 um down")
    y = FRAME["tracks"][0][0]
    text = edited(BUF, track_rect(44.0, 45.0, y), track_rect(44.0, 45.0, y - 0.01))
    assert any("Y is not on track pair 0" in f for f in check_frame.faults(text, FRAME, PORTS["knit_buf"]))


def test_follower_output_on_a_track_fails():
    print("knit_ef's Y drawn as a Metal2 pin on track pair 1")
    start = EF.index("PIN Y\n")
    end = EF.index("END Y\n", start)
    pin = EF[start:end]
    moved = pin.split("LAYER")[0] + f"LAYER Metal2 ;\n        {track_rect(20.0, 21.0, FRAME['tracks'][1][0])}\n    END\n  "
    text = EF[:start] + moved + EF[end:]
    assert any("Y is no Metal4 column pin" in f for f in check_frame.faults(text, FRAME, PORTS["knit_ef"]))


def test_missing_vbt_fails():
    print("VBT removed")
    start = BUF.index("PIN VBT\n")
    end = BUF.index("END VBT\n", start) + len("END VBT\n")
    text = BUF[:start] + BUF[end:]
    assert any("VBT does not run edge to edge" in f for f in check_frame.faults(text, FRAME, PORTS["knit_buf"]))


def test_garbled_lef_fails():
    print("no SIZE")
    with pytest.raises(ValueError):
        check_frame.parse(BUF.replace("SIZE", "SIZ"))
    with pytest.raises(ValueError):
        check_frame.parse(edited(BUF, track_rect(0.0, 1.0, FRAME["tracks"][0][0]), "RECT 0.000 34.000 1.000 ;"))


def with_obstruction(rect):
    """knit_buf's LEF with one more Metal2 rectangle in its OBS."""
    start = BUF.index("\n  OBS\n")
    return BUF[:start] + edited(BUF[start:], "\n    LAYER Metal2 ;\n", f"\n    LAYER Metal2 ;\n      RECT {rect} ;\n")


def test_metal2_on_a_free_track_fails():
    print("a Metal2 obstruction on track pair 2 of knit_buf")
    y = FRAME["tracks"][2][1]
    text = with_obstruction(f"20.000 {y - 0.2:.3f} 21.000 {y + 0.2:.3f}")
    assert len(check_frame.obstructions(text)) == len(check_frame.obstructions(BUF)) + 1
    assert any("Metal2 on free track pair 2" in f for f in check_frame.faults(text, FRAME, PORTS["knit_buf"]))


@pytest.mark.parametrize("gap, fails", [(SPACE + 0.01, False), (SPACE - 0.01, True)])
def test_metal2_beside_a_free_track(gap, fails):
    print(f"a Metal2 obstruction {gap:.2f} um below track pair 3, which needs {SPACE} um")
    low = FRAME["tracks"][3][1] - HALF - gap
    text = with_obstruction(f"20.000 {low - 0.4:.3f} 21.000 {low:.3f}")
    found = [f for f in check_frame.faults(text, FRAME, PORTS["knit_buf"]) if "free track" in f]
    assert bool(found) == fails


@pytest.mark.parametrize("width, space", [(0.39, 0.21), (0.4, 0.24)])
def test_track_space_follows_the_track_width(width, space):
    print(f"{width} um tracks keep {space} um of Metal2 space")
    assert check_frame.track_space(dict(FRAME, track_width=width)) == space


def test_output_on_the_wrong_pair_fails():
    print("knit_buf's Y and Y_N drawn on track pair 1")
    pair_0, pair_1 = FRAME["tracks"][0], FRAME["tracks"][1]
    text = BUF
    for old, new in zip(pair_0, pair_1):
        text = edited(text, track_rect(44.0, 45.0, old), track_rect(44.0, 45.0, new))
    found = check_frame.faults(text, FRAME, PORTS["knit_buf"])
    assert any("Y is not on track pair 0" in f for f in found)
    assert any("Y_N is not on track pair 0" in f for f in found)


def test_input_at_the_wrong_edge_fails():
    print("knit_buf's A pin moved to the right edge")
    y = FRAME["tracks"][0][0]
    text = edited(BUF, track_rect(0.0, 1.0, y), track_rect(44.0, 45.0, y))
    assert any("A is not on track pair 0 at the left edge" in f for f in check_frame.faults(text, FRAME, PORTS["knit_buf"]))


def test_port_planned_on_both_edges_needs_both():
    print("a plan that puts A on both edges, against knit_buf's LEF")
    plan = {"lines": [{"p": "A", "n": "A_N", "edge": "both", "pair": 0}, {"p": "Y", "n": "Y_N", "edge": "right", "pair": 0}]}
    found = check_frame.faults(BUF, FRAME, plan)
    assert any("A is not on track pair 0 at the right edge" in f for f in found)
    assert not any("at the left edge" in f for f in found)


def test_second_input_on_its_own_pair():
    print("a plan with a second input on pair 1 that knit_buf lacks, and one that frees pair 0")
    plan = dict(PORTS["knit_buf"], lines=PORTS["knit_buf"]["lines"] + [{"p": "CK", "n": "CK_N", "edge": "left", "pair": 1}])
    assert any("no PIN CK" in f for f in check_frame.faults(BUF, FRAME, plan))
    plan = {"lines": [{"p": "A", "n": "A_N", "edge": "left", "pair": 1}, {"p": "Y", "n": "Y_N", "edge": "right", "pair": 1}]}
    assert any("Metal2 on free track pair 0" in f for f in check_frame.faults(BUF, FRAME, plan))


def test_pin_outside_the_plan_fails():
    print("knit_buf checked against a plan that lacks Y")
    plan = {"lines": [{"p": "A", "n": "A_N", "edge": "left", "pair": 0}]}
    found = check_frame.faults(BUF, FRAME, plan)
    assert any("PIN Y is not in the port plan" in f for f in found)


def test_column_pin_off_the_grid_fails():
    print("knit_ef's Y moved 1 um off its grid line")
    start = EF.index("PIN Y\n")
    end = EF.index("END Y\n", start)
    pin = EF[start:end]
    moved = re.sub(r"RECT 14\.600 (\S+) 15\.400", r"RECT 15.600 \1 16.400", pin)
    assert moved != pin
    text = EF[:start] + moved + EF[end:]
    assert any("Y is no Metal4 column pin" in f for f in check_frame.faults(text, FRAME, PORTS["knit_ef"]))


def test_every_built_slice_has_a_plan_and_a_view():
    cells = tomllib.loads((ROOT / "signoff" / "knit.toml").read_text())["library"]["cells"]
    print(f"built slices: {', '.join(cells)}")
    assert cells
    for cell in cells:
        assert cell in PORTS
        assert (ROOT / "lef" / f"{cell}.lef").is_file()


def with_ef_obstruction(rect):
    """knit_ef's LEF with one more Metal2 rectangle in its OBS."""
    start = EF.index("\n  OBS\n")
    return EF[:start] + edited(EF[start:], "\n    LAYER Metal2 ;\n", f"\n    LAYER Metal2 ;\n      RECT {rect} ;\n")


def test_used_pair_at_an_edge_without_pin_fails():
    print("Metal2 of pair 0 drawn up to knit_ef's right edge, where it has no pin")
    y = FRAME["tracks"][0][0]
    text = with_ef_obstruction(f"40.000 {y - HALF:.3f} 45.000 {y + HALF:.3f}")
    assert any("pair 0 reaches the right edge" in f for f in check_frame.faults(text, FRAME, PORTS["knit_ef"]))


@pytest.mark.parametrize("gap, fails", [(SPACE + 0.01, False), (SPACE - 0.01, True)])
def test_used_pair_near_an_edge_without_pin(gap, fails):
    print(f"Metal2 of pair 0 ending {gap:.2f} um short of the pin length at knit_ef's right edge, which needs {SPACE} um")
    y = FRAME["tracks"][0][0]
    end = 45.0 - FRAME["pin_length"] - gap
    text = with_ef_obstruction(f"40.000 {y - HALF:.3f} {end:.3f} {y + HALF:.3f}")
    found = [f for f in check_frame.faults(text, FRAME, PORTS["knit_ef"]) if "reaches the right edge" in f]
    assert bool(found) == fails


def test_column_pin_off_its_planned_line_fails():
    print("knit_ef's plan moved to grid lines 10 and 35")
    plan = {"lines": PORTS["knit_ef"]["lines"], "columns": [{"p": "Y", "n": "Y_N", "x": [10.0, 35.0]}]}
    found = check_frame.faults(EF, FRAME, plan)
    assert any("Y is at x 15, planned at x 10" in f for f in found)
    assert any("Y_N is at x 30, planned at x 35" in f for f in found)
