import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from almar.blocks.amplifier import Corner
from almar.ngspice import RunError, run_deck
from almar.passives import NOMINAL, Passives, PassiveError
from almar.ngspice import corner_header

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "amplifier.limits.toml"
CORNERS = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
# the crossing study also takes low and high resistors and capacitors at 27 C
CORNERS["tt_low"] = {"name": "tt_low", "process": "tt", "vdd": 3.3, "temp": 27, "res": "low", "cap": "low"}
CORNERS["tt_high"] = {"name": "tt_high", "process": "tt", "vdd": 3.3, "temp": 27, "res": "high", "cap": "high"}
RESISTORS = [("sky130_fd_pr__res_high_po_0p35", 1), ("sky130_fd_pr__res_high_po_0p35", 10),
             ("sky130_fd_pr__res_high_po_0p35", 100), ("sky130_fd_pr__res_high_po_0p35", 200)]
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_RESISTORS = [(XHIGH, 1), (XHIGH, 10), (XHIGH, 100), (XHIGH, 200)]
MIM = "sky130_fd_pr__cap_mim_m3_1"
CAPACITORS = [(10, 10), (30, 30), (5, 40)]
FREQUENCY_HZ = 1e6
TOLERANCE = 0.005

def header(entry):
    corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    Passives(entry.get("res", "nominal"), entry.get("cap", "nominal"), entry["temp"]))
    return [f"* passives at {entry['name']}"] + corner_header(corner)


def deck(entry, resistors=RESISTORS, capacitors=CAPACITORS):
    lines = header(entry)
    for index, (model, length) in enumerate(resistors):
        lines += [f"vforce{index} r{index} 0 1", f"xr{index} r{index} m{index} 0 {model} L={length}",
                  f"vmeter{index} m{index} 0 0"]
    for index, (width, length) in enumerate(capacitors, start=len(resistors)):
        lines += [f"vforce{index} c{index} 0 0 ac 1", f"xc{index} c{index} m{index} {MIM} W={width} L={length}",
                  f"vmeter{index} m{index} 0 0"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let figure{index} = 1/i(vmeter{index})" for index in range(len(resistors))]
    lines += [f"print figure{index}" for index in range(len(resistors))]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for index in range(len(resistors), len(resistors) + len(capacitors)):
        lines += [f"let figure{index} = imag(i(vmeter{index}))/(2*pi*{FREQUENCY_HZ:g})", f"print figure{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(folder, text, program="ngspice", count=len(RESISTORS) + len(CAPACITORS)):
    try:
        returncode, output, log = run_deck(folder, "passives", text, program)
    except RunError as error:
        raise AssertionError(f"the passive figures cannot be simulated: {error}") from None
    assert returncode == 0, f"{program} exited with {returncode}\n{output}"
    found = {int(index): float(value) for index, value in re.findall(r"^figure(\d+) = (\S+)", output, re.MULTILINE)}
    missing = set(range(count)) - set(found)
    assert not missing, f"{log} printed no figure {sorted(missing)}\n{output}"
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    root = tmp_path_factory.mktemp("passives")
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        runs = {name: pool.submit(simulate, root / name, deck(entry)) for name, entry in CORNERS.items()}
        return {name: run.result() for name, run in runs.items()}


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_figures_match_ngspice(simulated, name):
    entry = CORNERS[name]
    passives = Passives(entry.get("res", "nominal"), entry.get("cap", "nominal"), entry["temp"])
    expected = [passives.resistance(model, length) for model, length in RESISTORS]
    expected += [passives.capacitance(MIM, width, length) for width, length in CAPACITORS]
    labels = [f"{model} L = {length} um" for model, length in RESISTORS]
    labels += [f"{MIM} {width} x {length} um" for width, length in CAPACITORS]

    misses = []
    for index, (label, figure) in enumerate(zip(labels, expected)):
        error = figure / simulated[name][index] - 1
        print(f"{name} {label}: {figure:.5e} from the figures, {simulated[name][index]:.5e} from ngspice, "
              f"{100 * error:+.3f} %")
        if abs(error) > TOLERANCE:
            misses.append(label)
    assert not misses, f"figures disagree with ngspice at {name}: {', '.join(misses)}"


def test_xhigh_figures_match_ngspice_at_tt(tmp_path):
    found = simulate(tmp_path, deck(CORNERS["tt"], XHIGH_RESISTORS, []), count=len(XHIGH_RESISTORS))
    misses = []
    for index, (model, length) in enumerate(XHIGH_RESISTORS):
        figure = NOMINAL.resistance(model, length)
        error = figure / found[index] - 1
        print(f"tt {model} L = {length} um: {figure:.5e} from the figures, {found[index]:.5e} from ngspice, "
              f"{100 * error:+.3f} %")
        if abs(error) > TOLERANCE:
            misses.append(f"L = {length} um")
    assert not misses, f"xhigh_po figures disagree with ngspice at tt: {', '.join(misses)}"


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(AssertionError, match="cannot be run"):
        simulate(tmp_path, deck(CORNERS["tt"]), program=str(tmp_path / "absent" / "ngspice"))


def test_silent_deck_fails(tmp_path):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\necho figure0 = 1000\n")
    program.chmod(0o755)
    with pytest.raises(AssertionError, match=r"printed no figure \[1, 2, 3, 4, 5, 6\]"):
        simulate(tmp_path / "run", deck(CORNERS["tt"]), program=str(program))


def test_unknown_names_are_refused():
    with pytest.raises(PassiveError, match="no resistor figures for sky130_fd_pr__res_high_po_0p69"):
        NOMINAL.resistance("sky130_fd_pr__res_high_po_0p69", 10)
    with pytest.raises(PassiveError, match="no capacitor figures for sky130_fd_pr__cap_mim_m4_2"):
        NOMINAL.capacitance("sky130_fd_pr__cap_mim_m4_2", 10, 10)
    with pytest.raises(PassiveError, match="at res typical"):
        Passives("typical", "nominal", 27).resistance("sky130_fd_pr__res_high_po_0p35", 10)
    with pytest.raises(PassiveError, match="at res high and 85 C"):
        Passives("high", "nominal", 85).resistance("sky130_fd_pr__res_high_po_0p35", 10)
    with pytest.raises(PassiveError, match=f"no figures for {XHIGH} at res high and 125 C"):
        Passives("high", "nominal", 125).resistance(XHIGH, 10)
    with pytest.raises(PassiveError, match=f"no figures for {XHIGH} at res low and 27 C"):
        Passives("low", "nominal", 27).resistor_length(XHIGH, 10e3)
    with pytest.raises(PassiveError, match="at cap typical"):
        Passives("nominal", "typical", 27).capacitance(MIM, 10, 10)


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_inverses(name):
    entry = CORNERS[name]
    passives = Passives(entry.get("res", "nominal"), entry.get("cap", "nominal"), entry["temp"])
    for model, length in RESISTORS:
        assert passives.resistor_length(model, passives.resistance(model, length)) == pytest.approx(length, rel=1e-12)
    for side in (2, 10, 30):
        assert passives.square_side(MIM, passives.capacitance(MIM, side, side)) == pytest.approx(side, rel=1e-12)
