import pytest

from almar import cli, spice
from almar.blocks.input_pair import input_pair
from almar.circuit import Cell, Instance
from almar.devices import Capacitor, DescriptionError, Mos, Resistor

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"


def nmos(**changes):
    values = dict(name="M1", model=NMOS, w=4.0, l=1.0, drain="d", gate="g", source="s", bulk="b", fingers=2)
    values.update(changes)
    return Mos(**values)


def test_sizes_snap_to_the_grid():
    device = nmos(w=4.0012, l=0.5024)
    assert device.w == 4.0
    assert device.l == 0.5
    assert nmos(w=1.0031).w == 1.005


def test_wrong_kit_is_refused():
    with pytest.raises(DescriptionError, match="field model 'nokit_fd_pr__nfet_g5v0d10v5'"):
        nmos(model="nokit_fd_pr__nfet_g5v0d10v5")


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_length_limit(model):
    assert nmos(model=model, l=0.5).l == 0.5
    with pytest.raises(DescriptionError, match=r"field l = 0.495 um is below the minimum 0.5 um"):
        nmos(model=model, l=0.495)


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_width_limit(model):
    assert nmos(model=model, w=0.42).w == 0.42
    with pytest.raises(DescriptionError, match=r"field w = 0.415 um is below the minimum 0.42 um"):
        nmos(model=model, w=0.415)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2"])
def test_fingers_must_be_positive_whole(fingers):
    with pytest.raises(DescriptionError, match="field fingers"):
        nmos(fingers=fingers)


def test_multiplier_must_be_positive():
    with pytest.raises(DescriptionError, match="field multiplier"):
        nmos(multiplier=0)


def test_size_must_be_a_number():
    with pytest.raises(DescriptionError, match="field w must be a number"):
        nmos(w="4u")


@pytest.mark.parametrize("terminal", ["drain", "gate", "source", "bulk"])
def test_missing_net_names_the_terminal(terminal):
    with pytest.raises(DescriptionError, match=f"M1: field {terminal} has no net"):
        nmos(**{terminal: ""})


def test_port_that_no_device_touches():
    with pytest.raises(DescriptionError, match="field ports names vdd, which no device touches"):
        Cell("pair", ("d", "g", "s", "b", "vdd"), [nmos()])


def test_instance_without_a_net_for_a_port():
    leaf = Cell("leaf", ("d", "g", "s", "b"), [nmos()])
    with pytest.raises(DescriptionError, match="instance X1 field connections has no net for port b"):
        Cell("top", ("d", "g", "s"), instances=[Instance("X1", leaf, {"d": "d", "g": "g", "s": "s"})])


def test_passives_check_their_fields():
    assert Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=10.0012, plus="a", minus="b", bulk="vss").l == 10.0
    with pytest.raises(DescriptionError, match="field model"):
        Resistor("R1", "nokit_fd_pr__res_high_po_0p35", l=10, plus="a", minus="b", bulk="vss")
    with pytest.raises(DescriptionError, match="field w = 0.995 um is below the minimum 1 um"):
        Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", w=0.995, l=2, top="a", bottom="b")
    with pytest.raises(DescriptionError, match="field bottom has no net"):
        Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", w=2, l=2, top="a", bottom="")


def test_bad_description_writes_nothing(tmp_path, monkeypatch):
    def broken():
        return Cell("input_pair", ("d", "g", "s", "b"), [nmos(l=0.3)])

    monkeypatch.setitem(cli.CELLS, "input_pair", broken)
    output = tmp_path / "spice" / "input_pair.spice"
    assert cli.main(["netlist", "input_pair", str(output)]) == 1
    assert not output.exists()
    gds = tmp_path / "gds" / "input_pair.gds"
    assert cli.main(["layout", "input_pair", str(gds)]) == 1
    assert not gds.exists()
    assert not (tmp_path / "spice").exists() and not (tmp_path / "gds").exists()


def test_input_pair_netlist():
    text = spice.netlist(input_pair())
    lines = text.splitlines()
    assert ".subckt input_pair inp inn d1 d2 tail vss" in lines
    assert f"XM1 d1 inp tail vss {NMOS} L=1 W=32 nf=8" in lines
    assert f"XM2 d2 inn tail vss {NMOS} L=1 W=32 nf=8" in lines
    assert sum(line.startswith("XMD") and line.split()[1:5] == ["vss"] * 4 for line in lines) == 4


def test_input_pair_rejects_uneven_fingers():
    with pytest.raises(ValueError, match="multiple of 8"):
        input_pair(fingers=12)


def test_own_subcircuit_instances_carry_no_multiplier():
    leaf = Cell("leaf", ("d", "g", "s", "b"), [nmos(multiplier=2)])
    top = Cell("top", ("a", "b"), instances=[
        Instance("X1", leaf, {"d": "a", "g": "a", "s": "b", "b": "b"}),
        Instance("X2", leaf, {"d": "a", "g": "a", "s": "b", "b": "b"}),
    ])
    text = spice.netlist(top)
    assert f"XM1 d g s b {NMOS} L=1 W=8 nf=2 m=2" in text
    instances = [line for line in text.splitlines() if line.startswith("XX")]
    assert instances == ["XX1 a a b b leaf", "XX2 a a b b leaf"]
    assert text.index(".subckt leaf") < text.index(".subckt top")
