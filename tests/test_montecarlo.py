import csv
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from almar import montecarlo as study
from almar.blocks.amplifier import signoff_corners
from almar.crossings import Row, crossing_config
from almar.montecarlo import (ADDED, AIMS, AXES, GENERATOR, RUNS, MonteCarloError, Sample, Spread, add_conditions,
                              added_corners, aims_of, bin_edges, check_runs, histogram_svg, judge, nearest, read_rows,
                              read_samples, simulate, spread, write_documents)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "amplifier.toml"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
FIXTURES = ROOT / "tests" / "fixtures" / "montecarlo"
FIXTURE = FIXTURES / "ss_hot_low"
CORNERS = {corner.name: corner for corner in signoff_corners(LIMITS)}
SS_HOT_LOW = CORNERS["ss_hot_low"]
FS_HOT_3V1 = replace(CORNERS["fs_hot_high"], name="fs_hot_3v1", vdd=3.1,
                     passives=replace(CORNERS["fs_hot_high"].passives, res="high"))

COMMON_MODE = Row("output_cm_error_mismatch", "op", "vocm_error_mv", -20.0, 20.0, "mV", 40)
COMMON_MODE_SIGMA = Row("output_cm_error_sigma", "op", "vocm_error_mv", None, 4.0, "mV", 40, "sigma")
OFFSET = Row("offset_sigma", "op", "offset_mv", None, 3.0, "mV", 40, "sigma", True)
SUPPLY = Row("psrr_differential", "psrr", "diff_db", 50.0, None, "dB", 40, None, True)
COMMON_INPUT = Row("cmrr", "cmrr", "cmrr_db", 50.0, None, "dB", 40, None, True)


def samples(figure, values):
    return [Sample(number, number, {figure: value}) for number, value in enumerate(values, 1)]


def sample_log(folder, number, bench="op"):
    return folder / "spec" / bench / f"ss_hot_low_sample_{number}" / "run.log"


@pytest.fixture
def runs(tmp_path):
    return shutil.copytree(FIXTURE, tmp_path / "ss_hot_low")


@pytest.fixture
def root(monkeypatch):
    # the configuration includes its limits by a path from the project's root
    monkeypatch.chdir(ROOT)
    return ROOT


def program(folder, name, body):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def spread_of(mean, sigma):
    return Spread(500, mean, sigma, mean - 3 * sigma, mean + 3 * sigma)


def aim_verdicts(mean, sigma):
    return {verdict.name: verdict for verdict in aims_of({("tt", "op", "vocm_error_mv"): spread_of(mean, sigma)})}


# sample logs

def test_fixture_gives_every_sample_and_its_seed():
    found = read_samples(FIXTURE, SS_HOT_LOW, 3)
    assert [sample.number for sample in found] == [1, 2, 3]
    assert [sample.seed for sample in found] == [1, 2, 3]
    assert found[0].figures == {"offset_mv": pytest.approx(0.69888802534),
                                "vocm_error_mv": pytest.approx(-11.49884963)}
    assert found[1].figures["offset_mv"] == pytest.approx(-1.968134875)


@pytest.mark.parametrize("bench, figure, values", [
    ("psrr", "diff_db", [76.039300709, 86.216413441, 77.398308452]),
    ("cmrr", "cmrr_db", [75.281958654, 85.362361218, 79.161693762]),
])
def test_rejection_fixture_gives_every_sample(bench, figure, values):
    found = read_samples(FIXTURE, SS_HOT_LOW, 3, bench=bench, figures=(figure,))
    assert [sample.seed for sample in found] == [1, 2, 3]
    assert [sample.figures[figure] for sample in found] == pytest.approx(values)


def test_rejection_sample_without_its_figure_fails(runs):
    log = sample_log(runs, 2, "psrr")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("diff_db")))
    with pytest.raises(MonteCarloError, match="ss_hot_low psrr sample 2: ngspice printed no diff_db"):
        read_samples(runs, SS_HOT_LOW, 3, bench="psrr", figures=("diff_db",))


def test_missing_sample_fails(runs):
    shutil.rmtree(sample_log(runs, 2).parent)
    with pytest.raises(MonteCarloError, match="ss_hot_low op sample 2: signoff sim left no run log"):
        read_samples(runs, SS_HOT_LOW, 3)


@pytest.mark.parametrize("value", ["-1.96.8", "nan"])
def test_garbled_value_fails(runs, value):
    log = sample_log(runs, 3)
    log.write_text(log.read_text().replace("-1.261198697e+00", value))
    with pytest.raises(MonteCarloError, match=f"ss_hot_low op sample 3: ngspice printed vocm_error_mv = {value}"):
        read_samples(runs, SS_HOT_LOW, 3)


def test_missing_figure_fails(runs):
    log = sample_log(runs, 1)
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("offset_mv")))
    with pytest.raises(MonteCarloError, match="ss_hot_low op sample 1: ngspice printed no offset_mv"):
        read_samples(runs, SS_HOT_LOW, 3)


def test_error_line_fails(runs):
    log = sample_log(runs, 1)
    log.write_text(log.read_text() + 'Error: RHS "v(nosuchnode)" invalid\n')
    with pytest.raises(MonteCarloError, match="ss_hot_low op sample 1: Error: RHS"):
        read_samples(runs, SS_HOT_LOW, 3)


def test_wrong_count_fails():
    with pytest.raises(MonteCarloError, match="ss_hot_low: signoff sim left 3 samples .* 2 were asked for"):
        read_samples(FIXTURE, SS_HOT_LOW, 2)
    with pytest.raises(MonteCarloError, match="ss_hot_low op sample 4: signoff sim left no run log"):
        read_samples(FIXTURE, SS_HOT_LOW, 4)


def test_samples_of_another_corner_fail():
    with pytest.raises(MonteCarloError, match="runs at ss, 2.97 V, 125 C, not at fs, 3.63 V, 125 C"):
        read_samples(FIXTURE, replace(SS_HOT_LOW, process="fs", vdd=3.63), 3)


@pytest.mark.parametrize("old, new, says", [
    ("corners/ss.spice", "corners/fs.spice", "runs at fs, 2.97 V, 125 C, not at ss, 2.97 V, 125 C"),
    (".param vdd=2.97", ".param vdd=2.98", "runs at ss, 2.98 V, 125 C, not at ss, 2.97 V, 125 C"),
    (".temp 125", ".temp 124.9", "runs at ss, 2.97 V, 124.9 C, not at ss, 2.97 V, 125 C"),
    (".temp 125", ".temp hot", "gives temperature hot and vdd 2.97, not numbers"),
    (".temp 125", "", "gives its temperature as nothing"),
])
def test_deck_off_its_corner_fails(runs, old, new, says):
    deck = sample_log(runs, 2).with_name("run.sp")
    text = deck.read_text()
    assert old in text
    deck.write_text(text.replace(old, new))
    with pytest.raises(MonteCarloError, match=f"ss_hot_low sample 2: .* {re.escape(says)}"):
        read_samples(runs, SS_HOT_LOW, 3)


def test_sample_without_mismatch_fails(runs):
    deck = sample_log(runs, 2).with_name("run.sp")
    deck.write_text(deck.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    with pytest.raises(MonteCarloError, match="ss_hot_low sample 2: .* draws no mismatch"):
        read_samples(runs, SS_HOT_LOW, 3)


def test_deck_whose_repeated_lines_disagree_fails(runs):
    deck = sample_log(runs, 1).with_name("run.sp")
    text = deck.read_text()
    last = text.rindex(".param vdd=2.97")
    deck.write_text(text[:last] + ".param vdd=3.3" + text[last + len(".param vdd=2.97"):])
    with pytest.raises(MonteCarloError, match="ss_hot_low sample 1: .* gives its vdd as 2.97, 3.3"):
        read_samples(runs, SS_HOT_LOW, 3)


@pytest.mark.parametrize("ending, code", [("exit 2", 2), ("kill -KILL $$", -9)])
def test_failed_signoff_sim_fails(tmp_path, ending, code):
    signoff = program(tmp_path, "signoff", ending)
    with pytest.raises(MonteCarloError, match=f"ss_hot_low: signoff sim exited with {code};"):
        simulate("signoff/amplifier.toml", "ss_hot_low", 3, tmp_path / "out", 1, program=signoff)


def test_signoff_sim_that_misses_a_row_goes_on(tmp_path):
    signoff = program(tmp_path, "signoff", "exit 1")
    command = simulate("signoff/amplifier.toml", "ss_hot_low", 3, tmp_path / "out", 1, program=signoff)
    assert command[:2] == [signoff, "sim"]


def test_samples_of_an_earlier_run_are_not_read(tmp_path):
    out = shutil.copytree(FIXTURE, tmp_path / "out")
    signoff = program(tmp_path, "signoff", "exit 1")
    simulate("signoff/amplifier.toml", "ss_hot_low", 3, out, 1, program=signoff)
    with pytest.raises(MonteCarloError, match="ss_hot_low op sample 1: signoff sim left no run log"):
        read_samples(out, SS_HOT_LOW, 3)


# the added condition

def test_added_fixture_gives_every_sample_at_seed_1():
    found = read_samples(FIXTURES / "fs_hot_3v1", FS_HOT_3V1, 3, seed=1)
    assert [sample.number for sample in found] == [10001, 10002, 10003]
    assert [sample.seed for sample in found] == [10001, 10002, 10003]
    assert [sample.figures["vocm_error_mv"] for sample in found] == pytest.approx(
        [-1.204613932, 2.6422209787, -8.130062179])


def test_added_sample_without_the_cm_error_fails(tmp_path):
    runs = shutil.copytree(FIXTURES / "fs_hot_3v1", tmp_path / "fs_hot_3v1")
    log = runs / "spec" / "op" / "fs_hot_3v1_sample_10002" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("vocm_error_mv")))
    with pytest.raises(MonteCarloError, match="fs_hot_3v1 op sample 10002: ngspice printed no vocm_error_mv"):
        read_samples(runs, FS_HOT_3V1, 3, seed=1)


def test_added_sample_without_its_log_fails(tmp_path):
    runs = shutil.copytree(FIXTURES / "fs_hot_3v1", tmp_path / "fs_hot_3v1")
    (runs / "spec" / "op" / "fs_hot_3v1_sample_10003" / "run.log").unlink()
    with pytest.raises(MonteCarloError, match="fs_hot_3v1 op sample 10003: signoff sim left no run log"):
        read_samples(runs, FS_HOT_3V1, 3, seed=1)


def test_added_samples_at_the_locked_corner_fail():
    with pytest.raises(MonteCarloError, match="runs at fs, 3.1 V, 125 C, not at fs, 3.63 V, 125 C"):
        read_samples(FIXTURES / "fs_hot_3v1", replace(CORNERS["fs_hot_high"], name="fs_hot_3v1"), 3, seed=1)


def test_added_condition_is_written_and_validated(tmp_path):
    calls = tmp_path / "calls"
    signoff = program(tmp_path, "signoff", f'echo "$@" >> {calls}')
    generated, corners = add_conditions(tmp_path / "runs", CONFIG, CORNERS, ADDED, signoff)
    assert generated == tmp_path / "runs" / "amplifier.toml"
    assert f'include = "{CONFIG.as_posix()}"' in generated.read_text()
    assert calls.read_text() == f"validate {generated}\n"
    corner = corners["fs_hot_3v1"]
    assert (corner.process, corner.vdd, corner.temperature, corner.passives.res, corner.passives.cap) == (
        "fs", 3.1, 125.0, "high", "high")


def test_refused_configuration_fails(tmp_path):
    signoff = program(tmp_path, "signoff", "echo 'corner fs_hot_3v1: unknown key volts' >&2; exit 2")
    with pytest.raises(MonteCarloError, match="refuses the configuration: corner fs_hot_3v1: unknown key volts"):
        add_conditions(tmp_path, CONFIG, CORNERS, ADDED, signoff)


@pytest.mark.parametrize("corners, says", [
    ((), "no \\[\\[corner\\]\\] entries"),
    ((("fs_hot_3v3", "fs", 3.3, 125, "high", "high"),), "no corner fs_hot_3v1"),
    ((("fs_hot_3v1", "fs", 3.3, 125, "high", "high"),),
     "corner fs_hot_3v1 is fs, 3.3 V, 125 C, resistors high and capacitors high, not fs, 3.1 V"),
    ((("fs_hot_3v1", "fs", 3.1, 125, "low", "high"),), "is fs, 3.1 V, 125 C, resistors low and capacitors high, not"),
])
def test_configuration_without_the_added_corner_fails(tmp_path, corners, says):
    path = tmp_path / "amplifier.toml"
    path.write_text(crossing_config(CONFIG, corners))
    with pytest.raises(MonteCarloError, match=says):
        added_corners(path, ADDED)


@pytest.mark.parametrize("runs, says", [
    ((("tt", 500, ("op",)), ("tt", 40, ("psrr", "op"))), "tt: op is run twice"),
    ((("tt", 500, ("op", "noise")),), "no figures are read from noise"),
    ((("tt", 1, ("op",)),), "1 samples of op give no spread"),
])
def test_runs_that_cannot_be_judged_fail(runs, says):
    with pytest.raises(MonteCarloError, match=says):
        check_runs(runs)


# statistics and rows

@pytest.mark.parametrize("values", [[1.0, 2.0, 4.0, 9.0], [9.0, 4.0, 2.0, 1.0]])
def test_spread_against_hand_values(values):
    values = spread(values)
    assert (values.count, values.mean, values.least, values.greatest) == (4, 4.0, 1.0, 9.0)
    assert values.sigma == pytest.approx((38 / 3) ** 0.5)
    with pytest.raises(MonteCarloError, match="at least two samples"):
        spread([1.0])


def test_rows_come_from_the_configuration_through_its_include(root):
    assert read_rows() == [COMMON_MODE, COMMON_MODE_SIGMA, OFFSET, SUPPLY, COMMON_INPUT]


def test_row_missing_from_the_configuration_fails(root, tmp_path):
    text = CONFIG.read_text()
    start = text.index('[[spec]]\nname = "output_cm_error_sigma"')
    end = text.index("[[", start + 2)
    path = tmp_path / "amplifier.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(MonteCarloError, match="no row output_cm_error_sigma, neither in it nor in a file it includes"):
        read_rows(path)


def test_configuration_whose_include_is_missing_fails(tmp_path):
    path = tmp_path / "amplifier.toml"
    path.write_text(f'include = "{(tmp_path / "limits.toml").as_posix()}"\n')
    with pytest.raises(MonteCarloError, match="limits.toml: cannot read the rows"):
        read_rows(path)


def test_row_in_two_files_fails(tmp_path):
    path = tmp_path / "amplifier.toml"
    path.write_text(f'include = "{LIMITS.as_posix()}"\n\n[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmin = 60\n'
                    f'samples = 40\n')
    with pytest.raises(MonteCarloError, match="row cmrr stands in .*amplifier.toml as well"):
        read_rows(path)


def test_op_runs_at_four_conditions_and_rejection_at_the_extreme_corners():
    assert [(name, count, benches) for name, count, benches in RUNS] == [
        ("tt", 500, ("op",)), ("ss_hot_low", 500, ("op",)), ("ss_hot_low", 40, ("psrr", "cmrr")),
        ("fs_hot_high", 500, ("op",)), ("fs_hot_high", 40, ("psrr", "cmrr")), ("fs_hot_3v1", 500, ("op",))]
    assert ADDED == (("fs_hot_3v1", "fs", 3.1, 125, "high", "high"),)


@pytest.mark.parametrize("entry, says", [
    ('figure = "psrr.cm_db"\nmin = 35\nsamples = 40\n', "judges psrr.cm_db, not one of diff_db"),
    ('figure = "psrr.diff_db"\nmin = 50\n', "has no samples"),
    ('figure = "psrr.diff_db"\nsamples = 40\n', "neither min nor max"),
    ('figure = "psrr.diff_db"\nmin = 50\nsamples = 40\nstatistic = "mean"\n', "takes the mean"),
    ('figure = "noise.total_uv"\nmax = 50\nsamples = 40\n', "not a figure of op, psrr, cmrr"),
])
def test_garbled_rejection_row_fails(tmp_path, entry, says):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "cmrr"\nfigure = "cmrr.cmrr_db"\nmin = 50\nsamples = 40\n\n'
                    f'[[spec]]\nname = "psrr_differential"\n{entry}')
    with pytest.raises(MonteCarloError, match=says):
        read_rows(path, ("cmrr", "psrr_differential"))


@pytest.mark.parametrize("statistic, says", [('"mean"', "takes the mean"), ("3", "takes the 3")])
def test_offset_row_of_another_statistic_fails(tmp_path, statistic, says):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "offset_sigma"\nfigure = "op.offset_mv"\nmax = 3\nunit = "mV"\nsamples = 40\n'
                    f'statistic = {statistic}\n')
    with pytest.raises(MonteCarloError, match=f"row offset_sigma {says} of its samples"):
        read_rows(path, ("offset_sigma",))


@pytest.mark.parametrize("value, status", [(49.999, "missed"), (50.001, "met"), (50.0, "met")])
def test_rejection_row_just_past_and_inside_its_limit(value, status):
    verdict = judge("fs_hot_high", SUPPLY, samples("diff_db", [95.2, value, 81.0]))
    assert (verdict.status, verdict.sample, verdict.value) == (status, 2, value)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_rejection_in_either_order(reverse):
    found = [Sample(number, number, {"cmrr_db": value}) for number, value in ((4, 81.3), (5, 72.0), (6, 99.9))]
    verdict = judge("ss_hot_low", COMMON_INPUT, found[::-1] if reverse else found)
    assert (verdict.sample, verdict.value) == (5, 72.0)
    assert verdict.margin == pytest.approx(22.0)


@pytest.mark.parametrize("value, status", [(20.001, "missed"), (-20.001, "missed"), (19.999, "met"),
                                           (-19.999, "met"), (20.0, "met")])
def test_every_sample_row_just_past_and_inside_each_limit(value, status):
    verdict = judge("ss_hot_low", COMMON_MODE, samples("vocm_error_mv", [3.0, value, -4.0]))
    assert (verdict.status, verdict.sample, verdict.value) == (status, 2, value)
    assert verdict.past == (status == "missed")


@pytest.mark.parametrize("sigma, status", [(3.001, "missed"), (2.999, "met")])
def test_sigma_row_just_past_and_inside_its_limit(sigma, status):
    # two samples at +-a have a sample sigma of a * sqrt(2)
    half = sigma / 2 ** 0.5
    verdict = judge("fs_hot_high", OFFSET, samples("offset_mv", [half, -half]))
    assert verdict.status == status and verdict.value == pytest.approx(sigma)
    assert verdict.sample is None


@pytest.mark.parametrize("sigma, status", [(4.001, "missed"), (3.999, "met")])
def test_cm_error_sigma_row_just_past_and_inside_its_limit(sigma, status):
    half = sigma / 2 ** 0.5
    verdict = judge("fs_hot_3v1", COMMON_MODE_SIGMA, samples("vocm_error_mv", [-2.0 + half, -2.0 - half]))
    assert verdict.status == status and verdict.value == pytest.approx(sigma)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sample_in_either_order(reverse):
    values = [(7, 18.5), (8, -19.2), (9, 12.0)]
    found = [Sample(number, number, {"vocm_error_mv": value}) for number, value in values]
    verdict = judge("tt", COMMON_MODE, found[::-1] if reverse else found)
    assert (verdict.sample, verdict.value) == (8, -19.2)
    assert verdict.margin == pytest.approx(0.8)


# aims

def test_reach_aim_is_the_limit_of_the_mismatch_row():
    reach = next(aim for aim in AIMS if aim.name == "cm_error_reach")
    assert (reach.mean, reach.sigmas) == (True, 4)
    assert reach.limit == COMMON_MODE.maximum == -COMMON_MODE.minimum


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reach, status", [(19.99, "met"), (20.01, "missed")])
def test_reach_aim_just_inside_and_past(sign, reach, status):
    verdict = aim_verdicts(sign * 2.0, (reach - 2.0) / 4)["cm_error_reach"]
    assert verdict.value == pytest.approx(reach) and verdict.status == status
    assert verdict.margin == pytest.approx(20.0 - reach)


@pytest.mark.parametrize("mean, status", [(-3.01, "missed"), (3.01, "missed"), (-2.99, "met"), (2.99, "met")])
def test_mean_aim_just_inside_and_past(mean, status):
    verdict = aim_verdicts(mean, 1.0)["cm_error_mean"]
    assert verdict.value == pytest.approx(abs(mean)) and verdict.status == status


@pytest.mark.parametrize("mean", [-1.5, 1.5])
@pytest.mark.parametrize("sigma, status", [(3.39, "met"), (3.41, "missed")])
def test_sigma_aim_just_inside_and_past(mean, sigma, status):
    verdict = aim_verdicts(mean, sigma)["cm_error_sigma"]
    assert verdict.value == pytest.approx(sigma) and verdict.status == status


def test_aims_from_the_samples_of_each_condition():
    # two samples at m +- a have a mean of m and a sample sigma of a * sqrt(2)
    half = 3.0 / 2 ** 0.5
    found = {"tt": {"op": [Sample(number, number, {"offset_mv": 0.0, "vocm_error_mv": value})
                           for number, value in enumerate([-2.5 + half, -2.5 - half], 1)]},
             "ss_hot_low": {"psrr": samples("diff_db", [80.0, 90.0])}}
    verdicts = aims_of(study.spreads_of(found))
    assert [(verdict.corner, verdict.name) for verdict in verdicts] == [
        ("tt", "cm_error_reach"), ("tt", "cm_error_mean"), ("tt", "cm_error_sigma")]
    assert [verdict.value for verdict in verdicts] == pytest.approx([14.5, 2.5, 3.0])


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_aim_in_either_order(reverse):
    verdicts = aims_of({("tt", "op", "vocm_error_mv"): spread_of(-1.0, 2.0),
                        ("ss_hot_low", "op", "vocm_error_mv"): spread_of(2.8, 3.5),
                        ("fs_hot_3v1", "op", "vocm_error_mv"): spread_of(-2.9, 3.0)})
    found = nearest(verdicts[::-1] if reverse else verdicts)
    assert {name: verdict.corner for name, verdict in found.items()} == {
        "cm_error_reach": "ss_hot_low", "cm_error_mean": "fs_hot_3v1", "cm_error_sigma": "ss_hot_low"}
    assert found["cm_error_reach"].margin == pytest.approx(20.0 - 16.8)


def test_nearest_aim_of_equal_margins_is_the_first():
    verdicts = aims_of({("fs_hot_3v1", "op", "vocm_error_mv"): spread_of(1.0, 2.0),
                        ("tt", "op", "vocm_error_mv"): spread_of(-1.0, 2.0)})
    assert {verdict.corner for verdict in nearest(verdicts).values()} == {"fs_hot_3v1"}


# documents

DISTRIBUTIONS = [("tt", [-21.5, -3.0, 0.5, 2.5, 8.0]), ("ss_hot_low", [-11.5, 6.1, -1.3]),
                 ("fs_hot_high", [1.0, 4.0, 19.0])]


def test_svg_is_the_same_twice_and_holds_the_limits():
    first = histogram_svg("vocm_error_mv", DISTRIBUTIONS, [COMMON_MODE, OFFSET], 1)
    assert first == histogram_svg("vocm_error_mv", DISTRIBUTIONS, [COMMON_MODE, OFFSET], 1)
    assert first.splitlines()[0] == f"<!-- written by {GENERATOR} -->"
    assert first.count('class="limit"') == 2
    assert "tt, 5 samples" in first and "fs_hot_high, 3 samples" in first
    assert "over mismatch samples, seed 1</text>" in first


def test_offset_svg_has_no_sample_limits():
    text = histogram_svg("offset_mv", [(corner, values) for corner, values in DISTRIBUTIONS],
                         [COMMON_MODE, OFFSET], 0)
    assert 'class="limit"' not in text and "offset_sigma: sigma at most 3 mV" in text


def test_bins_are_fixed_and_widen_by_whole_bins():
    edges = bin_edges(AXES["vocm_error_mv"], [-1.0, 2.0])
    assert (edges[0], edges[-1], len(edges)) == (-30.0, 30.0, 31)
    edges = bin_edges(AXES["vocm_error_mv"], [-33.1, 2.0])
    assert (edges[0], edges[-1]) == (-34.0, 30.0)


def test_documents_name_their_generator(tmp_path):
    found = {corner: {"op": [Sample(number, number, {"offset_mv": value / 10, "vocm_error_mv": value})
                             for number, value in enumerate(values, 1)]} for corner, values in DISTRIBUTIONS}
    found["ss_hot_low"]["psrr"] = samples("diff_db", [95.2, 76.0, 88.1])
    found["ss_hot_low"]["cmrr"] = samples("cmrr_db", [75.3, 49.5, 90.0])
    runs = [(corner, len(values), tuple(found[corner])) for corner, values in DISTRIBUTIONS]
    calls = [["signoff", "sim", "signoff/amplifier.toml", *benches, "--corner", corner] for corner, _, benches in runs]
    rows = [COMMON_MODE, OFFSET, SUPPLY, COMMON_INPUT]
    _, verdicts, aims, written = write_documents(tmp_path, runs, CORNERS, found, rows,
                                                 "python -m almar montecarlo --jobs 4", calls, "abc1234", "2026-12-25",
                                                 0)
    assert [path.name for path in written] == ["montecarlo.csv", "montecarlo_offset.svg", "montecarlo_cm_error.svg",
                                               "montecarlo.rst"]
    assert all(GENERATOR in path.read_text().splitlines()[0] for path in written)
    with open(tmp_path / "montecarlo.csv", newline="") as handle:
        assert handle.readline() == f"# written by {GENERATOR}\n" and handle.readline() == "# seed 0\n"
        rows = list(csv.DictReader(handle))
    judged = [(row["corner"], row["verdict"]) for row in rows if row["judged"] == "output_cm_error_mismatch"]
    assert judged == [("tt", "missed"), ("ss_hot_low", "met"), ("fs_hot_high", "met")]
    assert [(row["corner"], row["bench"], row["unit"], row["least"], row["verdict"]) for row in rows
            if row["bench"] != "op"] == [("ss_hot_low", "psrr", "dB", "76", "met"),
                                         ("ss_hot_low", "cmrr", "dB", "49.5", "missed")]
    assert [row["judged"] for row in rows if row["corner"] == "fs_hot_high"] == [
        "offset_sigma", "output_cm_error_mismatch", "cm_error_reach", "cm_error_mean", "cm_error_sigma"]
    page = (tmp_path / "montecarlo.rst").read_text()
    assert "1 of 5 samples missed output_cm_error_mismatch" in page
    assert ("Every sample met psrr_differential. The nearest to a limit was sample 2 at 76.00 dB, 26.00 dB inside "
            "it.") in page
    assert "1 of 3 samples missed cmrr. The worst was sample 2 at 49.50 dB, 0.50 dB past the limit." in page
    assert "psrr and cmrr were simulated over 3 samples at ss_hot_low" in page
    assert ".. image:: montecarlo_offset.svg" in page and "commit abc1234 on 2026-12-25" in page
    assert "with seed 0," in page and "so these are other samples" not in page


def test_aims_and_their_misses_stand_in_the_page(tmp_path):
    found = {"tt": {"op": [Sample(number, number, {"offset_mv": 0.1 * number, "vocm_error_mv": value})
                           for number, value in enumerate([-4.0, 0.0, 4.0], 1)]},
             "ss_hot_low": {"op": [Sample(number, number, {"offset_mv": 0.1 * number, "vocm_error_mv": value})
                                   for number, value in enumerate([-1.0, -3.0, -5.0], 1)]}}
    runs = [("tt", 3, ("op",)), ("ss_hot_low", 3, ("op",))]
    _, _, aims, _ = write_documents(tmp_path, runs, CORNERS, found, [COMMON_MODE, COMMON_MODE_SIGMA], "make montecarlo",
                                    [], "abc1234", "2026-12-25", 7)
    assert [(verdict.corner, verdict.name, verdict.status) for verdict in aims] == [
        ("tt", "cm_error_reach", "met"), ("tt", "cm_error_mean", "met"), ("tt", "cm_error_sigma", "missed"),
        ("ss_hot_low", "cm_error_reach", "met"), ("ss_hot_low", "cm_error_mean", "met"),
        ("ss_hot_low", "cm_error_sigma", "met")]
    page = (tmp_path / "montecarlo.rst").read_text()
    section = page[page.index("Output common-mode error\n"):page.index("Distributions\n")]
    cells = ["ss_hot_low", "3", "-3.00", "2.00", "11.00", "met", "met", "met"]
    assert "   * - " + "\n     - ".join(cells) + "\n" in section
    assert "cm_error_sigma came nearest its limit at tt, 0.60 mV past it." in section
    assert "cm_error_mean came nearest its limit at ss_hot_low, 0.00 mV inside it." in section
    assert "These aims were missed." in section
    assert "   * - tt\n     - cm_error_sigma\n     - ``sigma``\n     - 4.00\n     - 0.60\n" in section
    assert "with seed 7," in page and "so these are other samples" in page


# the whole study on fixtures

def test_condition_neither_locked_nor_added_fails(root, monkeypatch):
    monkeypatch.setattr(study, "current_netlist", lambda design, netlist: netlist)
    monkeypatch.setattr(study, "load_design", lambda path: {})
    with pytest.raises(MonteCarloError, match="no corner ff_hot_3v1, and no case adds it"):
        study.montecarlo("make montecarlo", 1, 1, runs=(("tt", 3, ("op",)), ("ff_hot_3v1", 3, ("op",))),
                         program="false", git="false")


def test_study_on_fixtures_with_an_added_condition(root, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "current_netlist", lambda design, netlist: netlist)
    monkeypatch.setattr(study, "load_design", lambda path: {})
    calls = tmp_path / "calls"
    signoff = program(tmp_path, "signoff", f"""echo "$@" >> {calls}
[ "$1" = validate ] && exit 0
while [ $# -gt 0 ]; do
    case "$1" in --corner) corner=$2 ;; --out) out=$2 ;; esac
    shift
done
mkdir -p "$out" && cp -r {FIXTURES}/$corner/spec "$out/"
exit 1""")
    git = program(tmp_path, "git", '[ "$1" = rev-parse ] && echo abc1234; exit 0')
    runs = (("tt", 3, ("op",)), ("fs_hot_3v1", 3, ("op",)))
    folder, doc = tmp_path / "runs", tmp_path / "doc"
    verdicts, lines = study.montecarlo("make montecarlo SEED=1", 2, 1, folder=folder, doc=doc, runs=runs,
                                       program=signoff, git=git)

    generated = folder / "amplifier.toml"
    said = calls.read_text().splitlines()
    assert said[0] == f"validate {generated}"
    assert said[1].startswith(f"sim signoff/amplifier.toml op --schematic --corner tt --samples 3 --seed 1 "
                              f"--out {folder}/tt/op -j 2")
    assert said[2].startswith(f"sim {generated} op --schematic --corner fs_hot_3v1 --samples 3 --seed 1")
    assert [(verdict.corner, verdict.name, verdict.status) for verdict in verdicts] == [
        (corner, row, status) for corner in ("tt", "fs_hot_3v1")
        for row, status in (("output_cm_error_mismatch", "met"), ("output_cm_error_sigma", "missed"),
                            ("offset_sigma", "met"))]
    assert "missed at fs_hot_3v1: aim cm_error_reach: |mean| + 4 sigma 24.067 mV, margin -4.067 mV (at most 20 mV)" \
        in lines
    assert "met at fs_hot_3v1: aim cm_error_mean: |mean| 2.231 mV, margin 0.769 mV (at most 3 mV)" in lines
    assert any(line.startswith("missed at tt: aim cm_error_sigma: sigma 5.258 mV") for line in lines)
    assert lines[-1].startswith("montecarlo: 6 samples at 2 conditions with seed 1, 2 rows and 4 aims missed;")

    page = (doc / "montecarlo.rst").read_text()
    assert "Process fs, 3.1 V, 125 C, resistors high and capacitors high, 3 samples of op." in page
    assert "adds fs_hot_3v1 as a corner" in page and "with seed 1," in page
    assert (doc / "montecarlo.csv").read_text().splitlines()[1] == "# seed 1"
