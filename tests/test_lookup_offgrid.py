import math

import pytest

from almar.gmid import grid
from almar.gmid.accuracy import (HIGH_DRAIN_CASES, HIGH_DRAIN_RANGE, LIMITS, THRESHOLD, THRESHOLD_PER_KELVIN, Result,
                                 draw_cases, evaluate, judged, relative)

CASES = draw_cases()

# each listed miss stands in signoff/pending as almar:misses:lookup_<case>
MISSES = {}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return {result.case.name: result for result in evaluate(CASES, tmp_path_factory.mktemp("offgrid"))}


def cases():
    for case in CASES:
        marks = []
        if case.name in MISSES:
            marks.append(pytest.mark.xfail(strict=True, reason=f"listed miss almar:misses:lookup_{case.name}"))
        yield pytest.param(case.name, marks=marks, id=case.name)


@pytest.mark.parametrize("name", list(cases()))
def test_off_grid_point_matches_ngspice(results, name):
    result = results[name]
    print("\n".join(result.lines))
    missed = result.misses()
    assert not missed, f"{name}: {', '.join(missed)} beyond the limit:\n" + "\n".join(result.lines)


def test_draw_spans_the_devices_corners_and_widths():
    assert len(CASES) >= 90
    assert {case.device for case in CASES} == set(grid.DEVICES)
    assert {case.process for case in CASES} == set(grid.PROCESSES)
    assert {case.temperature for case in CASES} == set(grid.TEMPERATURES)
    assert {case.w for case in CASES} == set(grid.WIDTHS_UM)
    assert len({case.name for case in CASES}) == len(CASES)


def overdrive(case):
    base, slope = THRESHOLD[case.device]
    return case.vgs - (base + slope * case.vsb + THRESHOLD_PER_KELVIN * (case.temperature - 27))


def test_draw_reaches_large_overdrive_and_high_drain_voltage():
    assert max(overdrive(case) for case in CASES) > 1.2
    assert sum(overdrive(case) > 1.0 for case in CASES) >= 10
    high = [case for case in CASES if case.vds >= HIGH_DRAIN_RANGE[0]]
    assert len(high) >= HIGH_DRAIN_CASES
    assert {case.device for case in high} == set(grid.DEVICES)
    assert {case.process for case in high} == set(grid.PROCESSES)


def test_every_drawn_point_lies_off_the_grid():
    for case in CASES:
        assert min(abs(case.l - length) for length in grid.LENGTHS_UM) > 0.02, case
        assert min(abs(case.vds - drain) for drain in grid.VDS) > 0.01, case
        assert min(abs(case.vsb - body) for body in grid.VSB) > 0.02, case
        assert min(abs(case.vgs - gate) for gate in grid.vgs_axis()) > 1e-3, case
        assert 0.3 <= case.vds <= 3.63


def test_draw_is_fixed_by_its_seed():
    assert draw_cases() == CASES
    assert draw_cases(seed=8) != CASES


def test_limits_are_those_of_the_lookup():
    assert LIMITS == {"id": 0.02, "gm": 0.02, "gds": 0.05, "cgg": 0.05, "gmb": 0.05, "isub": 0.10, "gm_id_key": 0.03}


@pytest.mark.parametrize("error, missed", [(0.0999, False), (0.1001, True), (-0.0999, False), (-0.1001, True),
                                           (math.inf, True)])
def test_substrate_current_just_past_10_percent_is_a_miss(error, missed):
    result = Result(CASES[-1], errors={"isub": error})
    assert (result.misses() == ["isub"]) is missed


@pytest.mark.parametrize("vds, counted", [(2.499, False), (2.5, True), (3.63, True)])
def test_substrate_current_is_judged_from_2_5_v(vds, counted):
    case = CASES[0].__class__(**{**CASES[0].__dict__, "vds": vds})
    assert ("isub" in judged(case, 0.5)) is counted


@pytest.mark.parametrize("vdsat, counted", [(1.0, True), (1.049, True), (1.051, False)])
def test_gm_and_gds_are_judged_50_mv_past_saturation(vdsat, counted):
    case = CASES[0].__class__(**{**CASES[0].__dict__, "vds": 1.1})
    assert ({"gm", "gds"} <= judged(case, vdsat)) is counted
    assert {"id", "cgg", "gmb", "gm_id_key"} <= judged(case, vdsat)


@pytest.mark.parametrize("looked_up, simulated, expected", [(0.0, 0.0, 0.0), (1e-12, 0.0, math.inf), (1.1, 1.0, 0.1),
                                                            (1.0, 1.1, -1 / 11)])
def test_relative_error_of_a_zero_current(looked_up, simulated, expected):
    assert relative(looked_up, simulated) == pytest.approx(expected)
