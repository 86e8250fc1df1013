"""Track plan budget."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import track_budget  # noqa: E402

FRAME = json.loads((ROOT / "layout" / "frame.json").read_text())
WIDTH = FRAME["track_width"]
SHARE = FRAME["track_budget"]["pair_share"]


def fake_extract(shares):
    """An extraction whose ground is 100 aF/um and whose coupling gives
    the share listed for each gap."""
    def extract(width, gap):
        return shares.get(round(gap, 6), 1.0) * 100.0 / 2.0, 100.0
    return extract


@pytest.mark.xfail(strict=True, reason="listed miss: the committed 0.4 um P to N gap misses the budget "
                                       "(signoff/pending plan:frame:track_plan)")
def test_committed_plan_meets_the_budget():
    print("running track_budget.py on layout/frame.json")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "track_budget.py")], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "every pair meets the budget" in result.stdout


def test_least_gap_and_drawn_gap_by_hand():
    # the kit's Magic rules at the drawn 2.77 um gap: coupling about 15 and
    # ground about 86 aF/um, so the share is near 0.35; the sidewall rule
    # 1/(gap) halves the coupling from 1.4 to 2.8 um
    coupling, ground = track_budget.extract(WIDTH, 2.77)
    print(f"2.77 um: coupling {coupling:.2f}, ground {ground:.2f} aF/um")
    assert 12.0 < coupling < 18.0
    assert 75.0 < ground < 100.0
    near, _ = track_budget.extract(WIDTH, 1.4)
    far, _ = track_budget.extract(WIDTH, 2.8)
    print(f"coupling at 1.4 um {near:.2f}, at 2.8 um {far:.2f} aF/um")
    assert 1.6 < near / far < 2.4


def test_a_gap_just_short_of_the_budget_fails():
    gap, _, _ = track_budget.least_gap(WIDTH, SHARE)
    print(f"least gap {gap} um")
    for drawn, short in ((gap, []), (gap + 0.5, []), (gap - 0.01, [0, 1])):
        frame = dict(FRAME)
        frame["tracks"] = [[10.0 + WIDTH + drawn, 10.0], [30.0 + WIDTH + drawn, 30.0]]
        print(f"pairs drawn {drawn:.2f} um apart")
        assert track_budget.short_pairs(frame, gap) == short


def test_least_gap_takes_the_first_step_within_the_share():
    # shares that rise and fall again: the first within the share counts
    extract = fake_extract({0.1: 0.9, 0.2: 0.41, 0.3: 0.4, 0.4: 0.2})
    gap, coupling, ground = track_budget.least_gap(WIDTH, 0.4, extract)
    print(f"least gap {gap}")
    assert gap == 0.3
    extract = fake_extract({0.1: 0.9, 0.2: 0.39, 0.3: 0.45})
    assert track_budget.least_gap(WIDTH, 0.4, extract)[0] == 0.2


def test_no_gap_within_the_share_fails():
    with pytest.raises(track_budget.BudgetError):
        track_budget.least_gap(WIDTH, 0.01, fake_extract({}))


@pytest.mark.parametrize("text", [
    "",
    "C0 P N 1.0f\n",
    "C0 P N 1.0f\nC1 P sub\n",
    "C0 P N one\nC1 P sub 2f\n",
])
def test_garbled_netlist_fails(text):
    print(f"netlist {text!r}")
    with pytest.raises(track_budget.BudgetError):
        track_budget.read_capacitances(text)


def test_netlist_units():
    coupling, ground = track_budget.read_capacitances("C0 P N 1.5f\nC1 P sub 0.002p\nC2 N sub 2f\n")
    assert coupling == 1.5
    assert ground == 2.0


def test_pairs_with_n_above_p_fail():
    frame = dict(FRAME)
    frame["tracks"] = [[20.0, 25.0]]
    with pytest.raises(track_budget.BudgetError):
        track_budget.pair_gaps(frame)


def test_missing_magic_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(track_budget.BudgetError):
        track_budget.extract(WIDTH, 1.0)
