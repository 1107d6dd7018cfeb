import os
import re
import subprocess

import pytest

from almar.gmid.headroom import MARGIN_V, corners_from_limits, diode_point
from almar.gmid.lookup import lookup, open_table
from almar.gmid.sweep import kit_library

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
BIAS_A = 10e-6
SINK_A = 20e-6
SINK = {"w": 5.0, "fingers": 4, "l": 1.0}
FOLD_V = 1.0
CORNERS = corners_from_limits("signoff/amplifier.limits.toml")


def stack(process, temperature, diode_w, diode_l):
    """gcn from one diode at Ib, and the source of the cascode M7 at two Ib, which is the drain of the sink M9."""
    table = open_table(NMOS, process, temperature)
    gcn = diode_point(table, diode_l, diode_w, BIAS_A).vgs
    per_um = SINK_A / (SINK["w"] * SINK["fingers"])
    source = 0.3
    for _ in range(60):
        cascode = lookup(table, SINK["l"], FOLD_V - source, source, w=SINK["w"], fingers=SINK["fingers"],
                         id_per_w=per_um)
        moved = gcn - cascode.vgs
        if abs(moved - source) < 1e-6:
            break
        source = moved
    sink = lookup(table, SINK["l"], source, 0.0, w=SINK["w"], fingers=SINK["fingers"], id_per_w=per_um)
    return gcn, source, source - (sink.vdsat + MARGIN_V)


def simulate_stack(folder, process, temperature, diode_w, diode_l):
    lines = [f"* gcn diode and cascode at {process}, {temperature} C",
             f".lib {kit_library()} {process}",
             f".temp {temperature}",
             f"ibias 0 gcn {BIAS_A:g}",
             f"xdiode gcn gcn 0 0 {NMOS} W={diode_w:g} L={diode_l:g} nf=1",
             f"vfold fold 0 {FOLD_V:g}",
             f"isink source 0 {SINK_A:g}"]
    lines += [f"xcascode{index} fold gcn source 0 {NMOS} W={SINK['w']:g} L={SINK['l']:g} nf=1"
              for index in range(SINK["fingers"])]
    lines += [".control", "set num_threads=1", "op", "print v(gcn) v(source)", ".endc", ".end"]
    (folder / "stack.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^v\((\w+)\) = (\S+)", result.stdout, re.MULTILINE))
    assert set(found) == {"gcn", "source"}, result.stdout
    return float(found["gcn"]), float(found["source"])


@pytest.mark.parametrize("diode", [(5.0, 4.0), (5.0, 8.0), (2.0, 4.0)], ids=["5_4", "5_8", "2_4"])
def test_stack_from_the_tables_matches_ngspice(tmp_path, diode):
    gcn, source, _ = stack("tt", 27, *diode)
    simulated_gcn, simulated_source = simulate_stack(tmp_path, "tt", 27, *diode)
    print(f"diode {diode[0]:g}/{diode[1]:g} um: gcn {gcn:.4f} V against {simulated_gcn:.4f} V in ngspice, "
          f"M9 drain {source:.4f} V against {simulated_source:.4f} V")
    assert gcn == pytest.approx(simulated_gcn, abs=0.005)
    assert source == pytest.approx(simulated_source, abs=0.005)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_a_longer_or_narrower_diode_clears_the_sink_headroom(corner):
    # the widest diode that the old grid allowed, 5/4 um, leaves the sink short at every corner
    _, _, short = stack(corner.process, corner.temperature, 5.0, 4.0)
    _, _, long = stack(corner.process, corner.temperature, 5.0, 8.0)
    _, _, narrow = stack(corner.process, corner.temperature, 2.0, 4.0)
    print(f"{corner.name}: margin of M9 with a 5/4 diode {1000 * short:+.0f} mV, 5/8 {1000 * long:+.0f} mV, "
          f"2/4 {1000 * narrow:+.0f} mV")
    assert short < 0
    assert long > 0 and narrow > 0
