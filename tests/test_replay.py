from pathlib import Path

import pytest

from almar.blocks.amplifier_schematic import NMOS, PMOS, load_design
from almar.replay import (FINDING_MV, FINDING_TOLERANCE_MV, GENERATOR, ReplayError, Shift, finger_labels,
                          largest_shifts, read_shifts, replay_deck, scaled_shifts, threshold_deck, threshold_shifts,
                          threshold_term)
from almar.spread import FIGURE, SUPPLY, Device, conditions_of, place, sized_devices

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "amplifier.json"
LIMITS = ROOT / "signoff" / "amplifier.limits.toml"
COMMITTED = ROOT / "tests" / "cases" / "sample_47110013_shifts.csv"

HEAD = f"# written by {GENERATOR} from a made-up sample\nkind,name,model,area_um2,value_mv\n"
FIGURE_ROW = "figure,vocm_error_mv,,,-23.5\n"
Q1_ROW = f"shift,Q1,{NMOS},10,2.0\n"
Q2_ROW = f"shift,Q2,{PMOS},10,-1.5\n"
GOOD = HEAD + FIGURE_ROW + Q1_ROW + Q2_ROW

DEVICES = (Device("Q1", "n", NMOS, 5.0, 2.0, 4), Device("Q2", "p", PMOS, 5.0, 2.0, 1))
NETLIST = f"""* made up
.subckt amplifier a b g vdd vss
XQ1_f1 a g vss vss {NMOS} L=2 W=5 nf=1
XQ1_f2 a g vss vss {NMOS} L=2 W=5 nf=1
XQ1_f3 a g vss vss {NMOS} L=2 W=5 nf=1
XQ1_f4 a g vss vss {NMOS} L=2 W=5 nf=1
XQ2 b g vdd vdd {PMOS} L=2 W=5 nf=1
.ends amplifier
"""

# the shape of sign-off's deck of one sample: corner lines, the cells, the bench, and the corner lines again
SAMPLE_DECK = """* run at fs, 3.1 V, 125 C, res high, cap high
.param MC_MM_SWITCH=1
.include /opt/kit/models_fet.spice
.option seed=47110013
.temp 125
.include cells.spice
xdut a b g vdd vss amplifier
.control
set num_threads=1
op
let vocm_error_mv = v(a)*1e3
print vocm_error_mv
.endc
.param MC_MM_SWITCH=1
.end
"""
LABELS = {"vth_q1_1": "@m.xdut.xq1_f1.mq[vth]", "vth_q2_1": "@m.xdut.xq2.mq[vth]"}


def written(folder, text):
    path = folder / "shifts.csv"
    path.write_text(text)
    return path


# the file of shifts

def test_reads_made_up_shifts(tmp_path):
    sample = read_shifts(written(tmp_path, GOOD))
    assert sample.figure_mv == -23.5
    assert sample.shifts == (Shift("Q1", NMOS, 10.0, 2.0), Shift("Q2", PMOS, 10.0, -1.5))


@pytest.mark.parametrize("text, message", [
    (GOOD.split("\n", 1)[1], "does not name make sample-shifts"),
    ("# written by hand\n" + GOOD.split("\n", 1)[1], "does not name make sample-shifts"),
    (GOOD.replace("area_um2", "area"), "the header is not"),
    (GOOD.replace(Q1_ROW, f"shift,Q1,{NMOS},40\n"), "line 4: 4 fields, not 5"),
    (GOOD.replace(Q1_ROW, f"shift,Q1,{NMOS},40,2.0,mV\n"), "line 4: 6 fields, not 5"),
    (GOOD.replace(Q1_ROW, f"shift,Q1,{NMOS},40,2.O\n"), "the shift of Q1 is '2.O'"),
    (GOOD.replace(Q1_ROW, f"shift,Q1,{NMOS},40,nan\n"), "the shift of Q1 is 'nan', not a finite number"),
    (GOOD.replace(Q1_ROW, f"shift,Q1,{NMOS},40,\n"), "the shift of Q1 is ''"),
    (GOOD.replace(Q1_ROW, f"shift,Q1,{NMOS},0,2.0\n"), "Q1 has an area of 0 um2"),
    (GOOD.replace(Q1_ROW, "shift,Q1,nfet,40,2.0\n"), "Q1 has model 'nfet'"),
    (GOOD.replace(Q1_ROW, f"shfit,Q1,{NMOS},40,2.0\n"), "kind 'shfit'"),
    (GOOD.replace(Q1_ROW, f"shift,,{NMOS},40,2.0\n"), "a shift without a device"),
    (GOOD + Q1_ROW, "line 6: Q1 is given twice"),
    (GOOD.replace(FIGURE_ROW, ""), "0 figure rows"),
    (GOOD + FIGURE_ROW, "2 figure rows"),
    (GOOD.replace(FIGURE_ROW, f"figure,vocm_error_mv,{NMOS},,-23.5\n"), "a figure row gives vocm_error_mv alone"),
    (HEAD + FIGURE_ROW, "no shifts"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ReplayError, match=message):
        read_shifts(written(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReplayError, match="cannot read the sample's shifts"):
        read_shifts(tmp_path / "none.csv")


def test_committed_shifts_cover_the_design():
    sample = read_shifts(COMMITTED)
    assert abs(sample.figure_mv - FINDING_MV) <= FINDING_TOLERANCE_MV
    devices = sized_devices(load_design(DESIGN))
    assert sorted(entry.device for entry in sample.shifts) == sorted(device.name for device in devices)


# the shifts against the design

def test_scaled_by_area_by_hand(tmp_path):
    sample = read_shifts(written(tmp_path, GOOD))
    shifts, scales = scaled_shifts(sample, DEVICES)
    assert scales == {"Q1": pytest.approx(0.5), "Q2": pytest.approx(1.0)}
    assert shifts == {"Q1": pytest.approx(1.0), "Q2": pytest.approx(-1.5)}


def test_shift_of_a_device_missing_from_the_design_fails(tmp_path):
    with pytest.raises(ReplayError, match="Q2 have a shift and are not sized"):
        scaled_shifts(read_shifts(written(tmp_path, GOOD)), DEVICES[:1])


def test_device_of_the_design_without_shift_fails(tmp_path):
    devices = DEVICES + (Device("Q3", "n", NMOS, 5.0, 1.0, 1),)
    with pytest.raises(ReplayError, match="Q3 of the design have no shift"):
        scaled_shifts(read_shifts(written(tmp_path, GOOD)), devices)


def test_device_of_another_model_fails(tmp_path):
    devices = (DEVICES[0], Device("Q2", "n", NMOS, 5.0, 2.0, 1))
    with pytest.raises(ReplayError, match=f"Q2 is a {PMOS} in the sample and a {NMOS} in the design"):
        scaled_shifts(read_shifts(written(tmp_path, GOOD)), devices)


# thresholds

def test_threshold_term_signs():
    assert threshold_term("n", 2.0) == pytest.approx(2e-3)
    assert threshold_term("p", 2.0) == pytest.approx(-2e-3)


def test_mean_shift_over_fingers_by_hand():
    owners = {"vth_q1_1": DEVICES[0], "vth_q1_2": DEVICES[0], "vth_q2_1": DEVICES[1]}
    mismatched = {"vth_q1_1": 0.803, "vth_q1_2": 0.806, "vth_q2_1": 1.005}
    nominal = {"vth_q1_1": 0.800, "vth_q1_2": 0.800, "vth_q2_1": 1.000}
    shifts = {entry.device: entry for entry in threshold_shifts(mismatched, nominal, owners)}
    assert shifts["Q1"].shift_mv == pytest.approx(4.5)
    assert shifts["Q2"].shift_mv == pytest.approx(5.0)
    assert (shifts["Q1"].model, shifts["Q1"].area) == (NMOS, 40.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_largest_shifts_by_magnitude_in_either_order(order):
    given = (Shift("Q1", NMOS, 10.0, 0.5), Shift("Q2", PMOS, 10.0, -3.0), Shift("Q3", NMOS, 10.0, 2.0))
    found = largest_shifts([given[index] for index in order], count=2)
    assert [entry.device for entry in found] == ["Q2", "Q3"]


def test_labels_name_every_finger():
    _, placements = place(NETLIST.splitlines(), DEVICES)
    labels, owners = finger_labels(placements, "xdut")
    assert list(labels) == ["vth_q1_1", "vth_q1_2", "vth_q1_3", "vth_q1_4", "vth_q2_1"]
    assert labels["vth_q1_3"] == f"@m.xdut.xq1_f3.m{NMOS}[vth]"
    assert labels["vth_q2_1"] == f"@m.xdut.xq2.m{PMOS}[vth]"
    assert owners["vth_q2_1"] == DEVICES[1]


def test_sample_deck_with_mismatch(tmp_path):
    text = threshold_deck(SAMPLE_DECK, tmp_path, LABELS, mismatch=True)
    lines = text.splitlines()
    assert lines.count(".param MC_MM_SWITCH=1") == 2
    assert f".include {tmp_path.resolve() / 'cells.spice'}" in lines
    assert ".include /opt/kit/models_fet.spice" in lines
    assert lines[lines.index(".control") + 1] == "set numdgt=10"
    tail = lines[lines.index("print vocm_error_mv") + 1:lines.index(".endc")]
    assert tail == ["let vth_q1_1 = @m.xdut.xq1_f1.mq[vth]", "print vth_q1_1",
                    "let vth_q2_1 = @m.xdut.xq2.mq[vth]", "print vth_q2_1"]


def test_sample_deck_without_mismatch(tmp_path):
    with_draws = threshold_deck(SAMPLE_DECK, tmp_path, LABELS, mismatch=True).splitlines()
    without = threshold_deck(SAMPLE_DECK, tmp_path, LABELS, mismatch=False).splitlines()
    assert without.count(".param MC_MM_SWITCH=0") == 2
    assert [pair for pair in zip(with_draws, without) if pair[0] != pair[1]] == \
        [(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")] * 2


@pytest.mark.parametrize("edit, message", [
    ((".param MC_MM_SWITCH=1\n", ""), "does not set MC_MM_SWITCH=1"),
    ((".param MC_MM_SWITCH=1\n.end", ".param MC_MM_SWITCH=0\n.end"), "does not set MC_MM_SWITCH=1"),
    (("op\n", "op\n.endc\n.control\n"), "one control block"),
    ((".option seed=47110013\n", ""), "one ngspice seed"),
    ((".temp 125\n", ".temp 125\n.option seed=1\n"), "one ngspice seed"),
])
def test_sample_deck_refused(tmp_path, edit, message):
    with pytest.raises(ReplayError, match=message):
        threshold_deck(SAMPLE_DECK.replace(*edit), tmp_path, LABELS)


# the replay's deck

def test_replay_deck_moves_every_threshold_term(tmp_path):
    _, placements = place(NETLIST.splitlines(), DEVICES)
    corner = conditions_of(["fs_hot_3v1"], LIMITS)[0]
    figures = {FIGURE: "v(a)*1e3", SUPPLY: "-i(vdd)*1e6"}
    text = replay_deck(corner, tmp_path / "made_up.spice", ["xdut a b g vdd vss amplifier"], figures, placements,
                       {"Q1": 1.0, "Q2": 2.0}, "xdut")
    lines = text.splitlines()
    alters = [line for line in lines if line.startswith("alter ")]
    assert len(alters) == 5
    assert f"let delvto_q1_4 = @m.xdut.xq1_f4.m{NMOS}[delvto] + (0.001)" in lines
    assert f"let delvto_q2_1 = @m.xdut.xq2.m{PMOS}[delvto] + (-0.002)" in lines
    assert f"alter @m.xdut.xq2.m{PMOS}[delvto] = $&delvto_q2_1" in lines

    # as drawn first, then with the shifts
    operating_points = [index for index, line in enumerate(lines) if line == "op"]
    assert len(operating_points) == 2
    assert operating_points[0] < lines.index(alters[0]) and lines.index(alters[-1]) < operating_points[1]
    assert lines[operating_points[0] + 1] == f"let {FIGURE}_nominal = v(a)*1e3"
    assert lines[operating_points[1] + 1] == f"let {FIGURE} = v(a)*1e3"
    assert ".param vdd=3.1" in lines and ".temp 125" in lines
