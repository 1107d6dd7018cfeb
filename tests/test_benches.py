import re
from pathlib import Path

import pytest

BENCHES = Path("benches/amplifier")
DECKS = ("op", "openloop", "cmloop")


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
def test_every_bench_loads_each_output_with_2_pf_and_holds_vocm(name):
    text = deck(name)
    assert re.search(r"^cloadp outp 0 2p$", text, re.M)
    assert re.search(r"^cloadn outn 0 2p$", text, re.M)
    assert re.search(r"^vocm vocm 0 \{vcm\}$", text, re.M)
    assert re.search(r"^vpd pd 0 0$", text, re.M)
    assert re.search(r"^xdut inp inn outp outn vdd vss vocm ib \S+ \S+ pd amplifier$", text, re.M)


@pytest.mark.parametrize("name", DECKS)
def test_no_bench_falls_back_to_a_transient_operating_point(name):
    text = deck(name)
    control = text[text.index(".control"):]
    assert control.index("optran 1 1 1 0 0 0") < control.index("\nop\n")
    assert control.index("set num_threads=1") < control.index("\nop\n")
    assert ".nodeset" in text
    assert "reset" not in control


def test_buffer_ties_each_output_to_the_opposite_input():
    lines = elements(deck("op"))
    assert ["einp", "inp", "0", "outn", "0", "1"] in lines
    assert ["einn", "inn", "0", "outp", "0", "1"] in lines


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
