import numpy as np
import pytest

from almar.gmid.headroom import Corner, corners_from_limits, least_headroom
from almar.gmid.lookup import GridError, Table, TableError, lookup, open_table, table_path
from synthetic import write_synthetic

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.fixture
def root(tmp_path):
    write_synthetic(tmp_path)
    return tmp_path


@pytest.fixture
def table(root):
    return open_table(NMOS, "tt", 27, root)


EDGES = [
    ("l", "L", 0.5, 0.495),
    ("l", "L", 4.0, 4.005),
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
    lookup(table, request["l"], request["vds"], request["vsb"], vgs=request["vgs"])
    request[axis] = past
    with pytest.raises(GridError, match=f"^{name} = {past:g} "):
        lookup(table, request["l"], request["vds"], request["vsb"], vgs=request["vgs"])


@pytest.mark.parametrize("key", ["gm_id", "id_per_w"])
def test_derived_key_edges(table, key):
    low = lookup(table, 1.0, 1.65, 0.0, vgs=0.0)
    high = lookup(table, 1.0, 1.65, 0.0, vgs=3.65)
    width = table.record["width_um"]
    ends = {"gm_id": (high.gm_id, low.gm_id), "id_per_w": (low.id / width, high.id / width)}[key]
    name = {"gm_id": "gm/ID", "id_per_w": "I_D/W"}[key]
    for end in ends:
        lookup(table, 1.0, 1.65, 0.0, **{key: end})
    with pytest.raises(GridError, match=f"^{name} = "):
        lookup(table, 1.0, 1.65, 0.0, **{key: ends[1] * 1.001})
    with pytest.raises(GridError, match=f"^{name} = "):
        lookup(table, 1.0, 1.65, 0.0, **{key: ends[0] * 0.999})


def test_keys_agree(table):
    by_gate = lookup(table, 1.2, 1.65, 0.3, vgs=1.0)
    by_current = lookup(table, 1.2, 1.65, 0.3, id_per_w=by_gate.id / table.record["width_um"])
    by_ratio = lookup(table, 1.2, 1.65, 0.3, gm_id=by_gate.gm_id)
    assert by_current.vgs == pytest.approx(1.0, abs=1e-4)
    assert by_ratio.vgs == pytest.approx(1.0, abs=1e-3)
    assert by_ratio.id == pytest.approx(by_gate.id, rel=1e-3)


def test_length_interpolation_keeps_the_normalised_current(table):
    on_grid = lookup(table, 1.0, 1.65, 0.0, vgs=1.0)
    between = lookup(table, 1.2, 1.65, 0.0, vgs=1.0)
    assert between.id * 1.2 == pytest.approx(on_grid.id * 1.0, rel=1e-9)
    assert between.gds * 1.2 == pytest.approx(on_grid.gds * 1.0, rel=1e-9)
    assert between.cgg / 1.2 == pytest.approx(on_grid.cgg / 1.0, rel=1e-9)


def test_width_scales_the_device(table):
    narrow = lookup(table, 1.0, 1.65, 0.0, vgs=1.0, w=2.0)
    wide = lookup(table, 1.0, 1.65, 0.0, vgs=1.0, w=8.0)
    assert wide.id == pytest.approx(4 * narrow.id)
    assert wide.gm_id == pytest.approx(narrow.gm_id)


def test_one_key_only(table):
    with pytest.raises(TableError, match="exactly one key"):
        lookup(table, 1.0, 1.65, 0.0, vgs=1.0, gm_id=10)
    with pytest.raises(TableError, match="exactly one key"):
        lookup(table, 1.0, 1.65, 0.0)


def test_table_of_the_wrong_corner_is_refused(tmp_path):
    write_synthetic(tmp_path, process="tt", temperature=27, recorded={"process": "ss", "temperature": 125.0})
    with pytest.raises(TableError, match=r"table of nfet_g5v0d10v5 at ss, 125 C was asked for .* at tt, 27 C"):
        open_table(NMOS, "tt", 27, tmp_path)


def test_table_of_the_wrong_device_is_refused(tmp_path):
    write_synthetic(tmp_path, recorded={"device": "pfet_g5v0d10v5"})
    with pytest.raises(TableError, match="device differs"):
        open_table(NMOS, "tt", 27, tmp_path)


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(TableError, match="nokit_fd_pr__nfet_g5v0d10v5 is not a sky130"):
        open_table("nokit_fd_pr__nfet_g5v0d10v5", "tt", 27, tmp_path)
    write_synthetic(tmp_path, recorded={"kit": "nokit"})
    with pytest.raises(TableError, match="table of kit nokit"):
        open_table(NMOS, "tt", 27, tmp_path)


def test_unknown_corner_is_refused(root):
    with pytest.raises(TableError, match="process xx has no tables"):
        open_table(NMOS, "xx", 27, root)
    with pytest.raises(TableError, match="temperature 85 C has no tables"):
        open_table(NMOS, "tt", 85, root)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        open_table(NMOS, "ss", 125, tmp_path)


def test_garbled_table_is_an_error(root):
    path = table_path(NMOS, "tt", 27, root)
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(TableError, match="not a readable table"):
        open_table(NMOS, "tt", 27, root)


def test_table_without_a_quantity_is_an_error(root):
    path = table_path(NMOS, "tt", 27, root)
    with np.load(path) as archive:
        contents = {name: archive[name] for name in archive.files if name != "gds"}
    np.savez(path, **contents)
    with pytest.raises(TableError, match="has no gds"):
        Table.load(path)


def test_table_with_a_bad_value_is_an_error(root):
    path = table_path(NMOS, "tt", 27, root)
    with np.load(path) as archive:
        contents = {name: archive[name] for name in archive.files}
    contents["gm"] = contents["gm"].copy()
    contents["gm"][0, 0, 0, 5] = np.nan
    np.savez(path, **contents)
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
    corner, margin, _ = least_headroom(NMOS, 5.0, 1.0, 10e-6, 0.6, 0.0, [known[name] for name in order], two_corners)
    assert corner.name == "ss_hot"
    tt_corner, tt_margin, _ = least_headroom(NMOS, 5.0, 1.0, 10e-6, 0.6, 0.0, [known["tt"]], two_corners)
    assert margin < tt_margin


def test_least_headroom_needs_a_corner(two_corners):
    with pytest.raises(TableError, match="no corner"):
        least_headroom(NMOS, 5.0, 1.0, 10e-6, 0.6, 0.0, [], two_corners)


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


def test_leakage_floor_is_kept_out_of_the_keys(tmp_path):
    write_synthetic(tmp_path)
    path = table_path(NMOS, "tt", 27, tmp_path)
    with np.load(path) as archive:
        contents = {name: archive[name].copy() for name in archive.files}
    floor = contents["id"][..., :5].max()
    contents["id"][..., :12] = floor * (1 + 0.01 * np.cos(np.arange(12)))
    np.savez(path, **contents)
    table = open_table(NMOS, "tt", 27, tmp_path)
    width = table.record["width_um"]
    strong = lookup(table, 1.0, 1.65, 0.0, vgs=1.2)
    assert lookup(table, 1.0, 1.65, 0.0, id_per_w=strong.id / width).vgs == pytest.approx(1.2, abs=1e-4)
    assert lookup(table, 1.0, 1.65, 0.0, gm_id=strong.gm_id).vgs == pytest.approx(1.2, abs=1e-3)
    with pytest.raises(GridError, match="^I_D/W = "):
        lookup(table, 1.0, 1.65, 0.0, id_per_w=floor / 2)


def test_request_on_a_grid_length_ignores_its_neighbour(tmp_path):
    write_synthetic(tmp_path)
    path = table_path(NMOS, "tt", 27, tmp_path)
    with np.load(path) as archive:
        contents = {name: archive[name].copy() for name in archive.files}
    contents["gm"][2] *= 0.5
    np.savez(path, **contents)
    table = open_table(NMOS, "tt", 27, tmp_path)
    ceiling = lookup(table, 1.0, 1.65, 0.0, vgs=0.0).gm_id
    assert lookup(table, 1.0, 1.65, 0.0, gm_id=ceiling * 0.99).gm_id == pytest.approx(ceiling * 0.99, rel=1e-3)
    with pytest.raises(GridError, match="^gm/ID = "):
        lookup(table, 0.9, 1.65, 0.0, gm_id=ceiling * 0.99)
