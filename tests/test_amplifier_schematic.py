import copy
import json
import re
from pathlib import Path

import pytest

from almar.blocks.amplifier_schematic import amplifier, load_design
from almar.devices import DescriptionError, Mos, spice_names
from almar.spice import netlist

DESIGN = Path(__file__).resolve().parents[1] / "design" / "amplifier.json"
PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vocm", "ib", "cmo", "cmg", "pd")
ALMAR_CELLS = ("input_pair", "amplifier")
KIT = "sky130_fd_pr__"


@pytest.fixture(scope="module")
def cell():
    return amplifier(load_design(DESIGN))


@pytest.fixture(scope="module")
def text(cell):
    return netlist(cell)


def element_lines(text, cell_name=None):
    inside = None
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1]
        elif line.startswith(".ends"):
            inside = None
        elif inside and line.strip() and line[0] not in "*+." and cell_name in (None, inside):
            lines.append(line)
    return lines


def subcircuit_of(line):
    return [token for token in line.split() if "=" not in token][-1]


def transistors(text):
    """Drain, gate, source, kit model and finger count of each transistor of the amplifier cell."""
    found = {}
    for line in element_lines(text, "amplifier"):
        tokens = line.split()
        if not tokens[5].startswith(KIT) or "fet" not in tokens[5]:
            continue
        name = re.sub(r"_f\d+$", "", tokens[0][1:])
        terminals = (tokens[1], tokens[2], tokens[3], tokens[5])
        entry = found.setdefault(name, [terminals, 0])
        assert entry[0] == terminals, name
        entry[1] += 1
    return {name: (*terminals, count) for name, (terminals, count) in found.items()}


def test_ports(cell):
    assert cell.ports == PORTS


def test_netlist_elements(text):
    lines = element_lines(text)
    assert lines
    for line in lines:
        assert line[0] in "Xx", line
        name = subcircuit_of(line)
        assert name.startswith(KIT) or name == "input_pair", line
        if name in ALMAR_CELLS:
            assert not re.search(r"\bm=", line), line
    instances = [line for line in lines if subcircuit_of(line) == "input_pair"]
    assert len(instances) == 1


@pytest.mark.parametrize("cell_name", ALMAR_CELLS)
def test_one_kit_line_per_finger(text, cell, cell_name):
    target = cell if cell_name == "amplifier" else cell.instances[0].cell
    lines = element_lines(text, cell_name)
    expected = len(target.instances)
    for device in target.devices:
        pattern = re.compile(rf"X{re.escape(device.name)}(_[fus]\d+)? ")
        mine = [line for line in lines if pattern.match(line)]
        fingers = len(spice_names(device))
        assert len(mine) == fingers, device.name
        expected += fingers
        if isinstance(device, Mos):
            assert all(f" W={device.w:g} nf=1 " in line for line in mine), device.name
    assert len(lines) == expected


def test_passive_models(cell):
    models = {device.name: device.model for device in cell.devices if not isinstance(device, Mos)}
    assert models["RZ1"] == models["RZ2"] == "sky130_fd_pr__res_high_po_0p35"
    assert models["CC1"] == models["CC2"] == "sky130_fd_pr__cap_mim_m3_1"


def test_power_down(text):
    devices = transistors(text)

    def polarity(model):
        return "n" if "nfet" in model else "p"

    def gated(gate, net, rail, kind):
        return [name for name, (drain, on, source, model, _) in devices.items()
                if on == gate and {drain, source} == {net, rail} and polarity(model) == kind]

    assert gated("pd", "pd_b", "vdd", "p") and gated("pd", "pd_b", "vss", "n")
    assert devices["MS"][1] == "pd_b" and {devices["MS"][0], devices["MS"][2]} == {"ib", "gbn"}
    for net in ("gbn", "gcn", "cmo", "cmg", "o1", "o2"):
        assert gated("pd", net, "vss", "n"), net
    for net in ("gbp", "gcp", "g3", "ea", "eb"):
        assert gated("pd_b", net, "vdd", "p"), net


def test_sink_copy_cascode(text):
    devices = transistors(text)
    m7, m9, m20c, m20 = (devices[name] for name in ("M7", "M9", "M20C", "M20"))
    assert m7[1] == m20c[1] == "gcn"
    assert m7[2] == m9[0] and m20c[2] == m20[0]
    assert 2 * m20c[4] == m7[4] and 2 * m20[4] == m9[4]


def test_design_without_devices(tmp_path):
    design = json.loads(DESIGN.read_text())
    del design["devices"]
    path = tmp_path / "amplifier.json"
    path.write_text(json.dumps(design))
    with pytest.raises(DescriptionError, match="no devices section"):
        load_design(path)


def test_device_without_fingers():
    design = copy.deepcopy(json.loads(DESIGN.read_text()))
    del design["devices"]["M9"]["fingers"]
    with pytest.raises(DescriptionError, match="devices entry M9 has no fingers"):
        amplifier(design)


@pytest.mark.parametrize("field, value", [("fingers", 16), ("l", 2.0)])
def test_unequal_input_pair_refused(field, value):
    design = json.loads(DESIGN.read_text())
    for name in ("M1", "M2"):
        altered = copy.deepcopy(design)
        altered["devices"][name][field] = value
        with pytest.raises(DescriptionError, match="M1 and M2 differ"):
            amplifier(altered)
