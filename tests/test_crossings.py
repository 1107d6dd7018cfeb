import csv
from pathlib import Path

import pytest

from almar import spice
from almar.blocks.amplifier import NODESET_NETS, nodeset_lines_at, signoff_corners
from almar.blocks.amplifier_schematic import amplifier, load_design
from almar.crossings import (CROSSINGS, CrossingError, Row, Run, bench_text, cross, deck, judge, read_log,
                             read_rows, verdicts_of, with_node_sets, worst)
from almar.ngspice import RunError, corner_header

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "amplifier.json"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
BENCHES = ROOT / "benches" / "amplifier"

GAIN = Row("dc_gain", "openloop", "gain_db", 60.0, None, "dB")
CURRENT = Row("supply_current", "op", "idd_ua", None, 500.0, "uA")
COMMON_MODE = Row("output_cm_error", "op", "vocm_error_mv", -20.0, 20.0, "mV")

OPEN_LOOP_LOG = """Circuit: openloop bench at crossing tt_res_low_cap_high
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_db             =  1.142e+02
gain_db = 1.1420000000e+02
ugf_mhz = 2.1830000000e+01
pm_deg = 8.2790000000e+01
Note: Simulation executed from .control section
"""
WANTED = ("gain_db", "ugf_mhz", "pm_deg")


# judging

@pytest.mark.parametrize("row, value, status", [
    (GAIN, 59.99, "missed"), (GAIN, 60.01, "met"),
    (CURRENT, 500.01, "missed"), (CURRENT, 499.99, "met"),
    (COMMON_MODE, -20.01, "missed"), (COMMON_MODE, -19.99, "met"),
    (COMMON_MODE, 20.01, "missed"), (COMMON_MODE, 19.99, "met"),
])
def test_figure_just_past_and_just_inside_each_limit(row, value, status):
    assert judge("tt_res_low_cap_high", row, value).status == status


def test_row_with_both_limits_takes_the_nearer():
    assert judge("ff_hot_high", COMMON_MODE, -1.5).margin == pytest.approx(18.5)
    assert judge("ff_hot_high", COMMON_MODE, 4.0).margin == pytest.approx(16.0)
    assert COMMON_MODE.limit() == "-20 to 20 mV"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_least_margin_in_either_order(reverse):
    verdicts = [judge("ff_hot_low", GAIN, 103.2), judge("sf_hot_low", GAIN, 97.3)]
    found = worst(verdicts[::-1] if reverse else verdicts)
    assert found["dc_gain"].case == "sf_hot_low"


def test_failed_run_gives_no_figure():
    runs = [Run("fs_cold_low", "op", {}, "Error: The operating point could not be simulated successfully.")]
    verdicts = verdicts_of(runs, [CURRENT, COMMON_MODE, GAIN])
    assert [verdict.status for verdict in verdicts] == ["failed", "failed"]
    assert all(verdict.value is None and verdict.margin is None for verdict in verdicts)
    assert worst(verdicts) == {}


# run logs

def test_clean_log_gives_the_last_printed_figures():
    figures, reason = read_log(OPEN_LOOP_LOG, 0, WANTED)
    assert reason is None
    assert figures["gain_db"] == 114.2 and figures["pm_deg"] == 82.79


def test_log_with_error_line_fails():
    text = "Error: The operating point could not be simulated successfully.\n" + OPEN_LOOP_LOG
    assert read_log(text, 0, WANTED)[1] == "Error: The operating point could not be simulated successfully."


def test_log_with_missing_figure_fails():
    text = OPEN_LOOP_LOG.replace("pm_deg = 8.2790000000e+01\n", "")
    assert read_log(text, 0, WANTED)[1] == "ngspice printed no pm_deg"
    assert read_log("Note: no figures\n", 0, WANTED)[1] == "ngspice printed no gain_db, ugf_mhz, pm_deg"


@pytest.mark.parametrize("value", ["8.27.9", "nan", "inf"])
def test_log_with_garbled_value_fails(value):
    text = OPEN_LOOP_LOG.replace("8.2790000000e+01", value)
    assert read_log(text, 0, WANTED)[1] == f"ngspice printed pm_deg = {value}, not a number"


def test_log_of_nonzero_exit_fails():
    assert read_log(OPEN_LOOP_LOG, 1, WANTED)[1] == "ngspice exited with 1"


# rows

def test_rows_leave_out_samples_and_stretch():
    rows, elsewhere = read_rows(LIMITS)
    assert [row.name for row in rows] == ["supply_current", "output_cm_error", "dc_gain", "unity_gain_frequency",
                                          "phase_margin", "cm_phase_margin", "wake_settling"]
    assert elsewhere == []


@pytest.mark.parametrize("entry, says", [
    ('figure = "openloop.gain_db"\n', "neither min nor max"),
    ('figure = "gain_db"\nmin = 60\n', "not bench.name"),
    ('figure = "openloop.gain_db"\nmin = "60"\n', "not a number"),
])
def test_garbled_row_fails(tmp_path, entry, says):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "dc_gain"\n{entry}')
    with pytest.raises(CrossingError, match=says):
        read_rows(path)


# cases and decks

def test_no_crossing_repeats_a_signoff_corner():
    def key(corner):
        return corner.process, corner.vdd, corner.temperature, corner.passives.res, corner.passives.cap

    signoff = {key(corner) for corner in signoff_corners(LIMITS)}
    assert len(CROSSINGS) == 12 and len({key(corner) for corner in CROSSINGS}) == 12
    assert not signoff & {key(corner) for corner in CROSSINGS}
    assert all(corner.passives.temperature == corner.temperature for corner in CROSSINGS)


def test_deck_holds_title_header_netlist_and_bench_in_order(tmp_path):
    corner = CROSSINGS[0]
    body = bench_text("openloop", BENCHES)
    lines = deck(corner, "openloop", body, tmp_path / "amplifier.spice").splitlines()
    header = corner_header(corner)
    assert lines[0] == "openloop bench at crossing ss_cold_low: ss, 2.97 V, -40 C, res high, cap high"
    assert lines[1:1 + len(header)] == header
    assert lines[1 + len(header)] == f".include {(tmp_path / 'amplifier.spice').resolve()}"
    assert lines[-len(body):] == body
    assert (BENCHES / "openloop.sp").read_text().splitlines()[0] not in lines


def test_node_sets_of_the_case_replace_the_fitted_ones():
    body = bench_text("openloop", BENCHES)
    nodes = {net: 1.0 + index / 1000 for index, net in enumerate(NODESET_NETS)}
    replaced = with_node_sets(body, nodeset_lines_at(nodes))
    assert len([line for line in replaced if line.startswith(".nodeset")]) == 1
    assert "v(xdut.o1)=1.002" in "\n".join(replaced) and "vdd-3.3" not in "\n".join(replaced)
    assert [line for line in replaced if not line.startswith((".nodeset", "+"))] == \
        [line for line in body if not line.startswith((".nodeset", "+"))]


def test_bench_without_node_sets_fails():
    body = [line for line in bench_text("op", BENCHES) if not line.startswith((".nodeset", "+"))]
    with pytest.raises(CrossingError, match="no .nodeset block"):
        with_node_sets(body, [".nodeset v(outp)=1.65"])


def test_deck_fails_on_missing_kit(tmp_path):
    with pytest.raises(RunError, match="the kit has no"):
        deck(CROSSINGS[0], "op", bench_text("op", BENCHES), tmp_path / "amplifier.spice", kit=tmp_path / "nokit")


# one small run

def test_op_bench_at_one_crossing(tmp_path):
    netlist = spice.write(amplifier(load_design(DESIGN)), tmp_path / "amplifier.spice")
    tt = next(corner for corner in CROSSINGS if corner.name == "tt_res_low_cap_high")
    runs, verdicts, lines = cross(DESIGN, LIMITS, netlist, BENCHES, tmp_path / "crossings", 1, (tt,), ("op",))
    assert [run.reason for run in runs] == [None]
    assert [(verdict.row.name, verdict.status) for verdict in verdicts] == [("supply_current", "met"),
                                                                           ("output_cm_error", "met")]
    assert 250 < runs[0].figures["idd_ua"] < 450
    assert lines[-1].startswith("crossings: 1 runs at 1 cases, 0 misses, 0 failed runs")
    with open(tmp_path / "crossings" / "crossings.csv", newline="") as handle:
        assert [entry["verdict"] for entry in csv.DictReader(handle)] == ["met", "met"]
