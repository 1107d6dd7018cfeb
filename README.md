# ALMAR

ALMAR designs analog blocks for the SKY130 3.3 V thick-oxide devices, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`. A block is described once as typed Python dataclasses (`Mos`, `Resistor`, `Capacitor` and `Cell`), and every view is written from that description. The SPICE netlist uses the kit's device lines, one instance per finger, and the GDS is drawn by ALMAR's own thick-oxide primitives through gdstk. Sizing will be done by gm/ID from tables that ALMAR sweeps in ngspice. The tables and their lookup are built.

The first block is the two-stage fully differential amplifier of the reference design, ported to 3.3 V. Its first cell, `input_pair`, is built and signed off. The comparator follows in a later release step.

## Set-up and use

`make` makes the virtual environment `.venv` from `requirements.txt` when it is missing, and then builds every view. `make check` runs the tests and sign-off. Nothing else has to be installed by hand beyond the tools below. Giving `PYTHON=...` to make uses that interpreter and installs nothing.

| Command | Does |
|---|---|
| `make` | builds every view that exists so far: `build/spice/<cell>.spice`, `build/gds/<cell>.gds` and the gm/ID tables |
| `make check` | builds the tables, runs the unit tests, the ring check and `signoff run signoff/amplifier.toml` |
| `make tables` | sweeps the 30 gm/ID tables in ngspice, at most `JOBS` (default `nproc`) at once |
| `make accuracy` | compares table lookups with single devices simulated in ngspice at a fixed gate voltage |
| `make bench-lookup` | compares the lookup with ngspice at the 54 off-grid cases and prints the median, 90th percentile and worst error of each quantity |
| `make bench-tables` | times one table, all 30 tables and the lookup, and gives the size of the tables |
| `make ring-check` | checks that every MOS gate in the built GDS lies inside a closed tap ring of its type |
| `make extracted-currents` | simulates the input pair's schematic and Magic's extraction of it side by side at the five corners |

`.ci/run` installs the system packages and its own fresh virtual environment, runs `make check` with an empty `HOME` and prints `signoff/pending`.

## Netlist

The SPICE writer writes one kit instance for each finger of a `Mos`, with W the finger width and nf = 1. ngspice chooses a kit model bin from the total W of an `nf` device and evaluates it at the finger width, and the kit's corner threshold shift also takes the total W, while Magic extracts one device per finger. A device of several fingers is written as `XM1_f1` to `XM1_fN`.

Each finger carries the drain and source areas and perimeters of the diffusion strips that the layout draws. An end strip is 0.42 um wide and belongs to its finger alone. An inner strip is 0.47 um wide and each of its two fingers takes half. Every perimeter runs round its strip, gate edges included, because every bin of the kit's g5v0d10v5 models has perMod = 1. Magic extracts the same figures for every finger of the input pair. Its dummies differ only in how Magic shares the vss diffusion among them.

`make extracted-currents` on 2026-12-25 biased both gates at 1.0 V with the tail at vss and both drains at 1.65 V, and gave these drain currents of each side. The last column is the former `W=32 nf=8` form.

| Corner | Schematic (uA) | Magic's extraction (uA) | Difference | `W=32 nf=8` (uA) |
|---|---|---|---|---|
| tt, 27 C | 83.3157 | 83.3157 | 0.000 pA | 89.6002 |
| ss, 125 C | 102.9999 | 102.9999 | 0.001 pA | 111.3685 |
| ff, -40 C | 74.0133 | 74.0133 | 0.000 pA | 78.0233 |
| sf, -40 C | 112.1978 | 112.1978 | 0.000 pA | 117.4001 |
| fs, 125 C | 79.3229 | 79.3229 | 0.000 pA | 86.8075 |

Names that SPICE would misread are refused: a name that is not a letter or underscore followed by letters, digits or underscores, two ports, nets or devices that differ only in case, a cell named in the kit's `sky130_fd_` namespace, and two different cells of one name. A netlist or GDS written to a folder is refused, and a failed write leaves no file.

## gm/ID tables

Each table holds one device at one process and temperature: nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt, ss, ff, sf and fs, and at -40, 27 and 125 C. One ngspice run loads the kit's `sky130.lib.spice` once, holds one single-finger device for each finger width and L, sweeps V_GS by `.dc` and changes V_DS and V_SB with `alter`. Each sweep is written as a binary raw file, which is deleted once the table is written. PMOS figures are stored as magnitudes.

| Axis | Points |
|---|---|
| W (finger) | 2, 5 um |
| L | 0.5, 0.55, 0.6, 0.605, 0.7, 0.8, 0.805, 0.9, 0.95, 1, 1.005, 1.25, 1.5, 2, 2.005, 3, 4, 4.005, 5, 6, 8 um |
| V_SB | 0, 0.3, 0.6, 0.9, 1.2 V |
| V_DS | 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.575, 0.65, 0.8, 1.0, 1.2, 1.65, 2.2, 3.0, 3.63 V |
| V_GS | 0 to 3.65 V in 25 mV steps |

Every point stores, per um of width, the channel current I_D, the substrate current, gm, gds, gmb, C_gg (intrinsic plus overlap) and C_gd, and also V_th and V_dsat, in single precision. A table is written as `build/tables/<device>/<process>_<temperature>.npz` only after the run has ended and every sweep has been read back whole. A table whose record (kit, device, model, polarity, process, temperature) or axes differ from the request is refused.

The kit's L bins change at 0.6, 0.8, 1, 2, 4 and 8 um. ngspice serves a length on a bin edge from the shorter bin and a length 1 nm longer from the next one, and the two differ by up to 20 %. Each edge below 8 um is therefore swept at the edge and 5 nm past it, and no interpolation crosses an edge.

## Lookup

`almar.gmid.lookup.lookup` takes a table, L, V_DS, V_SB, the finger width `w`, the finger count `fingers` and one key: gm/ID, I_D/W (per um of the whole width) or V_GS. It returns the device's V_GS, I_D, the substrate current, gm, gds, gmb, C_gg, C_gd, V_th and V_dsat. A finger width that no table holds is refused. A request outside the grid raises an error that names the axis and the value, and a request more than 1e-9 past an end of an axis is outside.

The interpolation follows the device physics of each axis.

- Across L it runs through the three nearest lengths of one kit bin, with weights in 1/L, on I_D·L, gm·L, gmb·L, gds·L and C_gg/L, because the kit's binned parameters vary with 1/L.
- Across V_SB and V_DS it runs through the three nearest points. Each neighbouring plane is read at the overdrive V_GS - V_th of the request, so a current exponential in V_th interpolates as well near threshold as above it.
- Along V_GS each curve is read through its four nearest steps.
- Currents and conductances are interpolated as logarithms.

The gm/ID and I_D/W keys use only the branch of each curve that runs monotonically up to V_GS = 3.65 V, because the leakage floor below threshold is flat or noisy. At 125 C that branch of the NMOS starts near a gm/ID of 14, so a higher target is refused.

`Point.id` and the I_D/W key are the channel current. The substrate current is `Point.isub`, and `Point.terminal` is their sum, the current that an ammeter in the drain or a mirror sees. For a PMOS above 2.5 V of V_SD the substrate current reaches the size of the channel current. Device predictions compare the channel current with ngspice's channel current (`@m[id]`), and supply and branch currents use the terminal current.

### Accuracy

The off-grid test draws 54 cases with seed 7 over both devices, tt, ss and ff, the three temperatures and both finger widths, with L, V_GS, V_DS and V_SB off the grid, V_DS from 0.3 to 3.3 V and V_DS at least 50 mV above V_dsat. Each case is looked up with the V_GS key and compared with the same device simulated alone in ngspice, and the gm/ID that ngspice gives at the V_GS that the gm/ID key returned is compared with the request. ngspice's C_gg is taken from the gate current of an AC run at 1 MHz, apart from the operating-point capacitances that the table stores. `make bench-lookup` on 2026-12-25 gave these errors, with no case past its limit.

| Quantity | Median | 90th percentile | Worst | Limit |
|---|---|---|---|---|
| I_D | 0.09 % | 0.43 % | 0.89 % | 2 % |
| gm | 0.05 % | 0.38 % | 0.80 % | 2 % |
| gds | 0.39 % | 1.00 % | 2.04 % | 5 % |
| C_gg | 0.05 % | 0.17 % | 0.39 % | 5 % |
| gmb | 0.07 % | 0.44 % | 0.94 % | 5 % |
| gm/ID key | 0.11 % | 0.24 % | 0.38 % | 3 % |

The fixed-gate test looks up each device at L = 1.2 um and V_DS = 1.65 V at tt 27 C and ss 125 C, and a PMOS at L = 0.55 um and V_SG = 1.0 V at ff -40 C. All five quantities lie within 0.3 % of ngspice. At V_GS of 1.0 V the NMOS current at ss 125 C is 27 % above that at tt 27 C, so a lookup of the wrong corner fails the test.

A wider probe of 2,085 off-grid points at all five processes, with V_DS at least 50 mV above V_dsat, found I_D and gm within 2 % everywhere and gds past 5 % at 9 points, all of them a PMOS at large overdrive with V_SD between 0.75 and 1.0 V. The two worst stand in the fixed-gate test as listed misses. A PMOS of 2 um fingers at L = 2.924 um, V_SG = 1.997 V, V_SD = 0.752 V and V_SB = 0.641 V at ss 27 C reads gds 7.2 % high (`almar:misses:lookup_gds_saturation_edge`), and a PMOS of 5 um fingers at L = 5.731 um, V_SG = 1.853 V, V_SD = 0.875 V and V_SB = 0.242 V at sf 27 C reads gds 5.9 % low (`almar:misses:lookup_gds_long_pmos`).

For the g5v0d10v5 devices the kit's sf corner shifts V_th of the NMOS by -45 mV and of the PMOS by -80 mV, so sf is a fast NMOS with a slow PMOS and fs the reverse. At -40 C and V_GS = 1.0 V the NMOS carries 17.2 uA at sf and 7.3 uA at tt. Relations and corner studies take each corner from the tables and never from its name.

### Budget

`make bench-tables` on 2026-12-25 gave these figures. The lookup runs on one thread, so its rate follows the load on the machine more than the core count.

| Figure | 8 cores | 2 cores (`taskset -c 0,1`, 2 tables at once) |
|---|---|---|
| One table alone | 11.8 s | 11.6 s |
| All 30 tables | 49.9 s | 186.7 s |
| Size of the 30 tables | 535 MB | 535 MB |
| Lookups with the V_GS key | 750 per second | 767 per second |

Before the finger widths, lengths and V_DS points were added, all 30 tables took 140.8 s on 2 cores and the lookup served 1,857 to 3,350 requests a second. The new axes hold 8.4 times the points at 1.3 times the sweep time, because the sweeps are written and read as binary raw files, and the lookup is slower because it blends up to 27 whole curves. The build stays under 1 GB, and the tables within the 5 minutes allowed on 2 cores.

On 2026-12-25 `.ci/run` on a clean clone pinned to 2 cores with `taskset -c 0,1` took 5 min 52 s, of which the tables took 176 s, the unit tests 88 s and sign-off's two faults 73 s. `make` followed by `make check` on a fresh clone with no virtual environment, pinned to 6 cores, took 3 min 34 s.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC in Magic and in the kit's KLayout deck, LVS in Magic and netgen, extraction, benches, faults |
| Magic, netgen, KLayout, ngspice | run by `signoff`, and ngspice by the tables and the accuracy tests |
| sky130A kit under `PDK_ROOT` | device models and rule decks |
| Python 3.11 or newer with gdstk, numpy, klayout and pytest | the package, its checks and its tests |
| GNU make, patch, git | the flow and the planted faults |

Only a last line of `SIGNOFF PASS` from `signoff run` means that a design is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

Every package named in the customer request is served by the registries here. The GDS is written with gdstk. The ring check and the layout measurements read the GDS through KLayout's Python module (`klayout` from PyPI), because its regions keep the holes of merged polygons.

## Layout

| Path | Contents |
|---|---|
| `almar/devices.py`, `almar/circuit.py` | the device and cell dataclasses with their checks |
| `almar/spice.py`, `almar/files.py` | the SPICE writer and the file writer that leaves nothing behind on a failure |
| `almar/blocks/` | cell descriptions (`input_pair`) |
| `almar/layout/` | primitives, the input pair generator, the GDS writer, the ring check and the centroid measurement |
| `almar/gmid/` | the table sweep, the table build, the lookup, the headroom evaluation, the single-device reference runs and the off-grid accuracy cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, `tests/compare_extracted.py` for `make extracted-currents`, and planted faults in `tests/faults/` |
| `doc/` | the design review table |
