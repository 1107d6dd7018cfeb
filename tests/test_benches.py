import json
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from decks import corner, deck, run, write_netlist

DECKS = ("op", "openloop", "cmloop", "step", "cmstep", "psrr", "cmrr", "noise", "wake", "powerdown")
ACTIVE = tuple(name for name in DECKS if name not in ("wake", "powerdown"))
AWAKE = tuple(name for name in DECKS if name != "powerdown")
PINNED = ("op", "cmstep", "psrr")
PINNED_WITH_SIGNAL = ("step", "noise")
ANALYSES = re.compile(r"^(op|tran|ac|noise)\b", re.M)
BLOCK_DEVICE = re.compile(r"\bm\.xdut\.", re.I)
FIGURES = {
    "op": ("idd_ua", "reference_ua", "vocm_error_mv", "offset_mv"),
    "openloop": ("idd_ua", "gain_db", "ugf_mhz", "pm_deg"),
    "cmloop": ("idd_ua", "gain_db", "ugf_mhz", "pm_deg"),
    "step": ("idd_ua", "slew_v_per_us", "settle_ns", "cm_kick_mv"),
    "cmstep": ("idd_ua", "settle_ns"),
    "psrr": ("idd_ua", "cm_vdd_db", "cm_vss_db", "cm_db", "diff_vdd_floor_db", "diff_vss_floor_db", "diff_floor_db"),
    "cmrr": ("idd_ua", "cmrr_floor_db", "cm_db"),
    "noise": ("idd_ua", "density_1k_nv", "total_uv", "output_total_1g_uv"),
    "wake": ("idd_ua", "settle_us"),
    "powerdown": ("idd_na", "mirror_na", "reference_na"),
}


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


@pytest.mark.parametrize("name", DECKS)
def test_no_bench_carries_node_sets(name):
    assert ".nodeset" not in deck(name).lower()


@pytest.mark.parametrize("name", PINNED)
def test_awake_buffers_feed_back_the_difference_around_vocm(name):
    lines = elements(deck(name))
    assert ["einp", "inp", "vocm", "outn", "outp", "0.5"] in lines
    assert ["einn", "inn", "vocm", "outp", "outn", "0.5"] in lines


def test_power_down_bench_ties_each_output_to_the_opposite_input():
    lines = elements(deck("powerdown"))
    assert ["einp", "inp", "0", "outn", "0", "1"] in lines
    assert ["einn", "inn", "0", "outp", "0", "1"] in lines


@pytest.mark.parametrize("name", PINNED_WITH_SIGNAL)
def test_test_signal_is_split_between_the_inputs_around_vocm(name):
    lines = elements(deck(name))
    assert ["einp", "inp", "sigp", "outn", "outp", "0.5"] in lines
    assert ["einn", "inn", "sign", "outp", "outn", "0.5"] in lines
    assert ["esigp", "sigp", "vocm", "sig", "0", "0.5"] in lines
    assert ["esign", "sign", "vocm", "sig", "0", "-0.5"] in lines


def test_wake_keeps_the_buffer_and_holds_both_outputs_at_vss_while_asleep():
    lines = elements(deck("wake"))
    assert ["einp", "inp", "sigp", "outn", "0", "1"] in lines
    assert ["einn", "inn", "sign", "outp", "0", "1"] in lines
    assert ["esigp", "sigp", "0", "sig", "0", "0.5"] in lines
    assert ["esign", "sign", "0", "sig", "0", "-0.5"] in lines
    assert ["vhold", "hold", "0", "pwl(0", "1", "5u", "1", "5.01u", "0)"] in lines
    assert ["sholdp", "outp", "0", "hold", "0", "clamp"] in lines
    assert ["sholdn", "outn", "0", "hold", "0", "clamp"] in lines
    assert ".model clamp sw vt=0.5 ron=1k roff=1e15" in deck("wake")


def test_wake_lets_go_of_the_outputs_awake_and_voids_a_run_that_stays():
    text = deck("wake")
    control = text[text.index(".control"):]
    second = control.index("alter @vhold[pwl] = [ 0 1 2u 1 2.01u 0 ]")
    assert control.index("print idd_ua settle_us") < control.index("alter @vpd[pwl] = [ 0 0 1u 0 ]") < second
    assert control.index("tran 1n 10u 0 5n") > second
    assert "if abs(vd_held_end-tran1.vd_end) > 0.004" in control
    assert "meas tran t_exit when held_outside=0 cross=last" in control


def test_stimuli_are_the_specified_ones():
    assert ["vsig", "sig", "0", "pwl(0", "-0.2", "50n", "-0.2", "51n", "0.2)"] in elements(deck("step"))
    assert ["vsig", "sig", "0", "dc", "0.4"] in elements(deck("wake"))
    assert ["vocm", "vocm", "0", "pwl(0", "{vcm-0.025}", "50n", "{vcm-0.025}", "51n", "{vcm+0.025})"] in elements(deck("cmstep"))
    assert ["vsig", "sig", "0", "dc", "0", "ac", "1"] in elements(deck("noise"))
    assert ["vdd", "vdd", "0", "dc", "{vdd}", "ac", "1"] in elements(deck("psrr"))
    assert ["vbias", "vbias", "0", "dc", "{vdd}", "ac", "1"] in elements(deck("psrr"))
    assert ["vss", "vss", "0", "dc", "0", "ac", "0"] in elements(deck("psrr"))
    assert ["vcmin", "cmin", "vocm", "dc", "0", "ac", "1"] in elements(deck("cmrr"))
    assert ["einp", "inp", "cmin", "outn", "outp", "0.5"] in elements(deck("cmrr"))
    assert ["einn", "inn", "cmin", "outp", "outn", "0.5"] in elements(deck("cmrr"))


def test_supply_rejection_drives_vdd_and_then_vss():
    text = deck("psrr")
    control = text[text.index(".control"):]
    first, second = [match.start() for match in re.finditer(r"^ac lin 1 1k 1k$", control, re.M)]
    alters = control[first:second]
    assert "alter vdd acmag=0" in alters and "alter vbias acmag=0" in alters and "alter vss acmag=1" in alters


@pytest.mark.parametrize("name", ("psrr", "cmrr"))
def test_rejection_floor_keeps_a_finite_figure_under_its_own_name(name):
    text = deck(name)
    assert "if response < 1e-9" in text
    assert "let {$figure}_floor_db = -db(response+1e-10)" in text
    assert "let {$figure}_db = -db(response)" in text


@pytest.mark.parametrize("name", [name for name in DECKS if name != "powerdown"])
def test_awake_benches_void_a_supply_current_above_1_ma(name):
    text = deck(name)
    assert "if idd_ua > 1000" in text
    assert 'echo "Error: false start' in text


@pytest.mark.parametrize("name", DECKS)
def test_no_signoff_bench_names_a_device_of_the_block(name):
    assert not BLOCK_DEVICE.search(deck(name))


@pytest.mark.parametrize("name", DECKS)
def test_no_signoff_bench_names_a_net_inside_the_block(name):
    # an extracted netlist keeps only the nets labelled in the top cell, so the decks probe ports alone
    assert "xdut." not in deck(name).lower()


def test_signoff_runs_the_ten_benches_and_not_the_switch_deck():
    config = tomllib.loads(Path("signoff/amplifier.toml").read_text())
    decks = {entry["name"]: entry["deck"] for entry in config["bench"]}
    assert decks == {name: f"benches/amplifier/{name}.sp" for name in DECKS}


def test_slew_is_the_largest_slope_of_the_step():
    text = deck("step")
    assert "let slope = abs(deriv(vd))" in text
    assert "meas tran slope_max max slope from=50n to=600n" in text


def test_settling_is_the_last_exit_from_the_band():
    assert "abs(vd-vd_end)-0.01*abs(swing)" in deck("step")
    assert "abs(vc-vc_end)-0.01*0.05" in deck("cmstep")
    assert "abs(vd-vd_end)-0.004" in deck("wake")
    for name in ("step", "cmstep", "wake"):
        assert "when outside=0 cross=last" in deck(name)


def test_open_loop_closes_only_at_dc():
    text = deck("openloop")
    lines = elements(text)
    assert ["efeedp", "feedp", "vocm", "outn", "outp", "0.5"] in lines
    assert ["efeedn", "feedn", "vocm", "outp", "outn", "0.5"] in lines
    assert ["lfeedp", "feedp", "inp", "1e12"] in lines
    assert ["lfeedn", "feedn", "inn", "1e12"] in lines
    assert "max(abs(v(inp)-v(feedp)), abs(v(inn)-v(feedn)))" in text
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


# runs on the symmetric schematic

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return write_netlist(tmp_path_factory.mktemp("netlist") / "amplifier.spice")


def run_all(cases, netlist, folder):
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(run, text, where, netlist, folder / label)
                   for label, (text, where) in cases.items()}
        return {label: future.result() for label, future in futures.items()}


def planted(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.fixture(scope="module")
def at_tt(netlist, tmp_path_factory):
    return run_all({name: (deck(name), "tt") for name in DECKS}, netlist, tmp_path_factory.mktemp("tt"))


@pytest.mark.parametrize("name", DECKS)
def test_every_bench_prints_its_figures_at_tt(at_tt, name):
    result = at_tt[name]
    assert not result.voided, result.errors
    assert set(FIGURES[name]) <= set(result.figures)


def test_zero_differential_ripple_prints_a_finite_rejection(at_tt):
    figures = at_tt["psrr"].figures
    assert 190 < figures["diff_floor_db"] <= 200
    assert "diff_db" not in figures and "diff_vdd_db" not in figures and "diff_vss_db" not in figures
    assert 30 < figures["cm_db"] < 100
    assert 190 < at_tt["cmrr"].figures["cmrr_floor_db"] <= 200
    assert "cmrr_db" not in at_tt["cmrr"].figures


def test_reference_branch_is_printed_beside_the_supply_current(at_tt):
    assert at_tt["op"].figures["reference_ua"] == pytest.approx(10, rel=0.01)
    assert at_tt["powerdown"].figures["reference_na"] == pytest.approx(10000, rel=0.01)
    assert at_tt["powerdown"].figures["idd_na"] < 50


# rejection: the floor and the worse rail

DIFF_VDD = "let diff_vdd_response = abs(v(outp)-v(outn))"
DIFF_VSS = "let diff_vss_response = abs(v(outp)-v(outn))"
CM_VDD = "let cm_vdd_response = abs((v(outp)+v(outn))/2)"
CMRR = "let cmrr_response = abs(v(outp)-v(outn))"


@pytest.fixture(scope="module")
def rejection_runs(netlist, tmp_path_factory):
    psrr, cmrr = deck("psrr"), deck("cmrr")
    cases = {
        "floor_inside": (planted(psrr, DIFF_VSS, DIFF_VSS + "+0.99e-9"), "tt"),
        "floor_past": (planted(psrr, DIFF_VSS, DIFF_VSS + "+1.01e-9"), "tt"),
        "cmrr_floor_inside": (planted(cmrr, CMRR, CMRR + "+0.99e-9"), "tt"),
        "cmrr_floor_past": (planted(cmrr, CMRR, CMRR + "+1.01e-9"), "tt"),
        "vdd_worse": (planted(planted(psrr, DIFF_VDD, DIFF_VDD + "+2e-6"), DIFF_VSS, DIFF_VSS + "+1e-6"), "tt"),
        "vss_worse": (planted(planted(planted(psrr, DIFF_VDD, DIFF_VDD + "+1e-6"), DIFF_VSS, DIFF_VSS + "+2e-6"),
                              CM_VDD, CM_VDD + "+0.05"), "tt"),
    }
    return run_all(cases, netlist, tmp_path_factory.mktemp("rejection"))


def test_response_just_under_the_floor_is_not_judged(rejection_runs):
    figures = rejection_runs["floor_inside"].figures
    assert 179 < figures["diff_vss_floor_db"] < 181 and 179 < figures["diff_floor_db"] < 181
    assert "diff_vss_db" not in figures and "diff_db" not in figures
    figures = rejection_runs["cmrr_floor_inside"].figures
    assert 179 < figures["cmrr_floor_db"] < 181 and "cmrr_db" not in figures


def test_response_just_over_the_floor_is_judged(rejection_runs):
    figures = rejection_runs["floor_past"].figures
    assert figures["diff_vss_db"] == pytest.approx(-20 * math.log10(1.01e-9), abs=0.01)
    assert figures["diff_db"] == figures["diff_vss_db"]
    assert "diff_floor_db" not in figures
    figures = rejection_runs["cmrr_floor_past"].figures
    assert figures["cmrr_db"] == pytest.approx(179.91, abs=0.01) and "cmrr_floor_db" not in figures


def test_row_figures_are_the_worse_rail_in_either_order(rejection_runs, at_tt):
    tt = at_tt["psrr"].figures
    assert tt["cm_vss_db"] < tt["cm_vdd_db"] and tt["cm_db"] == tt["cm_vss_db"]
    first, second = rejection_runs["vdd_worse"].figures, rejection_runs["vss_worse"].figures
    assert first["diff_vdd_db"] < first["diff_vss_db"] and first["diff_db"] == first["diff_vdd_db"]
    assert second["diff_vss_db"] < second["diff_vdd_db"] and second["diff_db"] == second["diff_vss_db"]
    assert second["cm_vdd_db"] < second["cm_vss_db"] and second["cm_db"] == second["cm_vdd_db"]
    assert first["diff_db"] == pytest.approx(second["diff_db"], abs=0.01)


# false starts

@pytest.fixture(scope="module")
def supply_runs(at_tt, netlist, tmp_path_factory):
    cases = {}
    for name in AWAKE:
        measured = at_tt[name].figures["idd_ua"] * 1e-6
        for label, total in (("inside", 0.999e-3), ("past", 1.001e-3)):
            text = deck(name)
            source = next(line for line in text.splitlines() if line.startswith("vdd vdd 0 "))
            cases[f"{name}_{label}"] = (planted(text, source + "\n", f"{source}\niextra vdd 0 dc {total - measured:.9e}\n"),
                                        "tt")

    # a draw that begins only once the wake bench releases power-down
    cases["wake_after_release"] = (planted(deck("wake"), "vdd vdd 0 {vdd}\n",
                                           "vdd vdd 0 {vdd}\niextra vdd 0 pwl(0 0 5.01u 0 5.02u 2m)\n"), "tt")
    return run_all(cases, netlist, tmp_path_factory.mktemp("supply"))


@pytest.mark.parametrize("name", AWAKE)
def test_supply_current_just_under_1_ma_is_measured(supply_runs, name):
    result = supply_runs[f"{name}_inside"]
    assert not result.voided, result.errors
    assert result.figures["idd_ua"] == pytest.approx(999, abs=0.01)
    assert set(FIGURES[name]) <= set(result.figures)


@pytest.mark.parametrize("name", AWAKE)
def test_supply_current_just_over_1_ma_voids_the_run(supply_runs, name):
    result = supply_runs[f"{name}_past"]
    assert result.voided and "false start" in result.errors[0]
    assert not set(FIGURES[name]) - {"idd_ua"} & set(result.figures)


def test_draw_of_2_ma_after_the_release_voids_the_wake_run(supply_runs):
    result = supply_runs["wake_after_release"]
    assert result.voided and "false start" in result.errors[0]


STEP_SOURCE = "vsig sig 0 pwl(0 -0.2 50n -0.2 51n 0.2)"
CM_STEP_SOURCE = "vocm vocm 0 pwl(0 {vcm-0.025} 50n {vcm-0.025} 51n {vcm+0.025})"
STARTS = {"below_inside": -0.0099, "below_past": -0.0101, "above_inside": 0.0099, "above_past": 0.0101}
# the common-mode start may lie as far from vocm as the output common-mode error row allows
START_BANDS = {"step": (-0.2, 0.01), "cmstep": (1.625, 0.02)}
CM_STARTS = {"below_inside": -0.01975, "below_past": -0.02025, "above_inside": 0.01975, "above_past": 0.02025}


@pytest.fixture(scope="module")
def start_runs(at_tt, netlist, tmp_path_factory):
    step_error = at_tt["step"].figures["vd_start"] + 0.2
    cm_error = at_tt["cmstep"].figures["vc_start"] - 1.625
    cases = {}
    for label, shift in STARTS.items():
        level = -0.2 + shift - step_error
        cases[f"step_{label}"] = (planted(deck("step"), STEP_SOURCE, f"vsig sig 0 pwl(0 {level:.6f} 50n {level:.6f} 51n 0.2)"),
                                  "tt")
    for label, shift in CM_STARTS.items():
        level = f"{{vcm-0.025+{shift - cm_error:.6f}}}"
        cases[f"cmstep_{label}"] = (planted(deck("cmstep"), CM_STEP_SOURCE,
                                            f"vocm vocm 0 pwl(0 {level} 50n {level} 51n {{vcm+0.025}})"), "tt")
    return run_all(cases, netlist, tmp_path_factory.mktemp("start"))


@pytest.mark.parametrize("bench, start", [("step", "vd_start"), ("cmstep", "vc_start")])
@pytest.mark.parametrize("side", ("below", "above"))
def test_start_just_inside_its_band_is_measured(start_runs, bench, start, side):
    result = start_runs[f"{bench}_{side}_inside"]
    assert not result.voided, result.errors
    assert "settle_ns" in result.figures
    target, band = START_BANDS[bench]
    assert band - 0.0005 < abs(result.figures[start] - target) < band


@pytest.mark.parametrize("bench, start", [("step", "vd_start"), ("cmstep", "vc_start")])
@pytest.mark.parametrize("side", ("below", "above"))
def test_start_just_past_its_band_voids_the_run(start_runs, bench, start, side):
    result = start_runs[f"{bench}_{side}_past"]
    assert result.voided and "false start" in result.errors[0]
    assert "settle_ns" not in result.figures
    target, band = START_BANDS[bench]
    assert band < abs(result.figures[start] - target) < band + 0.0005


# dc error across the feedback inductors

FEEDBACK = {"p": "lfeedp feedp inp 1e12", "n": "lfeedn feedn inn 1e12"}
ACROSS = {"p_above_past": ("p", 1.01e-6), "p_below_past": ("p", -1.01e-6),
          "n_above_past": ("n", 1.01e-6), "n_below_past": ("n", -1.01e-6),
          "p_above_inside": ("p", 0.99e-6), "n_below_inside": ("n", -0.99e-6)}


@pytest.fixture(scope="module")
def inductor_runs(netlist, tmp_path_factory):
    # a 1 mV offset at the block's input keeps inp and inn apart, as in a mismatched block, so that a check
    # across the wrong pair of nodes sees it
    shifted = planted(deck("openloop"), "xdut inp ", "voffset shifted inp dc 1m\nxdut shifted ")
    cases = {}
    for label, (side, volts) in ACROSS.items():
        line = FEEDBACK[side]
        split = line.replace(f" in{side} ", " across ") + f"\nvacross in{side} across dc {volts:.3e}"
        cases[label] = (planted(shifted, line, split), "tt")
    return run_all(cases, netlist, tmp_path_factory.mktemp("inductor"))


@pytest.mark.parametrize("label", [label for label in ACROSS if label.endswith("_past")])
def test_dc_error_just_over_1_uv_across_either_feedback_inductor_voids_the_run(inductor_runs, label):
    result = inductor_runs[label]
    assert result.voided and "did not converge" in result.errors[0]
    assert not {"gain_db", "ugf_mhz", "pm_deg"} & set(result.figures)


@pytest.mark.parametrize("label", [label for label in ACROSS if label.endswith("_inside")])
def test_dc_error_just_under_1_uv_across_either_feedback_inductor_is_measured(inductor_runs, label):
    result = inductor_runs[label]
    assert not result.voided, result.errors
    assert set(FIGURES["openloop"]) <= set(result.figures)


# noise

@pytest.mark.parametrize("old, new", [
    ("let total_power = noise2.inoise_total", "let total_power = -noise2.inoise_total"),
    ("let output_power = noise5.onoise_total", "let output_power = -noise5.onoise_total"),
])
def test_negative_noise_power_voids_the_run(netlist, tmp_path, old, new):
    result = run(planted(deck("noise"), old, new), "tt", netlist, tmp_path)
    assert result.voided and "not positive" in result.errors[0]
    assert not {"total_uv", "density_1k_nv", "output_total_1g_uv"} & set(result.figures)


def test_output_noise_to_1_ghz_exceeds_the_input_noise_to_1_mhz(at_tt):
    figures = at_tt["noise"].figures
    assert figures["output_total_1g_uv"] > 2 * figures["total_uv"]


# slew against the current that the first stage can put into the compensation capacitors

def test_slew_matches_the_tail_current_over_the_compensation_capacitance(netlist, tmp_path):
    design = json.loads(Path("design/amplifier.json").read_text())
    hot = corner("ss_hot_low")
    capacitor = design["capacitors"]["CC1"]
    capacitance = capacitor["units"] * hot.passives.capacitance(capacitor["model"], capacitor["w"], capacitor["l"])
    hand = design["devices"]["MT"]["current_ua"] * 1e-6 / capacitance / 1e6
    result = run(deck("step"), "ss_hot_low", netlist, tmp_path)
    assert not result.voided, result.errors
    assert 0.75 < result.figures["slew_v_per_us"] / hand < 1.25


# the kick, a zero noise power and the power-down current

KICKS = {"up": "let kick_up = abs(vc_high-vc_start)", "down": "let kick_down = abs(vc_low-vc_start)"}
NOISE_POWERS = {"total_power": "noise2.inoise_total", "density_power": "noise3.inoise_spectrum",
                "output_power": "noise5.onoise_total"}
STEP_FIGURES = "print idd_ua slew_v_per_us settle_ns cm_kick_mv"


@pytest.fixture(scope="module")
def planted_runs(at_tt, netlist, tmp_path_factory):
    cases = {}
    for side, line in KICKS.items():
        text = planted(deck("step"), STEP_FIGURES, STEP_FIGURES + " kick_up kick_down")
        cases[f"kick_{side}"] = (planted(text, line, line + "+0.01"), "tt")
    for power, source in NOISE_POWERS.items():
        cases[f"noise_zero_{power}"] = (planted(deck("noise"), f"let {power} = {source}", f"let {power} = 0*{source}"),
                                        "tt")
    extra = 49.9e-9 - at_tt["powerdown"].figures["idd_na"] * 1e-9
    cases["powerdown_draw"] = (planted(deck("powerdown"), "vdd vdd 0 {vdd}\n",
                                       f"vdd vdd 0 {{vdd}}\niextra vdd 0 dc {extra:.9e}\n"), "tt")
    return run_all(cases, netlist, tmp_path_factory.mktemp("planted"))


@pytest.mark.parametrize("larger, smaller", [("up", "down"), ("down", "up")])
def test_common_mode_kick_is_the_larger_side_in_either_order(planted_runs, larger, smaller):
    result = planted_runs[f"kick_{larger}"]
    assert not result.voided, result.errors
    figures = result.figures
    assert figures[f"kick_{larger}"] > figures[f"kick_{smaller}"] + 0.005
    assert figures["cm_kick_mv"] == pytest.approx(1e3 * figures[f"kick_{larger}"], rel=1e-5)


@pytest.mark.parametrize("power", NOISE_POWERS)
def test_zero_noise_power_voids_the_run(planted_runs, power):
    result = planted_runs[f"noise_zero_{power}"]
    assert result.voided and "not positive" in result.errors[0]
    assert not {"total_uv", "density_1k_nv", "output_total_1g_uv"} & set(result.figures)


def test_known_draw_from_vdd_reads_as_a_positive_power_down_current(planted_runs):
    result = planted_runs["powerdown_draw"]
    assert not result.voided, result.errors
    assert result.figures["idd_na"] == pytest.approx(49.9, abs=0.01)
