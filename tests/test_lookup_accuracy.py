import os
import re
import subprocess

import pytest

from almar.gmid import grid
from almar.gmid.lookup import GridError, lookup, open_table
from almar.gmid.sweep import kit_library

LENGTH_UM = 1.2
VDS = 1.65
LIMIT = 0.02
GATE = {"nfet_g5v0d10v5": 1.0, "pfet_g5v0d10v5": 1.2}
CORNERS = [("tt", 27), ("ss", 125)]


def run_deck(folder, name, lines):
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def simulate(folder, process, temperature, devices):
    """Operating points of single devices, given as (device, V_GS, V_DS, L) magnitudes."""
    lines = [f"* lookup accuracy reference at {process}, {temperature} C",
             f".lib {kit_library()} {process}",
             f".temp {temperature}"]
    for index, (device, gate, drain, length) in enumerate(devices):
        sign = 1 if grid.DEVICES[device]["polarity"] == "n" else -1
        model = grid.DEVICES[device]["model"]
        lines += [f"vg{index} g{index} 0 {sign * gate}",
                  f"vd{index} d{index} 0 {sign * drain}",
                  f"x{index} d{index} g{index} 0 0 {model} W={grid.WIDTH_UM:g} L={length:g} nf=1"]
    lines += [".control", "set num_threads=1", f"set rndseed={grid.SEED}", "op"]
    for index, (device, *_) in enumerate(devices):
        model = grid.DEVICES[device]["model"]
        lines.append(f"print @m.x{index}.m{model}[id] @m.x{index}.m{model}[gm]")
    lines += [".endc", ".end"]
    output = run_deck(folder, "reference", lines)
    figures = []
    for index, (device, *_) in enumerate(devices):
        model = grid.DEVICES[device]["model"]
        found = {}
        for name in ("id", "gm"):
            match = re.search(rf"@m\.x{index}\.m{model}\[{name}\]\s*=\s*(\S+)", output, re.IGNORECASE)
            assert match, f"ngspice printed no {name} for {device}:\n{output}"
            found[name] = abs(float(match.group(1)))
        figures.append(found)
    return figures


def compare(folder, process, temperature, devices):
    misses = []
    for (device, gate, drain, length), reference in zip(devices, simulate(folder, process, temperature, devices)):
        table = open_table(grid.DEVICES[device]["model"], process, temperature)
        point = lookup(table, length, drain, 0.0, vgs=gate)
        for name, looked_up in (("id", point.id), ("gm", point.gm)):
            simulated = reference[name]
            error = looked_up / simulated - 1
            line = (f"{device} L = {length:g} um at {process} {temperature} C: {name} from the table "
                    f"{looked_up:.5e}, from ngspice {simulated:.5e}, {100 * error:+.2f} %")
            print(line)
            if abs(error) > LIMIT:
                misses.append(line)
    return misses


@pytest.mark.parametrize("process,temperature", CORNERS)
def test_lookup_matches_ngspice_at_fixed_gate_voltage(tmp_path, process, temperature):
    devices = [(device, gate, VDS, LENGTH_UM) for device, gate in GATE.items()]
    misses = compare(tmp_path, process, temperature, devices)
    assert not misses, "lookup disagrees with ngspice beyond 2 %:\n" + "\n".join(misses)


@pytest.mark.xfail(strict=True, reason="listed miss almar:misses:lookup_short_pmos")
def test_lookup_of_a_short_pmos_near_threshold(tmp_path):
    misses = compare(tmp_path, "ff", -40, [("pfet_g5v0d10v5", 1.0, VDS, 0.55)])
    assert not misses, "lookup disagrees with ngspice beyond 2 %:\n" + "\n".join(misses)


DIODE = {"l": 1.0, "w": grid.WIDTH_UM, "current": 10e-6}
DIODE_CORNERS = [("tt", "tt", 27), ("ff_cold_high", "ff", -40), ("sf_cold_low", "sf", -40)]
DIODE_LIMIT_V = 0.005


def simulate_diode(folder, process, temperature):
    model = grid.DEVICES["nfet_g5v0d10v5"]["model"]
    lines = [f"* diode headroom reference at {process}, {temperature} C",
             f".lib {kit_library()} {process}",
             f".temp {temperature}",
             f"i_bias 0 d {DIODE['current']:g}",
             f"x_diode d d 0 0 {model} W={DIODE['w']:g} L={DIODE['l']:g} nf=1",
             ".control", "set num_threads=1", f"set rndseed={grid.SEED}", "op",
             f"print v(d) @m.x_diode.m{model}[vdsat]", ".endc", ".end"]
    output = run_deck(folder, "diode", lines)
    gate = re.search(r"v\(d\)\s*=\s*(\S+)", output)
    saturation = re.search(r"\[vdsat\]\s*=\s*(\S+)", output)
    assert gate and saturation, output
    return float(gate.group(1)), float(saturation.group(1))


@pytest.mark.parametrize("name,process,temperature", DIODE_CORNERS)
def test_diode_headroom_figures_match_ngspice(tmp_path, name, process, temperature):
    from almar.gmid.headroom import diode_point

    table = open_table(grid.DEVICES["nfet_g5v0d10v5"]["model"], process, temperature)
    point = diode_point(table, DIODE["l"], DIODE["w"], DIODE["current"])
    gate, saturation = simulate_diode(tmp_path, process, temperature)
    print(f"diode at {name}: V_GS from the table {point.vgs:.4f} V, from ngspice {gate:.4f} V; "
          f"V_dsat from the table {point.vdsat:.4f} V, from ngspice {saturation:.4f} V")
    assert abs(point.vgs - gate) <= DIODE_LIMIT_V, "lookup disagrees with ngspice on the diode's V_GS"
    assert abs(point.vdsat - saturation) <= DIODE_LIMIT_V, "lookup disagrees with ngspice on the diode's V_dsat"


@pytest.mark.parametrize("device", sorted(grid.DEVICES))
def test_every_table_serves_the_derived_keys(device):
    model = grid.DEVICES[device]["model"]
    for process, temperature in [(p, t) for p in grid.PROCESSES for t in grid.TEMPERATURES]:
        table = open_table(model, process, temperature)
        for length in (0.5, 1.0, 4.0):
            for drain in (0.3, 1.65, 3.63):
                for body in (0.0, 1.2):
                    for ratio in (6.0, 12.0):
                        point = lookup(table, length, drain, body, gm_id=ratio)
                        assert point.gm_id == pytest.approx(ratio, rel=0.02)
                        again = lookup(table, length, drain, body, id_per_w=point.id / table.record["width_um"])
                        assert again.vgs == pytest.approx(point.vgs, abs=2e-3)


def test_weak_inversion_ceiling_at_125_c_is_refused():
    table = open_table(grid.DEVICES["nfet_g5v0d10v5"]["model"], "tt", 125)
    with pytest.raises(GridError, match=r"^gm/ID = 15 1/V is outside the table"):
        lookup(table, 1.0, 1.65, 0.0, gm_id=15.0)
