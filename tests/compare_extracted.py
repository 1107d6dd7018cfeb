import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/amplifier.limits.toml"
CORNERS = [(corner["process"], corner["temp"]) for corner in tomllib.loads(LIMITS.read_text())["corner"]]
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


# each cell's ports with the voltage that the bench holds on each, and the two drains whose currents are compared
BIASES = {
    "input_pair": ({"inp": 1.0, "inn": 1.0, "d1": 1.65, "d2": 1.65, "tail": 0.0, "vss": 0.0}, ("d1", "d2")),
    "fold_sources": ({"f1": 1.65, "f2": 1.65, "gbp": 1.8, "vdd": 3.3}, ("f1", "f2")),
}


def currents(netlist, cell, process, temperature):
    bias, drains = BIASES[cell]
    sources = "\n".join(f"V{port} {port} 0 {value}" for port, value in bias.items())
    deck = f"""* {cell} bench
.lib {LIBRARY} {process}
.include {Path(netlist).resolve()}
.temp {temperature}
X1 {' '.join(bias)} {cell}
{sources}
.control
set num_threads=1
op
set numdgt=12
print {' '.join(f'i(v{drain})' for drain in drains)}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "bench.sp").write_text(deck)
        out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^i\((v\w+)\) = (\S+)", out.stdout, re.M))
    if len(found) != len(drains):
        sys.exit(out.stdout + out.stderr)
    return [-float(found[f"v{drain}"]) * 1e6 for drain in drains]


def main(cell, schematic, extracted):
    names = ", ".join(BIASES[cell][1])
    print(f"{cell}, current into each of {names}")
    print(f"{'corner':>8} {f'schematic (uA)':>28} {f'extracted (uA)':>28} {f'difference (pA)':>24}")
    for process, temperature in CORNERS:
        a = currents(schematic, cell, process, temperature)
        b = currents(extracted, cell, process, temperature)
        diff = [1e6 * (x - y) for x, y in zip(a, b)]
        print(f"{process:>4} {temperature:>3} {a[0]:13.6f} {a[1]:13.6f}  {b[0]:13.6f} {b[1]:13.6f}  "
              f"{diff[0]:+11.3f} {diff[1]:+11.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
