import gdstk

from almar.cli import main
from almar.layout import layers
from almar.layout.rings import check_file
from conftest import edited_copy, on_layer, replace_layer


def test_built_cell_passes(pair_gds):
    report = check_file(pair_gds)
    assert report.passed, report.text()
    assert report.checked == 20


def test_ring_removed_fails(pair_gds, tmp_path):
    def remove_ring(cell):
        for polygon in on_layer(cell, layers.TAP):
            cell.remove(polygon)

    report = check_file(edited_copy(pair_gds, tmp_path / "no_ring.gds", remove_ring))
    assert not report.passed
    assert len(report.failures) == 20
    assert "outside a closed p+ tap ring" in report.text()


def ring_box(cell):
    taps = on_layer(cell, layers.TAP)
    (left, bottom), (right, top) = gdstk.Cell("ring").add(*[p.copy() for p in taps]).bounding_box()
    return left, bottom, right, top


def cut_left_side(step):
    def cut(cell):
        left, bottom, right, top = ring_box(cell)
        middle = round((bottom + top) / 2, 3)
        slot = gdstk.rectangle((left - 0.1, middle), (left + 1.0, middle + step))
        remaining = gdstk.boolean(on_layer(cell, layers.TAP), slot, "not", precision=1e-4)
        replace_layer(cell, layers.TAP, remaining)
    return cut


def test_gap_of_one_grid_step_fails(pair_gds, tmp_path):
    report = check_file(edited_copy(pair_gds, tmp_path / "gap.gds", cut_left_side(0.005)))
    assert not report.passed
    assert "outside a closed p+ tap ring" in report.text()


def test_nmos_inside_n_ring_fails(pair_gds, tmp_path):
    def swap_implant(cell):
        for polygon in on_layer(cell, layers.PSDM):
            well = polygon.copy()
            well.layer, well.datatype = layers.NWELL
            cell.add(well)
            polygon.layer, polygon.datatype = layers.NSDM

    report = check_file(edited_copy(pair_gds, tmp_path / "n_ring.gds", swap_implant))
    assert not report.passed
    assert "NMOS gate" in report.text()


def test_missing_gds_fails(tmp_path):
    report = check_file(tmp_path / "absent.gds")
    assert not report.passed
    assert "no such GDS file" in report.text()


def test_garbled_gds_fails(pair_gds, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(pair_gds.read_bytes()[:700] + b"\x00\x17garbage" * 40)
    report = check_file(garbled)
    assert not report.passed
    assert "FAIL" in report.text()


def test_cell_without_mos_fails(tmp_path):
    library = gdstk.Library()
    library.new_cell("empty").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    path = tmp_path / "empty.gds"
    library.write_gds(str(path))
    report = check_file(path)
    assert not report.passed
    assert "no MOS gate" in report.text()


def test_command_exit_status(pair_gds, tmp_path, capsys):
    assert main(["ring-check", str(pair_gds)]) == 0
    assert main(["ring-check", str(pair_gds), str(tmp_path / "absent.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out
