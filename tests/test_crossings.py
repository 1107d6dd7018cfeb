import csv
import shutil
import sys
from pathlib import Path

import pytest

from almar import crossings, spice
from almar.blocks.amplifier import signoff_corners
from almar.blocks.amplifier_schematic import amplifier, load_design
from almar.crossings import (CASES, Condition, CrossingError, Figure, Gap, Row, by_condition, calls_at, cross,
                             crossing_config, extremes, least, read_benches, read_call, read_log, read_printout,
                             read_rows, read_values, revision, run_call, write_config)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "amplifier.toml"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
DESIGN = ROOT / "design" / "amplifier.json"
FIXTURES = ROOT / "tests" / "fixtures" / "crossings"

BENCHES = read_benches(CONFIG)
ROWS = read_rows(LIMITS, BENCHES)
LOCKED = {corner.name: corner for corner in signoff_corners(LIMITS)}

FS_LOW = Condition("fs_hot_high", 27.0, 2.97)
TT_COLD = Condition("tt", -40.0, 3.63)
TT_CROSSING = Condition("tt_res_low_cap_high")

GAIN = Row("dc_gain", "openloop", "gain_db", 60.0, None, "dB")
CURRENT = Row("supply_current", "op", "idd_ua", None, 500.0, "uA")
COMMON_MODE = Row("output_cm_error", "op", "vocm_error_mv", -20.0, 20.0, "mV")
NOISE = Row("noise_1khz", "noise", "density_1k_nv", None, None, "nV/rtHz")


def fixture_call(condition, part, folder=FIXTURES):
    return next(call for call in calls_at(condition, CONFIG, BENCHES, folder, 3) if call.part == part)


def copied_call(tmp_path, condition, part):
    shutil.copytree(FIXTURES / condition.name, tmp_path / condition.name)
    return fixture_call(condition, part, tmp_path)


def figure(row, value, condition=TT_COLD, status="met", where=None):
    return Figure(condition, row, status, value, where or condition.corner)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# rows and margins

def test_rows_are_every_row_of_the_benches():
    names = [row.name for row in ROWS]
    assert "amplifier.area_um2" not in [f"{row.bench}.{row.figure}" for row in ROWS]
    assert names[:3] == ["supply_current", "output_cm_error", "output_cm_error_mismatch"]
    assert {"psrr_differential", "cmrr", "noise_total", "slew_rate"} <= set(names)
    rows = {row.name: row for row in ROWS}
    assert rows["psrr_differential"].samples == 40 and rows["psrr_differential"].kind == "stretch"
    assert rows["offset_sigma"].limit() == "sigma at most 3 mV"
    assert rows["output_cm_error_mismatch"].limit() == "-20 to 20 mV, every sample"
    assert rows["noise_total"].kind == "printed" and rows["noise_total"].margin(31.3) is None


@pytest.mark.parametrize("row, value, inside", [
    (GAIN, 59.99, False), (GAIN, 60.01, True),
    (CURRENT, 500.01, False), (CURRENT, 499.99, True),
    (COMMON_MODE, -20.01, False), (COMMON_MODE, -19.99, True),
    (COMMON_MODE, 20.01, False), (COMMON_MODE, 19.99, True),
])
def test_margin_just_past_and_just_inside_each_limit(row, value, inside):
    assert (row.margin(value) > 0) == inside


def test_row_with_both_limits_takes_the_nearer():
    assert COMMON_MODE.margin(-1.5) == pytest.approx(18.5)
    assert COMMON_MODE.margin(4.0) == pytest.approx(16.0)


@pytest.mark.parametrize("entry, says", [
    ('figure = "gain_db"\nmin = 60\n', "not bench.name"),
    ('figure = "openloop.gain_db"\nmin = "60"\n', "not a number"),
    ('figure = "openloop.gain_db"\nmin = 60\nsamples = "40"\n', "not a count"),
])
def test_garbled_row_fails(tmp_path, entry, says):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "dc_gain"\n{entry}')
    with pytest.raises(CrossingError, match=says):
        read_rows(path, BENCHES)


def test_configuration_without_benches_fails(tmp_path):
    path = tmp_path / "amplifier.toml"
    path.write_text('include = "signoff/amplifier.limits.toml"\n')
    with pytest.raises(CrossingError, match="names no benches"):
        read_benches(path)


# least, greatest and worst of a condition

@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_in_either_order(reverse):
    found = [figure(GAIN, 103.2, FS_LOW), figure(GAIN, 97.3, TT_COLD), figure(COMMON_MODE, 4.0, FS_LOW),
             figure(COMMON_MODE, -5.8, TT_COLD)]
    found = least(found[::-1] if reverse else found)
    assert (found["dc_gain"].condition, found["dc_gain"].value) == (TT_COLD, 97.3)
    assert (found["output_cm_error"].condition, found["output_cm_error"].value) == (TT_COLD, -5.8)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_and_greatest_printed_figure_in_either_order(reverse):
    found = [figure(NOISE, 262.1, TT_CROSSING), figure(NOISE, 236.1, TT_COLD), figure(NOISE, 297.8, FS_LOW)]
    low, high = extremes(found[::-1] if reverse else found)["noise_1khz"]
    assert (low.condition, high.condition) == (TT_COLD, FS_LOW)
    assert least(found) == {}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sample_of_a_condition_in_either_order(reverse):
    row = Row("output_cm_error_mismatch", "op", "vocm_error_mv", -20.0, 20.0, "mV", 40)
    found = [figure(row, value, TT_COLD, where=f"tt temp=-40.0 vdd=3.63 sample {number}")
             for number, value in ((1, 18.5), (2, -19.2), (3, 12.0))]
    found += [figure(row, 3.0, FS_LOW, where="fs_hot_high temp=27.0 vdd=2.97 sample 1")]
    worst = by_condition(found[::-1] if reverse else found)
    assert worst[TT_COLD, row.name].value == -19.2
    assert TT_COLD.place(worst[TT_COLD, row.name].where) == "tt, -40 C, 3.63 V, sample 2"
    assert worst[FS_LOW, row.name].value == 3.0


# conditions and calls

@pytest.mark.parametrize("condition, where, holds", [
    (TT_COLD, "tt temp=-40.0 vdd=3.63", True),
    (TT_COLD, "tt temp=-40.0 vdd=3.63 sample 12", True),
    (TT_COLD, "tt temp=-40.0 vdd=3.63, sigma of 40 samples", True),
    (TT_COLD, "tt temp=27.0 vdd=3.63", False),
    (TT_COLD, "tt temp=-40.0", False),
    (TT_COLD, "tt", False),
    (TT_COLD, "ss_hot_low temp=-40.0 vdd=3.63", False),
    (TT_COLD, "tt temp=cold vdd=3.63", False),
    (TT_CROSSING, "tt_res_low_cap_high sample 3", True),
    (TT_CROSSING, "tt_res_low_cap_high temp=27.0", False),
    (TT_CROSSING, "", False),
])
def test_place_belongs_to_its_condition(condition, where, holds):
    assert condition.holds(where) == holds


def test_calls_of_a_condition(tmp_path):
    calls = calls_at(TT_COLD, CONFIG, BENCHES, tmp_path, 40)
    assert [call.part for call in calls] == ["benches", "samples"]
    assert calls[0].command(2)[:3] == ["signoff", "sim", str(CONFIG)]
    assert "op" not in calls[0].benches and len(calls[0].benches) == len(BENCHES) - 1
    assert calls[1].command(1)[3:] == ["op", "--corner", "tt", "--at", "temp=-40", "--at", "vdd=3.63", "--samples",
                                       "40", "--seed", "0", "--out", str(tmp_path / "tt_temp_-40_vdd_3.63" /
                                                                         "samples"), "-j", "1"]
    assert calls[1].log == tmp_path / "tt_temp_-40_vdd_3.63" / "samples.log"
    crossing = calls_at(TT_CROSSING, tmp_path / "amplifier.toml", BENCHES, tmp_path)[0].command(1)
    assert "--at" not in crossing and crossing[2] == str(tmp_path / "amplifier.toml")


# sign-off's reports

def test_clean_crossing_gives_every_figure():
    figures, gaps = read_call(fixture_call(TT_CROSSING, "samples"), ROWS)
    assert gaps == []
    assert {entry.status for entry in figures} == {"met"}
    rows = [entry.row.name for entry in figures]
    assert rows.count("output_cm_error_mismatch") == 3
    sigma = next(entry for entry in figures if entry.row.name == "offset_sigma")
    assert sigma.value == pytest.approx(1.35768308689344)
    figures, gaps = read_call(fixture_call(TT_CROSSING, "benches"), ROWS)
    assert gaps == [] and "psrr_differential" not in [entry.row.name for entry in figures]


def test_operating_point_failure_names_each_bench_with_signoffs_reason():
    figures, gaps = read_call(fixture_call(FS_LOW, "benches"), ROWS)
    assert [gap.bench for gap in gaps] == ["openloop", "step", "cmstep", "psrr", "noise", "cmrr"]
    assert {gap.reason.split(",")[0] for gap in gaps} == {
        "ngspice: Error: The operating point could not be simulated successfully."}
    assert gaps[0].log.endswith("spec/openloop/fs_hot_high_temp_27.0_vdd_2.97/run.log")
    assert {entry.row.name for entry in figures} == {"cm_phase_margin", "wake_settling", "powerdown_current"}
    figures, gaps = read_call(fixture_call(FS_LOW, "samples"), ROWS)
    assert [gap.what for gap in gaps] == ["op", "op, mismatch samples"]
    assert gaps[1].reason.startswith("2 of 3 runs failed: ngspice: Error: The operating point")
    assert figures == []


def test_divide_error_voids_the_step_bench_alone():
    figures, gaps = read_call(fixture_call(TT_COLD, "benches"), ROWS)
    assert [(gap.bench, gap.reason) for gap in gaps] == [("step", "ngspice: Error: argument out of range for divide")]
    names = {entry.row.name for entry in figures}
    assert "step_settling" not in names and "slew_rate" not in names and "cm_step_settling" in names


def test_failed_sample_voids_the_sampled_rows_only():
    figures, gaps = read_call(fixture_call(TT_COLD, "samples"), ROWS)
    assert [gap.what for gap in gaps] == ["op, mismatch samples"]
    assert "out of range for ^" in gaps[0].reason
    assert {entry.row.name for entry in figures} == {"supply_current", "output_cm_error"}


def test_missing_values_file_fails(tmp_path):
    call = copied_call(tmp_path, TT_CROSSING, "benches")
    (call.out / "spec" / "values.csv").unlink()
    with pytest.raises(CrossingError, match="tt_res_low_cap_high: signoff sim left no values file"):
        read_call(call, ROWS)


@pytest.mark.parametrize("old, new, says", [
    ("row,where,value,unit,netlist", "row,value,unit", "starts with row, value, unit"),
    ("114.174", "nan", "'nan', not a number"),
    ("114.174", "114.1.74", "'114.1.74', not a number"),
    ("114.174,dB,schematic", "114.174,dB", "4 fields, not 5"),
    ("dc_gain,tt_res_low_cap_high,", "dc_gain,tt_res_high_cap_low,", "given at tt_res_high_cap_low, not at"),
    ("dc_gain,tt_res_low_cap_high,114.174,dB", "dc_gain,tt_res_low_cap_high,114.174,mB", "in 'mB', not in 'dB'"),
    ("dc_gain,", "dc_gain_spare,", "gives row dc_gain_spare, which this call does not run"),
])
def test_garbled_values_file_fails(tmp_path, old, new, says):
    call = copied_call(tmp_path, TT_CROSSING, "benches")
    edit(call.out / "spec" / "values.csv", old, new)
    with pytest.raises(CrossingError, match=says):
        read_call(call, ROWS)


def test_missing_printout_fails(tmp_path):
    call = copied_call(tmp_path, TT_CROSSING, "benches")
    call.log.unlink()
    with pytest.raises(CrossingError, match="no printout of signoff sim"):
        read_call(call, ROWS)


@pytest.mark.parametrize("old, new, says", [
    ("Not a sign-off.", "", "stops before signoff sim's closing line"),
    ("cmstep tt_res_low_cap_high:", "cmstep_spare tt_res_low_cap_high:", "nothing on the cmstep run"),
    ("wake tt_res_low_cap_high:", "wake tt_res_high_cap_low:", "wake ran at tt_res_high_cap_low"),
    ("row dc_gain, met", "row dc_gain, passed", "row dc_gain is 'passed on the schematic', which is no verdict"),
    ("row dc_gain, met", "row dc_gain_spare, met", "printed no verdict on row dc_gain"),
    ("row dc_gain, met", "row cm_phase_margin, met", "row cm_phase_margin is printed twice"),
    ("row dc_gain, met on the schematic: 114.174 dB (at least 60) at tt_res_low_cap_high",
     "row dc_gain, not measured: the run gave no value", "row dc_gain is not measured, yet the values file gives it"),
])
def test_garbled_printout_fails(tmp_path, old, new, says):
    call = copied_call(tmp_path, TT_CROSSING, "benches")
    edit(call.log, old, new)
    with pytest.raises(CrossingError, match=says):
        read_call(call, ROWS)


def test_verdict_without_a_value_fails(tmp_path):
    call = copied_call(tmp_path, TT_CROSSING, "benches")
    values = call.out / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("dc_gain,")))
    with pytest.raises(CrossingError, match="row dc_gain is met, yet the values file does not give it"):
        read_call(call, ROWS)


def test_printout_without_a_sampled_run_fails(tmp_path):
    call = copied_call(tmp_path, TT_CROSSING, "samples")
    edit(call.log, "op tt_res_low_cap_high mismatch:", "op_spare tt_res_low_cap_high mismatch:")
    with pytest.raises(CrossingError, match="nothing on the op mismatch samples at tt_res_low_cap_high"):
        read_printout(call.log, TT_CROSSING, ("op",), 3)


def test_values_file_is_read_whole():
    found = read_values(FIXTURES / "tt_temp_-40_vdd_3.63" / "benches" / "spec" / "values.csv", TT_COLD)
    assert ("dc_gain", "tt temp=-40.0 vdd=3.63", 119.698, "dB") in found


# configuration of the crossings

def test_generated_configuration_adds_the_twelve_corners(tmp_path):
    text = crossing_config("signoff/amplifier.toml")
    assert text.splitlines()[1] == 'include = "signoff/amplifier.toml"'
    assert text.count("[[corner]]") == 12
    assert 'name = "sf_cold_high"\nprocess = "sf"\nvdd = 3.63\ntemp = -40\nres = "low"\ncap = "high"' in text


def test_signoff_accepts_the_generated_configuration(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = write_config(tmp_path / "amplifier.toml", "signoff/amplifier.toml", LOCKED)
    assert path.read_text() == crossing_config("signoff/amplifier.toml")


def fake(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    path.chmod(0o755)
    return str(path)


def test_refused_configuration_fails(tmp_path):
    program = fake(tmp_path, "signoff", "#!/bin/sh\necho 'SIGNOFF ERROR: corner ss_cold_low: no such kit nokit'\n"
                                        "exit 2\n")
    with pytest.raises(CrossingError, match="refuses the configuration: SIGNOFF ERROR: corner ss_cold_low"):
        write_config(tmp_path / "amplifier.toml", "signoff/amplifier.toml", LOCKED, program=program)


def test_killed_validation_refuses_the_configuration(tmp_path):
    program = fake(tmp_path, "signoff", "#!/bin/sh\nkill -KILL $$\n")
    with pytest.raises(CrossingError, match="signoff validate refuses the configuration: exit status -9"):
        write_config(tmp_path / "amplifier.toml", "signoff/amplifier.toml", LOCKED, program=program)


def test_crossing_named_as_a_locked_corner_fails(tmp_path):
    cases = CASES + (("tt", "tt", 3.3, 27, "low", "low"),)
    with pytest.raises(CrossingError, match="tt share a name with a locked corner"):
        write_config(tmp_path / "amplifier.toml", "signoff/amplifier.toml", LOCKED, cases)


def test_crossings_differ_from_the_locked_corners():
    def key(process, vdd, temperature, res, cap):
        return process, float(vdd), float(temperature), res, cap

    locked = {key(corner.process, corner.vdd, corner.temperature, corner.passives.res, corner.passives.cap)
              for corner in LOCKED.values()}
    cases = {key(*case[1:]) for case in CASES}
    assert len(CASES) == 12 and len(cases) == 12 and not locked & cases


# runs through a stand-in for signoff

STAND_IN = """#!{python}
import shutil
import sys
from pathlib import Path

arguments = sys.argv[1:]
if arguments[0] == "validate":
    sys.exit(0)
out = Path(arguments[arguments.index("--out") + 1])
source = Path({fixtures!r}) / out.parent.name
shutil.rmtree(out, ignore_errors=True)
(out / "spec").mkdir(parents=True)
shutil.copyfile(source / out.name / "spec" / "values.csv", out / "spec" / "values.csv")
text = (source / f"{{out.name}}.log").read_text()
print(text, end="")
sys.exit(1 if "not measured" in text else 0)
"""


def stand_in(tmp_path):
    return fake(tmp_path, "signoff", STAND_IN.format(python=sys.executable, fixtures=str(FIXTURES)))


def test_signoff_that_cannot_read_its_configuration_fails(tmp_path):
    program = fake(tmp_path, "signoff", "#!/bin/sh\necho 'SIGNOFF ERROR: no such file'\nexit 2\n")
    with pytest.raises(CrossingError, match="tt, -40 C, 3.63 V: signoff sim exited with 2"):
        run_call(fixture_call(TT_COLD, "benches", tmp_path), ROWS, program=program)
    assert "SIGNOFF ERROR" in fixture_call(TT_COLD, "benches", tmp_path).log.read_text()


def test_signoff_killed_after_writing_its_reports_fails(tmp_path):
    # the stand-in leaves complete reports, so only the exit status tells of the kill
    program = fake(tmp_path, "killed", f"#!/bin/sh\n{stand_in(tmp_path)} \"$@\"\nkill -KILL $$\n")
    call = fixture_call(TT_CROSSING, "benches", tmp_path / "runs")
    with pytest.raises(CrossingError, match="tt_res_low_cap_high: signoff sim exited with -9"):
        run_call(call, ROWS, program=program)


def before_the_sigma_row(tmp_path):
    """The configuration as it stood when the fixtures were recorded, before it held output_cm_error_sigma."""
    text = CONFIG.read_text()
    start = text.index('[[spec]]\nname = "output_cm_error_sigma"')
    path = tmp_path / "recorded.toml"
    path.write_text(text[:start] + text[text.index("[[", start + 2):])
    return path


def test_rows_are_read_through_the_include():
    rows = {row.name: row for row in read_rows(CONFIG, BENCHES)}
    assert set(rows) > {row.name for row in ROWS}
    assert rows["output_cm_error_sigma"] == Row("output_cm_error_sigma", "op", "vocm_error_mv", None, 4.0, "mV", 40,
                                                "sigma")


def test_row_in_two_files_fails(tmp_path):
    path = tmp_path / "amplifier.toml"
    path.write_text(f'include = "{LIMITS.as_posix()}"\n\n[[spec]]\nname = "dc_gain"\nfigure = "openloop.gain_db"\n'
                    f'min = 70\n')
    with pytest.raises(CrossingError, match="row dc_gain stands in .*amplifier.toml as well"):
        read_rows(path, BENCHES)


def test_missing_include_fails(tmp_path):
    path = tmp_path / "amplifier.toml"
    path.write_text(f'include = "{(tmp_path / "limits.toml").as_posix()}"\n')
    with pytest.raises(CrossingError, match="limits.toml: cannot read the rows"):
        read_rows(path, BENCHES)


def test_runner_lists_each_condition_without_a_figure(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = spice.write(amplifier(load_design(DESIGN)), tmp_path / "amplifier.spice")
    git = fake(tmp_path, "git", "#!/bin/sh\ncase $1 in rev-parse) echo abc1234 ;; esac\n")
    config = before_the_sigma_row(tmp_path)
    study, lines = cross("python -m almar.crossings --samples 3", 2, config, LIMITS, DESIGN, netlist,
                         tmp_path / "runs", tmp_path / "doc", ["tt"], (-40.0,), (3.63,), ["tt_res_low_cap_high"],
                         3, program=stand_in(tmp_path), git=git)
    assert [condition.name for condition in study.conditions] == ["tt_temp_-40_vdd_3.63", "tt_res_low_cap_high"]
    assert [gap.what for gap in study.gaps] == ["op, mismatch samples", "step"]
    assert (tmp_path / "runs" / "amplifier.toml").read_text() == crossing_config(config)
    assert lines[-1].startswith("crossings: 4 signoff sim calls at 2 conditions")
    assert "conditions without a figure: 1" in lines[-1]
    assert any(line.startswith("no figure: tt, -40 C, 3.63 V, step: ngspice: Error: argument out of range")
               for line in lines)

    page = (tmp_path / "doc" / "crossings.rst").read_text()
    assert page.startswith(".. written by python -m almar.crossings\n")
    assert "``python -m almar.crossings --samples 3`` at commit abc1234" in page
    assert "It covered 1 of the 45 conditions of the locked corners and 1 of the 12 crossings." in page
    assert "   * - tt, -40 C, 3.63 V\n     - step\n     - ngspice: Error: argument out of range for divide" in page
    assert "   * - dc_gain\n     - binding\n     - at least 60 dB\n     - 114.2 dB\n     - tt_res_low_cap_high" in page
    with open(tmp_path / "runs" / "crossings.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert ("tt_temp_-40_vdd_3.63", "step", "no figure") in [(row["condition"], row["bench"], row["status"])
                                                               for row in rows]


@pytest.mark.parametrize("gaps, code", [((), 0), ((Gap(TT_COLD, "step", "ngspice: Error"),), 1)])
def test_runner_exits_non_zero_on_a_condition_without_a_figure(monkeypatch, gaps, code):
    class Found:
        pass

    found = Found()
    found.gaps = gaps
    monkeypatch.setattr(crossings, "cross", lambda *arguments, **settings: (found, ["crossings: done"]))
    assert crossings.main(["--cases", "", "--corners", "tt"]) == code


def test_unknown_crossing_fails(capsys):
    assert crossings.main(["--cases", "tt_nowhere"]) == 1
    assert "no crossing tt_nowhere" in capsys.readouterr().err


@pytest.mark.parametrize("ending, code", [("exit 128", 128), ("kill -KILL $$", -9)])
def test_failed_git_fails(tmp_path, ending, code):
    git = fake(tmp_path, "git", f"#!/bin/sh\necho abc1234\n{ending}\n")
    with pytest.raises(CrossingError, match=f"git rev-parse --short HEAD exited with {code}"):
        revision(git)


# ngspice logs

LOG = "settle_us = 1.25\ngain_db = 96.1\n"


@pytest.mark.parametrize("text, returncode, reason", [
    (LOG, 0, None),
    (LOG, 1, "ngspice exited with 1"),
    (LOG, -9, "ngspice exited with -9"),
    ("settle_us = 1.25\n", 0, "ngspice printed no gain_db"),
    ("settle_us = 1.2.5\ngain_db = 96.1\n", 0, "ngspice printed settle_us = 1.2.5, not a number"),
    (LOG + "Error: no such vector settle\n", 0, "Error: no such vector settle"),
])
def test_ngspice_log_is_read_with_its_exit_status(text, returncode, reason):
    assert read_log(text, returncode, ["settle_us", "gain_db"])[1] == reason
