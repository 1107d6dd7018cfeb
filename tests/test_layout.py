import gdstk
import klayout.db as db
import pytest

from almar.blocks.amplifier_cells import fold_sources
from almar.blocks.input_pair import PORTS

PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
from almar.circuit import Cell
from almar.devices import Mos
from almar.layout import layers
from almar.layout.mos_group import draw as draw_group
from almar.layout.reader import LayoutError, load, region


def labelled_ports(path):
    layout, top = load(path)
    labelled = {}
    for metal, label_layer in layers.LABEL.items():
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        metal_region = region(layout, top, metal)
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert metal_region.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1
                labelled[shape.text.string] = metal
    return labelled


def test_every_port_is_labelled_on_metal_in_the_top_cell(pair_gds):
    assert sorted(labelled_ports(pair_gds)) == sorted(PORTS)


def test_every_port_of_the_pmos_group_is_labelled_once(fold_gds):
    assert sorted(labelled_ports(fold_gds)) == sorted(fold_sources().ports)


def test_pmos_group_sits_in_its_well_under_the_thick_oxide_marker(fold_gds):
    layout, top = load(fold_gds)
    diff = region(layout, top, layers.DIFF)
    tap = region(layout, top, layers.TAP)
    well = region(layout, top, layers.NWELL)
    for shapes in (diff, tap):
        assert (shapes - region(layout, top, layers.HVI)).is_empty()
        assert (shapes - well).is_empty()
    assert (diff - region(layout, top, layers.PSDM)).is_empty()
    assert (tap - region(layout, top, layers.NSDM)).is_empty()
    assert (diff & region(layout, top, layers.NSDM)).is_empty()
    assert region(layout, top, layers.HVNTM).is_empty()
    # the kit asks 0.33 um of n-well round a thick-oxide tap
    assert (tap.sized(330) - well).is_empty()


def test_thick_oxide_markers_cover_the_devices(pair_gds):
    layout, top = load(pair_gds)
    diff = region(layout, top, layers.DIFF)
    tap = region(layout, top, layers.TAP)
    assert (diff - region(layout, top, layers.HVI)).is_empty()
    assert (tap - region(layout, top, layers.HVI)).is_empty()
    assert (diff - region(layout, top, layers.HVNTM)).is_empty()
    assert (diff - region(layout, top, layers.NSDM)).is_empty()
    assert (tap & region(layout, top, layers.HVNTM)).is_empty()


def test_gds_with_two_top_cells_is_refused(pair_gds, tmp_path):
    library = gdstk.read_gds(str(pair_gds))
    library.new_cell("spare").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    path = tmp_path / "two_tops.gds"
    library.write_gds(str(path))
    with pytest.raises(LayoutError, match="expected one top cell, found 2"):
        load(path)


def test_gds_without_a_cell_is_refused(tmp_path):
    path = tmp_path / "no_cell.gds"
    gdstk.Library().write_gds(str(path))
    with pytest.raises(LayoutError, match="expected one top cell, found 0"):
        load(path)


def pmos_pair(w=2.0, l=1.0, fingers=8, second=None):
    first = Mos("MA", PMOS, w=w, l=l, fingers=fingers, drain="da", gate="g", source="s", bulk="s")
    fields = {"w": w, "l": l, "fingers": fingers, "drain": "db", "gate": "g", "source": "s", "bulk": "s",
              **(second or {})}
    return Cell("group", ("da", "db", "g", "s"), [first, Mos("MB", PMOS, **fields)])


def test_narrow_fingers_take_the_narrower_buses():
    assert draw_group(pmos_pair(w=1.8)).name == "group"
    with pytest.raises(ValueError, match="field w = 1.795 um of MA leaves no room for 3 met2 buses"):
        draw_group(pmos_pair(w=1.795))


@pytest.mark.parametrize("second, message", [
    ({"w": 2.5}, "differ in model or size"),
    ({"l": 1.5}, "differ in model or size"),
    ({"fingers": 16}, "need the same number of fingers"),
    ({"source": "t"}, "must share source and bulk"),
    ({"bulk": "t"}, "must share source and bulk"),
])
def test_group_of_unlike_devices_is_refused(second, message):
    with pytest.raises(ValueError, match=message):
        draw_group(pmos_pair(second=second))


def test_fingers_that_split_a_letter_are_refused():
    assert draw_group(pmos_pair(fingers=16)).name == "group"
    with pytest.raises(ValueError, match="a multiple of 8"):
        draw_group(pmos_pair(fingers=12))


def test_cell_of_mixed_devices_has_no_generator():
    from almar.devices import Resistor
    from almar.layout import draw

    pair = pmos_pair()
    mixed = Cell("mixed", pair.ports, pair.devices + [
        Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=2.0, plus="da", minus="db", bulk="s")])
    with pytest.raises(ValueError, match="no layout generator for cell mixed"):
        draw(mixed)


def test_group_of_three_devices_is_refused():
    pair = pmos_pair()
    third = Mos("MC", PMOS, w=2.0, l=1.0, fingers=8, drain="da", gate="g", source="s", bulk="s")
    with pytest.raises(ValueError, match="holds two devices of several fingers, found 3"):
        draw_group(Cell("three", pair.ports, pair.devices + [third]))
