"""Tests of the pair-balance check."""

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import balance_check as check  # noqa: E402

CHECK = ROOT / "benches" / "balance_check.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "knit.limits.toml").read_text())["spec"]}

# a toy slice: line A, A_N into two followers whose emitters X_P and X_N
# each reach a resistor through one wire
TOY_PAIRS = {"toy": [["A", "A_N"], ["X_P", "X_N"]]}


def toy(a_ohm=3.0, a_n_ohm=3.0, a_ff=2.0, a_n_ff=2.0, x_ohm=5.0, x_n_ohm=5.0, x_ff=1.0, x_n_ff=1.0, extra=""):
    return f"""* toy, extracted
.subckt toy A A_N VCC VEE
X0 VCC A__t0 VEE rppd l=1u w=1u b=0
X1 VCC A_N__t0 VEE rppd l=1u w=1u b=0
XQ_P VCC A x_p VEE npn13g2 nx=1
XQ_N VCC A_N x_n VEE npn13g2 nx=1
X2 x_p__t0 VEE VEE rppd l=1u w=1u b=0
X3 x_n__t0 VEE VEE rppd l=1u w=1u b=0
Rw0 A A__t0 {a_ohm}
Rw1 A_N A_N__t0 {a_n_ohm}
Rw2 x_p x_p__t0 {x_ohm}
Rw3 x_n x_n__t0 {x_n_ohm}
Cw0 A__t0 VEE {a_ff}e-15
Cw1 A_N__t0 VEE {a_n_ff}e-15
Cw2 x_p__t0 VEE {x_ff}e-15
Cw3 x_n__t0 VEE {x_n_ff}e-15
{extra}.ends toy
"""


def run(folder, netlist_text, pairs=None):
    """Run balance_check.py as signoff would, on a netlist written to folder."""
    if netlist_text is not None:
        (folder / "toy.spice").write_text(netlist_text)
    pair_file = folder / "pairs.json"
    pair_file.write_text(json.dumps(TOY_PAIRS if pairs is None else pairs))
    environment = dict(os.environ, SIGNOFF_NETLIST=str(folder / "toy.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(CHECK), "toy", "--pairs", str(pair_file)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def netlist_of(folder, text):
    """The parsed toy netlist."""
    (folder / "toy.spice").write_text(text)
    return check.read_netlist(folder / "toy.spice", "toy")


# Limits

def test_capacitance_just_inside_and_just_past_the_limit(tmp_path):
    limit = LIMITS["buf_balance"]["max"]
    print(f"wiring capacitance {limit} fF apart, less 0.001 and plus 0.001 fF")
    inside = figures(run(tmp_path, toy(a_ff=2.0, a_n_ff=2.0 + limit - 0.001)).stdout)["capacitance_ff"]
    past = figures(run(tmp_path, toy(a_ff=2.0, a_n_ff=2.0 + limit + 0.001)).stdout)["capacitance_ff"]
    assert inside == pytest.approx(limit - 0.001, abs=1e-6) and inside <= limit
    assert past == pytest.approx(limit + 0.001, abs=1e-6) and past > limit
    assert LIMITS["ef_balance"]["max"] == limit


def test_resistance_just_inside_and_just_past_the_limit(tmp_path):
    limit = LIMITS["buf_balance_r"]["max"]
    print(f"series resistance {limit} ohm apart, less 0.001 and plus 0.001 ohm")
    inside = figures(run(tmp_path, toy(a_ohm=3.0, a_n_ohm=3.0 + limit - 0.001)).stdout)["resistance_ohm"]
    past = figures(run(tmp_path, toy(a_ohm=3.0, a_n_ohm=3.0 + limit + 0.001)).stdout)["resistance_ohm"]
    assert inside == pytest.approx(limit - 0.001, abs=1e-6) and inside <= limit
    assert past == pytest.approx(limit + 0.001, abs=1e-6) and past > limit
    assert LIMITS["ef_balance_r"]["max"] == limit


# Either order

@pytest.mark.parametrize("a_ff, a_n_ff, sign", [(2.5, 2.0, "+"), (2.0, 2.5, "-")])
def test_larger_capacitance_on_either_half(a_ff, a_n_ff, sign, tmp_path):
    print(f"A {a_ff} fF, A_N {a_n_ff} fF")
    result = run(tmp_path, toy(a_ff=a_ff, a_n_ff=a_n_ff))
    assert result.returncode == 0
    assert figures(result.stdout)["capacitance_ff"] == pytest.approx(0.5)
    assert f"A {a_ff:.3f} fF, A_N {a_n_ff:.3f} fF, difference {sign}0.500 fF" in result.stdout


@pytest.mark.parametrize("a_ohm, a_n_ohm", [(4.5, 3.0), (3.0, 4.5)])
def test_larger_resistance_on_either_half(a_ohm, a_n_ohm, tmp_path):
    print(f"A {a_ohm} ohm, A_N {a_n_ohm} ohm")
    result = run(tmp_path, toy(a_ohm=a_ohm, a_n_ohm=a_n_ohm))
    assert result.returncode == 0
    assert figures(result.stdout)["resistance_ohm"] == pytest.approx(1.5)


@pytest.mark.parametrize("a_apart, x_apart", [(0.8, 0.3), (0.3, 0.8)])
def test_worst_pair_first_or_last(a_apart, x_apart, tmp_path):
    print(f"A pair {a_apart} fF and {x_apart} ohm apart, X pair {x_apart} fF and {a_apart} ohm apart")
    text = toy(a_n_ff=2.0 + a_apart, x_n_ff=1.0 + x_apart, a_n_ohm=3.0 + x_apart, x_n_ohm=5.0 + a_apart)
    result = run(tmp_path, text)
    assert result.returncode == 0
    found = figures(result.stdout)
    assert found["capacitance_ff"] == pytest.approx(0.8)
    assert found["resistance_ohm"] == pytest.approx(0.8)


# Capacitance

def test_coupling_between_the_halves_counts_for_both(tmp_path):
    print("0.7 fF between A and A_N")
    netlist = netlist_of(tmp_path, toy(extra="Cw9 A__t0 A_N 0.7e-15\n"))
    assert 1e15 * check.wiring_capacitance(netlist, "a") == pytest.approx(2.7)
    assert 1e15 * check.wiring_capacitance(netlist, "a_n") == pytest.approx(2.7)


def test_capacitor_between_pieces_of_one_net_is_left_out(tmp_path):
    print("5 fF between two pieces of A")
    netlist = netlist_of(tmp_path, toy(extra="Cw9 A A__t0 5e-15\n"))
    assert 1e15 * check.wiring_capacitance(netlist, "a") == pytest.approx(2.0)


# Resistance

def test_triangle_of_resistors_in_closed_form(tmp_path):
    print("A, A__t0 and A__t1 on a triangle of 2, 4 and 6 ohm")
    extra = "X9 VCC A__t1 VEE rppd l=1u w=1u b=0\nRw8 A__t0 A__t1 4\nRw9 A A__t1 6\n"
    netlist = netlist_of(tmp_path, toy(a_ohm=2.0, extra=extra))
    terminals, values = check.effective_resistances(netlist, "a")

    # each two terminals see one side against the other two in series
    closed_form = sorted([2 * (4 + 6) / 12, 6 * (2 + 4) / 12, 4 * (2 + 6) / 12])
    print(f"terminals {terminals}, effective {values}, in closed form {closed_form}")
    assert terminals == ["A", "A__t0", "A__t1"]
    assert values == pytest.approx(closed_form)


def test_megohm_resistors_are_no_path(tmp_path):
    print("1 Mohm beside A's 3 ohm is left out; 0.999 Mohm is not")
    left_out = netlist_of(tmp_path, toy(extra="Rw9 A A__t0 1e6\n"))
    kept = netlist_of(tmp_path, toy(extra="Rw9 A A__t0 999e3\n"))
    assert check.effective_resistances(left_out, "a")[1] == [pytest.approx(3.0, abs=1e-12)]
    assert check.effective_resistances(kept, "a")[1] == [pytest.approx(3.0 * 999e3 / (999e3 + 3.0), abs=1e-12)]
    result = run(tmp_path, toy(extra="Rw9 A A__t0 1e6\n"))
    assert "note: wire resistors of 1 Mohm and more are left out as no path, 1 of them" in result.stdout


def test_zero_ohm_resistor_joins_its_ends(tmp_path):
    print("A__t0 on A through 0 ohm, and a 4 ohm stub beyond it")
    netlist = netlist_of(tmp_path, toy(a_ohm=0, extra="X9 VCC A__t1 VEE rppd l=1u w=1u b=0\nRw9 A__t0 A__t1 4\n"))
    assert check.effective_resistances(netlist, "a")[1] == [pytest.approx(0.0, abs=1e-12), pytest.approx(4.0),
                                                           pytest.approx(4.0)]


def test_terminal_joined_only_through_megohms_fails(tmp_path):
    print("A's second terminal joined to it through 1e8 ohm, must fail")
    text = toy().replace("Rw0 A A__t0 3.0", "Rw0 A A__t0 1e8")
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "has no path below" in result.stderr
    assert "capacitance_ff" not in result.stdout


def test_unequal_terminal_counts_fail(tmp_path):
    print("a third terminal on A only, must fail")
    result = run(tmp_path, toy(extra="X9 VCC A__t1 VEE rppd l=1u w=1u b=0\nRw9 A A__t1 6\n"))
    assert result.returncode != 0
    assert "A has 3 terminals and A_N has 2" in result.stderr
    assert "resistance_ohm" not in result.stdout


def test_table_is_written(tmp_path):
    print("balance.txt in the run folder")
    assert run(tmp_path, toy(a_n_ff=2.25)).returncode == 0
    table = (tmp_path / "balance.txt").read_text()
    assert re.search(r"^A\s+A_N\s+2\.000\s+2\.250\s+-0\.250\s+2/2\s+0\.000$", table, re.M)
    assert re.search(r"^X_P\s+X_N\s+", table, re.M)


# Inputs that must fail

@pytest.mark.parametrize("case, edit, message", [
    ("garbled C line", lambda text: text.replace("Cw1 A_N__t0 VEE 2.0e-15", "Cw1 A_N__t0 VEE 2.0.1e-15"), "garbled value"),
    ("C line without value", lambda text: text.replace("Cw1 A_N__t0 VEE 2.0e-15", "Cw1 A_N__t0 VEE"), "garbled line"),
    ("garbled R line", lambda text: text.replace("Rw1 A_N A_N__t0 3.0", "Rw1 A_N A_N__t0 3.0ohms"), "garbled value"),
    ("negative R", lambda text: text.replace("Rw1 A_N A_N__t0 3.0", "Rw1 A_N A_N__t0 -3.0"), "garbled value"),
    ("unknown element", lambda text: text.replace(".ends", "L1 A A__t0 1n\n.ends"), "unknown device line"),
    ("unlisted pair", lambda text: text.replace(".ends", "Cw9 w_p w_n 1e-15\n.ends"), "nets w_p and w_n form a pair"),
    ("unlisted pair X and X_N", lambda text: text.replace(".ends", "Cw9 Z Z_N 1e-15\n.ends"), "nets z and z_n form a pair"),
    ("resistor between nets", lambda text: text.replace(".ends", "Rw9 A__t0 VCC 50\n.ends"), "joins a and vcc"),
])
def test_bad_netlist_fails(case, edit, message, tmp_path):
    print(f"{case}, must fail")
    result = run(tmp_path, edit(toy()))
    assert result.returncode != 0
    assert message in result.stderr
    assert "capacitance_ff" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    print("no netlist, must fail")
    result = run(tmp_path, None)
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr


def test_missing_subcircuit_fails(tmp_path):
    print("netlist without the cell's subcircuit, must fail")
    result = run(tmp_path, toy().replace(".subckt toy", ".subckt other").replace(".ends toy", ".ends other"))
    assert result.returncode != 0
    assert "no subcircuit toy" in result.stderr


def test_listed_net_missing_fails(tmp_path):
    print("a listed pair that the netlist lacks, must fail")
    pairs = {"toy": TOY_PAIRS["toy"] + [["W_P", "W_N"]]}
    result = run(tmp_path, toy(), pairs=pairs)
    assert result.returncode != 0
    assert "listed net W_P is not in the netlist" in result.stderr


@pytest.mark.parametrize("case, pairs, message", [
    ("no pairs for the cell", {"other": [["A", "A_N"]]}, "lists no pair for toy"),
    ("an empty pair list", {"toy": []}, "lists no pair for toy"),
    ("a pair of three", {"toy": [["A", "A_N", "X_P"]]}, "garbled pair"),
    ("a net in two pairs", {"toy": [["A", "A_N"], ["a", "X_N"]]}, "more than one pair"),
])
def test_bad_pair_list_fails(case, pairs, message, tmp_path):
    print(f"{case}, must fail")
    result = run(tmp_path, toy(), pairs=pairs)
    assert result.returncode != 0
    assert message in result.stderr


def test_garbled_pair_file_fails(tmp_path):
    print("a pair file that is no JSON, must fail")
    (tmp_path / "toy.spice").write_text(toy())
    (tmp_path / "bad.json").write_text("{")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "toy.spice"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(CHECK), "toy", "--pairs", str(tmp_path / "bad.json")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read the pair list" in result.stderr


def test_without_signoff_environment_fails(tmp_path):
    print("no SIGNOFF_NETLIST, must fail")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(CHECK), "knit_buf"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "is not set" in result.stderr


# The pair list against the schematics

def schematic_nets(path, cell):
    """Ports and device nodes of a CDL subcircuit, in lower case."""
    nets = set()
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            nets.update(word.lower() for word in words[2:])
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].upper().startswith("X"):
            # nodes stand before the model, which stands before the parameters
            model_at = next(i for i, word in enumerate(words) if "=" in word) - 1
            nets.update(word.lower() for word in words[1:model_at])
    return nets


def test_pair_list_matches_the_schematics():
    cells = tomllib.loads((ROOT / "signoff" / "knit.toml").read_text())["library"]["cells"]
    listed = json.loads(check.PAIR_FILE.read_text())
    print(f"cells/pairs.json lists {sorted(listed)}, signoff/knit.toml builds {cells}")
    assert sorted(listed) == sorted(cells)
    for cell in cells:
        nets = schematic_nets(ROOT / "cells" / f"{cell}.cdl", cell)
        pairs = {frozenset((first.lower(), second.lower())) for first, second in check.read_pairs(cell)}
        print(f"{cell}: {len(pairs)} listed pairs, {len(nets)} schematic nets")
        assert pairs == check.named_pairs(nets)
