import klayout.db as db
import pytest

from almar.circuit import Cell
from almar.devices import Capacitor, DescriptionError, Resistor
from almar.layout import layers
from almar.layout.capacitor import BAR_WIDTH, MODEL, PAD_INSET, draw
from almar.layout.gds import library, write
from almar.layout.reader import load, region

SIZES = [(1, 1.0, 1.0), (3, 30.0, 30.0), (4, 15.66, 15.66), (2, 12.0, 8.0)]


def capacitor_cell(units, w=15.66, l=15.66, name="miller_cap"):
    device = Capacitor("CC1", MODEL, w=w, l=l, top="z1", bottom="outp", units=units)
    return Cell(name, ("z1", "outp"), [device])


def drawn(tmp_path, cell):
    return load(write(library(draw(cell)), tmp_path / f"{cell.name}.gds"))


def labels(layout, top):
    found = {}
    for metal, label_layer in layers.LABEL.items():
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = (metal, db.Region(db.Box(point, point).enlarged(1)))
    return found


@pytest.mark.parametrize("units, w, l", SIZES)
def test_each_unit_is_a_capm_of_the_described_size(tmp_path, units, w, l):
    layout, top = drawn(tmp_path, capacitor_cell(units, w, l))
    boxes = [polygon.bbox() for polygon in region(layout, top, layers.CAPM).each()]
    assert len(boxes) == units
    assert {(box.width(), box.height()) for box in boxes} == {(round(w * 1000), round(l * 1000))}


@pytest.mark.parametrize("units, multiplier", [(1, 2), (2, 3)])
def test_copies_under_a_multiplier_are_drawn_as_more_units(tmp_path, units, multiplier):
    device = Capacitor("CC1", MODEL, w=8.0, l=8.0, top="z1", bottom="outp", units=units, multiplier=multiplier)
    layout, top = drawn(tmp_path, Cell("miller_cap", ("z1", "outp"), [device]))
    assert region(layout, top, layers.CAPM).count() == units * multiplier


@pytest.mark.parametrize("units, w, l", SIZES)
def test_one_bottom_plate_encloses_units_kept_apart(tmp_path, units, w, l):
    layout, top = drawn(tmp_path, capacitor_cell(units, w, l))
    capm = region(layout, top, layers.CAPM)
    met3 = region(layout, top, layers.MET3)
    assert met3.count() == 1
    assert (capm.sized(200) - met3).is_empty()
    assert capm.space_check(1200).is_empty()


@pytest.mark.parametrize("units, w, l", SIZES)
def test_top_plates_meet_on_one_piece_of_met4(tmp_path, units, w, l):
    layout, top = drawn(tmp_path, capacitor_cell(units, w, l))
    via3 = region(layout, top, layers.VIA3)
    assert region(layout, top, layers.MET4).count() == 1
    for unit in region(layout, top, layers.CAPM).each():
        assert not via3.inside(db.Region(unit)).is_empty()


def test_top_plate_is_labelled_on_met4_and_bottom_on_met3(tmp_path):
    layout, top = drawn(tmp_path, capacitor_cell(4))
    found = labels(layout, top)
    assert sorted(found) == ["outp", "z1"]
    assert found["z1"][0] == layers.MET4
    assert found["outp"][0] == layers.MET3
    for metal, point in found.values():
        assert not (region(layout, top, metal) & point).is_empty()
        assert not (region(layout, top, layers.PIN[metal]) & point).is_empty()


def test_a_unit_past_the_largest_side_is_refused():
    with pytest.raises(DescriptionError, match="above the largest unit side 30 um"):
        capacitor_cell(1, w=30.005)


def other_cells():
    resistor = Resistor("RZ1", "sky130_fd_pr__res_high_po_0p35", l=10, plus="z1", minus="outp", bulk="vss")
    first = Capacitor("CS1", MODEL, w=10, l=10, top="avg", bottom="outp")
    second = Capacitor("CS2", MODEL, w=10, l=10, top="avg", bottom="outp")
    return [Cell("sense_cap", ("z1", "outp"), [resistor]),
            Cell("sense_cap", ("avg", "outp"), [first, second]),
            Cell("sense_cap", ())]


@pytest.mark.parametrize("cell", other_cells(), ids=["resistor", "two_capacitors", "empty"])
def test_other_cells_are_refused(cell):
    with pytest.raises(ValueError, match="cell sense_cap must hold one Capacitor"):
        draw(cell)


@pytest.mark.parametrize("units, w, l", SIZES)
def test_met4_over_each_unit_is_one_bar_along_its_upper_edge(tmp_path, units, w, l):
    layout, top = drawn(tmp_path, capacitor_cell(units, w, l))
    capm = region(layout, top, layers.CAPM)
    covered = region(layout, top, layers.MET4) & capm
    assert covered.area() <= units * BAR_WIDTH * round(w * 1000)
    for unit in capm.each():
        box = unit.bbox()
        assert (covered & db.Region(box)).bbox().bottom >= box.top - PAD_INSET - BAR_WIDTH
