import gdstk
import pytest

from almar.layout import layers
from almar.layout.measure import check_common_centroid, gate_nets
from almar.layout.reader import LayoutError, load
from conftest import edited_copy, on_layer


def shift_one_gate(source, target, net, step):
    layout, top = load(source)
    unit = layout.dbu
    chosen = next(gate for name, gate, _ in gate_nets(layout, top) if name == net).bbox()
    x, y = chosen.center().x * unit, chosen.center().y * unit

    def shift(cell):
        for polygon in on_layer(cell, layers.POLY):
            if polygon.contain(x, y):
                polygon.translate(step, 0)
                return
        raise AssertionError("no poly under the chosen gate")

    return edited_copy(source, target, shift)


def test_built_pair_is_common_centroid(pair_gds):
    passed, text = check_common_centroid(pair_gds)
    print(text)
    assert passed, text
    assert "over 8 gates" in text


def test_offset_at_the_limit_passes(pair_gds, tmp_path):
    passed, text = check_common_centroid(shift_one_gate(pair_gds, tmp_path / "edge.gds", "inp", 0.040))
    assert passed, text
    assert "5 nm apart" in text


@pytest.mark.parametrize("net", ["inp", "inn"])
def test_offset_just_past_the_limit_fails(pair_gds, tmp_path, net):
    passed, text = check_common_centroid(shift_one_gate(pair_gds, tmp_path / "off.gds", net, 0.050))
    assert not passed, text
    assert "6.25 nm apart" in text


def test_missing_net_fails(pair_gds):
    with pytest.raises(LayoutError, match="no gate reaches net nonet"):
        check_common_centroid(pair_gds, "inp", "nonet")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS file"):
        check_common_centroid(tmp_path / "absent.gds")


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


def test_generator_refuses_a_row_too_narrow_for_its_buses(tmp_path):
    from almar.blocks.input_pair import input_pair
    from almar.layout import draw

    with pytest.raises(ValueError, match="field w = 1.5 um of M1"):
        draw(input_pair(w=1.5))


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
