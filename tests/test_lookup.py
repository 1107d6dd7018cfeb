import math
import random

import numpy as np
import pytest

from almar.gmid import grid
from almar.gmid import lookup as lookup_module
from almar.gmid.headroom import Corner, corners_from_limits, least_headroom
from almar.gmid.lookup import (EDGE_TOLERANCE, GridError, Table, TableError, length_pieces, lookup, open_table,
                               table_path)
from synthetic import mesh, synthetic_arrays, write_synthetic

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
WIDE = grid.WIDTHS_UM[-1]
NARROW = grid.WIDTHS_UM[0]


@pytest.fixture
def root(tmp_path):
    write_synthetic(tmp_path)
    return tmp_path


@pytest.fixture
def table(root):
    return open_table(NMOS, "tt", 27, root)


def rewrite(path, edit):
    with np.load(path) as archive:
        contents = {name: archive[name].copy() for name in archive.files}
    edit(contents)
    np.savez(path, **contents)


EDGES = [
    ("l", "L", 0.5, 0.495),
    ("l", "L", 8.0, 8.005),
    ("vds", "V_DS", 0.1, 0.095),
    ("vds", "V_DS", 3.63, 3.635),
    ("vsb", "V_SB", 0.0, -0.005),
    ("vsb", "V_SB", 1.2, 1.205),
    ("vgs", "V_GS", 0.0, -0.005),
    ("vgs", "V_GS", 3.65, 3.655),
]


@pytest.mark.parametrize("axis,name,edge,past", EDGES)
def test_axis_edges(table, axis, name, edge, past):
    request = {"l": 1.0, "vds": 1.65, "vsb": 0.0, "vgs": 1.0}
    request[axis] = edge
    lookup(table, request["l"], request["vds"], request["vsb"], w=WIDE, vgs=request["vgs"])
    request[axis] = past
    with pytest.raises(GridError, match=f"^{name} = {past:g} "):
        lookup(table, request["l"], request["vds"], request["vsb"], w=WIDE, vgs=request["vgs"])


@pytest.mark.parametrize("axis,name,edge,past", EDGES)
def test_edge_tolerance_is_rounding_only(table, axis, name, edge, past):
    direction = 1 if past > edge else -1
    request = {"l": 1.0, "vds": 1.65, "vsb": 0.0, "vgs": 1.0}
    request[axis] = edge + direction * EDGE_TOLERANCE / 10
    lookup(table, request["l"], request["vds"], request["vsb"], w=WIDE, vgs=request["vgs"])
    request[axis] = edge + direction * 1e-6
    with pytest.raises(GridError, match=f"^{name} = "):
        lookup(table, request["l"], request["vds"], request["vsb"], w=WIDE, vgs=request["vgs"])


@pytest.mark.parametrize("key", ["gm_id", "id_per_w"])
def test_derived_key_edges(table, key):
    low = lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=0.0)
    high = lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=3.65)
    ends = {"gm_id": (high.gm_id, low.gm_id), "id_per_w": (low.id / WIDE, high.id / WIDE)}[key]
    name = {"gm_id": "gm/ID", "id_per_w": "I_D/W"}[key]
    for end in ends:
        lookup(table, 1.0, 1.65, 0.0, w=WIDE, **{key: end})
    with pytest.raises(GridError, match=f"^{name} = "):
        lookup(table, 1.0, 1.65, 0.0, w=WIDE, **{key: ends[1] * 1.001})
    with pytest.raises(GridError, match=f"^{name} = "):
        lookup(table, 1.0, 1.65, 0.0, w=WIDE, **{key: ends[0] * 0.999})


def test_keys_agree(table):
    by_gate = lookup(table, 1.2, 1.65, 0.3, w=WIDE, fingers=3, vgs=1.0)
    by_current = lookup(table, 1.2, 1.65, 0.3, w=WIDE, fingers=3, id_per_w=by_gate.id / (3 * WIDE))
    by_ratio = lookup(table, 1.2, 1.65, 0.3, w=WIDE, fingers=3, gm_id=by_gate.gm_id)
    assert by_current.vgs == pytest.approx(1.0, abs=1e-4)
    assert by_ratio.vgs == pytest.approx(1.0, abs=1e-3)
    assert by_ratio.id == pytest.approx(by_gate.id, rel=1e-3)


def test_length_interpolation_keeps_the_normalised_current(table):
    on_grid = lookup(table, 1.005, 1.65, 0.0, w=WIDE, vgs=1.0)
    between = lookup(table, 1.2, 1.65, 0.0, w=WIDE, vgs=1.0)
    assert between.id * 1.2 == pytest.approx(on_grid.id * 1.005, rel=1e-6, abs=0)
    assert between.gds * 1.2 == pytest.approx(on_grid.gds * 1.005, rel=1e-6, abs=0)
    assert between.cgg / 1.2 == pytest.approx(on_grid.cgg / 1.005, rel=1e-6, abs=0)


def test_fingers_scale_the_device(table):
    one = lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=1.0)
    four = lookup(table, 1.0, 1.65, 0.0, w=WIDE, fingers=4, vgs=1.0)
    assert four.id == pytest.approx(4 * one.id, rel=1e-6, abs=0)
    assert four.cgg == pytest.approx(4 * one.cgg, rel=1e-6, abs=0)
    assert four.gm_id == pytest.approx(one.gm_id)
    assert four.vdsat == pytest.approx(one.vdsat)


def test_each_finger_width_reads_its_own_plane(tmp_path):
    arrays = synthetic_arrays()
    arrays["id"][0] *= 0.9
    write_synthetic(tmp_path, arrays=arrays)
    table = open_table(NMOS, "tt", 27, tmp_path)
    narrow = lookup(table, 1.0, 1.65, 0.0, w=NARROW, vgs=1.2)
    wide = lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=1.2)
    assert narrow.id / NARROW == pytest.approx(0.9 * wide.id / WIDE, rel=1e-6, abs=0)


@pytest.mark.parametrize("width", [4.0, 2.005, 1.995, 5.005])
def test_width_that_no_table_holds_is_refused(table, width):
    with pytest.raises(TableError, match=f"W = {width:g} um is a finger width that no table holds"):
        lookup(table, 1.0, 1.65, 0.0, w=width, vgs=1.0)


@pytest.mark.parametrize("width", [0.0, -5.0])
def test_width_must_be_positive(table, width):
    with pytest.raises(TableError, match=f"W = {width:g} um must be positive"):
        lookup(table, 1.0, 1.65, 0.0, w=width, vgs=1.0)


@pytest.mark.parametrize("field,name", [("w", "W"), ("l", "L"), ("vds", "V_DS"), ("vsb", "V_SB"), ("vgs", "V_GS")])
@pytest.mark.parametrize("bad", [math.nan, math.inf, "1.0", None])
def test_numbers_must_be_finite(table, field, name, bad):
    request = {"l": 1.0, "vds": 1.65, "vsb": 0.0, "w": WIDE, "vgs": 1.0}
    request[field] = bad
    if bad is None and field == "vgs":
        match = "exactly one key"
    elif bad is None:
        match = f"^{name} = None is not a finite number"
    else:
        match = f"^{name} = .* is not a finite number"
    with pytest.raises(TableError, match=match):
        lookup(table, request["l"], request["vds"], request["vsb"], w=request["w"], vgs=request["vgs"])


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_fingers_must_be_whole(table, fingers):
    with pytest.raises(TableError, match="fingers = .* must be a whole number"):
        lookup(table, 1.0, 1.65, 0.0, w=WIDE, fingers=fingers, vgs=1.0)


def test_one_key_only(table):
    with pytest.raises(TableError, match="exactly one key"):
        lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=1.0, gm_id=10)
    with pytest.raises(TableError, match="exactly one key"):
        lookup(table, 1.0, 1.65, 0.0, w=WIDE)


def distinct_arrays():
    """Every grid point of every quantity holds its own positive value."""
    arrays = synthetic_arrays()
    shape = arrays["id"].shape
    chooser = np.random.default_rng(5)
    for quantity in arrays:
        arrays[quantity] = arrays[quantity] * chooser.uniform(0.8, 1.25, size=shape)
    arrays["id"] = np.sort(arrays["id"], axis=-1)
    return arrays


def test_every_grid_point_reads_its_own_value(tmp_path):
    arrays = distinct_arrays()
    write_synthetic(tmp_path, arrays=arrays)
    table = open_table(NMOS, "tt", 27, tmp_path)
    chooser = np.random.default_rng(9)
    for width_index, width in enumerate(grid.WIDTHS_UM):
        for length_index, length in enumerate(grid.LENGTHS_UM):
            body = int(chooser.integers(len(grid.VSB)))
            drain = int(chooser.integers(len(grid.VDS)))
            gate = int(chooser.integers(grid.VGS_POINTS))
            point = lookup(table, length, grid.VDS[drain], grid.VSB[body], w=width, vgs=grid.vgs_axis()[gate])
            where = (width_index, length_index, body, drain, gate)
            for quantity in ("id", "isub", "gm", "gds", "gmb", "cgg", "cgd"):
                stored = float(np.float32(arrays[quantity][where]))
                assert getattr(point, quantity) / width == pytest.approx(stored, rel=1e-5, abs=0), (quantity, length)
            for quantity in ("vth", "vdsat"):
                stored = float(np.float32(arrays[quantity][where]))
                assert getattr(point, quantity) == pytest.approx(stored, rel=1e-5, abs=0)


def test_substrate_current_is_its_own_quantity(table):
    point = lookup(table, 1.0, 3.0, 0.0, w=WIDE, vgs=1.5)
    assert point.isub == pytest.approx(1e-3 * 3.0 * point.id, rel=1e-6, abs=0)
    assert point.terminal == pytest.approx(point.id + point.isub, rel=1e-6, abs=0)
    keyed = lookup(table, 1.0, 3.0, 0.0, w=WIDE, id_per_w=point.id / WIDE)
    assert keyed.vgs == pytest.approx(1.5, abs=1e-4)


def analytic_arrays(body_slope, drain_slope):
    """Currents that are exponential in V_SB and V_DS at different rates, so a swapped or reversed weight shows."""
    arrays = synthetic_arrays(body=0.0, drain=0.0)
    _, _, vsb, vds, _ = mesh()
    factor = np.exp(body_slope * vsb + drain_slope * vds)
    for quantity in ("id", "gm", "gds", "gmb", "isub"):
        arrays[quantity] = arrays[quantity] * factor
    return arrays


@pytest.mark.parametrize("vsb,vds", [(0.17, 1.9), (1.05, 0.33), (0.44, 2.71)])
def test_body_and_drain_weights_follow_their_axes(tmp_path, vsb, vds):
    write_synthetic(tmp_path, arrays=analytic_arrays(-1.3, 0.4))
    table = open_table(NMOS, "tt", 27, tmp_path)
    reference = lookup(table, 1.0, grid.VDS[0], grid.VSB[0], w=WIDE, vgs=1.6)
    point = lookup(table, 1.0, vds, vsb, w=WIDE, vgs=1.6)
    expected = math.exp(-1.3 * (vsb - grid.VSB[0]) + 0.4 * (vds - grid.VDS[0]))
    assert point.id / reference.id == pytest.approx(expected, rel=1e-6)


def test_threshold_shift_with_body_is_followed_in_weak_inversion(tmp_path):
    write_synthetic(tmp_path, body=0.3)
    table = open_table(NMOS, "tt", 27, tmp_path)
    on_grid = lookup(table, 1.0, 1.65, 0.3, w=WIDE, vgs=0.7 + 0.09 - 0.1)
    between = lookup(table, 1.0, 1.65, 0.45, w=WIDE, vgs=0.7 + 0.135 - 0.1)
    assert between.id == pytest.approx(on_grid.id, rel=1e-3, abs=0)
    assert between.vth == pytest.approx(0.835, abs=1e-6)


def test_length_pieces_split_at_every_bin_edge():
    pieces = length_pieces(np.array(grid.LENGTHS_UM))
    firsts = [grid.LENGTHS_UM[piece[0]] for piece in pieces]
    lasts = [grid.LENGTHS_UM[piece[-1]] for piece in pieces]
    assert firsts == [0.5, 0.605, 0.805, 1.005, 2.005, 4.005]
    assert lasts == [0.6, 0.8, 1.0, 2.0, 4.0, 8.0]


def test_length_between_an_edge_and_the_next_bin_uses_both_sides(tmp_path):
    arrays = synthetic_arrays()
    index = grid.LENGTHS_UM.index(1.005)
    arrays["id"][:, index] *= 2.0
    write_synthetic(tmp_path, arrays=arrays)
    table = open_table(NMOS, "tt", 27, tmp_path)
    below = lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=1.5).id * 1.0
    above = lookup(table, 1.005, 1.65, 0.0, w=WIDE, vgs=1.5).id * 1.005
    assert above == pytest.approx(2 * below, rel=1e-6)
    middle = lookup(table, 1.0025, 1.65, 0.0, w=WIDE, vgs=1.5).id * 1.0025
    assert below < middle < above

    # inside the bin only 1.005, 1.25 and 1.5 um count, weighed by the quadratic through them in 1/L
    x, x0, x1, x2 = 1 / 1.1, 1 / 1.005, 1 / 1.25, 1 / 1.5
    share = (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
    inside = lookup(table, 1.1, 1.65, 0.0, w=WIDE, vgs=1.5).id * 1.1
    assert inside == pytest.approx(below * 2 ** share, rel=1e-6)


def test_table_of_the_wrong_corner_is_refused(tmp_path):
    write_synthetic(tmp_path, process="tt", temperature=27, recorded={"process": "ss", "temperature": 125.0})
    with pytest.raises(TableError, match=r"at ss, 125 C was asked for .* at tt, 27 C"):
        open_table(NMOS, "tt", 27, tmp_path)


@pytest.mark.parametrize("field,value", [
    ("process", "ss"), ("temperature", 125.0), ("device", "pfet_g5v0d10v5"),
    ("model", "sky130_fd_pr__pfet_g5v0d10v5"), ("polarity", "p"), ("kit", "nokit"),
])
def test_each_record_field_is_compared_alone(tmp_path, field, value):
    write_synthetic(tmp_path, recorded={field: value})
    with pytest.raises(TableError, match=f"\\({field} differs\\)"):
        open_table(NMOS, "tt", 27, tmp_path)


def test_temperature_stored_as_text_is_refused(root):
    path = table_path(NMOS, "tt", 27, root)
    rewrite(path, lambda contents: contents.update(temperature=np.array("27")))
    with pytest.raises(TableError, match="record field temperature holds '27', not a number"):
        Table.load(path)


def test_process_stored_as_a_number_is_refused(root):
    path = table_path(NMOS, "tt", 27, root)
    rewrite(path, lambda contents: contents.update(process=np.array(3.0)))
    with pytest.raises(TableError, match="record field process holds 3.0, not text"):
        Table.load(path)


@pytest.mark.parametrize("axis", ["w_um", "l_um", "vsb", "vds", "vgs"])
def test_axes_of_another_grid_are_refused(root, axis):
    path = table_path(NMOS, "tt", 27, root)

    def nudge(contents):
        values = contents[axis].astype(float)
        values[-1] += 0.001
        contents[axis] = values

    rewrite(path, nudge)
    with pytest.raises(TableError, match=f"the {axis} axis"):
        open_table(NMOS, "tt", 27, root)


@pytest.mark.parametrize("axis", ["w_um", "l_um", "vsb", "vds", "vgs"])
@pytest.mark.parametrize("step", [0.0, -0.001])
def test_axis_that_stands_still_or_falls_is_refused(root, axis, step):
    path = table_path(NMOS, "tt", 27, root)

    def repeat(contents):
        values = contents[axis].astype(float)
        values[1] = values[0] + step
        contents[axis] = values

    rewrite(path, repeat)
    with pytest.raises(TableError, match=f"the {axis} axis is not an increasing list"):
        Table.load(path)


def test_axis_of_one_point_is_refused(root):
    path = table_path(NMOS, "tt", 27, root)
    rewrite(path, lambda contents: contents.update(vsb=contents["vsb"][:1]))
    with pytest.raises(TableError, match="the vsb axis is not an increasing list"):
        Table.load(path)


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(TableError, match="nokit_fd_pr__nfet_g5v0d10v5 is not a sky130"):
        open_table("nokit_fd_pr__nfet_g5v0d10v5", "tt", 27, tmp_path)


def test_unknown_corner_is_refused(root):
    with pytest.raises(TableError, match="process xx has no tables"):
        open_table(NMOS, "xx", 27, root)
    with pytest.raises(TableError, match="temperature 85 C has no tables"):
        open_table(NMOS, "tt", 85, root)
    with pytest.raises(TableError, match="temperature 27.5 C has no tables"):
        open_table(NMOS, "tt", 27.5, root)
    with pytest.raises(TableError, match="temperature '27' is not a number"):
        open_table(NMOS, "tt", "27", root)


def test_temperature_given_as_a_float_opens_the_table(root):
    assert open_table(NMOS, "tt", 27.0, root).record["temperature"] == 27.0


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        open_table(NMOS, "ss", 125, tmp_path)


def test_garbled_table_is_an_error(root):
    path = table_path(NMOS, "tt", 27, root)
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(TableError, match="not a readable table"):
        open_table(NMOS, "tt", 27, root)


@pytest.mark.parametrize("quantity", ["gds", "isub"])
def test_table_without_a_quantity_is_an_error(root, quantity):
    path = table_path(NMOS, "tt", 27, root)
    rewrite(path, lambda contents: contents.pop(quantity))
    with pytest.raises(TableError, match=f"has no {quantity}"):
        Table.load(path)


def test_table_with_a_bad_value_is_an_error(root):
    path = table_path(NMOS, "tt", 27, root)

    def spoil(contents):
        contents["gm"][0, 0, 0, 0, 5] = np.nan

    rewrite(path, spoil)
    with pytest.raises(TableError, match="gm holds values that are not finite"):
        Table.load(path)


@pytest.fixture
def two_corners(tmp_path):
    write_synthetic(tmp_path, "nfet_g5v0d10v5", "tt", 27, saturation=0.20)
    write_synthetic(tmp_path, "nfet_g5v0d10v5", "ss", 125, saturation=0.26)
    write_synthetic(tmp_path, "nfet_g5v0d10v5", "ff", -40, saturation=0.14)
    return tmp_path


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt"), ("ss", "tt", "ff")])
def test_least_headroom_picks_the_smallest_margin_in_any_order(two_corners, order):
    known = {"tt": Corner("tt", "tt", 27), "ss": Corner("ss_hot", "ss", 125), "ff": Corner("ff_cold", "ff", -40)}
    corner, margin, _ = least_headroom(NMOS, WIDE, 1.0, 10e-6, 0.6, 0.0, [known[name] for name in order], two_corners)
    assert corner.name == "ss_hot"
    tt_corner, tt_margin, _ = least_headroom(NMOS, WIDE, 1.0, 10e-6, 0.6, 0.0, [known["tt"]], two_corners)
    assert margin < tt_margin


def test_least_headroom_counts_the_fingers(two_corners):
    corners = [Corner("tt", "tt", 27)]
    _, one, _ = least_headroom(NMOS, WIDE, 1.0, 40e-6, 0.6, 0.0, corners, two_corners)
    _, four, _ = least_headroom(NMOS, WIDE, 1.0, 40e-6, 0.6, 0.0, corners, two_corners, fingers=4)
    assert four > one


def test_least_headroom_needs_a_corner(two_corners):
    with pytest.raises(TableError, match="no corner"):
        least_headroom(NMOS, WIDE, 1.0, 10e-6, 0.6, 0.0, [], two_corners)


def test_corners_come_from_the_locked_limits():
    corners = corners_from_limits("signoff/amplifier.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss_hot_low", "ff_cold_high", "sf_cold_low", "fs_hot_high"]
    assert corners[3] == Corner("sf_cold_low", "sf", -40)


def test_corners_file_must_exist(tmp_path):
    with pytest.raises(TableError, match="cannot read the corners"):
        corners_from_limits(tmp_path / "absent.toml")
    (tmp_path / "empty.toml").write_text('kind = "analog"\n')
    with pytest.raises(TableError, match="no \\[\\[corner\\]\\]"):
        corners_from_limits(tmp_path / "empty.toml")


def floor_table(tmp_path):
    write_synthetic(tmp_path)
    path = table_path(NMOS, "tt", 27, tmp_path)
    floor = {}

    def flatten(contents):
        current = contents["id"]
        floor["value"] = float(current[..., :5].max())
        current[..., :12] = floor["value"] * (1 + 0.01 * np.cos(np.arange(12)))

    rewrite(path, flatten)
    return open_table(NMOS, "tt", 27, tmp_path), floor["value"]


def test_leakage_floor_is_kept_out_of_the_keys(tmp_path):
    table, floor = floor_table(tmp_path)
    strong = lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=1.2)
    assert lookup(table, 1.0, 1.65, 0.0, w=WIDE, id_per_w=strong.id / WIDE).vgs == pytest.approx(1.2, abs=1e-4)
    assert lookup(table, 1.0, 1.65, 0.0, w=WIDE, gm_id=strong.gm_id).vgs == pytest.approx(1.2, abs=1e-3)
    with pytest.raises(GridError, match="^I_D/W = "):
        lookup(table, 1.0, 1.65, 0.0, w=WIDE, id_per_w=floor / 2)


def test_monotonic_branch_starts_after_the_last_step_down(tmp_path):
    table, _ = floor_table(tmp_path)
    current = table.data["id"][1, grid.LENGTHS_UM.index(1.0), 0, grid.VDS.index(1.65)]
    steps = np.diff(current)
    start = int(np.nonzero(steps <= 0)[0][-1]) + 1
    first = float(current[start])
    assert lookup(table, 1.0, 1.65, 0.0, w=WIDE, id_per_w=first).vgs == pytest.approx(grid.vgs_axis()[start], abs=1e-6)
    with pytest.raises(GridError, match="^I_D/W = "):
        lookup(table, 1.0, 1.65, 0.0, w=WIDE, id_per_w=first * (1 - 1e-6))


def test_request_on_a_grid_length_ignores_its_neighbour(tmp_path):
    arrays = synthetic_arrays()
    arrays["gm"][:, grid.LENGTHS_UM.index(0.9)] *= 0.5
    write_synthetic(tmp_path, arrays=arrays)
    table = open_table(NMOS, "tt", 27, tmp_path)
    ceiling = lookup(table, 1.0, 1.65, 0.0, w=WIDE, vgs=0.0).gm_id
    assert lookup(table, 1.0, 1.65, 0.0, w=WIDE, gm_id=ceiling * 0.99).gm_id == pytest.approx(ceiling * 0.99, rel=1e-3)
    with pytest.raises(GridError, match="^gm/ID = "):
        lookup(table, 0.925, 1.65, 0.0, w=WIDE, gm_id=ceiling * 0.99)


def ionisation_arrays(prefactor, exponent, silent=(), arrays=None):
    """Substrate current by the impact ionisation law on top of the synthetic device, with A and B functions of 1/L."""
    arrays = synthetic_arrays() if arrays is None else arrays
    _, lengths, _, vds, _ = mesh()
    inverse = 1 / lengths
    stretch = vds - arrays["vdsat"]
    a, b = prefactor(inverse), exponent(inverse)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        law = a * stretch * np.exp(-np.minimum(b / stretch, 34.0)) * arrays["id"]
    arrays["isub"] = np.where((a > 0) & (b > 0) & (stretch > 0), law, 0.0)
    for length in silent:
        arrays["isub"][:, grid.LENGTHS_UM.index(length)] = 0.0
    return arrays


def law(table, l, vds, vsb, vgs, prefactor, exponent):
    point = lookup(table, l, vds, vsb, w=WIDE, vgs=vgs)
    stretch = vds - point.vdsat
    a, b = prefactor(1 / l), exponent(1 / l)
    expected = a * stretch * math.exp(-min(b / stretch, 34.0)) * point.id if a > 0 and b > 0 else 0.0
    return point.isub, expected


def kit_like_prefactor(inverse):
    return 20 - 39 * inverse + 2 * inverse ** 2


def kit_like_exponent(inverse):
    return 80 - 150 * inverse


def log_interpolated(table, monkeypatch, *request, **keys):
    with monkeypatch.context() as patch:
        patch.setattr(lookup_module, "ionisation", lambda *arguments: arguments[-1]["isub"])
        return lookup(table, *request, **keys)


@pytest.mark.parametrize("l,vds,vsb", [(2.31, 3.11, 0.17), (2.6, 2.71, 0.9), (3.5, 3.5, 0.44)])
def test_substrate_current_follows_the_ionisation_law_inside_a_bin(tmp_path, monkeypatch, l, vds, vsb):
    write_synthetic(tmp_path, arrays=ionisation_arrays(kit_like_prefactor, kit_like_exponent))
    table = open_table(NMOS, "tt", 27, tmp_path)
    found, expected = law(table, l, vds, vsb, 1.5, kit_like_prefactor, kit_like_exponent)
    assert found == pytest.approx(expected, rel=1e-4, abs=0)

    # the logarithm of the same current, carried across the axes, misses by far more
    plain = log_interpolated(table, monkeypatch, l, vds, vsb, w=WIDE, vgs=1.5).isub
    assert abs(plain / expected - 1) > 0.01


@pytest.mark.parametrize("ratio", [33.9, 34.1])
def test_clamped_exponent_is_followed_on_both_sides_of_34(tmp_path, ratio):
    exponent = 45.0
    write_synthetic(tmp_path, arrays=ionisation_arrays(lambda inverse: 3 + 0 * inverse, lambda inverse: exponent + 0 * inverse))
    table = open_table(NMOS, "tt", 27, tmp_path)
    saturation = lookup(table, 5.5, 2.0, 0.0, w=WIDE, vgs=1.5).vdsat
    vds = saturation + exponent / ratio
    found, expected = law(table, 5.5, vds, 0.0, 1.5, lambda inverse: 3.0, lambda inverse: exponent)
    assert found == pytest.approx(expected, rel=1e-4, abs=0)
    assert found == pytest.approx(3.0 * (vds - saturation) * math.exp(-min(ratio, 34.0))
                                  * lookup(table, 5.5, vds, 0.0, w=WIDE, vgs=1.5).id, rel=1e-4, abs=0)


def test_length_without_substrate_current_drops_out(tmp_path):
    def prefactor(inverse):
        return 12 - 10 * inverse

    write_synthetic(tmp_path, arrays=ionisation_arrays(prefactor, kit_like_exponent, silent=(2.005,)))
    table = open_table(NMOS, "tt", 27, tmp_path)
    found, expected = law(table, 2.31, 3.11, 0.17, 1.5, prefactor, kit_like_exponent)
    assert expected > 0
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


def test_prefactor_through_zero_inside_a_bin_gives_no_current(tmp_path):
    def prefactor(inverse):
        return 300 * (inverse - 1 / 2.6) * (inverse - 1 / 2.2)

    write_synthetic(tmp_path, arrays=ionisation_arrays(prefactor, kit_like_exponent))
    table = open_table(NMOS, "tt", 27, tmp_path)
    assert all(prefactor(1 / length) > 0 for length in (2.005, 3.0, 4.0))
    assert lookup(table, 2.4, 3.11, 0.17, w=WIDE, vgs=1.5).isub < 1e-25
    found, expected = law(table, 2.1, 3.11, 0.17, 1.5, prefactor, kit_like_exponent)
    assert expected > 0
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


@pytest.mark.parametrize("l,vds", [(2.31, 3.11), (2.31, 0.33), (1.0, 3.0)])
def test_current_off_the_law_keeps_its_logarithmic_reading(table, monkeypatch, l, vds):
    point = lookup(table, l, vds, 0.17, w=WIDE, vgs=1.5)
    assert point.isub == log_interpolated(table, monkeypatch, l, vds, 0.17, w=WIDE, vgs=1.5).isub
    assert point.isub == pytest.approx(1e-3 * vds * point.id, rel=1e-2, abs=0)


@pytest.mark.parametrize("vds", [1.3, 3.5])
def test_exponent_clamped_on_every_plane_gives_a_current_in_proportion_to_x(tmp_path, vds):
    write_synthetic(tmp_path, arrays=ionisation_arrays(lambda inverse: 3 + 0 * inverse, lambda inverse: 100 + 0 * inverse))
    table = open_table(NMOS, "tt", 27, tmp_path)
    found, expected = law(table, 5.5, vds, 0.0, 1.5, lambda inverse: 3.0, lambda inverse: 100.0)
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


# V_GS of each B that puts V_dsat where B / x passes 34 between the two highest drain planes
LOWER_PLANE_CLAMPED = {85.0: 1.9, 90.0: 1.6, 95.0: 1.35, 100.0: 1.05}


@pytest.mark.parametrize("exponent", sorted(LOWER_PLANE_CLAMPED))
@pytest.mark.parametrize("vds", [2.0, 2.8, 3.3, 3.6])
def test_exponent_clamped_on_the_lower_top_plane_only(tmp_path, exponent, vds):
    vgs = LOWER_PLANE_CLAMPED[exponent]
    write_synthetic(tmp_path, arrays=ionisation_arrays(lambda inverse: 3 + 0 * inverse,
                                                       lambda inverse: exponent + 0 * inverse))
    table = open_table(NMOS, "tt", 27, tmp_path)
    saturation = lookup(table, 5.5, 3.0, 0.0, w=WIDE, vgs=vgs).vdsat
    assert exponent / (3.0 - saturation) > 34 > exponent / (3.63 - saturation)
    found, expected = law(table, 5.5, vds, 0.0, vgs, lambda inverse: 3.0, lambda inverse: exponent)
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


# B falls from 120 to 100 over the window of 1.005, 1.25 and 1.5 um. At V_GS = 1.2 V the 1.005 um length is clamped
# on all three top planes, which bound its B from below only
def test_window_with_a_length_clamped_on_every_top_plane(tmp_path):
    def exponent(inverse):
        return 60 + 60 * inverse

    write_synthetic(tmp_path, arrays=ionisation_arrays(lambda inverse: 3 + 0 * inverse, exponent))
    table = open_table(NMOS, "tt", 27, tmp_path)
    found, expected = law(table, 1.3, 3.6, 0.0, 1.2, lambda inverse: 3.0, exponent)
    assert found == pytest.approx(expected, rel=1e-3, abs=0)


# at L = 2.5 um B / x passes 34 on the top plane between two steps of V_GS, where the cubic along V_GS bends the ratio
# of that plane a little below the ratio of the one under it
def test_top_plane_bent_by_the_clamp_between_gate_steps(tmp_path):
    def prefactor(inverse):
        return 7.2 - 0.4 * inverse

    def exponent(inverse):
        return 81.1 + 48.8 * inverse

    write_synthetic(tmp_path, arrays=ionisation_arrays(prefactor, exponent))
    table = open_table(NMOS, "tt", 27, tmp_path)
    found, expected = law(table, 3.2, 3.42, 0.0, 1.66, prefactor, exponent)
    assert found == pytest.approx(expected, rel=1e-2, abs=0)


# A and B straight in 1/L, drawn so that B / x passes 34 inside the drain range at many lengths and gate voltages,
# and A stays positive up to 1/L = 2 so that no length drops out
@pytest.mark.parametrize("draw", range(12))
def test_drawn_laws_are_followed_within_5_percent(tmp_path, draw):
    chooser = random.Random(draw)
    exponent_at, exponent_slope = chooser.uniform(30, 120), chooser.uniform(-40, 80)
    prefactor_at = chooser.uniform(1, 10)
    prefactor_slope = chooser.uniform(-0.45 * prefactor_at, 4)

    def exponent(inverse):
        return exponent_at + exponent_slope * inverse

    def prefactor(inverse):
        return prefactor_at + prefactor_slope * inverse

    write_synthetic(tmp_path, arrays=ionisation_arrays(prefactor, exponent))
    table = open_table(NMOS, "tt", 27, tmp_path)
    errors = []
    for _ in range(150):
        l = math.exp(chooser.uniform(math.log(0.52), math.log(7.5)))
        vgs, vds = chooser.uniform(0.9, 2.6), chooser.uniform(2.0, 3.62)
        found, expected = law(table, l, vds, 0.0, vgs, prefactor, exponent)
        if expected > 0:
            errors.append(abs(found / expected - 1))
    assert len(errors) > 100
    assert max(errors) < 0.05


# A reaches zero at 0.987 um, so of the bin from 0.805 to 1.0 um only 1.0 um carries current and A is held at its
# value there, 5.8 times the law 2 nm above the zero
@pytest.mark.xfail(strict=True, reason="listed miss almar:misses:lookup_isub_zero_beside_one_length")
def test_prefactor_near_its_zero_with_one_length_of_the_bin_left(tmp_path):
    def prefactor(inverse):
        return 1.51 - 1.49 * inverse

    def exponent(inverse):
        return 116.0 + 73.7 * inverse

    write_synthetic(tmp_path, arrays=ionisation_arrays(prefactor, exponent))
    table = open_table(NMOS, "tt", 27, tmp_path)
    assert [prefactor(1 / length) > 0 for length in (0.805, 0.9, 0.95, 1.0)] == [False, False, False, True]
    found, expected = law(table, 0.989, 2.3, 0.0, 1.07, prefactor, exponent)
    assert expected > 0
    assert found == pytest.approx(expected, rel=0.1, abs=0)


def test_silent_length_is_replaced_from_its_bin(tmp_path):
    def prefactor(inverse):
        return 400 * (1.98 - inverse) * (inverse - 1.5)

    def exponent(inverse):
        return 20 + 5 * inverse

    write_synthetic(tmp_path, arrays=ionisation_arrays(prefactor, exponent))
    table = open_table(NMOS, "tt", 27, tmp_path)
    assert prefactor(1 / 0.5) < 0 < prefactor(1 / 0.51)
    found, expected = law(table, 0.51, 3.2, 0.0, 1.5, prefactor, exponent)
    assert found == pytest.approx(expected, rel=1e-4, abs=0)


def test_drain_just_under_saturation_keeps_the_logarithmic_reading(tmp_path, monkeypatch):
    arrays = synthetic_arrays()
    arrays["vdsat"][:, grid.LENGTHS_UM.index(0.55)] -= 0.17
    write_synthetic(tmp_path, arrays=ionisation_arrays(lambda inverse: 3 + 0 * inverse,
                                                       lambda inverse: 45 + 0 * inverse, arrays=arrays))
    table = open_table(NMOS, "tt", 27, tmp_path)
    point = lookup(table, 0.51, 0.575, 0.0, w=WIDE, vgs=1.44)

    # each length of the window lies past saturation, and only their blend of V_dsat is above V_DS
    assert 0.575 < point.vdsat < 0.6
    assert point.isub == log_interpolated(table, monkeypatch, 0.51, 0.575, 0.0, w=WIDE, vgs=1.44).isub
    assert 0 < point.isub < 1e-3 * point.id
