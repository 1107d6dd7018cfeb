import re
from pathlib import Path

import numpy
import pytest

from almar.wake import (Motion, WakeError, crossing_times, devices, last_to_move, motions, probes, read_data,
                        release_time, with_probes)

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "amplifier" / "wake.sp"
NETLIST = """.subckt input_pair inp inn d1 d2 tail vss
XM1_f1 d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1
.ends
.subckt amplifier inp inn outp outn vdd vss vocm ib cmo cmg pd
XMB1_f1 tr gbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1
XMB1_f2 tr gbn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=5 nf=1
XMS ib pd_b gbn vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
XMB7_f1 gcn gbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1
.ends
"""


def ramp(time, start, final, begin, length):
    return start + (final - start) * numpy.clip((time - begin) / length, 0, 1)


def test_release_is_read_from_the_bench():
    assert release_time(BENCH.read_text()) == pytest.approx(5e-6)


def test_bench_without_a_release_fails():
    with pytest.raises(WakeError, match="no vpd pwl"):
        release_time(BENCH.read_text().replace("vpd pd 0 pwl", "vpd pd 0 dc 0 pwl"))


def test_devices_are_read_from_the_amplifier_only():
    found = devices(NETLIST)
    assert found["MB1"] == [("xmb1_f1", "sky130_fd_pr__nfet_g5v0d10v5"), ("xmb1_f2", "sky130_fd_pr__nfet_g5v0d10v5")]
    assert "M1" not in found
    assert found["MB7"] == [("xmb7_f1", "sky130_fd_pr__pfet_g5v0d10v5")]


def test_every_finger_of_a_charger_is_probed():
    voltages, currents = probes(NETLIST, nodes=("gbn", "gbp"), chargers={"gbn": "MS", "gbp": "MB1"})
    assert voltages == ["v(xdut.gbn)", "v(xdut.gbp)", "v(outp)", "v(outn)"]
    assert currents["gbp"] == ["@m.xdut.xmb1_f1.msky130_fd_pr__nfet_g5v0d10v5[id]",
                               "@m.xdut.xmb1_f2.msky130_fd_pr__nfet_g5v0d10v5[id]"]


def test_missing_charger_fails():
    with pytest.raises(WakeError, match="no device M22"):
        probes(NETLIST, nodes=("cmo",), chargers={"cmo": "M22"})


def test_netlist_without_the_amplifier_fails():
    with pytest.raises(WakeError, match="no amplifier subcircuit"):
        devices(NETLIST.replace(".subckt amplifier", ".subckt other"))


def test_probes_go_around_the_release_transient():
    body = ["tran 1n 15u 0 5n", "print settle_us", "alter @vpd[pwl] = [ 0 0 1u 0 ]", "tran 1n 10u 0 5n", ".endc"]
    probed = with_probes(body, ["v(xdut.gbn)"], {"gbn": ["@m.xdut.xms.mx[id]"]})
    assert probed == ["save all @m.xdut.xms.mx[id]", "tran 1n 15u 0 5n",
                      "wrdata wake.txt v(xdut.gbn) @m.xdut.xms.mx[id]", "print settle_us",
                      "alter @vpd[pwl] = [ 0 0 1u 0 ]", "tran 1n 10u 0 5n", ".endc"]


def test_bench_without_a_transient_fails():
    with pytest.raises(WakeError, match="a tran line"):
        with_probes(["op", ".endc"], ["v(xdut.gbn)"], {})


def test_crossing_times_of_a_ramp():
    time = numpy.linspace(0, 3e-6, 3001)
    wave = ramp(time, 3.3, 1.8, 1.1e-6, 100e-9)
    start, final, times = crossing_times(time, wave, 1e-6)
    assert (start, final) == (pytest.approx(3.3), pytest.approx(1.8))
    assert times == pytest.approx((110e-9, 150e-9, 190e-9), abs=1.5e-9)


def test_node_still_moving_at_the_end_fails():
    time = numpy.linspace(0, 4e-6, 4001)
    wave = ramp(time, 0, 1, 1.1e-6, 100e-9)
    wave[-1] = 1.02
    with pytest.raises(WakeError, match="still moves in the last 1000 ns"):
        crossing_times(time, wave, 1e-6)


def test_node_just_settled_at_the_end_passes():
    time = numpy.linspace(0, 4e-6, 4001)
    wave = ramp(time, 0, 1, 1.1e-6, 100e-9)
    wave[-1] = 1.0099
    assert crossing_times(time, wave, 1e-6)[1] == pytest.approx(1.0099)


def test_still_node_fails():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(WakeError, match="does not move"):
        crossing_times(time, numpy.full_like(time, 1.0), 0.5e-6)


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_last_node_is_the_latest_in_either_order(order):
    found = {"early": Motion("gbn", 0, 1, (1e-8, 5e-8, 9.0e-8)), "late": Motion("gbp", 3.3, 1.8, (1e-7, 1.5e-7, 1.91e-7))}
    assert last_to_move([found[name] for name in order]).node == "gbp"


def test_capacitance_from_current_and_slope():
    # 20 uA for 80 ns over 0.8 of a 1 V swing is 2 pF
    motion = Motion("gbp", 3.3, 2.3, (20e-9, 60e-9, 100e-9), "MB1", -20e-6)
    assert motion.capacitance() == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_motions_average_the_charger_over_the_swing():
    time = numpy.linspace(0, 3e-6, 3001)
    voltages = numpy.column_stack([ramp(time, 0, 1, 1.0e-6, 100e-9)])
    current = numpy.where((time > 1.0e-6) & (time < 1.1e-6), 10e-6, 0.0)
    found = motions(time, voltages, {"gbn": current}, 1e-6, nodes=("gbn",), chargers={"gbn": "MS"})
    assert found[0].current == pytest.approx(10e-6)
    assert found[0].capacitance() == pytest.approx(1e-12, rel=0.02, abs=0)


def test_waveforms_of_the_wrong_width_fail(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(WakeError, match="not 6 columns"):
        read_data(path, 3)


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("0 1 0 nan\n1e-9 1 1e-9 2\n")
    with pytest.raises(WakeError, match="not a number"):
        read_data(path, 2)
    path.write_text("0 1 0 x\n")
    with pytest.raises(WakeError, match="cannot read"):
        read_data(path, 2)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(WakeError, match="cannot read"):
        read_data(tmp_path / "wake.txt", 2)


# one small run: the bias nodes' capacitance against their gate area

def kit_oxide(model):
    from almar.ngspice import kit_folder

    text = (kit_folder() / "combined" / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.M | re.I)
    assert start, model
    found = re.search(r"epsrox\s*=\s*([\d.]+)\s+toxe\s*=\s*([\d.eE+-]+)", text[start.end():])
    return float(found.group(1)) * 8.854e-12 / float(found.group(2))


def gate_area(netlist_text, node):
    body = re.search(r"^\.subckt amplifier\b.*?^\.ends", netlist_text, re.M | re.S).group(0)
    area, models = 0.0, set()
    for line in body.splitlines():
        fields = line.split()
        if line.startswith("X") and len(fields) > 6 and fields[2] == node:
            size = dict(field.lower().split("=") for field in fields[6:8])
            area += float(size["w"]) * float(size["l"]) * 1e-12
            models.add(fields[5])
    assert len(models) == 1, models
    return area, models.pop()


def test_bias_node_capacitance_against_gate_area(tmp_path):
    from almar import spice
    from almar.blocks.amplifier_schematic import amplifier, load_design
    from almar.wake import wake_study

    netlist = spice.write(amplifier(load_design(ROOT / "design" / "amplifier.json")), tmp_path / "amplifier.spice")
    studies, _ = wake_study(ROOT / "design" / "amplifier.json", netlist=netlist, benches=ROOT / "benches" / "amplifier",
                            folder=tmp_path / "wake", corners=("tt",))
    assert [study.reason for study in studies] == [None]
    found = {motion.node: motion for motion in studies[0].motions}
    for node in ("gbn", "gbp"):
        area, model = gate_area(netlist.read_text(), node)
        # a saturated channel puts two thirds of its oxide capacitance on the gate
        hand = 2 / 3 * kit_oxide(model) * area
        assert 0.6 < found[node].capacitance() / hand < 1.6, (node, found[node].capacitance(), hand)
