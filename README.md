# ALMAR

ALMAR designs analog blocks for the SKY130 3.3 V thick-oxide devices, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`. A block is described once as typed Python dataclasses (`Mos`, `Resistor`, `Capacitor` and `Cell`), and every view is written from that description. The SPICE netlist uses the kit's device lines, and the GDS is drawn by ALMAR's own thick-oxide primitives through gdstk. Sizing will be done by gm/ID from tables that ALMAR sweeps in ngspice. The tables and their lookup are built.

The first block is the two-stage fully differential amplifier of the reference design, ported to 3.3 V. Its first cell, `input_pair`, is built and signed off. The comparator follows in a later release step.

## Set-up

```
python3 -m venv .venv
.venv/bin/pip install -r requirements.txt
```

## Use

| Command | Does |
|---|---|
| `make` | builds every view that exists so far: `build/spice/<cell>.spice`, `build/gds/<cell>.gds` and the gm/ID tables |
| `make check` | builds the tables, runs the unit tests, the ring check and `signoff run signoff/amplifier.toml` |
| `make tables` | sweeps the 30 gm/ID tables in ngspice, at most `JOBS` (default `nproc`) at once |
| `make accuracy` | compares table lookups with single devices simulated in ngspice |
| `make ring-check` | checks that every MOS gate in the built GDS lies inside a closed tap ring of its type |
| `make bench-tables` | times one table, all 30 tables and the lookup |

`.ci/run` installs the system packages and the Python environment, runs `make check` with an empty `HOME` and prints `signoff/pending`. On 2026-12-25 a run on a clean clone took 3 min 42 s on 8 cores and 5 min 8 s pinned to 2 cores with `taskset -c 0,1`, of which the tables took 43 s and 148 s.

## gm/ID tables

Each table holds one device at one process and temperature: nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt, ss, ff, sf and fs, and at -40, 27 and 125 C. One ngspice run loads the kit's `sky130.lib.spice` once, holds one single-finger device of W 5 um for each L, sweeps V_GS by `.dc` and changes V_DS and V_SB with `alter`. PMOS figures are stored as magnitudes.

| Axis | Points |
|---|---|
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 um |
| V_SB | 0, 0.3, 0.6, 0.9, 1.2 V |
| V_DS | 0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.65, 2.2, 3.0, 3.63 V |
| V_GS | 0 to 3.65 V in 25 mV steps |

Every point stores I_D/W, gm, gds, gmb, C_gg (intrinsic plus overlap), C_gd, V_th and V_dsat. A table is written as `build/tables/<device>/<process>_<temperature>.npz` only after the run has ended and every sweep has been read back whole.

`almar.gmid.lookup` takes gm/ID, I_D/W or V_GS as its key. Between grid points it interpolates linearly in V_GS, V_DS and V_SB. Across L it interpolates I_D·L/W, gds·L and C_gg/(W·L) with weights taken in 1/L, because the kit's binned model parameters vary with 1/L. With weights linear in L the PMOS at L = 1.2 um and V_SG = 1.2 V came out 2.3 % above ngspice at tt, and with weights in 1/L 0.4 % above. The gm/ID and I_D/W keys use only the branch of each curve that runs monotonically up to V_GS = 3.65 V, because the leakage floor below threshold is flat or noisy. At 125 C that branch of the NMOS starts near a gm/ID of 14, so a higher target is refused. A request outside the grid raises an error that names the axis and the value, and a table whose recorded device, process or temperature differs from the request is refused.

Near threshold at the shortest lengths the lookup is poor. A PMOS at L = 0.55 um and V_SG = 1.0 V at ff, -40 C reads 26 % above ngspice. That case stays in the tests as a listed miss.

| Figure, `make bench-tables` on 2026-12-25 | 8 cores | 2 cores (`taskset -c 0,1`, 2 tables at once) |
|---|---|---|
| One table alone | 7.1 s | 7.7 s |
| All 30 tables | 36.1 s | 140.8 s |
| Lookups with the V_GS key | 1857 per second | 3350 per second |

The lookup runs on one thread, so its rate follows the load on the machine more than the core count.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC in Magic and in the kit's KLayout deck, LVS in Magic and netgen, extraction, benches, faults |
| Magic, netgen, KLayout, ngspice | run by `signoff` |
| sky130A kit under `PDK_ROOT` | device models and rule decks |
| Python 3.10 or newer with gdstk, numpy, klayout and pytest | the package, its checks and its tests |
| GNU make, patch, git | the flow and the planted faults |

Only a last line of `SIGNOFF PASS` from `signoff run` means that a design is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

Every package named in the customer request is served by the registries here. The GDS is written with gdstk. The ring check and the layout measurements read the GDS through KLayout's Python module (`klayout` from PyPI), because its regions keep the holes of merged polygons.

## Layout

| Path | Contents |
|---|---|
| `almar/devices.py`, `almar/circuit.py` | the device and cell dataclasses with their checks |
| `almar/spice.py` | the SPICE writer |
| `almar/blocks/` | cell descriptions (`input_pair`) |
| `almar/layout/` | primitives, the input pair generator, the GDS writer, the ring check and the centroid measurement |
| `almar/gmid/` | the table sweep, the table build, the lookup and the headroom evaluation |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | the design review table |
