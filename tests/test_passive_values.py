import pytest

from almar import cli
from almar.blocks.amplifier import Corner
from almar.circuit import Cell
from almar.devices import Capacitor, Mos, Resistor
from almar.layout.values import PassiveValueError, compare, described_value
from almar.passives import NOMINAL, Passives

HIGH_PO = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
TT = Corner("tt", "tt", 3.3, 27.0, NOMINAL)


def resistor_cell(l=10.0, segments=1):
    return Cell("probe_resistor", ("a", "b", "vss"),
                [Resistor("R1", HIGH_PO, l=l, plus="a", minus="b", bulk="vss", segments=segments)])


def capacitor_cell(side=10.0, units=1):
    return Cell("probe_capacitor", ("t", "b"), [Capacitor("C1", MIM, w=side, l=side, top="t", bottom="b", units=units)])


def extracted(path, cell, lines):
    path.write_text(f"* {cell.name} as a stand-in for an extraction\n.subckt {cell.name} {' '.join(cell.ports)}\n"
                    + "\n".join(lines) + f"\n.ends {cell.name}\n")
    return path


def resistor_length_for(percent, l=10.0):
    return NOMINAL.resistor_length(HIGH_PO, NOMINAL.resistance(HIGH_PO, l) * (1 + percent / 100))


def test_described_values_by_hand():
    # 994.93 ohm/um and 963.4 ohm of ends at tt, and 2.0 fF/um2 with 0.15 fF/um of edge
    assert described_value(resistor_cell(1.625).devices[0]) == pytest.approx(994.93 * 1.625 + 963.4)
    assert described_value(resistor_cell(2.0, segments=3).devices[0]) == pytest.approx(3 * (994.93 * 2.0 + 963.4))
    assert described_value(capacitor_cell(15.66, units=4).devices[0]) == pytest.approx(2.0e-12, rel=0.001, abs=0)


@pytest.mark.parametrize("percent, passes", [(1.95, True), (2.05, False), (-1.95, True), (-2.05, False)])
def test_resistor_just_inside_and_past_the_limit(tmp_path, percent, passes):
    cell = resistor_cell()
    length = round(resistor_length_for(percent), 4)
    netlist = extracted(tmp_path / "r.spice", cell, [f"X0 a b vss {HIGH_PO} L={length}"])
    comparison = compare(cell, netlist, tmp_path / "run", TT)
    assert comparison.percent == pytest.approx(percent, abs=0.01)
    assert comparison.passed is passes
    assert ("pass" if passes else "FAIL") in comparison.text()


@pytest.mark.parametrize("percent, passes", [(1.9, True), (2.1, False), (-1.9, True), (-2.1, False)])
def test_capacitor_just_inside_and_past_the_limit(tmp_path, percent, passes):
    cell = capacitor_cell()
    parasitic = described_value(cell.devices[0]) * percent / 100
    if percent > 0:
        lines = [f"X0 t b {MIM} W=10 L=10", f"C1 t b {parasitic:.6e}"]
    else:
        # a smaller unit stands for a missing part of the capacitor
        side = NOMINAL.square_side(MIM, described_value(cell.devices[0]) * (1 + percent / 100))
        lines = [f"X0 t b {MIM} W={side:.5f} L={side:.5f}"]
    comparison = compare(cell, extracted(tmp_path / "c.spice", cell, lines), tmp_path / "run", TT)
    assert comparison.percent == pytest.approx(percent, abs=0.02)
    assert comparison.passed is passes


def test_segments_in_series_are_summed(tmp_path):
    cell = resistor_cell(2.0, segments=3)
    lines = [f"X0 a j1 vss {HIGH_PO} L=2", f"X1 j1 j2 vss {HIGH_PO} L=2", f"X2 j2 b vss {HIGH_PO} L=2"]
    comparison = compare(cell, extracted(tmp_path / "r.spice", cell, lines), tmp_path / "run", TT)
    assert comparison.percent == pytest.approx(0.0, abs=0.01)
    one = extracted(tmp_path / "one.spice", cell, [f"X0 a b vss {HIGH_PO} L=2"])
    assert compare(cell, one, tmp_path / "run", TT).percent == pytest.approx(-66.7, abs=0.1)


def test_plates_the_wrong_way_round_still_give_the_value(tmp_path):
    cell = capacitor_cell()
    comparison = compare(cell, extracted(tmp_path / "c.spice", cell, [f"X0 b t {MIM} W=10 L=10"]), tmp_path / "run", TT)
    assert comparison.passed


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PassiveValueError, match="no extracted netlist"):
        compare(resistor_cell(), tmp_path / "absent.spice", tmp_path / "run", TT)


def test_netlist_of_another_cell_fails(tmp_path):
    other = Cell("other", ("a", "b", "vss"), [Resistor("R1", HIGH_PO, l=10, plus="a", minus="b", bulk="vss")])
    netlist = extracted(tmp_path / "r.spice", other, [f"X0 a b vss {HIGH_PO} L=10"])
    with pytest.raises(PassiveValueError, match="holds no subcircuit probe_resistor"):
        compare(resistor_cell(), netlist, tmp_path / "run", TT)


def test_garbled_netlist_fails(tmp_path):
    cell = resistor_cell()
    netlist = extracted(tmp_path / "r.spice", cell, ["X0 a b vss nokit_fd_pr__res_high_po_0p35 L=10"])
    with pytest.raises(PassiveValueError, match="ngspice"):
        compare(cell, netlist, tmp_path / "run", TT)


def test_open_resistor_fails(tmp_path):
    cell = resistor_cell()
    netlist = extracted(tmp_path / "r.spice", cell, [f"X0 a n1 vss {HIGH_PO} L=10", "C0 n1 b 1f"])
    with pytest.raises(PassiveValueError):
        compare(cell, netlist, tmp_path / "run", TT)


def test_cell_that_is_not_one_passive_is_refused(tmp_path):
    mos = Mos("M1", "sky130_fd_pr__pfet_g5v0d10v5", w=2, l=1, drain="a", gate="b", source="vss", bulk="vss")
    for cell in (Cell("mos", ("a", "b", "vss"), [mos]),
                 Cell("two", ("a", "b", "vss"), [Resistor("R1", HIGH_PO, l=1, plus="a", minus="b", bulk="vss"),
                                                 Resistor("R2", HIGH_PO, l=1, plus="a", minus="b", bulk="vss")])):
        with pytest.raises(PassiveValueError, match="holds one resistor or one capacitor"):
            compare(cell, tmp_path / "absent.spice", tmp_path / "run", TT)


def test_resistor_without_figures_at_the_corner_fails(tmp_path):
    cold = Corner("cold", "tt", 3.3, -273.0, Passives("nominal", "nominal", -273.0))
    with pytest.raises(PassiveValueError, match="no figures"):
        compare(resistor_cell(), tmp_path / "absent.spice", tmp_path / "run", cold)


def test_command_exit_status(tmp_path, monkeypatch, capsys):
    cell = resistor_cell()
    folder = tmp_path / "netlists"
    folder.mkdir()
    monkeypatch.setitem(cli.CELLS, cell.name, lambda: cell)
    extracted(folder / f"{cell.name}.spice", cell, [f"X0 a b vss {HIGH_PO} L=10"])
    arguments = ["passive-values", cell.name, "--netlists", str(folder), "--folder", str(tmp_path / "run")]
    assert cli.main(arguments) == 0
    extracted(folder / f"{cell.name}.spice", cell, [f"X0 a b vss {HIGH_PO} L=11"])
    assert cli.main(arguments) == 1
    (folder / f"{cell.name}.spice").unlink()
    assert cli.main(arguments) == 1
    assert "no extracted netlist" in capsys.readouterr().out
