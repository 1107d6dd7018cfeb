import gdstk
import pytest

from almar.blocks.amplifier_cells import fold_sources
from almar.cli import main
from almar.layout import layers
from almar.layout.rings import check_file
from conftest import edited_copy, on_layer, replace_layer


def test_built_cell_passes(pair_gds):
    report = check_file(pair_gds)
    assert report.passed, report.text()
    assert report.checked == 20


def test_ring_removed_fails(pair_gds, tmp_path):
    report = check_file(edited_copy(pair_gds, tmp_path / "no_ring.gds", lambda cell: replace_layer(cell, layers.TAP, [])))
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


@pytest.mark.parametrize("ring_on_well", [True, False])
def test_nmos_inside_n_ring_fails(pair_gds, tmp_path, ring_on_well):
    def swap_implant(cell):
        for polygon in on_layer(cell, layers.PSDM):
            if ring_on_well:
                well = polygon.copy()
                well.layer, well.datatype = layers.NWELL
                cell.add(well)
            polygon.layer, polygon.datatype = layers.NSDM

    report = check_file(edited_copy(pair_gds, tmp_path / "n_ring.gds", swap_implant))
    assert not report.passed
    assert len(report.failures) == 20
    assert "NMOS gate" in report.text() and "closed p+ tap ring" in report.text()


def test_gate_without_implant_fails(pair_gds, tmp_path):
    report = check_file(edited_copy(pair_gds, tmp_path / "no_implant.gds",
                                    lambda cell: replace_layer(cell, layers.NSDM, [])))
    assert not report.passed
    assert len(report.failures) == 20
    assert "neither an NMOS nor a PMOS implant and well" in report.text()


def test_nmos_implant_on_n_well_fails(pair_gds, tmp_path):
    def add_well(cell):
        (left, bottom), (right, top) = gdstk.Cell("array").add(
            *[polygon.copy() for polygon in on_layer(cell, layers.DIFF)]).bounding_box()
        cell.add(gdstk.rectangle((left - 0.4, bottom - 0.4), (right + 0.4, top + 0.4), layer=64, datatype=20))

    report = check_file(edited_copy(pair_gds, tmp_path / "nmos_on_well.gds", add_well))
    assert not report.passed
    assert len(report.failures) == 20
    assert "neither an NMOS nor a PMOS implant and well" in report.text()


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


def test_ring_of_pieces_meeting_at_corners_fails(pair_gds, tmp_path):
    width = 0.5

    def corner_pieces(cell):
        left, bottom, right, top = ring_box(cell)
        pieces = [
            gdstk.rectangle((left, bottom + width), (left + width, top - width)),
            gdstk.rectangle((right - width, bottom + width), (right, top - width)),
            gdstk.rectangle((left + width, bottom), (right - width, bottom + width)),
            gdstk.rectangle((left + width, top - width), (right - width, top)),
        ]
        replace_layer(cell, layers.TAP, pieces)

    report = check_file(edited_copy(pair_gds, tmp_path / "corners.gds", corner_pieces))
    assert not report.passed
    assert "outside a closed p+ tap ring" in report.text()


def test_diffusion_running_out_over_the_ring_fails(pair_gds, tmp_path):
    def run_out(cell):
        main = max(on_layer(cell, layers.DIFF), key=lambda polygon: polygon.area())
        (_, bottom), (right, top) = main.bounding_box()
        outer = ring_box(cell)[2]
        middle = round((bottom + top) / 2, 3)
        cell.add(gdstk.rectangle((right - 0.1, middle - 0.25), (outer + 1.0, middle + 0.25), layer=65, datatype=20))

    report = check_file(edited_copy(pair_gds, tmp_path / "run_out.gds", run_out))
    assert not report.passed


def band(outer, inner, layer):
    shapes = gdstk.boolean(gdstk.rectangle(*outer), gdstk.rectangle(*inner), "not", layer=layer[0], datatype=layer[1])
    assert len(shapes) == 1
    return shapes[0]


def pmos_in_ring(path, ring_implant=layers.NSDM, wells=None):
    cell = gdstk.Cell("pmos")
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0.8, -0.3), (1.2, 1.3), layer=66, datatype=20))
    cell.add(gdstk.rectangle((-0.2, -0.2), (2.2, 1.2), layer=94, datatype=20))
    cell.add(band(((-2.5, -2.5), (4.5, 3.5)), ((-2.0, -2.0), (4.0, 3.0)), layers.TAP))
    cell.add(band(((-2.625, -2.625), (4.625, 3.625)), ((-1.875, -1.875), (3.875, 2.875)), ring_implant))
    for well in wells or [gdstk.rectangle((-3, -3), (5, 4))]:
        well.layer, well.datatype = layers.NWELL
        cell.add(well)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def test_pmos_inside_an_n_ring_on_its_well_passes(tmp_path):
    report = check_file(pmos_in_ring(tmp_path / "pmos.gds"))
    assert report.passed, report.text()
    assert report.checked == 1


def test_pmos_inside_a_p_ring_fails(tmp_path):
    report = check_file(pmos_in_ring(tmp_path / "pmos.gds", ring_implant=layers.PSDM))
    assert not report.passed
    assert "PMOS gate" in report.text() and "closed n+ tap ring" in report.text()


def test_pmos_whose_ring_sits_on_another_well_fails(tmp_path):
    wells = [gdstk.rectangle((-1, -1), (3, 2)),
             band(((-2.8, -2.8), (4.8, 3.8)), ((-1.6, -1.6), (3.6, 2.6)), layers.NWELL)]
    report = check_file(pmos_in_ring(tmp_path / "pmos.gds", wells=wells))
    assert not report.passed
    assert "closed n+ tap ring" in report.text()


def test_pmos_whose_well_reaches_one_side_of_the_ring_fails(tmp_path):
    # the well runs halfway into the left side only, so the rest of the n+ ring lies off the well
    report = check_file(pmos_in_ring(tmp_path / "pmos.gds", wells=[gdstk.rectangle((-2.25, -1), (3, 2))]))
    assert not report.passed
    assert "PMOS gate" in report.text() and "closed n+ tap ring" in report.text()


def nmos_cell(taps=()):
    cell = gdstk.Cell("nmos")
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0.8, -0.3), (1.2, 1.3), layer=66, datatype=20))
    cell.add(gdstk.rectangle((-0.2, -0.2), (2.2, 1.2), layer=93, datatype=44))
    for tap in taps:
        for layer in (layers.TAP, layers.PSDM):
            shape = tap.copy()
            shape.layer, shape.datatype = layer
            cell.add(shape)
    return cell


def nmos_by_tap(path, taps):
    library = gdstk.Library()
    library.add(nmos_cell(taps))
    library.write_gds(str(path))
    return path


RING = band(((-2.5, -2.5), (4.5, 3.5)), ((-2.0, -2.0), (4.0, 3.0)), layers.TAP)


def test_nmos_inside_a_p_ring_passes(tmp_path):
    report = check_file(nmos_by_tap(tmp_path / "nmos.gds", [RING]))
    assert report.passed, report.text()
    assert report.checked == 1


def test_nmos_inside_a_p_ring_on_an_n_well_fails(tmp_path):
    # the well covers the ring and stops short of the device, whose gate stays an NMOS
    cell = nmos_cell([RING])
    cell.add(band(((-2.9, -2.9), (4.9, 3.9)), ((-1.6, -1.6), (3.6, 2.6)), layers.NWELL))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "nmos.gds"
    library.write_gds(str(path))

    report = check_file(path)
    assert report.checked == 1
    assert not report.passed
    assert "NMOS gate" in report.text() and "outside a closed p+ tap ring" in report.text()


@pytest.mark.parametrize("taps", [
    [band(((-6.0, -2.5), (-2.5, 3.5)), ((-5.5, -2.0), (-3.0, 3.0)), layers.TAP),
     gdstk.rectangle((-2.5, -2.5), (4.5, -2.0))],
    gdstk.boolean(RING, gdstk.rectangle((-2.0, 2.9), (4.0, 3.6)), "not"),
], ids=["beside_a_ring", "open_ring"])
def test_nmos_inside_the_box_of_a_tap_but_not_its_hole_fails(tmp_path, taps):
    # each tap merges into one polygon whose bounding box holds the device
    report = check_file(nmos_by_tap(tmp_path / "nmos.gds", taps))
    assert not report.passed
    assert "NMOS gate" in report.text() and "outside a closed p+ tap ring" in report.text()


def placed_pair(pair_gds, path, edit=None):
    cell = gdstk.read_gds(str(pair_gds)).top_level()[0]
    if edit:
        edit(cell)
    library = gdstk.Library()
    library.add(cell)
    library.new_cell("top").add(gdstk.Reference(cell, (3.0, -2.0)))
    library.write_gds(str(path))
    return path


def test_cell_placed_in_a_new_top_cell_passes(pair_gds, tmp_path):
    report = check_file(placed_pair(pair_gds, tmp_path / "placed.gds"))
    assert report.passed, report.text()
    assert (report.cell, report.checked) == ("top", 20)


def test_placed_cell_without_its_ring_fails(pair_gds, tmp_path):
    report = check_file(placed_pair(pair_gds, tmp_path / "placed.gds", lambda cell: replace_layer(cell, layers.TAP, [])))
    assert not report.passed
    assert len(report.failures) == 20
    assert "outside a closed p+ tap ring" in report.text()


def test_device_placed_beside_the_ring_fails(pair_gds, tmp_path):
    library = gdstk.read_gds(str(pair_gds))
    top = library.top_level()[0]
    device = nmos_cell()
    library.add(device)
    top.add(gdstk.Reference(device, (ring_box(top)[2] + 5.0, 0.0)))
    path = tmp_path / "beside.gds"
    library.write_gds(str(path))

    report = check_file(path)
    assert not report.passed
    assert (report.checked, len(report.failures)) == (21, 1)
    assert "NMOS gate" in report.text() and "outside a closed p+ tap ring" in report.text()


# the fold sources, a PMOS group in an n+ ring on its n-well

# both devices' fingers and one dummy at each end of each of the two rows
FOLD_GATES = sum(device.fingers for device in fold_sources().devices) + 4


def test_built_pmos_group_passes(fold_gds):
    report = check_file(fold_gds)
    assert report.passed, report.text()
    assert report.checked == FOLD_GATES == 36


def test_pmos_group_with_a_gap_of_one_grid_step_fails(fold_gds, tmp_path):
    report = check_file(edited_copy(fold_gds, tmp_path / "gap.gds", cut_left_side(0.005)))
    assert not report.passed
    assert len(report.failures) == FOLD_GATES
    assert "PMOS gate" in report.text() and "outside a closed n+ tap ring" in report.text()


def split_well(gap):
    def split(cell):
        left, bottom, right, top = ring_box(cell)
        inner = (left + 0.5, bottom + 0.5, right - 0.5, top - 0.5)
        device_well = gdstk.rectangle((inner[0] + 0.1, inner[1] + 0.1), (inner[2] - 0.1, inner[3] - 0.1))
        ring_well = band(((left - 0.4, bottom - 0.4), (right + 0.4, top + 0.4)),
                         ((inner[0] + 0.1 - gap, inner[1] + 0.1 - gap), (inner[2] - 0.1 + gap, inner[3] - 0.1 + gap)),
                         layers.NWELL)
        replace_layer(cell, layers.NWELL, [device_well, ring_well])
    return split


def test_pmos_group_whose_ring_sits_on_a_well_one_grid_step_away_fails(fold_gds, tmp_path):
    report = check_file(edited_copy(fold_gds, tmp_path / "two_wells.gds", split_well(0.005)))
    assert not report.passed
    assert len(report.failures) == FOLD_GATES
    assert "outside a closed n+ tap ring" in report.text()


def test_pmos_group_whose_two_wells_touch_passes(fold_gds, tmp_path):
    report = check_file(edited_copy(fold_gds, tmp_path / "touching_wells.gds", split_well(0.0)))
    assert report.passed, report.text()


def test_pmos_group_in_a_p_ring_fails(fold_gds, tmp_path):
    def swap_ring_implant(cell):
        for polygon in on_layer(cell, layers.NSDM):
            polygon.layer, polygon.datatype = layers.PSDM

    report = check_file(edited_copy(fold_gds, tmp_path / "p_ring.gds", swap_ring_implant))
    assert not report.passed
    assert len(report.failures) == FOLD_GATES
    assert "PMOS gate" in report.text() and "closed n+ tap ring" in report.text()


def test_pmos_group_well_without_a_ring_fails(fold_gds, tmp_path):
    report = check_file(edited_copy(fold_gds, tmp_path / "no_ring.gds", lambda cell: replace_layer(cell, layers.TAP, [])))
    assert not report.passed
    assert len(report.failures) == FOLD_GATES
    assert "PMOS gate" in report.text() and "outside a closed n+ tap ring" in report.text()
