import gdstk
import klayout.db as db
import pytest

from almar.blocks.input_pair import PORTS
from almar.layout import layers
from almar.layout.reader import LayoutError, load, region


def test_every_port_is_labelled_on_metal_in_the_top_cell(pair_gds):
    layout, top = load(pair_gds)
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
    assert sorted(labelled) == sorted(PORTS)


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
