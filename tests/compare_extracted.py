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


def currents(netlist, process, temperature, vgs=1.0, vds=1.65):
    deck = f"""* input pair bench
.lib {LIBRARY} {process}
.include {Path(netlist).resolve()}
.temp {temperature}
X1 inp inn d1 d2 tail vss input_pair
Vss vss 0 0
Vtail tail 0 0
Vinp inp 0 {vgs}
Vinn inn 0 {vgs}
Vd1 d1 0 {vds}
Vd2 d2 0 {vds}
.control
set num_threads=1
op
set numdgt=12
print i(vd1) i(vd2)
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "bench.sp").write_text(deck)
        out = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^i\((vd[12])\) = (\S+)", out.stdout, re.M))
    if len(found) != 2:
        sys.exit(out.stdout + out.stderr)
    return [-float(found[name]) * 1e6 for name in ("vd1", "vd2")]


def main(schematic, extracted):
    print(f"{'corner':>8} {'schematic d1, d2 (uA)':>28} {'extracted d1, d2 (uA)':>28} {'difference d1, d2 (pA)':>24}")
    for process, temperature in CORNERS:
        a = currents(schematic, process, temperature)
        b = currents(extracted, process, temperature)
        diff = [1e6 * (x - y) for x, y in zip(a, b)]
        print(f"{process:>4} {temperature:>3} {a[0]:13.6f} {a[1]:13.6f}  {b[0]:13.6f} {b[1]:13.6f}  "
              f"{diff[0]:+11.3f} {diff[1]:+11.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
