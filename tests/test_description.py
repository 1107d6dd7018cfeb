import math

import pytest

from almar import cli, spice
from almar.blocks.input_pair import PORTS, input_pair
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
    text = spice.netlist(input_pair(fingers=8, w=4.0, l=1.0))
    lines = text.splitlines()
    assert ".subckt input_pair inp inn d1 d2 tail vss" in lines
    for device, drain, gate in (("M1", "d1", "inp"), ("M2", "d2", "inn")):
        fingers = [line for line in lines if line.startswith(f"X{device}_f")]
        assert len(fingers) == 8
        assert all(line.split()[1:6] == [drain, gate, "tail", "vss", NMOS] for line in fingers)
        assert all(" L=1 W=4 nf=1 " in line for line in fingers)
    assert sum(line.startswith("XMD") and line.split()[1:5] == ["vss"] * 4 for line in lines) == 4


def test_input_pair_rejects_uneven_fingers():
    with pytest.raises(ValueError, match="multiple of 8"):
        input_pair(fingers=12, w=4.0, l=1.0)


def test_own_subcircuit_instances_carry_no_multiplier():
    leaf = Cell("leaf", ("d", "g", "s", "b"), [nmos(multiplier=2)])
    top = Cell("top", ("a", "b"), instances=[
        Instance("X1", leaf, {"d": "a", "g": "a", "s": "b", "b": "b"}),
        Instance("X2", leaf, {"d": "a", "g": "a", "s": "b", "b": "b"}),
    ])
    text = spice.netlist(top)
    assert f"XM1_f1 d g s b {NMOS} L=1 W=4 nf=1 ad=0.94 as=1.68 pd=4.47 ps=8.84 m=2" in text
    assert f"XM1_f2 d g s b {NMOS} L=1 W=4 nf=1 ad=0.94 as=1.68 pd=4.47 ps=8.84 m=2" in text
    instances = [line for line in text.splitlines() if line.startswith("XX")]
    assert instances == ["XX1 a a b b leaf", "XX2 a a b b leaf"]
    assert text.index(".subckt leaf") < text.index(".subckt top")
    assert all(" m=" not in line for line in text.splitlines() if not line.startswith("XM"))


def pair_connections():
    return {port: port for port in PORTS}


def test_two_cells_of_one_name_with_different_contents_are_refused():
    with pytest.raises(DescriptionError, match="Cell amp: field instances reaches two different cells named input_pair"):
        Cell("amp", PORTS, instances=[Instance("X1", input_pair(fingers=8, w=4.0, l=1.0), pair_connections()),
                                      Instance("X2", input_pair(fingers=8, w=5.0, l=1.0), pair_connections())])


def test_two_cells_of_one_name_are_refused_when_written_too():
    amp = Cell("amp", PORTS, instances=[Instance("X1", input_pair(fingers=8, w=4.0, l=1.0), pair_connections())])
    amp.instances.append(Instance("X2", input_pair(fingers=8, w=4.0, l=2.0), pair_connections()))
    with pytest.raises(DescriptionError, match="two different cells named input_pair"):
        spice.netlist(amp)


def test_cell_names_that_differ_only_in_case_are_refused():
    leaf = Cell("leaf", ("d", "g", "s", "b"), [nmos()])
    other = Cell("LEAF", ("d", "g", "s", "b"), [nmos()])
    with pytest.raises(DescriptionError, match="field instances reaches two different cells named leaf and LEAF"):
        Cell("top", ("a", "b"), instances=[Instance("X1", leaf, {"d": "a", "g": "a", "s": "b", "b": "b"}),
                                           Instance("X2", other, {"d": "a", "g": "a", "s": "b", "b": "b"})])


def test_cell_holding_a_cell_of_its_own_name_is_refused():
    leaf = Cell("pair", ("d", "g", "s", "b"), [nmos()])
    with pytest.raises(DescriptionError, match="Cell pair: field instances holds a cell named pair"):
        Cell("pair", ("a", "b"), instances=[Instance("X1", leaf, {"d": "a", "g": "a", "s": "b", "b": "b"})])


def test_one_cell_used_twice_is_written_once():
    amp = Cell("amp", PORTS, instances=[Instance("X1", input_pair(fingers=8, w=4.0, l=1.0), pair_connections()),
                                        Instance("X2", input_pair(fingers=8, w=4.0, l=1.0), pair_connections())])
    assert spice.netlist(amp).count(".subckt input_pair ") == 1


def test_net_that_breaks_spice_is_refused():
    with pytest.raises(DescriptionError, match="Mos M1: field drain names net 'd 1' is not SPICE-safe"):
        nmos(drain="d 1")


def test_device_name_that_breaks_spice_is_refused():
    with pytest.raises(DescriptionError, match="Mos 'M 1': field name 'M 1' is not SPICE-safe"):
        nmos(name="M 1")


def test_ports_that_differ_only_in_case_are_refused():
    with pytest.raises(DescriptionError, match="Cell pair: field ports names a and A, which are one node in SPICE"):
        Cell("pair", ("a", "A", "g", "b"), [nmos(drain="a", source="A")])


def test_nets_that_differ_only_in_case_are_refused():
    with pytest.raises(DescriptionError, match="Mos M2 field source names net X, and Mos M1 field source names x; "
                                               "they are one node in SPICE"):
        Cell("pair", ("d", "g", "b"), [nmos(source="x"), nmos(name="M2", source="X")])
    with pytest.raises(DescriptionError, match="Mos M2 field drain names net D, and field ports names d"):
        Cell("pair", ("d", "g", "s", "b"), [nmos(), nmos(name="M2", drain="D")])


def test_devices_that_differ_only_in_case_are_refused():
    with pytest.raises(DescriptionError, match="Cell pair: field devices: .*Mos m1 and .*Mos M1 .*one name in SPICE"):
        Cell("pair", ("d", "g", "s", "b"), [nmos(), nmos(name="m1")])


def test_cell_named_as_a_kit_model_is_refused():
    with pytest.raises(DescriptionError, match="Cell sky130_fd_pr__nfet_g5v0d10v5: field name is in the kit's namespace"):
        Cell(NMOS, ("d", "g", "s", "b"), [nmos()])


def test_instance_and_its_nets_must_be_spice_safe():
    leaf = Cell("leaf", ("d", "g", "s", "b"), [nmos()])
    with pytest.raises(DescriptionError, match="instance 'X 1' field name"):
        Cell("top", ("a", "b"), instances=[Instance("X 1", leaf, {"d": "a", "g": "a", "s": "b", "b": "b"})])
    with pytest.raises(DescriptionError, match="instance X1 field connections names net 'a,b' is not SPICE-safe"):
        Cell("top", ("a", "b"), instances=[Instance("X1", leaf, {"d": "a", "g": "a,b", "s": "b", "b": "b"})])


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("field", ["w", "l"])
def test_size_that_is_not_finite_is_refused(field, value):
    with pytest.raises(DescriptionError, match=f"Mos M1: field {field} must be a finite number in um"):
        nmos(**{field: value})
    with pytest.raises(DescriptionError, match=f"Capacitor C1: field {field} must be a finite number"):
        Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", **{"w": 2, "l": 2, field: value}, top="a", bottom="b")


def test_resistor_length_limit():
    assert Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=0.005, plus="a", minus="b", bulk="vss").l == 0.005
    with pytest.raises(DescriptionError, match="Resistor R1: field l = 0 um must be positive"):
        Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=0.0, plus="a", minus="b", bulk="vss")


@pytest.mark.parametrize("field", ["w", "l"])
def test_capacitor_side_limit(field):
    sizes = {"w": 2.0, "l": 2.0}
    assert getattr(Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", **{**sizes, field: 1.0}, top="a", bottom="b"),
                   field) == 1.0
    with pytest.raises(DescriptionError, match=f"Capacitor C1: field {field} = 0.995 um is below the minimum 1 um"):
        Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", **{**sizes, field: 0.995}, top="a", bottom="b")


def test_unknown_table_device_is_refused_before_any_sweep(tmp_path, monkeypatch, capsys):
    import almar.gmid.build

    swept = []
    monkeypatch.setattr(almar.gmid.build, "build_tables", lambda *arguments: swept.append(arguments))
    root = tmp_path / "tables"
    assert cli.main(["tables", "--device", "nfet_g5v0d10v5", "--device", "nfet_5v", "--root", str(root)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "field --device: no device nfet_5v has tables (known: nfet_g5v0d10v5, pfet_g5v0d10v5)" in error
    assert not swept and not root.exists()
    assert cli.main(["tables", "--device", "pfet_g5v0d10v5", "--root", str(root)]) == 0
    assert [entry[0] for entry in swept[0][2]] == ["pfet_g5v0d10v5"] * 15


@pytest.mark.parametrize("step", ["netlist", "layout"])
def test_output_that_is_a_directory_is_refused(tmp_path, capsys, step):
    folder = tmp_path / "out"
    folder.mkdir()
    assert cli.main([step, "input_pair", str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert f"almar {step}: field output: {folder} is a directory" in error
    assert list(tmp_path.rglob("*")) == [folder]


def test_failed_write_leaves_no_partial_file(tmp_path):
    from almar.files import write_atomically

    def broken(partial):
        partial.write_text("half")
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        write_atomically(tmp_path / "cell.spice", broken)
    assert list(tmp_path.iterdir()) == []


def test_segments_of_a_resistor_run_in_series_from_plus_to_minus():
    resistor = Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=2.0, plus="a", minus="b", bulk="vss", segments=3)
    lines = spice.device_lines(resistor)
    assert [line.split()[:4] for line in lines] == [["XR1_s1", "a", "R1_j1", "vss"], ["XR1_s2", "R1_j1", "R1_j2", "vss"],
                                                    ["XR1_s3", "R1_j2", "b", "vss"]]
    single = Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=2.0, plus="a", minus="b", bulk="vss")
    assert spice.device_lines(single) == ["XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=2"]


def test_units_of_a_capacitor_are_parallel_kit_instances():
    capacitor = Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", w=30.0, l=30.0, top="t", bottom="b", units=2)
    assert spice.device_lines(capacitor) == ["XC1_u1 t b sky130_fd_pr__cap_mim_m3_1 W=30 L=30",
                                             "XC1_u2 t b sky130_fd_pr__cap_mim_m3_1 W=30 L=30"]


@pytest.mark.parametrize("field", ["w", "l"])
def test_capacitor_unit_above_the_largest_side_is_refused(field):
    with pytest.raises(DescriptionError, match=f"field {field} = 30.005 um is above the largest unit side 30 um"):
        Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", **{"w": 30.0, "l": 30.0, field: 30.005}, top="a", bottom="b")


@pytest.mark.parametrize("device", ["resistor", "capacitor"])
def test_count_of_segments_or_units_below_one_is_refused(device):
    with pytest.raises(DescriptionError, match="must be a whole number of at least 1"):
        if device == "resistor":
            Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=2.0, plus="a", minus="b", bulk="vss", segments=0)
        else:
            Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", w=2.0, l=2.0, top="a", bottom="b", units=0)


@pytest.mark.parametrize("second", ["a", "A"])
def test_resistor_across_one_net_is_refused(second):
    with pytest.raises(DescriptionError, match=f"Resistor R1: field minus names net {second}, the net of field plus"):
        Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=2.0, plus="a", minus=second, bulk="vss")


@pytest.mark.parametrize("second", ["a", "A"])
def test_capacitor_across_one_net_is_refused(second):
    with pytest.raises(DescriptionError, match=f"Capacitor C1: field bottom names net {second}, the net of field top"):
        Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", w=2.0, l=2.0, top="a", bottom=second)


def three_segments(**nets):
    return Resistor("R1", "sky130_fd_pr__res_high_po_0p35", l=2.0, segments=3,
                    **{"plus": "a", "minus": "b", "bulk": "vss", **nets})


@pytest.mark.parametrize("port", ["R1_j1", "r1_J2"])
def test_port_named_as_a_resistor_joint_is_refused(port):
    with pytest.raises(DescriptionError, match=f"field ports names net {port}, which the netlist writes as R1_j"):
        Cell("joint", (port, "b", "vss"), [three_segments(plus=port)])


def test_device_net_named_as_a_resistor_joint_is_refused():
    other = Resistor("R2", "sky130_fd_pr__res_high_po_0p35", l=2.0, plus="R1_j2", minus="b", bulk="vss")
    with pytest.raises(DescriptionError, match="Resistor R2 field plus names net R1_j2, which the netlist writes as "
                                               "R1_j2, the joint between segments of Resistor R1"):
        Cell("joint", ("a", "b", "vss"), [three_segments(), other])


def test_instance_net_named_as_a_resistor_joint_is_refused():
    inner = Cell("inner", ("p", "q"), [Capacitor("C1", "sky130_fd_pr__cap_mim_m3_1", w=2.0, l=2.0, top="p", bottom="q")])
    with pytest.raises(DescriptionError, match="instance X1 field connections\\[p\\] names net R1_j1"):
        Cell("joint", ("a", "b", "vss"), [three_segments()],
             [Instance("X1", inner, {"p": "R1_j1", "q": "b"})])


def test_net_beside_the_joints_of_a_resistor_is_kept():
    cell = Cell("joint", ("a", "b", "vss", "R1_j3"), [three_segments(),
                Resistor("R2", "sky130_fd_pr__res_high_po_0p35", l=2.0, plus="R1_j3", minus="b", bulk="vss")])
    assert "XR2 R1_j3 b vss" in spice.netlist(cell)
