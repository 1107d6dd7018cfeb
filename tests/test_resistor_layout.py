import klayout.db as db
import pytest

from almar.circuit import Cell
from almar.devices import GRID_UM, Capacitor, Resistor
from almar.layout import draw, gds, layers
from almar.layout.reader import load, region
from almar.layout.resistor import MIN_SEGMENT, draw as draw_resistor
from almar.passives import NOMINAL, PassiveError

HIGH = "sky130_fd_pr__res_high_po_0p35"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
SHAPES = [(HIGH, 1, 1.625), (HIGH, 16, 11.595), (XHIGH, 1, 1.39), (XHIGH, 2, 0.5), (XHIGH, 3, 4.2)]
PITCH_UM = 0.83


def resistor_cell(model=HIGH, segments=1, l=1.625, name="res_test"):
    device = Resistor("RZ1", model, l=l, plus="z1", minus="outp", bulk="vss", segments=segments)
    return Cell(name, ("z1", "outp", "vss"), [device])


def drawn(tmp_path, cell):
    path = tmp_path / "x.gds"
    gds.write(draw(cell), path)
    return load(path)


def bodies(layout, top):
    return sorted((polygon.bbox() for polygon in region(layout, top, layers.POLYRES).each()),
                  key=lambda box: box.left)


def heads(layout, top):
    """Bottom and top head of each segment, from the first to the last."""
    pieces = region(layout, top, layers.POLY) - region(layout, top, layers.POLYRES)
    found = []
    for body in bodies(layout, top):
        ends = [piece.bbox() for piece in pieces.each() if piece.bbox().left == body.left]
        found.append(tuple(sorted(ends, key=lambda box: box.bottom)))
    return found


def labels(layout, top):
    found = {}
    for shape in top.shapes(layout.find_layer(*layers.LABEL[layers.MET1])).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


def head_nets(layout, top):
    """The heads that each net joins, as (segment, end) with end 0 at the bottom, found through licon, li,
    mcon and met1. The body is left out of the poly, so only metal can join two heads."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in
                  (("poly", layers.POLY), ("body", layers.POLYRES), ("licon", layers.LICON), ("li", layers.LI),
                   ("mcon", layers.MCON), ("met1", layers.MET1), ("tap", layers.TAP))}
    ends = conductors["poly"] - conductors["body"]
    extractor.register(ends, "ends")
    text = extractor.make_text_layer(layout.layer(*layers.LABEL[layers.MET1]), "text")
    chain = [ends, conductors["licon"], conductors["li"], conductors["mcon"], conductors["met1"]]
    for layer in chain + [conductors["tap"]]:
        extractor.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.connect(conductors["tap"], conductors["licon"])
    extractor.connect(conductors["met1"], text)
    extractor.extract_netlist()

    index = {box: (segment, end) for segment, pair in enumerate(heads(layout, top)) for end, box in enumerate(pair)}
    circuit = extractor.netlist().circuit_by_name(top.name)
    nets = {}
    for net in circuit.each_net():
        joined = sorted(index[polygon.bbox()] for polygon in extractor.shapes_of_net(net, ends, True).each())
        nets[net.expanded_name()] = joined
    return nets


@pytest.mark.parametrize("model, segments, l", SHAPES)
def test_each_body_is_a_polyres_segment_of_the_described_length(tmp_path, model, segments, l):
    layout, top = drawn(tmp_path, resistor_cell(model, segments, l))
    found = bodies(layout, top)
    assert len(found) == segments
    assert {box.height() for box in found} == {round(l * 1000)}


@pytest.mark.parametrize("model, segments, l", SHAPES)
def test_every_poly_segment_has_the_kit_width(tmp_path, model, segments, l):
    layout, top = drawn(tmp_path, resistor_cell(model, segments, l))
    poly = region(layout, top, layers.POLY)
    assert poly.count() == segments
    for polygon in poly.each():
        assert polygon.is_box() and polygon.bbox().width() == 350


@pytest.mark.parametrize("model, marker, other", [(HIGH, layers.RPM, layers.URPM), (XHIGH, layers.URPM, layers.RPM)])
def test_the_marker_follows_the_model(tmp_path, model, marker, other):
    layout, top = drawn(tmp_path, resistor_cell(model, 3, 2.0))
    poly = region(layout, top, layers.POLY)
    assert (poly - region(layout, top, marker)).is_empty()
    assert region(layout, top, other).is_empty()


@pytest.mark.parametrize("model, segments, l", SHAPES)
def test_a_closed_p_tap_ring_surrounds_all_poly(tmp_path, model, segments, l):
    layout, top = drawn(tmp_path, resistor_cell(model, segments, l))
    tap = region(layout, top, layers.TAP)
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    assert (region(layout, top, layers.POLY) - hole).is_empty()
    assert (tap - region(layout, top, layers.PSDM)).is_empty()
    assert (tap & region(layout, top, layers.NSDM)).is_empty()


@pytest.mark.parametrize("segments, last_end", [(1, 1), (2, 0), (3, 1), (16, 0)])
def test_terminals_are_labelled_on_met1_at_the_end_heads(tmp_path, segments, last_end):
    layout, top = drawn(tmp_path, resistor_cell(HIGH, segments, 2.0))
    found = labels(layout, top)
    assert sorted(found) == ["outp", "vss", "z1"]
    met1 = region(layout, top, layers.MET1)
    pins = region(layout, top, layers.PIN[layers.MET1])
    for point in found.values():
        spot = db.Region(db.Box(point, point).enlarged(1))
        assert not (met1 & spot).is_empty()
        assert not (pins & spot).is_empty()
    ends = heads(layout, top)
    assert ends[0][0].contains(found["z1"])
    assert ends[-1][last_end].contains(found["outp"])
    bulk = db.Region(db.Box(found["vss"], found["vss"]).enlarged(1))
    assert not (region(layout, top, layers.TAP) & bulk).is_empty()


@pytest.mark.parametrize("segments", [1, 2, 3, 16])
def test_met1_joins_the_segments_in_series(tmp_path, segments):
    layout, top = drawn(tmp_path, resistor_cell(HIGH, segments, 2.0))
    nets = head_nets(layout, top)
    last_end = 1 if segments % 2 == 1 else 0
    assert nets.pop("z1") == [(0, 0)]
    assert nets.pop("outp") == [(segments - 1, last_end)]
    assert nets.pop("vss") == []
    joints = sorted(nets.values())
    assert len(joints) == segments - 1
    for index, joint in enumerate(joints):
        end = 1 if index % 2 == 0 else 0
        assert joint == [(index, end), (index + 1, end)]


def test_the_shortest_segment_draws_and_one_step_less_is_refused(tmp_path):
    layout, top = drawn(tmp_path, resistor_cell(XHIGH, 2, MIN_SEGMENT))
    assert {box.height() for box in bodies(layout, top)} == {500}
    with pytest.raises(ValueError, match="segments of 0.495 um, shorter than 0.5 um"):
        draw(resistor_cell(XHIGH, 2, MIN_SEGMENT - 0.005))


def other_cells():
    first = Resistor("RS1", HIGH, l=10, plus="avg", minus="outp", bulk="vss")
    second = Resistor("RS2", HIGH, l=10, plus="avg", minus="outn", bulk="vss")
    capacitor = Capacitor("CS1", "sky130_fd_pr__cap_mim_m3_1", w=10, l=10, top="avg", bottom="outp")
    return [Cell("res_test", ("avg", "outp", "outn", "vss"), [first, second]),
            Cell("res_test", ("avg", "outp"), [capacitor])]


@pytest.mark.parametrize("cell", other_cells(), ids=["two_resistors", "capacitor"])
def test_other_cells_are_refused(cell):
    with pytest.raises(ValueError, match="cell res_test: expected exactly one Resistor"):
        draw_resistor(cell)


@pytest.mark.parametrize("multiplier", [2, 3])
def test_a_multiplier_other_than_1_is_refused(multiplier):
    device = Resistor("RZ1", HIGH, l=1.625, plus="z1", minus="outp", bulk="vss", multiplier=multiplier)
    with pytest.raises(ValueError, match=f"RZ1 has multiplier {multiplier}, and only 1 is drawn"):
        draw(Cell("res_test", ("z1", "outp", "vss"), [device]))


def test_a_model_without_a_generator_is_refused():
    with pytest.raises(ValueError, match="model sky130_fd_pr__res_high_po_0p69 of RZ1 is not drawn"):
        draw(resistor_cell("sky130_fd_pr__res_high_po_0p69", 1, 10))


def total(model, count, length):
    return count * NOMINAL.resistance(model, length)


def test_series_meets_a_request_to_the_grid():
    count, length = NOMINAL.series(HIGH, 200e3, PITCH_UM)
    assert count > 1
    assert total(HIGH, count, length) == pytest.approx(200e3, rel=5e-4)


@pytest.mark.parametrize("request_ohms", [966.0, 1.5e3, 10e3, 33.3e3, 123456.0, 200e3, 1e6])
def test_series_rounded_up_never_falls_short(request_ohms):
    count, length = NOMINAL.series(HIGH, request_ohms, PITCH_UM, round_up=True)
    assert total(HIGH, count, length) >= request_ohms
    assert total(HIGH, count, length - GRID_UM) < request_ohms


@pytest.mark.parametrize("request_ohms", [965.0, 500.0, 0.0])
def test_series_without_a_grid_step_of_body_is_refused(request_ohms):
    with pytest.raises(PassiveError, match="leaves no body"):
        NOMINAL.series(HIGH, request_ohms, PITCH_UM)
