import pytest

from almar import cli, spice
from almar.blocks.amplifier_schematic import amplifier, load_design
from almar.layout import draw
from almar.layout.gds import write
from almar.layout.measure import gate_nets
from almar.layout.reader import load

GATES = {"M1": "inp", "M2": "inn"}


@pytest.fixture(scope="module")
def sized():
    devices = load_design()["devices"]
    return {name: devices[name] for name in GATES}


@pytest.fixture(scope="module")
def built():
    return cli.build_cell("input_pair")


@pytest.mark.parametrize("name", sorted(GATES))
def test_built_netlist_holds_the_sized_device(built, sized, name):
    device = built.device(name)
    assert (device.w, device.l, device.fingers) == (sized[name]["w"], sized[name]["l"], sized[name]["fingers"])


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    return lines[start:lines.index(f".ends {name}", start) + 1]


def test_built_cell_is_the_one_the_amplifier_holds(built, sized):
    written = subcircuit(spice.netlist(built), "input_pair")
    assert written == subcircuit(spice.netlist(amplifier()), "input_pair")
    assert sum(line.startswith("XM1_f") for line in written) == sized["M1"]["fingers"]


@pytest.mark.parametrize("name", sorted(GATES))
def test_built_layout_draws_the_sized_gates(built, sized, tmp_path, name):
    layout, top = load(write(draw(built), tmp_path / "input_pair.gds"))
    unit = layout.dbu
    shapes = sorted(sorted((box.width() * unit, box.height() * unit))
                    for box in (gate.bbox() for net, gate, _ in gate_nets(layout, top) if net == GATES[name]))
    size = sized[name]
    assert len(shapes) == size["fingers"]
    assert all(shape == pytest.approx(sorted((size["w"], size["l"])), abs=1e-6) for shape in shapes), shapes
