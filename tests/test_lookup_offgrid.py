import pytest

from almar.gmid import grid
from almar.gmid.accuracy import LIMITS, draw_cases, evaluate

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
    assert len(CASES) >= 40
    assert {case.device for case in CASES} == set(grid.DEVICES)
    assert len({case.process for case in CASES}) == 3
    assert {case.temperature for case in CASES} == set(grid.TEMPERATURES)
    assert {case.w for case in CASES} == set(grid.WIDTHS_UM)
    assert len({case.name for case in CASES}) == len(CASES)


def test_every_drawn_point_lies_off_the_grid():
    for case in CASES:
        assert min(abs(case.l - length) for length in grid.LENGTHS_UM) > 0.02, case
        assert min(abs(case.vds - drain) for drain in grid.VDS) > 0.01, case
        assert min(abs(case.vsb - body) for body in grid.VSB) > 0.02, case
        assert min(abs(case.vgs - gate) for gate in grid.vgs_axis()) > 1e-3, case
        assert 0.3 <= case.vds <= 3.3


def test_draw_is_fixed_by_its_seed():
    assert draw_cases() == CASES
    assert draw_cases(seed=8) != CASES


def test_limits_are_those_of_the_lookup():
    assert LIMITS == {"id": 0.02, "gm": 0.02, "gds": 0.05, "cgg": 0.05, "gmb": 0.05, "gm_id_key": 0.03}
