import gdstk
import pytest

from almar.blocks.amplifier_cells import fold_sources, input_pair
from almar.layout import draw
from almar.layout.gds import write


@pytest.fixture(scope="session")
def pair_gds(tmp_path_factory):
    return write(draw(input_pair()), tmp_path_factory.mktemp("pair") / "input_pair.gds")


@pytest.fixture(scope="session")
def fold_gds(tmp_path_factory):
    return write(draw(fold_sources()), tmp_path_factory.mktemp("fold") / "fold_sources.gds")


def edited_copy(source, target, edit):
    library = gdstk.read_gds(str(source))
    top = library.top_level()[0]
    edit(top)
    library.write_gds(str(target))
    return target


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def replace_layer(cell, layer, polygons):
    for polygon in on_layer(cell, layer):
        cell.remove(polygon)
    for polygon in polygons:
        polygon.layer, polygon.datatype = layer
        cell.add(polygon)
