import csv
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from almar.blocks.amplifier import signoff_corners
from almar.crossings import Row
from almar.montecarlo import (AXES, GENERATOR, RUNS, MonteCarloError, Sample, bin_edges, histogram_svg, judge,
                              read_rows, read_samples, simulate, spread, write_documents)

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
FIXTURE = ROOT / "tests" / "fixtures" / "montecarlo" / "ss_hot_low"
CORNERS = {corner.name: corner for corner in signoff_corners(LIMITS)}
SS_HOT_LOW = CORNERS["ss_hot_low"]

COMMON_MODE = Row("output_cm_error_mismatch", "op", "vocm_error_mv", -20.0, 20.0, "mV", 40)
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


@pytest.mark.parametrize("ending, code", [("exit 1", 1), ("kill -KILL $$", -9)])
def test_failed_signoff_sim_fails(tmp_path, ending, code):
    program = tmp_path / "signoff"
    program.write_text(f"#!/bin/sh\n{ending}\n")
    program.chmod(0o755)
    with pytest.raises(MonteCarloError, match=f"ss_hot_low: signoff sim exited with {code};"):
        simulate("signoff/amplifier.toml", "ss_hot_low", 3, tmp_path / "out", 1, program=str(program))


# statistics and rows

def test_spread_against_hand_values():
    values = spread([1.0, 2.0, 4.0, 9.0])
    assert (values.count, values.mean, values.least, values.greatest) == (4, 4.0, 1.0, 9.0)
    assert values.sigma == pytest.approx((38 / 3) ** 0.5)
    with pytest.raises(MonteCarloError, match="at least two samples"):
        spread([1.0])


def test_rows_come_from_the_limits():
    assert read_rows(LIMITS) == [COMMON_MODE, OFFSET, SUPPLY, COMMON_INPUT]


def test_rejection_is_sampled_at_the_extreme_corners():
    assert [(name, count, benches) for name, count, benches in RUNS] == [
        ("tt", 500, ("op",)), ("ss_hot_low", 40, ("op", "psrr", "cmrr")), ("fs_hot_high", 40, ("op", "psrr", "cmrr"))]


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


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sample_in_either_order(reverse):
    values = [(7, 18.5), (8, -19.2), (9, 12.0)]
    found = [Sample(number, number, {"vocm_error_mv": value}) for number, value in values]
    verdict = judge("tt", COMMON_MODE, found[::-1] if reverse else found)
    assert (verdict.sample, verdict.value) == (8, -19.2)
    assert verdict.margin == pytest.approx(0.8)


# documents

DISTRIBUTIONS = [("tt", [-21.5, -3.0, 0.5, 2.5, 8.0]), ("ss_hot_low", [-11.5, 6.1, -1.3]),
                 ("fs_hot_high", [1.0, 4.0, 19.0])]


def test_svg_is_the_same_twice_and_holds_the_limits():
    first = histogram_svg("vocm_error_mv", DISTRIBUTIONS, [COMMON_MODE, OFFSET])
    assert first == histogram_svg("vocm_error_mv", DISTRIBUTIONS, [COMMON_MODE, OFFSET])
    assert first.splitlines()[0] == f"<!-- written by {GENERATOR} -->"
    assert first.count('class="limit"') == 2
    assert "tt, 5 samples" in first and "fs_hot_high, 3 samples" in first


def test_offset_svg_has_no_sample_limits():
    text = histogram_svg("offset_mv", [(corner, values) for corner, values in DISTRIBUTIONS],
                         [COMMON_MODE, OFFSET])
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
    _, verdicts, written = write_documents(tmp_path, runs, CORNERS, found, rows,
                                           "python -m almar montecarlo --jobs 4", calls, "abc1234", "2026-12-25", 0)
    assert [path.name for path in written] == ["montecarlo.csv", "montecarlo_offset.svg", "montecarlo_cm_error.svg",
                                               "montecarlo.rst"]
    assert all(GENERATOR in path.read_text().splitlines()[0] for path in written)
    with open(tmp_path / "montecarlo.csv", newline="") as handle:
        handle.readline()
        rows = list(csv.DictReader(handle))
    assert [(row["corner"], row["row"], row["verdict"]) for row in rows if row["figure"] == "vocm_error_mv"] == [
        ("tt", "output_cm_error_mismatch", "missed"), ("ss_hot_low", "output_cm_error_mismatch", "met"),
        ("fs_hot_high", "output_cm_error_mismatch", "met")]
    assert [(row["corner"], row["bench"], row["unit"], row["least"], row["verdict"]) for row in rows
            if row["bench"] != "op"] == [("ss_hot_low", "psrr", "dB", "76", "met"),
                                         ("ss_hot_low", "cmrr", "dB", "49.5", "missed")]
    page = (tmp_path / "montecarlo.rst").read_text()
    assert "1 of 5 samples missed output_cm_error_mismatch" in page
    assert ("Every sample met psrr_differential. The nearest to a limit was sample 2 at 76.00 dB, 26.00 dB inside "
            "it.") in page
    assert "1 of 3 samples missed cmrr. The worst was sample 2 at 49.50 dB, 0.50 dB past the limit." in page
    assert "psrr and cmrr were simulated over 3 samples at ss_hot_low" in page
    assert ".. image:: montecarlo_offset.svg" in page and "commit abc1234 on 2026-12-25" in page
