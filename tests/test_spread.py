import re
from pathlib import Path

import pytest

from almar import spice
from almar.blocks.amplifier_schematic import NMOS, PMOS, TRANSISTORS, amplifier, load_design
from almar.spread import (ADDED, FIGURE, SUPPLY, Contribution, Device, Spread, SpreadError, bench_figures,
                          conditions_of, csv_rows, read_sensitivities, run_condition, shift_gates, sized_devices,
                          spread_deck, top_instance)

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "amplifier.json"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
BENCH = ROOT / "benches" / "amplifier" / "op.sp"
SOURCE = re.compile(r"^Vshift_(\w+) (\S+) (\S+) dc (\S+)$")

# a made-up block: Q1 of two fingers in a cell of its own, Q2 of one finger in the top cell
SMALL = """* small
.subckt inner d g s vss
XQ1_f1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1
XQ1_f2 d g s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1
.ends inner

.subckt amplifier s1 s2 g vdd vss
XQ2 vdd g s2 vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1
XI vdd g s1 vss inner
.ends amplifier
"""
SMALL_DEVICES = (Device("Q1", "n", NMOS, 5.0, 1.0, 2), Device("Q2", "n", NMOS, 5.0, 1.0, 1))

# two source followers from a gate at 2 V, each into 10 uA, with the sum of their outputs as the figure
FOLLOWERS = ["vdd vdd 0 {vdd}", "vss vss 0 0", "vg g 0 2", "isink1 s1 0 10u", "isink2 s2 0 10u",
             "xdut s1 s2 g vdd vss amplifier"]
FOLLOWER_FIGURES = {FIGURE: "(v(s1)+v(s2))*1e3", SUPPLY: "-i(vdd)*1e6"}


def sources_of(text):
    """Each gate source, with the subcircuit that holds it."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        match = SOURCE.match(line)
        if match:
            assert match[1] not in found, f"two gate sources of {match[1]}"
            found[match[1]] = (cell, match[2], match[3], float(match[4]))
    return found


@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def shifted(design):
    text = spice.netlist(amplifier(design))
    return text, *shift_gates(text, sized_devices(design))


# the gate sources in the amplifier's netlist

def test_every_finger_of_every_sized_device_is_shifted(design, shifted):
    original, text, _ = shifted
    devices = sized_devices(design)
    for device in devices:
        names = [device.name] if device.fingers == 1 else [f"{device.name}_f{index}"
                                                           for index in range(1, device.fingers + 1)]
        for name in names:
            line = next(line for line in text.splitlines() if line.startswith(f"X{name} "))
            assert line.split()[2] == f"shift_{device.name.lower()}", line
    gated = [line for line in text.splitlines() if line.split()[2:3] and line.split()[2].startswith("shift_")]
    assert len(gated) == sum(device.fingers for device in devices)
    assert sum(1 for line in original.splitlines() if line.startswith("X")) == \
        sum(1 for line in text.splitlines() if line.startswith("X"))


def test_one_source_per_device_on_its_own_gate(design, shifted):
    original, text, sources = shifted
    found = sources_of(text)
    assert sorted(found) == sorted(name.lower() for name in tuple(TRANSISTORS) + ("M1", "M2"))
    assert [source.device for source in sources] == [device.name for device in sized_devices(design)]
    for name, (_, _, gate, _) in TRANSISTORS.items():
        assert found[name.lower()] == ("amplifier", f"shift_{name.lower()}", gate, 0.0)


def test_input_pair_sources_inside_their_subcircuit(shifted):
    _, text, sources = shifted
    found = sources_of(text)
    assert found["m1"] == ("input_pair", "shift_m1", "inp", 0.0)
    assert found["m2"] == ("input_pair", "shift_m2", "inn", 0.0)
    pair = {source.device: source for source in sources}
    assert pair["M1"].vector("xdut") == "v.xdut.xpair.vshift_m1"
    assert pair["MB"].vector("xdut") == "v.xdut.vshift_mb"
    lines = text.splitlines()
    start, end = lines.index(".subckt input_pair inp inn d1 d2 tail vss"), lines.index(".ends input_pair")
    assert {line.split()[0] for line in lines[start:end] if line.startswith("V")} == {"Vshift_m1", "Vshift_m2"}


def test_only_gates_change(shifted):
    original, text, _ = shifted
    gates = {name: entry[2] for name, entry in sources_of(text).items()}
    restored = []
    for line in text.splitlines():
        if SOURCE.match(line):
            continue
        words = line.split()
        if len(words) > 2 and words[2].startswith("shift_"):
            words[2] = gates[words[2][len("shift_"):]]
            line = " ".join(words)
        restored.append(line)
    assert "\n".join(restored) + "\n" == original


def test_single_finger_without_suffix_and_value():
    text, sources = shift_gates(SMALL, SMALL_DEVICES, {"Q2": 1.5e-3})
    assert "XQ2 vdd shift_q2 s2 vss" in text
    assert "Vshift_q2 shift_q2 g dc 0.0015" in text
    assert "Vshift_q1 shift_q1 g dc 0" in text
    assert {source.device: source.path for source in sources} == {"Q1": ("xi",), "Q2": ()}


def test_device_of_the_design_missing_from_netlist():
    devices = SMALL_DEVICES + (Device("Q3", "p", PMOS, 5.0, 1.0, 1),)
    with pytest.raises(SpreadError, match="no finger of Q3"):
        shift_gates(SMALL, devices)


@pytest.mark.parametrize("edit, name", [
    (("XQ2 vdd g s2 vss", "XQ2 vdd g shift_q2 vss"), "shift_q2"),
    ((".ends inner", "Rload shift_q1 vss 1k\n.ends inner"), "shift_q1"),
    ((".ends inner", "Vshift_q1 d vss 0\n.ends inner"), "Vshift_q1"),
    ((".subckt amplifier s1 s2 g vdd vss", ".subckt amplifier s1 s2 g vdd vss SHIFT_Q2"), "shift_q2"),
])
def test_name_clash_refused(edit, name):
    with pytest.raises(SpreadError, match=f"already names {name}"):
        shift_gates(SMALL.replace(*edit), SMALL_DEVICES)


@pytest.mark.parametrize("edit, message", [
    (("XQ1_f2 d g s vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 nf=1\n", ""), "writes 1 fingers of Q1"),
    (("XQ1_f2", "XQ1_f3"), "names the fingers of Q1 in inner 1, 3, not 1 to 2"),
    (("XQ1_f2", "XQ1"), "names the fingers of Q1 in inner 1, , not 1 to 2"),
    (("XQ1_f2 d g", "XQ1_f2 d s"), "take their gates from g, s"),
    (("XQ2 vdd g s2 vss sky130_fd_pr__nfet", "XQ2 vdd g s2 vss sky130_fd_pr__pfet"), "XQ2 in amplifier is not a"),
    (("XI vdd g s1 vss inner", "XI vdd g s1 vss inner\nXJ vdd g s1 vss inner"), "placed 2 times"),
    (("XQ2 vdd g s2 vss", "XQ1_f3 vdd g s2 vss"), "fingers in subcircuits amplifier and inner"),
])
def test_netlist_that_disagrees_with_design_refused(edit, message):
    with pytest.raises(SpreadError, match=message):
        shift_gates(SMALL.replace(*edit), SMALL_DEVICES)


def test_source_for_unsized_device_refused():
    with pytest.raises(SpreadError, match="Q9"):
        shift_gates(SMALL, SMALL_DEVICES, {"Q9": 1e-3})


def test_bench_places_top_once():
    assert top_instance(FOLLOWERS) == "xdut"
    with pytest.raises(SpreadError, match="2 times"):
        top_instance(FOLLOWERS + ["xagain s1 s2 g vdd vss amplifier"])


def test_figures_as_the_op_bench_computes_them(tmp_path):
    figures = bench_figures(BENCH)
    text = BENCH.read_text()
    for name, expression in figures.items():
        assert f"let {name} = {expression}" in text
    bench = tmp_path / "op.sp"
    bench.write_text(text.replace("let vocm_error_mv", "let cm_error_mv"))
    with pytest.raises(SpreadError, match="computes no vocm_error_mv"):
        bench_figures(bench)


def test_conditions():
    corners = conditions_of(["tt", "ss_hot_low", "fs_hot_3v1"], LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_hot_low", "fs_hot_3v1"]
    added = corners[2]
    assert (added.process, added.vdd, added.temperature, added.passives.res, added.passives.cap) == \
        ("fs", 3.1, 125.0, "high", "high")
    with pytest.raises(SpreadError, match="no condition fs_hot_3v2"):
        conditions_of(["fs_hot_3v2"], LIMITS)
    with pytest.raises(SpreadError, match="shares a name"):
        conditions_of(["tt"], LIMITS, ADDED + (("tt", "tt", 3.3, 27, "nominal", "nominal"),))


# shares and their order

def test_shares_by_hand():
    spread = Spread("tt", -2.5, (Contribution("A", NMOS, 2.0, 3.0), Contribution("B", PMOS, -1.0, 8.0)))
    assert spread.total_mv == pytest.approx(10.0)
    assert spread.share(spread.contribution("A")) == pytest.approx(0.36)
    assert spread.share(spread.contribution("B")) == pytest.approx(0.64)
    assert spread.sensitivities == {"A": 2.0, "B": -1.0}
    assert spread.sigmas == {"A": 3.0, "B": 8.0}
    rows = csv_rows(spread)
    assert rows[0][0] == "B" and rows[0][4:] == ("8", "64.000")
    assert rows[1][0] == "A" and rows[1][4:] == ("6", "36.000")
    assert rows[-1] == ("total", "", "", "", "10", "100.000")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_largest_first_in_either_order(order):
    given = (Contribution("small", NMOS, 0.1, 1.0), Contribution("middle", NMOS, -0.5, 1.0),
             Contribution("large", PMOS, 0.2, 10.0))
    spread = Spread("tt", 0.0, tuple(given[index] for index in order))
    assert [entry.device for entry in spread.ranked()] == ["large", "middle", "small"]
    assert [row[0] for row in csv_rows(spread)] == ["large", "middle", "small", "total"]


def test_spread_with_nothing_moving_fails():
    spread = Spread("tt", 0.0, (Contribution("A", NMOS, 0.0, 3.0),))
    with pytest.raises(SpreadError, match="no device moves"):
        spread.share(spread.contributions[0])


# ngspice's printout

def printout(base=-2.5, shifted=(("q1", -2.0), ("q2", -3.25)), supply=300.0):
    lines = [f"{FIGURE} = {base:.10e}", f"{SUPPLY} = {supply:.10e}"]
    for name, value in shifted:
        lines += [f"{FIGURE}_{name} = {value:.10e}", f"{SUPPLY}_{name} = {supply:.10e}"]
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + "\n".join(lines) + "\n"


def test_sensitivities_from_printout():
    base, found = read_sensitivities(printout(), 0, "run.log", ["Q1", "Q2"], "tt")
    assert base == -2.5
    assert found == {"Q1": pytest.approx(0.5), "Q2": pytest.approx(-0.75)}


@pytest.mark.parametrize("text, returncode, message", [
    (printout(shifted=(("q1", -2.0),)), 0, "printed no vocm_error_mv_q2, idd_ua_q2"),
    (printout().replace(f"{FIGURE} = -2.5000000000e+00", f"{FIGURE} = nan"), 0, "not a finite number"),
    (printout().replace(f"{FIGURE}_q1 = -2.0000000000e+00", f"{FIGURE}_q1 = -2.0e+0.0"), 0, "not a finite number"),
    (printout() + f"{FIGURE}_q2 = 1.0\n", 0, "printed vocm_error_mv_q2 twice"),
    (printout() + "Error: no such vector vocm_error_mv\n", 0, "ngspice reports Error: no such vector"),
    (printout(), 1, "exited with 1"),
    (printout() + "Note: Transient op started\n", 0, "transient operating point"),
    (printout(supply=1000.5), 0, "false start"),
    ("", 0, "printed no vocm_error_mv"),
])
def test_bad_printout_fails(text, returncode, message):
    with pytest.raises(SpreadError, match=message):
        read_sensitivities(text, returncode, "run.log", ["Q1", "Q2"], "tt")


# one short run of ngspice

def test_followers_in_ngspice(tmp_path):
    netlist = tmp_path / "small.spice"
    text, sources = shift_gates(SMALL, SMALL_DEVICES)
    netlist.write_text(text)
    corner = conditions_of(["tt"], LIMITS)[0]
    deck = spread_deck(corner, netlist, FOLLOWERS, FOLLOWER_FIGURES, sources, "xdut")
    base, found = run_condition(corner, deck, tmp_path / "run", SMALL_DEVICES)

    # each follower's source rises by most of its gate's step, with the body effect taking the rest
    assert 1500 < base < 2500
    for name in ("Q1", "Q2"):
        assert 0.6 < found[name] < 1.0, (name, found[name])
