import gdstk
import pytest

from almar.layout import layers
from almar.layout.measure import check_common_centroid, gate_nets
from almar.layout.reader import LayoutError, load
from conftest import edited_copy, on_layer


def move_one_gate(source, target, net, axis, step):
    layout, top = load(source)
    unit = layout.dbu
    box = next(gate for name, gate, _ in gate_nets(layout, top) if name == net).bbox()
    left, bottom, right, top_edge = (value * unit for value in (box.left, box.bottom, box.right, box.top))
    x, y = box.center().x * unit, box.center().y * unit

    def move_in_x(cell):
        for polygon in on_layer(cell, layers.POLY):
            if polygon.contain(x, y):
                polygon.translate(step, 0)
                return
        raise AssertionError("no poly under the chosen gate")

    # the poly runs past the diffusion at both ends, so the diffusion under the finger is moved instead
    def move_in_y(cell):
        island = next(polygon for polygon in on_layer(cell, layers.DIFF) if polygon.contain(x, y))
        rest = gdstk.boolean(island, gdstk.rectangle((left, bottom), (right, top_edge)), "not")
        moved = gdstk.boolean(rest, gdstk.rectangle((left, bottom + step), (right, top_edge + step)), "or",
                              layer=layers.DIFF[0], datatype=layers.DIFF[1])
        cell.remove(island)
        cell.add(*moved)

    return edited_copy(source, target, move_in_x if axis == "x" else move_in_y)


def test_built_pair_is_common_centroid(pair_gds):
    passed, text = check_common_centroid(pair_gds)
    print(text)
    assert passed, text
    assert "over 8 gates" in text


@pytest.mark.parametrize("axis", ["x", "y"])
def test_offset_at_the_limit_passes(pair_gds, tmp_path, axis):
    # one of the 8 equal gates of M1 moved by 40 nm moves the centroid of inp by 5 nm
    passed, text = check_common_centroid(move_one_gate(pair_gds, tmp_path / "edge.gds", "inp", axis, 0.040))
    assert passed, text
    assert "5 nm apart" in text


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("net", ["inp", "inn"])
def test_offset_just_past_the_limit_fails(pair_gds, tmp_path, net, axis):
    passed, text = check_common_centroid(move_one_gate(pair_gds, tmp_path / "off.gds", net, axis, 0.045))
    assert not passed, text
    assert "5.625 nm apart" in text
    assert "um2 of gate" not in text


def lengthen_gates(source, target, net, step):
    layout, top = load(source)
    unit = layout.dbu
    points = [(gate.bbox().center().x * unit, gate.bbox().center().y * unit)
              for name, gate, _ in gate_nets(layout, top) if name == net]

    def lengthen(cell):
        fingers = [polygon for polygon in on_layer(cell, layers.POLY) if any(polygon.contain(*point) for point in points)]
        assert len(fingers) == len(points)
        for finger in fingers:
            (left, bottom), (right, top_edge) = finger.bounding_box()
            cell.remove(finger)
            cell.add(gdstk.rectangle((left - step / 2, bottom), (right + step / 2, top_edge),
                                     layer=layers.POLY[0], datatype=layers.POLY[1]))

    return edited_copy(source, target, lengthen)


@pytest.mark.parametrize("net, areas", [("inp", "40.4 um2 of gate against 40 um2"),
                                        ("inn", "40 um2 of gate against 40.4 um2")], ids=["inp", "inn"])
def test_unequal_gate_area_on_one_centroid_fails(pair_gds, tmp_path, net, areas):
    # every finger of one device lengthened by 10 nm about its centre keeps both centroids on one point
    passed, text = check_common_centroid(lengthen_gates(pair_gds, tmp_path / "long.gds", net, 0.010))
    assert not passed, text
    assert "0 nm apart" in text and text.count("over 8 gates") == 2
    assert areas in text


def test_missing_net_fails(pair_gds):
    with pytest.raises(LayoutError, match="no gate reaches net nonet"):
        check_common_centroid(pair_gds, "inp", "nonet")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS file"):
        check_common_centroid(tmp_path / "absent.gds")


def test_garbled_gds_fails(pair_gds, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(pair_gds.read_bytes()[:700] + b"\x00\x17garbage" * 40)
    with pytest.raises(LayoutError, match="cannot be read as GDS"):
        check_common_centroid(garbled)


def test_generator_follows_the_description(tmp_path):
    from almar.blocks.input_pair import input_pair
    from almar.layout import draw
    from almar.layout.gds import write
    from almar.layout.measure import gate_centroids
    from almar.layout.rings import check_file

    path = write(draw(input_pair(fingers=16, w=2.5, l=0.5)), tmp_path / "wide.gds")
    assert check_file(path).passed
    passed, text = check_common_centroid(path)
    assert passed, text
    centroids = gate_centroids(path, ["inp", "inn"])
    assert centroids["inp"].gates == 16
    assert centroids["inp"].area == pytest.approx(16 * 2.5 * 0.5)


def test_generator_draws_a_row_at_the_bus_limit(tmp_path):
    import klayout.db as db
    from almar.blocks.input_pair import input_pair
    from almar.layout import draw
    from almar.layout.gds import write
    from almar.layout.reader import region
    from almar.layout.rings import check_file

    # three met2 buses of 0.4 um at 0.3 um spacing with 0.2 um to each edge of the row
    path = write(draw(input_pair(fingers=8, w=2.2, l=1.0)), tmp_path / "narrow.gds")
    assert check_file(path).passed
    layout, top = load(path)
    met2 = region(layout, top, layers.MET2)
    rows = sorted(region(layout, top, layers.DIFF).each(), key=lambda polygon: polygon.area())[-2:]
    for row in rows:
        buses = (met2 & db.Region(row)).bbox()
        assert (buses.bottom - row.bbox().bottom, row.bbox().top - buses.top) == (200, 200)


@pytest.mark.parametrize("w", [1.5, 1.795])
def test_generator_refuses_a_row_too_narrow_for_its_buses(w):
    from almar.blocks.input_pair import input_pair
    from almar.layout import draw

    with pytest.raises(ValueError, match=rf"field w = {w:g} um of M1 .* \(at least 1\.8 um\)"):
        draw(input_pair(fingers=8, w=w, l=1.0))


def test_generator_takes_the_narrower_buses_on_a_row_of_1_8_um():
    from almar.blocks.input_pair import input_pair
    from almar.layout import draw

    assert draw(input_pair(fingers=8, w=1.8, l=1.0)).top_level()[0].name == "input_pair"


def test_area_centroid_against_a_hand_calculation():
    import klayout.db as db
    from almar.layout.measure import area_centroid

    shape = db.Polygon([db.Point(0, 0), db.Point(4000, 0), db.Point(4000, 1000), db.Point(1000, 1000),
                        db.Point(1000, 3000), db.Point(0, 3000)])
    area, x, y = area_centroid(shape)
    assert area == pytest.approx(6e6)
    assert (x, y) == pytest.approx((1500, 1000))

    square = db.Polygon(db.Box(0, 0, 4000, 4000))
    square.insert_hole(db.Box(2000, 0 + 1000, 3000, 3000))
    area, x, y = area_centroid(square)
    assert area == pytest.approx(16e6 - 2e6)
    assert x == pytest.approx((16e6 * 2000 - 2e6 * 2500) / 14e6)
    assert y == pytest.approx(2000)


def float_gates(source, target, net, picks):
    layout, top = load(source)
    unit = layout.dbu
    chosen = sorted((gate.bbox() for name, gate, _ in gate_nets(layout, top) if name == net),
                    key=lambda box: (-box.center().y, box.center().x))
    points = [(chosen[index].center().x * unit, chosen[index].center().y * unit) for index in picks]

    def cut(cell):
        fingers = [polygon for polygon in on_layer(cell, layers.POLY) if any(polygon.contain(*point) for point in points)]
        assert len(fingers) == len(points)
        for polygon in on_layer(cell, layers.LICON):
            (left, bottom), (right, top_edge) = polygon.bounding_box()
            middle = ((left + right) / 2, (bottom + top_edge) / 2)
            if any(finger.contain(middle) for finger in fingers):
                cell.remove(polygon)

    return edited_copy(source, target, cut)


def test_floating_gates_that_keep_the_centroid_still_fail(pair_gds, tmp_path):
    path = float_gates(pair_gds, tmp_path / "floating.gds", "inp", [0, 3, 5, 6])
    passed, text = check_common_centroid(path)
    assert "over 4 gates" in text
    assert not passed, text


def test_net_in_two_labelled_pieces_is_an_error(pair_gds, tmp_path):
    def split(cell):
        label = next(label for label in cell.labels if label.text == "inp")
        strap = next(polygon for polygon in on_layer(cell, layers.MET3) if polygon.contain(label.origin))
        (left, bottom), (right, top) = strap.bounding_box()
        middle = round((bottom + top) / 2, 3)
        cell.remove(strap)
        cell.add(gdstk.rectangle((left, bottom), (right, middle - 0.25), layer=70, datatype=20))
        cell.add(gdstk.rectangle((left, middle + 0.25), (right, top), layer=70, datatype=20))
        cell.add(gdstk.Label("inp", ((left + right) / 2, bottom + 0.2), layer=70, texttype=5))

    with pytest.raises(LayoutError, match="net inp is drawn as 2 unconnected pieces"):
        check_common_centroid(edited_copy(pair_gds, tmp_path / "split.gds", split))


def test_short_between_the_inputs_is_an_error(pair_gds, tmp_path):
    def short(cell):
        label = next(label for label in cell.labels if label.text == "inp")
        cell.add(gdstk.Label("inn", label.origin, layer=70, texttype=5))

    with pytest.raises(LayoutError, match="one net carries the labels inn,inp"):
        check_common_centroid(edited_copy(pair_gds, tmp_path / "short.gds", short))


def test_labels_in_a_subcell_still_name_the_nets(pair_gds, tmp_path):
    library = gdstk.read_gds(str(pair_gds))
    top = library.top_level()[0]
    holder = gdstk.Cell("labels")
    for label in list(top.labels):
        top.remove(label)
        holder.add(label)
    top.add(gdstk.Reference(holder))
    library.add(holder)
    path = tmp_path / "sublabels.gds"
    library.write_gds(str(path))
    passed, text = check_common_centroid(path)
    assert passed, text
