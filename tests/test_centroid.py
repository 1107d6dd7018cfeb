import pytest

from almar.layout import layers
from almar.layout.measure import check_common_centroid, gate_nets
from almar.layout.reader import LayoutError, load
from conftest import edited_copy, on_layer


def shift_one_gate(source, target, net, step):
    layout, top = load(source)
    unit = layout.dbu
    chosen = next(gate for name, gate in gate_nets(layout, top) if name == net).bbox()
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
