import csv
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from almar import spice
from almar.blocks.amplifier import evaluate, signoff_corners
from almar.blocks.amplifier_schematic import NMOS, NOT_PREDICTED, amplifier, load_design
from almar.gmid.lookup import lookup, open_table
from almar.ngspice import RunError, corner_header, kit_folder
from almar.predictions import (PREDICTED, PredictionError, Probe, bench_circuit, current_netlist,
                               device_misses, difference, is_miss, loop_misses, predict_loop, read_report,
                               schematic_probes, simulate)

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "signoff"
DESIGN = ROOT / "design" / "amplifier.json"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
TABLES = ROOT / "build" / "tables"
DUMMIES = ("MD1", "MD2", "MD3", "MD4")


@pytest.fixture(scope="module")
def found():
    return evaluate(load_design(DESIGN), TABLES, LIMITS)


def after(folder, report=FIXTURES / "report.json", values=FIXTURES / "values.csv"):
    return predict_loop(report, values, DESIGN, TABLES, LIMITS, folder)


def edited_report(folder, edit):
    report = json.loads((FIXTURES / "report.json").read_text())
    edit(report)
    path = folder / "report.json"
    path.write_text(json.dumps(report))
    return path


def edited_values(folder, keep):
    lines = (FIXTURES / "values.csv").read_text().splitlines(keepends=True)
    path = folder / "values.csv"
    path.write_text("".join(line for line in lines if keep(line)))
    return path


def values_with_layout(folder, layout_first, scale=0.95):
    # extracted rows of another run, set a few percent off the schematic rows
    lines = (FIXTURES / "values.csv").read_text().splitlines(keepends=True)
    layout, added = {}, []
    for line in lines:
        if line.startswith(("unity_gain_frequency,", "phase_margin,")):
            row, where, value, unit, _ = line.strip().split(",")
            layout[row, where] = float(f"{float(value) * scale:.6g}")
            added.append(f"{row},{where},{layout[row, where]!r},{unit},layout\n")
    lines = lines[:1] + added + lines[1:] if layout_first else lines + added
    path = folder / "values.csv"
    path.write_text("".join(lines))
    return path, layout


# predictions-after on sign-off's files

def test_after_sets_every_corner_beside_signoff(tmp_path):
    rows, lines = after(tmp_path)
    corners = [corner.name for corner in signoff_corners(LIMITS)]
    assert [(row[0], row[1]) for row in rows] == [(corner, quantity) for corner in corners
                                                  for quantity in ("ugf_mhz", "pm_deg")]
    assert lines[0].startswith("predictions-after:")
    with open(tmp_path / "amplifier.csv", newline="") as handle:
        assert len(list(csv.DictReader(handle))) == len(rows)


def test_after_fails_without_report(tmp_path):
    with pytest.raises(PredictionError, match="no sign-off report"):
        after(tmp_path, report=tmp_path / "report.json")


def test_after_fails_on_garbled_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"spec": ')
    with pytest.raises(PredictionError, match="not JSON"):
        after(tmp_path, report=path)


def test_after_fails_without_spec_section(tmp_path):
    path = edited_report(tmp_path, lambda report: report["checks"].pop("spec"))
    with pytest.raises(PredictionError, match="no spec section"):
        after(tmp_path, report=path)


def test_after_fails_without_phase_margin_figure(tmp_path):
    path = edited_report(tmp_path, lambda report: report["figures"].pop("spec.phase_margin.schematic"))
    with pytest.raises(PredictionError, match="no figure spec.phase_margin.schematic"):
        after(tmp_path, report=path)


def test_after_fails_on_report_of_another_run(tmp_path):
    path = edited_report(tmp_path, lambda report: report["figures"].update({"spec.phase_margin.schematic": 70.0}))
    with pytest.raises(PredictionError, match="different sign-off runs"):
        after(tmp_path, report=path)


@pytest.mark.parametrize("layout_first", [True, False])
def test_after_takes_layout_rows_of_another_run(tmp_path, layout_first):
    path, layout = values_with_layout(tmp_path, layout_first)
    rows, _ = after(tmp_path, values=path)
    names = {"ugf_mhz": "unity_gain_frequency", "pm_deg": "phase_margin"}
    assert [(row[4], row[5]) for row in rows] == [(layout[names[row[1]], row[0]], "layout") for row in rows]


@pytest.mark.parametrize("layout_first", [True, False])
@pytest.mark.parametrize("row", ["unity_gain_frequency", "phase_margin"])
def test_after_fails_on_report_figure_found_on_layout_row_alone(tmp_path, row, layout_first):
    values, layout = values_with_layout(tmp_path, layout_first)
    key = f"spec.{row}.schematic"
    report = edited_report(tmp_path, lambda report: report["figures"].update({key: layout[row, "fs_hot_high"]}))
    with pytest.raises(PredictionError, match=rf"{re.escape(key)} = \S+ is on no schematic row"):
        after(tmp_path, report=report, values=values)


@pytest.mark.parametrize("value", [math.nan, math.inf], ids=["nan", "inf"])
def test_report_with_non_finite_figure_fails(tmp_path, value):
    path = edited_report(tmp_path, lambda report: report["figures"].update({"spec.phase_margin.schematic": value}))
    with pytest.raises(PredictionError, match="no figure spec.phase_margin.schematic"):
        read_report(path)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_after_fails_on_non_finite_layout_row(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text((FIXTURES / "values.csv").read_text() + f"phase_margin,ss_hot_low,{value},deg,layout\n")
    with pytest.raises(PredictionError, match="not a finite number"):
        after(tmp_path, values=path)


def test_after_fails_without_values(tmp_path):
    with pytest.raises(PredictionError, match="no sign-off values"):
        after(tmp_path, values=tmp_path / "values.csv")


def test_after_fails_without_corner_row(tmp_path):
    path = edited_values(tmp_path, lambda line: not line.startswith("phase_margin,sf_cold_low,"))
    with pytest.raises(PredictionError, match="no phase_margin row for corner sf_cold_low"):
        after(tmp_path, values=path)


@pytest.mark.parametrize("line, says", [
    ("row;where;value;unit;netlist\n", "the header is not"),
    ("row,where,value,unit,netlist\nphase_margin,tt,n/a,deg,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nphase_margin,tt,85.7,rad,schematic\n", "not deg"),
    ("row,where,value,unit,netlist\nphase_margin,tt,nan,deg,layout\n", "not a finite number"),
    ("row,where,value,unit,netlist\nunity_gain_frequency,tt,-inf,MHz,schematic\n", "not a finite number"),
])
def test_after_fails_on_garbled_values(tmp_path, line, says):
    path = tmp_path / "values.csv"
    path.write_text(line)
    with pytest.raises(PredictionError, match=says):
        after(tmp_path, values=path)


@pytest.mark.parametrize("layout_first", [True, False])
def test_after_prefers_layout_row(tmp_path, layout_first):
    lines = (FIXTURES / "values.csv").read_text().splitlines(keepends=True)
    layout = "phase_margin,tt,60.0,deg,layout\n"
    at = lines.index(next(line for line in lines if line.startswith("phase_margin,tt,")))
    lines.insert(at if layout_first else at + 1, layout)
    path = tmp_path / "values.csv"
    path.write_text("".join(lines))
    rows, _ = after(tmp_path, values=path)
    row = next(row for row in rows if row[:2] == ("tt", "pm_deg"))
    assert (row[4], row[5]) == (60.0, "layout")


# the miss rule

@pytest.mark.parametrize("table, missed", [(115.1, True), (114.9, False), (84.9, True), (85.1, False)])
def test_miss_just_past_fifteen_percent(table, missed):
    device = [("M1", "tt", "gm", "uS", table, 100.0, difference(table, 100.0))]
    loop = [("tt", "pm_deg", "deg", table, 100.0, "schematic", difference(table, 100.0))]
    assert bool(device_misses(device)) == missed
    assert bool(loop_misses(loop)) == missed


@pytest.mark.parametrize("table, percent", [(115.0, 15.0), (85.0, -15.0)])
def test_miss_at_exactly_fifteen_percent(table, percent):
    assert difference(table, 100.0) == percent
    device = [("M1", "tt", "gm", "uS", table, 100.0, percent)]
    loop = [("tt", "pm_deg", "deg", table, 100.0, "schematic", percent)]
    assert device_misses(device) == [] and loop_misses(loop) == []
    assert is_miss(math.nextafter(percent, math.copysign(math.inf, percent)))


def test_miss_lines():
    device = [("M1", "ss_hot_low", "gm", "uS", 240.0, 290.0, difference(240.0, 290.0))]
    loop = [("fs_hot_high", "pm_deg", "deg", 78.4, 95.0, "schematic", difference(78.4, 95.0))]
    assert device_misses(device) == ["miss: M1 gm at ss_hot_low: table 240.0 uS, ngspice 290.0 uS (-17.2 %)"]
    assert loop_misses(loop) == ["miss: pm_deg at fs_hot_high: relations 78.4 deg, sign-off 95.0 deg (-17.5 %)"]


def test_difference_from_zero_fails():
    with pytest.raises(PredictionError):
        difference(1.0, 0.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf], ids=["nan", "inf", "minus_inf"])
def test_difference_of_non_finite_figure_fails(value):
    with pytest.raises(PredictionError, match="no difference can be taken"):
        difference(value, 100.0)
    with pytest.raises(PredictionError, match="no difference can be taken"):
        difference(100.0, value)


# figures worked out by hand

def test_input_pair_gm_at_tt(found):
    design = load_design(DESIGN)
    tail, f1 = design["estimate"]["tt"]["tail"], design["estimate"]["tt"]["f1"]
    table = open_table(NMOS, "tt", 27, TABLES)
    gm_id = lookup(table, 1.0, f1 - tail, tail, w=5.0, fingers=8, id_per_w=20e-6 / (8 * 5.0)).gm_id
    assert 13 < gm_id < 17
    expected = gm_id * 20e-6
    assert 260e-6 < expected < 340e-6
    assert found["tt"][2]["M1"].gm == pytest.approx(expected, rel=0.05)


def test_unity_gain_frequency_at_tt(found, tmp_path):
    side = load_design(DESIGN)["capacitors"]["CC1"]
    # MIM area about 2 fF/um2 and perimeter about 0.15 fF/um
    cc = side["units"] * (2.0e-15 * side["w"] * side["l"] + 0.15e-15 * 2 * (side["w"] + side["l"]))
    assert 1.9e-12 < cc < 2.1e-12
    gm1 = found["tt"][2]["M1"].gm
    assert 300e-6 < gm1 < 350e-6
    ugf_mhz = gm1 / (2 * math.pi * cc) / 1e6
    assert 24.5 < ugf_mhz < 27.0
    rows, _ = after(tmp_path)
    row = next(row for row in rows if row[:2] == ("tt", "ugf_mhz"))
    assert row[3] == pytest.approx(ugf_mhz, rel=0.02)


# devices that are not predicted

def test_switches_and_dummies_are_not_predicted():
    probes, skipped = schematic_probes(load_design(DESIGN))
    assert sorted(skipped) == sorted(NOT_PREDICTED + DUMMIES)
    assert sorted(probe.name for probe in probes) == sorted(PREDICTED)
    assert "MS" in skipped and "MD1" in skipped


# inputs of the ngspice runs

def test_stale_netlist_fails(tmp_path):
    path = tmp_path / "amplifier.spice"
    path.write_text("* amplifier\n")
    with pytest.raises(PredictionError, match="run make netlists"):
        current_netlist(load_design(DESIGN), path)
    with pytest.raises(PredictionError, match="no amplifier netlist"):
        current_netlist(load_design(DESIGN), tmp_path / "missing.spice")


def test_bench_without_control_fails(tmp_path):
    path = tmp_path / "op.sp"
    path.write_text("title\nvdd vdd 0 3.3\n.end\n")
    with pytest.raises(PredictionError, match="no .control"):
        bench_circuit(path)


def test_missing_kit_fails(tmp_path):
    corner = signoff_corners(LIMITS)[0]
    with pytest.raises(RunError, match="the kit has no"):
        corner_header(corner, tmp_path / "nokit")


PROBE = Probe("M1", "n", NMOS, 8, "xdut.xpair.xm1_f1")


def fake_ngspice(folder, text, status=0):
    path = folder / "fake_ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("text, status, says", [
    ("id_m1 = 2.0e-05\ngm_m1 = 3.2e-04", 1, "exited with 1"),
    ("Note: Transient op started\nid_m1 = 2.0e-05\ngm_m1 = 3.2e-04", 0, "transient operating point"),
    ("id_m1 = 2.0e-05", 0, "printed no gm for M1"),
    ("id_m1 = 2.0e-05\ngm_m1 = nan", 0, "printed no gm for M1"),
    ("id_m1 = -nan\ngm_m1 = 3.2e-04", 0, "printed no id for M1"),
    ("id_m1 = 2.0e-05\ngm_m1 = inf", 0, "printed no gm for M1"),
    ("id_m1 = 2.0e-05\ngm_m1 = 3.2e-O4", 0, "printed gm_m1 = 3.2e-O4"),
])
def test_failed_run_fails(tmp_path, text, status, says):
    program = fake_ngspice(tmp_path, text, status)
    with pytest.raises(PredictionError, match=says):
        simulate("tt", tmp_path / "tt", "* deck\n", [PROBE], program)


def test_run_reads_figures(tmp_path):
    program = fake_ngspice(tmp_path, "id_m1 = 2.0e-05\ngm_m1 = 3.2e-04")
    assert simulate("tt", tmp_path / "tt", "* deck\n", [PROBE], program) == {("M1", "id"): 2.0e-05,
                                                                             ("M1", "gm"): 3.2e-04}
    assert (tmp_path / "tt" / ".spiceinit").read_text() == (kit_folder() / "ngspice" / "spinit").read_text()


# one run of the step against ngspice at the five corners

def test_predictions_against_ngspice(tmp_path):
    netlist = spice.write(amplifier(load_design()), tmp_path / "amplifier.spice")
    result = subprocess.run([sys.executable, "-m", "almar", "predictions", "--folder", str(tmp_path),
                             "--netlist", str(netlist)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(tmp_path / "devices.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    corners = [corner.name for corner in signoff_corners(LIMITS)]
    assert {(row["device"], row["corner"], row["quantity"]) for row in rows} == {
        (name, corner, quantity) for name in PREDICTED for corner in corners for quantity in ("id", "gm")}
    assert len(rows) == len(PREDICTED) * len(corners) * 2
    assert not [row for row in rows if row["device"] in ("MS", "MD1")]
    gm = next(row for row in rows if (row["device"], row["corner"], row["quantity"]) == ("M1", "tt", "gm"))
    assert 260 < float(gm["table"]) < 340 and 260 < float(gm["ngspice"]) < 340
    listed = next(line for line in result.stdout.splitlines() if line.startswith("not predicted:"))
    assert "MS" in listed.split(": ", 1)[1].split(", ") and "MD1" in listed
