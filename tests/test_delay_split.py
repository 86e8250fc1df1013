"""Delay split study, delay_split.py."""

import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "review" / "delay_split"))

import delay_split as study  # noqa: E402
from test_buf_chain import ramps  # noqa: E402

bench = study.bench
OUTPUT = ROOT / "doc" / "review" / "delay_split" / "output.txt"
PS = 1e-12

# an extracted cell as signoff writes it: A in three pieces, Y in one
EXTRACTED = """* knit_buf, extracted by Magic
.subckt knit_buf A A_N Y Y_N VCC VEE VBT
X0 VCC__label1xt1 A__label2xt0 VEE rppd l=2.61u w=7.5u b=0 postsim=1
XQFOLLOW_P VCC A__label2xt1 follow_p VEE npn13g2 nx=2
Rw0 A A__label2xt0 3.5
Rw1 A__label2xt0 A__label2xt1 1.5
Rw2 VCC VCC__label1xt1 4.0
Cw0 A__label2xt0 A__label2xt1 1e-15
Cw1 A__label2xt1 Y 2e-15
Cw2 VCC__label1xt1 VEE 4e-15
Rfloat0 net_1_45_4 0 1e15
.ends knit_buf
"""

SCHEMATIC = """* knit_buf CML buffer
.subckt knit_buf A A_N Y Y_N VCC VEE VBT
XRLOAD_P VCC A VEE rppd w=7.5e-6 l=2.61e-6
XQFOLLOW_P VCC A FOLLOW_P VEE npn13G2 Nx=2
.ends knit_buf
"""


def delays(rise, fall):
    """Rise and fall delays, given in ps, in s."""
    return {"rise": rise * PS, "fall": fall * PS}


# Extracted netlist

def test_extracted_netlist_splits_into_devices_and_wiring():
    print("reading a small extracted knit_buf")
    found = study.read_extracted(EXTRACTED, "case")
    assert [element.name for element in found.devices] == ["X0", "XQFOLLOW_P", "Rfloat0"]
    assert found.devices[1].nodes == ["VCC", "A__label2xt1", "follow_p", "VEE"]
    assert found.devices[1].rest == ["npn13g2", "nx=2"]
    assert [element.name for element in found.resistors] == ["Rw0", "Rw1", "Rw2"]
    assert found.wiring_ff() == pytest.approx(7.0)


@pytest.mark.parametrize("change, message", [
    (("Rw1 A__label2xt0 A__label2xt1 1.5", "Rw1 A__label2xt0 A__label2xt1 1.5x"), "garbled value"),
    (("Rw1 A__label2xt0 A__label2xt1 1.5", "Rw1 A__label2xt0 A__label2xt1"), "has 3 words"),
    (("Cw1 A__label2xt1 Y 2e-15", "Cw1 A__label2xt1 Y nan"), "the value nan"),
    (("Cw1 A__label2xt1 Y 2e-15", "Cw1 A__label2xt1 Y -2e-15"), "the value -2e-15"),
    (("Rw2 VCC VCC__label1xt1 4.0", "Rw2 VCC VEE__label0xt1 4.0"), "joins the nets VCC and VEE"),
    (("Rfloat0 net_1_45_4 0 1e15", "L1 net_1_45_4 0 1n"), "unknown element L1"),
    ((".ends knit_buf\n", ""), "has no .ends"),
    ((".subckt knit_buf", ".subckt knit_ef"), "holds 0 .subckt knit_buf"),
], ids=["garbled R", "short R line", "nan C", "negative C", "R across nets", "unknown element", "no ends", "no subckt"])
def test_garbled_extracted_netlist_fails(change, message):
    print(f"an extracted netlist with {message}")
    text = EXTRACTED.replace(*change)
    assert text != EXTRACTED
    with pytest.raises(study.StudyError, match=message):
        study.read_extracted(text, "case")


@pytest.mark.parametrize("kind", ["Cw", "Rw"])
def test_netlist_without_wiring_fails(kind):
    print(f"an extracted netlist with no {kind} lines, as from a run without parasitics")
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(kind)) + "\n"
    with pytest.raises(study.StudyError, match="it needs some of each"):
        study.read_extracted(text, "case")


def test_shorted_resistors_join_the_pieces_of_each_net():
    print("shorting the wiring R of the small cell")
    found = study.read_extracted(EXTRACTED, "case")
    names = study.merged_nodes(found.resistors)
    assert names == {"A": "A", "A__label2xt0": "A", "A__label2xt1": "A", "VCC": "VCC", "VCC__label1xt1": "VCC"}
    assert [element.name for element in study.shorted_capacitors(found)] == ["Cw0"]

    # devices and the ties move to the nets; the capacitor inside A drops out
    text = study.variant(found, True, True)
    assert "X0 VCC A VEE rppd l=2.61u w=7.5u b=0 postsim=1" in text
    assert "XQFOLLOW_P VCC A follow_p VEE npn13g2 nx=2" in text
    assert "Cw1 A Y 2e-15" in text and "Cw2 VCC VEE 4e-15" in text
    assert "Cw0" not in text and "Rw" not in text
    assert "Rfloat0 net_1_45_4 0 1e15" in text

    # the devices alone keep no wiring at all
    alone = study.variant(found, True, False)
    assert "Cw" not in alone and "Rw" not in alone and "X0 VCC A VEE rppd" in alone

    # the wiring R alone keeps every piece
    resistive = study.variant(found, False, False)
    assert "Rw1 A__label2xt0 A__label2xt1 1.5" in resistive and "Cw" not in resistive
    assert "X0 VCC__label1xt1 A__label2xt0 VEE rppd" in resistive


# Schematic

def test_schematic_netlist_is_the_subcircuit():
    print("the schematic as signoff simulates it")
    text = study.schematic_netlist(SCHEMATIC, "case")
    assert text.splitlines()[1] == ".subckt knit_buf A A_N Y Y_N VCC VEE VBT"
    assert "XQFOLLOW_P VCC A FOLLOW_P VEE npn13G2 Nx=2" in text
    assert text.splitlines()[-1] == ".ends knit_buf"


def test_schematic_device_without_x_fails():
    print("a schematic device that signoff would rename")
    text = SCHEMATIC.replace("XRLOAD_P VCC A VEE rppd", "RLOAD_P VCC A VEE rppd")
    with pytest.raises(study.StudyError, match="RLOAD_P is not a subcircuit call"):
        study.schematic_netlist(text, "case")


# The run's files

def run_folder(tmp_path, log="delay_rise_ps = 6.3821\ndelay_fall_ps = 6.5356\n"):
    """A sign-off run folder with what the study reads."""
    folder = tmp_path / "knit"
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / "knit_buf.spice").write_text(EXTRACTED)
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for corner in study.CORNERS:
        place = study.bench_folder(folder, corner)
        place.mkdir(parents=True)
        (place / "header.spice").write_text(f"* {corner}\n")
        (place / "cells.spice").write_text("* The cells of bench buf_chain\n" + EXTRACTED)
        (place / "command.log").write_text(log)
    report = {"inputs": {"cells/knit_buf.cdl": "0" * 64}, "figures": {"knit_buf.wiring_fF": 7.0}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def test_run_folder_is_read(tmp_path):
    print("a complete run folder")
    run = study.read_run(run_folder(tmp_path), "abc1234")
    assert run.commit == "abc1234" and run.wiring_ff == 7.0
    assert run.inputs["cells/knit_buf.cdl"] == "0" * 64


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "report.json").unlink(), "no finished sign-off run"),
    (lambda folder: (folder / "report.json").write_text("{"), "garbled"),
    (lambda folder: (folder / "report.json").write_text('{"inputs": {}, "figures": {}}'), "no knit_buf.wiring_fF"),
    (lambda folder: (folder / "netlists" / "knit_buf.spice").unlink(), "lacks .*knit_buf.spice"),
    (lambda folder: (study.bench_folder(folder, "ss") / "command.log").unlink(), "lacks .*ss/command.log"),
], ids=["no report", "garbled report", "no wiring figure", "no netlist", "no bench log"])
def test_incomplete_run_folder_fails(tmp_path, spoil, message):
    print(f"a run folder: {message}")
    folder = run_folder(tmp_path)
    spoil(folder)
    with pytest.raises(study.StudyError, match=message):
        study.read_run(folder, "abc1234")


def checked_run(tmp_path, wiring_ff=7.0):
    """A run folder that read the working tree's schematic and fixtures."""
    folder = run_folder(tmp_path)
    inputs = {name: hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
              for name in ("cells/knit_buf.cdl", "benches/fixtures.sp")}
    report = {"inputs": inputs, "figures": {"knit_buf.wiring_fF": wiring_ff}}
    (folder / "report.json").write_text(json.dumps(report))
    return study.read_run(folder, "abc1234")


def test_other_wiring_figure_fails_before_any_run(tmp_path):
    print("a netlist whose wiring C is not the run's figure")
    run = checked_run(tmp_path, wiring_ff=7.02)
    with pytest.raises(study.StudyError, match="holds 7.000 fF of wiring C"):
        study.measure_run(run, tmp_path / "work", 1)
    assert not (tmp_path / "work" / "tt").exists()


def test_bench_of_another_netlist_fails_before_any_run(tmp_path):
    print("a bench run whose cells are not the run's netlist")
    run = checked_run(tmp_path)
    cells = study.bench_folder(run.folder, "ss") / "cells.spice"
    cells.write_text(cells.read_text().replace("Cw1 A__label2xt1 Y 2e-15", "Cw1 A__label2xt1 Y 3e-15"))
    with pytest.raises(study.StudyError, match="at ss .* ran another netlist"):
        study.measure_run(run, tmp_path / "work", 1)
    assert not (tmp_path / "work" / "tt").exists()


def test_bench_log_delays(tmp_path):
    print("the chain bench's delays from its log")
    path = run_folder(tmp_path) / "spec" / "buf_chain" / "tt" / "command.log"
    found = study.bench_delays(path)
    assert found["rise"] == pytest.approx(6.3821 * PS) and found["fall"] == pytest.approx(6.5356 * PS)


@pytest.mark.parametrize("log, message", [
    ("delay_rise_ps = 6.3821\n", "no delay_fall_ps"),
    ("delay_fall_ps = 6.5356\n", "no delay_rise_ps"),
    ("delay_rise_ps = 6.38x\ndelay_fall_ps = 6.5356\n", "garbled delay_rise_ps"),
    ("delay_rise_ps = nan\ndelay_fall_ps = 6.5356\n", "is no delay"),
    ("delay_rise_ps = 0.0000\ndelay_fall_ps = 6.5356\n", "is no delay"),
    ("delay_rise_ps = 6.3821\ndelay_rise_ps = 6.3821\ndelay_fall_ps = 6.5356\n", "twice"),
    ("", "no delay_rise_ps"),
], ids=["no fall", "no rise", "garbled", "nan", "zero", "twice", "empty"])
def test_bad_bench_log_fails(tmp_path, log, message):
    print(f"a bench log: {message}")
    path = run_folder(tmp_path, log) / "spec" / "buf_chain" / "tt" / "command.log"
    with pytest.raises(study.StudyError, match=message):
        study.bench_delays(path)


def test_missing_bench_log_fails(tmp_path):
    print("no bench log at all")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.bench_delays(tmp_path / "command.log")


def test_file_is_found_by_its_digest(tmp_path):
    print("a schematic that the run read, in the working tree and in the history")
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    identity = ["-c", "user.name=knit", "-c", "user.email=knit@localhost"]
    (tmp_path / "cells").mkdir()
    path = tmp_path / "cells" / "knit_buf.cdl"
    path.write_text("first\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "."], check=True)
    subprocess.run(["git", "-C", str(tmp_path), *identity, "commit", "-q", "-m", "first"], check=True)
    path.write_text("second\n")
    run = study.Run(tmp_path, "abc1234", {}, 7.0)

    # the working tree's copy, then the committed one
    run.inputs["cells/knit_buf.cdl"] = hashlib.sha256(b"second\n").hexdigest()
    assert study.file_as_run_read_it(run, "cells/knit_buf.cdl", tmp_path) == ("second\n", "the working tree")
    run.inputs["cells/knit_buf.cdl"] = hashlib.sha256(b"first\n").hexdigest()
    text, where = study.file_as_run_read_it(run, "cells/knit_buf.cdl", tmp_path)
    assert text == "first\n" and where.startswith("commit ")

    # a version that was never committed, and no digest at all
    run.inputs["cells/knit_buf.cdl"] = hashlib.sha256(b"third\n").hexdigest()
    with pytest.raises(study.StudyError, match="no version of cells/knit_buf.cdl"):
        study.file_as_run_read_it(run, "cells/knit_buf.cdl", tmp_path)
    with pytest.raises(study.StudyError, match="records no digest"):
        study.file_as_run_read_it(run, "benches/fixtures.sp", tmp_path)


# Delays

def test_delays_keep_rise_and_fall_apart(tmp_path):
    print("stage 4 follows stage 3 by 5 ps on rising and 7 ps on falling edges")
    pattern = bench.make_pattern(bench.DDJ_RATE_GBPS)
    edges = pattern.edges()
    before = [(time + 14 * PS, way) for time, way, _ in edges]
    after = [(time + (5 * PS if way > 0 else 7 * PS), way) for time, way in before]
    time, stage3 = ramps(before, 0.3, 0.3 / (2 * PS), 0.0, pattern.stop)
    later, stage4 = ramps(after, 0.3, 0.3 / (2 * PS), 0.0, pattern.stop)

    # one time axis for the three columns
    grid = np.union1d(time, later)
    columns = [np.interp(grid, time, stage3), np.interp(grid, later, stage4)]
    columns.append(3.9 + columns[1] / 2)
    path = tmp_path / "chain_64.txt"
    lines = [" ".join(["time", *bench.COLUMNS])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(grid, *columns)]
    path.write_text("\n".join(lines) + "\n")

    found = study.chain_delays(pattern, path)
    assert found["rise"] == pytest.approx(5 * PS, abs=1e-4 * PS)
    assert found["fall"] == pytest.approx(7 * PS, abs=1e-4 * PS)


def test_garbled_waveform_fails(tmp_path):
    print("a waveform that ngspice cut short")
    pattern = bench.make_pattern(bench.DDJ_RATE_GBPS)
    path = tmp_path / "chain_64.txt"
    path.write_text(" ".join(["time", *bench.COLUMNS]) + "\n0 0 0 0\n1e-12 0 0 0\n")
    with pytest.raises(study.StudyError, match="before the stop time"):
        study.chain_delays(pattern, path)
    with pytest.raises(study.StudyError, match="cannot read"):
        study.chain_delays(pattern, tmp_path / "missing.txt")


@pytest.mark.parametrize("study_delays, bench_delays, holds", [
    ((6.3821, 6.5356), (6.3821, 6.5356), True),
    ((6.4011, 6.5356), (6.3821, 6.5356), True),
    ((6.3821, 6.5166), (6.3821, 6.5356), True),
    ((6.4031, 6.5356), (6.3821, 6.5356), False),
    ((6.3821, 6.5356), (6.4031, 6.5356), False),
    ((6.3821, 6.5146), (6.3821, 6.5356), False),
    ((6.5356, 6.3821), (6.3821, 6.5356), False),
], ids=["equal", "rise 0.019 late", "fall 0.019 early", "rise 0.021 late", "bench 0.021 late",
        "fall 0.021 early", "edges swapped"])
def test_agreement_with_the_bench(study_delays, bench_delays, holds):
    print(f"study {study_delays} ps against the bench's {bench_delays} ps")
    if holds:
        study.check_agreement("tt", delays(*study_delays), delays(*bench_delays))
    else:
        with pytest.raises(study.StudyError, match="more than 0.02 ps"):
            study.check_agreement("tt", delays(*study_delays), delays(*bench_delays))


def test_parts_add_up_to_the_difference():
    print("the split of a made-up corner, rise and fall unequal")
    found = {"schematic": delays(3.0, 3.2), "devices": delays(2.9, 3.0), "wiring_c": delays(5.5, 5.4),
             "extracted": delays(5.6, 5.9)}
    steps = [study.difference(found[later], found[earlier]) for _, later, earlier in study.PARTS]
    whole = study.difference(found["extracted"], found["schematic"])
    assert whole == pytest.approx(delays(2.6, 2.7))
    assert steps[0] == pytest.approx(delays(-0.1, -0.2))
    assert steps[1] == pytest.approx(delays(2.6, 2.4))
    assert steps[2] == pytest.approx(delays(0.1, 0.5))
    assert study.mean(whole) == pytest.approx(2.65 * PS)
    for edge in ("rise", "fall"):
        assert sum(step[edge] for step in steps) == pytest.approx(whole[edge])

    # the printed rows, each in ps
    run = study.Run(Path("knit"), "abc1234", {}, 7.0)
    notes = {"schematic": "the working tree", "fixtures": "the working tree", "resistors": 3, "capacitors": 3,
             "wiring_ff": 7.0, "inside": 1, "inside_ff": 1.0}
    lines = study.block(run, {corner: found for corner in study.CORNERS},
                        {corner: delays(5.6, 5.9) for corner in study.CORNERS}, notes, 10.0)
    assert "  extracted less schematic             2.6000   2.7000   2.6500" in lines
    assert "    wiring R                           0.1000   0.5000   0.3000" in lines
    assert "    devices as extracted              -0.1000  -0.2000  -0.1500" in lines


# The record

def blocks():
    """Each corner block of output.txt as {row label: (rise, fall, mean)}."""
    text = OUTPUT.read_text()
    found = []
    for part in re.split(r"^at \S+, stage delay.*$", text, flags=re.M)[1:]:
        rows = {}
        for line in part.splitlines():
            match = re.match(r"^\s+(\S.*?)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)(\s|$)", line)
            if match:
                rows[match.group(1)] = tuple(float(value) for value in match.group(2, 3, 4))
        found.append(rows)
    return found


def test_record_adds_up():
    print("every corner of output.txt: the bench agrees and the parts add up")
    found = blocks()
    assert found and len(found) % len(study.CORNERS) == 0
    for rows in found:
        full, logged = rows["extracted with wiring R and C"], rows["buf_chain in the run"]
        assert abs(full[0] - logged[0]) <= study.AGREEMENT_PS and abs(full[1] - logged[1]) <= study.AGREEMENT_PS
        whole = rows["extracted less schematic"]
        assert whole[2] == pytest.approx(full[2] - rows["schematic"][2], abs=2e-4)
        parts = [rows[label] for label, _, _ in study.PARTS]
        for column in range(3):
            assert sum(part[column] for part in parts) == pytest.approx(whole[column], abs=3e-4)
