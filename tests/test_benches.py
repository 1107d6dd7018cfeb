import re
from pathlib import Path

import pytest

BENCHES = Path("benches/amplifier")
DECKS = ("op", "openloop", "cmloop", "step", "cmstep", "psrr", "cmrr", "noise", "wake", "powerdown")
ACTIVE = tuple(name for name in DECKS if name not in ("wake", "powerdown"))
BUFFERS = ("op", "cmstep", "psrr", "powerdown")
WITH_SIGNAL = ("step", "noise", "wake")
ANALYSES = re.compile(r"^(op|tran|ac|noise)\b", re.M)


def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


def elements(text):
    return [line.split() for line in text.splitlines() if line and line[0].isalpha()]


@pytest.mark.parametrize("name", DECKS)
def test_every_bench_feeds_ib_from_a_pfet_mirror_on_vdd(name):
    text = deck(name)
    assert not text.splitlines()[0].startswith((".", "*")), "the first line is the title"
    mirror = [line for line in elements(text) if "sky130_fd_pr__pfet_g5v0d10v5" in line]
    outputs = [line for line in mirror if line[1] == "ib"]
    assert outputs and outputs[0][3] == "vdd" and outputs[0][4] == "vdd"
    assert re.search(r"^iref ibd 0 \{iref\}$", text, re.M)
    assert ".param vcm=1.65 iref=10u" in text


@pytest.mark.parametrize("name", DECKS)
def test_every_bench_loads_each_output_with_2_pf(name):
    text = deck(name)
    assert re.search(r"^cloadp outp 0 2p$", text, re.M)
    assert re.search(r"^cloadn outn 0 2p$", text, re.M)
    assert re.search(r"^xdut inp inn outp outn vdd vss vocm ib \S+ \S+ pd amplifier$", text, re.M)


@pytest.mark.parametrize("name", [name for name in DECKS if name != "cmstep"])
def test_vocm_is_held_at_its_value(name):
    assert re.search(r"^vocm vocm 0 \{vcm\}$", deck(name), re.M)


@pytest.mark.parametrize("name", ACTIVE)
def test_active_benches_hold_pd_low(name):
    assert re.search(r"^vpd pd 0 0$", deck(name), re.M)


def test_power_down_benches_hold_pd_at_vdd():
    assert re.search(r"^vpd pd 0 \{vdd\}$", deck("powerdown"), re.M)
    assert re.search(r"^vpd pd 0 pwl\(0 \{vdd\} 5u \{vdd\} 5.01u 0\)$", deck("wake"), re.M)


@pytest.mark.parametrize("name", DECKS)
def test_no_bench_falls_back_to_a_transient_operating_point(name):
    text = deck(name)
    control = text[text.index(".control"):]
    first = ANALYSES.search(control).start()
    assert control.index("optran 1 1 1 0 0 0") < first
    assert control.index("set num_threads=1") < first
    assert "reset" not in control


@pytest.mark.parametrize("name", ACTIVE)
def test_active_benches_start_from_the_node_sets(name):
    assert ".nodeset" in deck(name)


@pytest.mark.parametrize("name", ("wake", "powerdown"))
def test_power_down_benches_start_without_node_sets(name):
    # the node sets are the awake operating point, which would pull Newton away from the sleeping one
    assert ".nodeset" not in deck(name)


@pytest.mark.parametrize("name", BUFFERS)
def test_buffer_ties_each_output_to_the_opposite_input(name):
    lines = elements(deck(name))
    assert ["einp", "inp", "0", "outn", "0", "1"] in lines
    assert ["einn", "inn", "0", "outp", "0", "1"] in lines


@pytest.mark.parametrize("name", WITH_SIGNAL)
def test_test_signal_is_split_between_the_inputs(name):
    lines = elements(deck(name))
    assert ["einp", "inp", "sigp", "outn", "0", "1"] in lines
    assert ["einn", "inn", "sign", "outp", "0", "1"] in lines
    assert ["esigp", "sigp", "0", "sig", "0", "0.5"] in lines
    assert ["esign", "sign", "0", "sig", "0", "-0.5"] in lines


def test_stimuli_are_the_specified_ones():
    assert ["vsig", "sig", "0", "pwl(0", "-0.2", "50n", "-0.2", "51n", "0.2)"] in elements(deck("step"))
    assert ["vsig", "sig", "0", "dc", "0.4"] in elements(deck("wake"))
    assert ["vocm", "vocm", "0", "pwl(0", "{vcm-0.025}", "50n", "{vcm-0.025}", "51n", "{vcm+0.025})"] in elements(deck("cmstep"))
    assert ["vsig", "sig", "0", "dc", "0", "ac", "1"] in elements(deck("noise"))
    assert ["vdd", "vdd", "0", "dc", "{vdd}", "ac", "1"] in elements(deck("psrr"))
    assert ["vcmin", "cmin", "0", "dc", "0", "ac", "1"] in elements(deck("cmrr"))
    assert ["einp", "inp", "cmin", "outn", "0", "1"] in elements(deck("cmrr"))


@pytest.mark.parametrize("name, figures", [("step", "slew_v_per_us settle_ns cm_kick_mv"),
                                           ("cmstep", "settle_ns"), ("psrr", "diff_db cm_db"),
                                           ("cmrr", "cmrr_db cm_db"), ("wake", "settle_us"),
                                           ("powerdown", "idd_na mirror_na"),
                                           ("noise", "density_1k_nv total_uv switch_1k_nv switch_total_uv")])
def test_each_bench_prints_its_figures(name, figures):
    assert f"print {figures}" in deck(name)


@pytest.mark.parametrize("name", ("psrr", "cmrr"))
def test_rejection_stays_finite_for_a_zero_response(name):
    assert deck(name).count("+1e-10)") == 2


def test_settling_is_the_last_exit_from_the_band():
    assert "abs(vd-vd_end)-0.01*abs(swing)" in deck("step")
    assert "abs(vc-vc_end)-0.01*0.05" in deck("cmstep")
    assert "abs(vd-vd_end)-0.004" in deck("wake")
    for name in ("step", "cmstep", "wake"):
        assert "when outside=0 cross=last" in deck(name)


def test_open_loop_closes_only_at_dc():
    text = deck("openloop")
    lines = elements(text)
    assert ["lfeedp", "outn", "inp", "1e12"] in lines
    assert ["lfeedn", "outp", "inn", "1e12"] in lines
    assert ["cdrivep", "inp", "drivep", "1"] in lines
    assert ["cdriven", "inn", "driven", "1"] in lines
    assert "across > 1e-6" in text


def test_common_mode_loop_holds_the_input_common_mode_at_vocm():
    text = deck("cmloop")
    lines = elements(text)
    assert ["einp", "inp", "vocm", "outn", "outp", "0.5"] in lines
    assert ["einn", "inn", "vocm", "outp", "outn", "0.5"] in lines
    assert ["vinject", "cmg", "cmo", "dc", "0", "ac", "1"] in lines
    assert ["iinject", "0", "cmg", "dc", "0", "ac", "0"] in lines
    assert re.search(r"^xdut .* cmo cmg pd amplifier$", text, re.M)


@pytest.mark.parametrize("name", ("openloop", "cmloop"))
def test_loop_figures_come_from_measures_that_void_the_run_when_they_fail(name):
    text = deck(name)
    assert "meas ac gain_db" in text and "meas ac ugf_hz when loop_db=0" in text
    assert "print gain_db ugf_mhz pm_deg" in text
    assert not re.search(r"^\s*let (gain_db|ugf_mhz|pm_deg) = [-\d.]+\s*$", text, re.M)


# two small runs at tt on the symmetric schematic

def run_at_tt(tmp_path, name, text=None):
    from almar import spice
    from almar.blocks.amplifier import signoff_corners
    from almar.blocks.amplifier_schematic import amplifier, load_design
    from almar.crossings import deck as crossing_deck, read_log
    from almar.ngspice import run_deck

    netlist = spice.write(amplifier(load_design("design/amplifier.json")), tmp_path / "amplifier.spice")
    tt = next(corner for corner in signoff_corners() if corner.name == "tt")
    body = (text or deck(name)).splitlines()[1:]
    returncode, output, _ = run_deck(tmp_path / name, "run", crossing_deck(tt, name, body, netlist))
    return read_log(output, returncode, [])


def test_zero_differential_ripple_prints_a_finite_rejection(tmp_path):
    figures, reason = run_at_tt(tmp_path, "psrr")
    assert reason is None
    assert 190 < figures["diff_db"] <= 200
    assert 35 < figures["cm_db"] < 100


def test_negative_noise_power_voids_the_run(tmp_path):
    text = deck("noise").replace("let total_power = noise2.inoise_total", "let total_power = -noise2.inoise_total")
    assert text != deck("noise")
    figures, reason = run_at_tt(tmp_path, "noise", text)
    assert "total_uv" not in figures
    assert reason is not None and "not positive" in reason
