# ALMAR

ALMAR designs analog blocks for the SKY130 3.3 V thick-oxide devices, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`. A block is described once as typed Python dataclasses (`Mos`, `Resistor`, `Capacitor` and `Cell`), and every view is written from that description. The SPICE netlist uses the kit's device lines, one instance per finger, and the GDS is drawn by ALMAR's own thick-oxide primitives through gdstk. Sizing is done by gm/ID from tables that ALMAR sweeps in ngspice.

The first block is the two-stage fully differential amplifier of the reference design, ported to 3.3 V and sized by gm/ID. Its schematic met every binding row and every stretch row that its ten benches judge, at the five corners and over 40 mismatch samples, in the sign-off run of `make check` on a clean clone of 69166e0, and at the 57 conditions of `make crossings` at fe33aa3. The area stretch row is not measured yet. Over 500 mismatch samples of `make montecarlo` at seed 1 at 98ab789, the sigma of the output common-mode error is 3.49 to 3.70 mV at four conditions, inside the row's 4.0 mV and above the design's aim of 3.4 mV, which stays a listed miss.

Six cells of the amplifier are laid out and pass sign-off's DRC, LVS and extraction: the input pair, the fold sources, the Miller and sense capacitors, and the nulling and sense resistors. The other device groups, the whole amplifier layout, the rows after extraction and the comparator are not built yet, and each stands in `signoff/pending`.

## Set-up and use

`make` makes the virtual environment `.venv` from `requirements.txt` when it is missing, and then builds every view. `make check` runs the tests and sign-off. Nothing else has to be installed by hand beyond the tools below. Giving `PYTHON=...` to make uses that interpreter and installs nothing.

| Command | Does |
|---|---|
| `make` | builds the gm/ID tables, the sizing result `build/design/amplifier.json`, every netlist `build/spice/<cell>.spice`, every layout `build/gds/<cell>.gds`, and the device predictions |
| `make check` | builds the tables, runs the unit tests, the ring check, the device predictions, `signoff run signoff/amplifier.toml`, the block predictions and the passive values, in that order |
| `make sizing` | sizes the amplifier from the tables and writes `build/design/amplifier.json` |
| `make predictions` | puts the tables' I_D and gm of every sized device beside ngspice's operating point at the five corners |
| `make predictions-after` | puts the relations' unity-gain frequency and phase margin beside sign-off's figures at the five corners |
| `make tables` | sweeps the 30 gm/ID tables in ngspice, at most `JOBS` (default `nproc`) at once |
| `make accuracy` | compares table lookups with single devices simulated in ngspice at a fixed gate voltage |
| `make bench-lookup` | compares the lookup with ngspice at the 100 off-grid cases and prints the median, 90th percentile and worst error of each quantity |
| `make bench-tables` | times one table, all 30 tables and the lookup, and gives the size of the tables |
| `make ring-check` | checks that every MOS gate in the built GDS of the MOS groups lies inside a closed tap ring of its type |
| `make passive-values` | compares each passive cell's value in sign-off's extraction at tt with the value that its description asks |
| `make second-sizes` | builds a second size of each layout primitive and runs sign-off's drc, lvs and pex on them and the value comparison, outside CI |
| `make extracted-currents` | simulates the schematic of each MOS group, the input pair and the fold sources, and Magic's extraction of it side by side at the five corners |
| `make crossings` | runs sign-off's ten benches with `signoff sim` at the five corners over temperature and supply and at twelve crossings of the corner ranges, outside CI, and writes the document Corner crossings |
| `make montecarlo` | runs the op bench over 500 mismatch samples at each of tt, ss_hot_low, fs_hot_high and fs_hot_3v1, and the psrr and cmrr benches over 40 at ss_hot_low and fs_hot_high, at the seed `SEED` (default 1), outside CI, and writes the document Mismatch samples |
| `make cm-spread` | gives each sized device's sensitivity, threshold sigma and share of the output common-mode spread at tt and ss_hot_low, from a 1 mV series gate source on each device in turn, outside CI |
| `make sample-shifts` | runs mismatch sample 47110013 of the op bench at fs_hot_3v1 on a checkout of commit 1207a03 and writes each device's threshold shift in it to `tests/cases/sample_47110013_shifts.csv`, outside CI |
| `make replay-sample` | replays those threshold shifts, scaled to each device's present gate area, on the current netlist at fs_hot_3v1, outside CI |
| `make wake-study` | runs the wake bench at the five corners, outside CI, and prints when each bias node arrives and which current moves it |
| `make switch-noise` | prints the series switch's own noise at tt on the schematic, which no sign-off deck may name |

`.ci/run` installs the system packages and its own fresh virtual environment, runs `make check` with an empty `HOME` and prints `signoff/pending`.

## Netlist

The SPICE writer writes one kit instance for each finger of a `Mos`, with W the finger width and nf = 1. ngspice chooses a kit model bin from the total W of an `nf` device and evaluates it at the finger width, and the kit's corner threshold shift also takes the total W, while Magic extracts one device per finger. A device of several fingers is written as `XM1_f1` to `XM1_fN`.

Each finger carries the drain and source areas and perimeters of the diffusion strips that the layout draws. An end strip is 0.42 um wide and belongs to its finger alone. An inner strip is 0.47 um wide and each of its two fingers takes half. Every perimeter runs round its strip, gate edges included, because every bin of the kit's g5v0d10v5 models has perMod = 1. Magic extracts the same figures for every finger of the input pair. Its dummies differ only in how Magic shares the vss diffusion among them.

`make extracted-currents` on 2026-12-26 at 66d1613 biased both gates of the input pair at 1.0 V with the tail at vss and both drains at 1.65 V, and gave these drain currents of each side. The last column comes from the same bench on a netlist that writes each device of the pair as one `W=40 nf=8` line.

| Corner | Schematic (uA) | Magic's extraction (uA) | Difference | `W=40 nf=8` (uA) |
|---|---|---|---|---|
| tt, 27 C | 103.5797 | 103.5797 | 0.000 pA | 111.8547 |
| ss, 125 C | 128.2012 | 128.2012 | 0.000 pA | 139.5429 |
| ff, -40 C | 92.0153 | 92.0153 | 0.000 pA | 97.0108 |
| sf, -40 C | 137.6035 | 137.6035 | 0.000 pA | 146.3386 |
| fs, 125 C | 99.5530 | 99.5530 | 0.001 pA | 108.5494 |

The same run biased the fold sources, at 16 fingers of 5/8 um each, with `gbp` at 1.8 V, `vdd` at 3.3 V and both drains at 1.65 V, and gave the same current from each side in the schematic and in Magic's extraction, to 1 fA: 40.011 uA at tt 27 C, 45.307 uA at ss 125 C, 38.594 uA at ff -40 C, 19.360 uA at sf -40 C and 65.178 uA at fs 125 C.

A capacitor of several units is written as `XCC1_u1` to `XCC1_uN` in parallel, each of the unit's W and L, and a resistor of several segments as `XRS1_s1` to `XRS1_sN` in series from `plus` to `minus` through the nets `RS1_j1` to `RS1_jN-1`, each of the segment's L. The layout draws the same units and segments, so LVS compares like with like, and each segment carries its own end resistance in simulation as in Magic's extraction. A MIM unit is at most 30 um a side, the largest that Magic's device generator draws.

Names that SPICE would misread are refused: a name that is not a letter or underscore followed by letters, digits or underscores, two ports, nets or devices that differ only in case, a cell named in the kit's `sky130_fd_` namespace, and two different cells of one name. A resistor or capacitor whose two terminals are one net is refused, and so is a port or net that the netlist would write as the joint between a resistor's segments, such as `RS1_j1` in a cell that holds `RS1` of several segments. A netlist or GDS written to a folder is refused, and a failed write leaves no file.

## gm/ID tables

Each table holds one device at one process and temperature: nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt, ss, ff, sf and fs, and at -40, 27 and 125 C. One ngspice run loads the kit's `sky130.lib.spice` once, holds one single-finger device for each finger width and L, sweeps V_GS by `.dc` and changes V_DS and V_SB with `alter`. Each sweep is written as a binary raw file, which is deleted once the table is written. PMOS figures are stored as magnitudes.

| Axis | Points |
|---|---|
| W (finger) | 2, 5 um |
| L | 0.5, 0.525, 0.55, 0.575, 0.6, 0.605, 0.7, 0.8, 0.805, 0.9, 0.95, 1, 1.005, 1.25, 1.5, 1.75, 1.9, 2, 2.005, 2.1, 2.5, 3, 4, 4.005, 5, 6, 8 um |
| V_SB | 0, 0.3, 0.6, 0.9, 1.2 V |
| V_DS | 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.575, 0.65, 0.8, 0.9, 1.0, 1.2, 1.4, 1.65, 1.9, 2.2, 2.6, 3.0, 3.63 V |
| V_GS | 0 to 3.65 V in 25 mV steps |

Every point stores, per um of width, the channel current I_D, the substrate current, gm, gds, gmb, C_gg (intrinsic plus overlap) and C_gd, and also V_th and V_dsat, in single precision. A table is written as `build/tables/<device>/<process>_<temperature>.npz` only after the run has ended and every sweep has been read back whole. A table whose record (kit, device, model, polarity, process, temperature) or axes differ from the request is refused.

The kit's L bins change at 0.6, 0.8, 1, 2, 4 and 8 um. ngspice serves a length on a bin edge from the shorter bin and a length 1 nm longer from the next one, and the two differ by up to 20 %. Each edge below 8 um is therefore swept at the edge and 5 nm past it, and no interpolation crosses an edge.

Three regions of the grid are denser than the rest. From 0.8 to 2.6 V the drain voltages lie 0.1 to 0.4 V apart, because at an overdrive near 1 V the device leaves the triode region there and gds falls steeply with V_DS. The shortest bin holds five lengths, because gds·L of a short PMOS at high V_SD has a minimum inside it. The lengths 1.75, 1.9, 2.1 and 2.5 um follow the PMOS substrate current, which changes by decades on both sides of 2 um.

## Lookup

`almar.gmid.lookup.lookup` takes a table, L, V_DS, V_SB, the finger width `w`, the finger count `fingers` and one key: gm/ID, I_D/W (per um of the whole width) or V_GS. It returns the device's V_GS, I_D, the substrate current, gm, gds, gmb, C_gg, C_gd, V_th and V_dsat. A finger width that no table holds is refused. A request outside the grid raises an error that names the axis and the value, and a request more than 1e-9 past an end of an axis is outside.

The interpolation follows the device physics of each axis.

- Across L it runs through the three nearest lengths of one kit bin, with weights in 1/L, on I_D·L, gm·L, gmb·L, gds·L and C_gg/L, because the kit's binned parameters vary with 1/L.
- Across V_SB and V_DS it runs through the three nearest points. Each neighbouring plane is read at the overdrive V_GS - V_th of the request, so a current exponential in V_th interpolates as well near threshold as above it.
- Along V_GS each curve is read through its four nearest steps.
- Currents and conductances are interpolated as logarithms, apart from the substrate current.

The gm/ID and I_D/W keys use only the branch of each curve that runs monotonically up to V_GS = 3.65 V, because the leakage floor below threshold is flat or noisy. At 125 C that branch of the NMOS starts near a gm/ID of 14, so a higher target is refused.

`Point.id` and the I_D/W key are the channel current. The substrate current is `Point.isub`, and `Point.terminal` is their sum, the current that an ammeter in the drain or a mirror sees. For a PMOS above 2.5 V of V_SD near L = 2 um the substrate current reaches half the channel current. Device predictions compare the channel current with ngspice's channel current (`@m[id]`), and supply and branch currents use the terminal current.

### Substrate current

The kit's models give the substrate current by the BSIM4 impact ionisation law

I_sub = A · x · exp(-min(B / x, 34)) · I_D, with x = V_DS - V_dsat,

where A and B depend on the device's L and W alone and are binned in 1/L. In the PMOS both pass through zero near L = 2 um, where I_sub rises to half of I_D and then falls to nothing. Neither I_sub nor its logarithm interpolates across such a bin, and the clamp of the exponent at 34 bends it along V_DS.

The lookup therefore finds B on each plane of L and V_SB from its three highest drain voltages, 2.6, 3.0 and 3.63 V, and A on each plane at its own drain voltage. The two highest planes fit two laws, one with the exponent free on both and one with it held at 34 on the 3.0 V plane. Where both fit, the law that better predicts the 2.6 V plane is taken, and a ratio I_sub / (x I_D) that is flat over all three planes is read as held. The held law is found in the kit's tables at gate voltages above about 3 V, where V_dsat leaves x near 1 V. A plane clamped on all three drain voltages bounds B from below only, at 34 times its x at 3.63 V, and its B is then carried from the other lengths of the window wherever that lies above the bound. A and B are carried across L, V_SB and V_DS with the weights of the other quantities, A linearly because it can change sign, and the law is evaluated at the request. A zero or negative A or B gives no substrate current, as in the kit.

A length whose substrate current is zero at every bias drops out, and the window is filled again from the nearest lengths of the same kit bin that carry current, so that A and B keep a quadratic in 1/L. This happens at 2.0 um for a PMOS of 5 um fingers at ss and at 2.005 um at ff, and at 0.5 um for a PMOS of 2 um fingers at ff, and each of these bins keeps three or more lengths that carry current. A bin with one such length left holds A at its value there, which reads far off near a zero of A (`almar:misses:lookup_isub_zero_beside_one_length`). Where the law cannot be fitted, below V_dsat of the request or of a plane, or where a plane holds no substrate current, the logarithm is interpolated instead.

### Accuracy

The off-grid test draws 100 cases with seed 7 over both devices, all five processes, the three temperatures and both finger widths, with L, V_GS, V_DS and V_SB off the grid and a rough overdrive from -0.1 to 1.3 V. The first 60 cases take V_DS from the overdrive, and at least 0.3 V, up to 3.63 V, and the last 40 take V_DS from 2.5 to 3.63 V. Each case is looked up with the V_GS key and compared with the same device simulated alone in ngspice, and the gm/ID that ngspice gives at the V_GS that the gm/ID key returned is compared with the request. gm and gds are judged at least 50 mV above ngspice's V_dsat, and the substrate current from 2.5 V of V_DS, where it adds to the terminal current. ngspice's C_gg is taken from the gate current of an AC run at 1 MHz, apart from the operating-point capacitances that the table stores. `make bench-lookup` on 2026-12-26, on the lookup of design review R59, gave these errors, with no case past its limit. They are the figures of its run of 2026-12-25 on the former lookup.

| Quantity | Cases judged | Median | 90th percentile | Worst | Limit |
|---|---|---|---|---|---|
| I_D | 100 | 0.03 % | 0.29 % | 0.84 % | 2 % |
| gm | 100 | 0.01 % | 0.18 % | 0.74 % | 2 % |
| gds | 100 | 0.17 % | 0.57 % | 2.56 % | 5 % |
| C_gg | 100 | 0.11 % | 0.39 % | 0.74 % | 5 % |
| gmb | 100 | 0.04 % | 0.23 % | 0.88 % | 5 % |
| substrate current | 64 | 0.08 % | 0.36 % | 1.06 % | 10 % |
| gm/ID key | 100 | 0.10 % | 0.25 % | 0.45 % | 3 % |

The same draw on the former lookup and grid (commit d625bec, 16 drain voltages and 21 lengths, with the logarithm of the substrate current carried across L) missed the substrate current's limit at 29 of its 64 judged cases, by up to 925 %, and gds at 2 of its 100, by up to 9.5 %.

The fixed-gate test looks up each device at L = 1.2 um and V_DS = 1.65 V at tt 27 C and ss 125 C, and a PMOS at L = 0.55 um and V_SG = 1.0 V at ff -40 C. All five quantities lie within 0.3 % of ngspice. At V_GS of 1.0 V the NMOS current at ss 125 C is 27 % above that at tt 27 C, so a lookup of the wrong corner fails the test.

The same test holds eleven points where the former lookup missed, and each now lies within its limits:

- the two worst gds of a probe of 2,085 points, PMOS at large overdrive with V_SD of 0.752 and 0.875 V, which read 7.2 % high and 5.9 % low;
- a PMOS of 5 um fingers at sf 27 C, L = 2.31 um, V_SD = 3.11 V, whose substrate current read 75 % low;
- a PMOS of 2 um fingers at ff 27 C, L = 0.56 um, V_SD = 3.02 V, whose substrate current read 36 times too high;
- a PMOS of 5 um fingers at ss 125 C, V_SD = 3.57 V and 0.2 V of overdrive, whose gds read 6.9 % high at L = 0.575 um, now a grid length, and which the test also looks up at 0.585 um;
- five devices at overdrives from 1.13 to 1.28 V and V_DS from 1.31 to 2.07 V, whose gds read 5.7 to 13.8 % low.

Probes outside the tests drew 800 further off-grid points over both devices, all five processes, the three temperatures, both finger widths, L from 0.5 to 8 um and overdrives up to 1.3 V: 300 with V_DS from 0.3 to 3.63 V and 500 with V_DS from 2.5 to 3.63 V. On 2026-12-25 I_D lay within 1.1 % of ngspice at every point, gm within 1.0 % and gds within 3.9 % wherever they are judged, and the substrate current within 6 % at all 610 points from 2.5 V of V_DS but one. That point, a PMOS of 5 um fingers at ff 125 C and L = 2.043 um, read it 34 % high, 2.6 % in the terminal current. Below 2.5 V of V_DS the substrate current missed 10 % at 13 points, all of them with a substrate current below 1e-8 of I_D.

Three points beside a length without substrate current stand in the same test, whose run on 2026-12-26 gave the figures here. At ss 27 C, L = 1.95 um, V_SG = 1.5 V, V_SD = 3.1 V and V_SB = 0.3 V a PMOS of 5 um fingers reads it 0.57 % high, and at ff 27 C and L = 2.025 um at the same bias 3.15 % high. Before the window was filled again from the bin they read 16 % low and 105 % high and were listed misses. A PMOS of 2 um fingers at ff 27 C, L = 0.51 um, V_SD = 3.1984 V, V_SB = 1.1868 V and V_SG = 1.6329 V reads it 1.56 % low, where the lookup before read it 43 % high (design review R59). The probe of 800 points above was not run again on this lookup.

For the g5v0d10v5 devices the kit's sf corner shifts V_th of the NMOS by -45 mV and of the PMOS by -80 mV, so sf is a fast NMOS with a slow PMOS and fs the reverse. At -40 C and V_GS = 1.0 V the NMOS carries 17.2 uA at sf and 7.3 uA at tt. Relations and corner studies take each corner from the tables and never from its name.

### Budget

`make bench-tables` on 2026-12-25, pinned to 2 cores with `taskset -c 0,1` while the unit tests held the other six, gave these figures. The lookup runs on one thread, so its rate follows the load on the machine more than the core count.

| Figure | Grid of 20 drain voltages and 27 lengths | Former grid of 16 and 21, commit d625bec |
|---|---|---|
| One table alone | 24.0 s | 19.7 s |
| All 30 tables | 298.4 s | 330.5 s |
| Size of the 30 tables | 859 MB | 536 MB |
| Lookups with the V_GS key | 297 per second | 547 per second |

The former grid was timed the same afternoon on the same two cores. The new grid holds 1.47 times the points and still sweeps faster, because each sweep now writes its raw file with a bare `write`. Naming all 649 saved vectors in the command had taken half of each run. The lookup is slower because it also reads the two highest drain planes and fits the substrate current's law at the gate voltage. The machine runs slower in the afternoon than in the morning, when the former grid had taken 11.6 s for one table and 186.7 s for all 30 on 2 cores. The tables stay within the 5 minutes allowed on 2 cores, and `du -sh build` gave 980M with the tables and the run folders of every study outside CI.

Each bench of the amplifier is one ngspice run. The table gives the wall time of `signoff sim` for one bench at tt on the schematic, pinned to 2 cores, as the median of three runs on 2026-12-25 at commit 2cbff14, while other runs held the remaining cores. About 1 s of each is the kit's model load. The wake bench runs two transients.

| Bench | Time (s) | Bench | Time (s) |
|---|---|---|---|
| op | 1.5 | psrr | 1.9 |
| openloop | 1.8 | cmrr | 1.7 |
| cmloop | 2.0 | noise | 2.4 |
| step | 4.9 | wake | 8.2 |
| cmstep | 4.9 | powerdown | 1.4 |

On 2026-12-26 `.ci/run` on a clean clone of 42e01cb pinned to 2 cores with `taskset -c 0,1` took 22 min 1 s with the amplifier's sizing, ten benches, 40 samples of three benches at tt and of the op bench at ss_hot_low and fs_hot_high, predictions, six cells through drc, lvs and extraction, the passive values and five faults. The tables took 234 s, the unit tests 496 s, the spec check of sign-off 246 s and its five faults 271 s. Earlier the same day clean clones of f4a1802 and 37e3c1d had taken 15 min 53 s and 15 min 32 s, with tables of 177 s on 37e3c1d. On 2026-12-25 a clean clone of 35c0444 had taken 19 min 7 s, with tables of about 242 s and unit tests of 408 s. `make` followed by `make check` on a fresh clone with no virtual environment, pinned to 6 cores, took 3 min 34 s at f684af3.

## Amplifier

The amplifier is the two-stage fully differential amplifier of the reference design (Folded-cascode two-stage op amp) at 3.3 V. An NMOS input pair M1 and M2 (the `input_pair` cell) folds into PMOS sources M3 and M4 and the cascodes M5 to M8, over the sinks M9 and M10. The common-source second stages M11 and M12 drive the outputs against the PMOS loads M13 and M14, and CC1 and CC2 in `cap_mim_m3_1` with RZ1 and RZ2 in `res_high_po` compensate them. RS1, RS2, CS1 and CS2 put the output common mode on `avg`. The error amplifier MTC, M15 to M22 compares `avg` with `vocm`, and its 3:1 and 2:3 chain sets M20 and so the sinks, which copy it twice. The schematic is written from `design/amplifier.json` by `almar/blocks/amplifier_schematic.py`.

Three parts differ from the reference design.

- The PMOS reference MB2 has its drain held by MB5, a replica of the cascode M5 on `gcp`, in place of the resistor RB. MB2 therefore sees the V_SD of M3 at every corner. A resistor alone moves with the kit's resistor corner, which takes MB2 out of saturation at ss_hot_low.
- The NMOS cascode gate `gcn` comes from one diode MB8 fed with Ib by MB7, because the stacked diodes of the reference design would put `gcn` near 2 V under the thick-oxide body effect. Sizing chooses the diode's finger width and L.
- M20 sits under a cascode M20C with its gate on `gcn`, so M20 works at the V_DS of M9 and M10, and they copy it 2.000 times.

The PMOS cascode gate `gcp` is set by the diode MB3, the resistor RP and the sink MB6. RP and the detector resistors RS1 and RS2 are `res_high_po`, as RZ1 and RZ2 are. The kit's `res_xhigh_po` is not used, because its body resistance carries the factor 1.1228 - 0.1228 sqrt(1 + (1.304 V / L_eff)^2), which turns negative once about 190 V stands across a 27 um body. Newton then found false roots of the op bench with `avg` at -295 V or at 9e14 V, and ngspice accepted them.

### Ports

| Port | Direction | Use |
|---|---|---|
| inp, inn | input | differential input, at an input common mode of 1.65 V, at which every row is measured. At 0.9 V the unity-gain frequency fails its row at ss, -40 C and 2.97 V |
| outp, outn | output | differential output, 2 pF on each |
| vdd, vss | supply | 2.97 to 3.63 V |
| vocm | bias | output common mode asked for, 1.65 V, at which every row is measured. At 1.35 V the common-mode phase margin fails its row at ss, 125 C and 2.97 V with resistors and capacitors low |
| ib | bias | 10 uA fed into the pin from a PMOS mirror on `vdd` |
| cmo, cmg | bias | the error amplifier's output at M20 and the sinks' gates, joined outside except in the common-mode loop bench |
| pd | input | power-down, active high, driven from vss to vdd. A 1.8 V high turns the amplifier off, but the inverter then conducts and the power-down current fails its row |

With `pd` high the inverter MINVP and MINVN makes `pd_b` low. That opens the series switch MS between `ib` and `gbn`, so the feeding mirror falls out of saturation, and it pulls `gbn`, `gcn`, `cmo`, `cmg`, `o1` and `o2` to `vss` and `gbp`, `gcp`, `g3`, `ea` and `eb` to `vdd`. None of the power-down devices has a gm/ID target.

The levels at which the table says a row fails come from `signoff sim` on 2026-12-26 at 5bc39c3. The common-mode loop bench at ss, 125 C and 2.97 V with resistors and capacitors low gave 44.0 deg of common-mode phase margin with `vocm` at 1.35 V. Copies of the open-loop and power-down benches, with the feedback held about 0.9 V in place of `vocm` and with `pd` at 1.8 V, gave a unity-gain frequency of 4.96 MHz at ss, -40 C and 2.97 V (14.4 MHz at tt) and a power-down current of 14.5 to 92.5 uA at tt, ss_hot_low and ff_cold_high.

### Sizing

`make sizing` sizes the amplifier at tt 27 C from the tables and writes `build/design/amplifier.json`. Each device group takes a gm/ID and an L, and its W follows from I_D/W as a whole number of fingers of a width that the tables hold. Every member of a group has the same fingers per unit of current, so each mirror ratio is exact. The reason for each choice is given beside the group in `almar/blocks/amplifier.py`. The committed `design/amplifier.json` is the copy that the netlist reads. Sign-off's `[[rebuilt]]` entry holds it equal to the fresh build, so a change of sizing is committed by copying the file.

Each sized device is then evaluated at the 15 table points (at 3.3 V and nominal resistors and capacitors) and at the five sign-off corners (with their supply and the kit's resistor and MIM values from `almar/passives.py`) with the I_D/W key. The relations of `almar/relations.py` are checked at all 20 points, and a relation that fails stops sizing with its name, corner and margin.

`make sizing` on 2026-12-26 gave this operating point. gm/ID is the table's figure at tt 27 C for the design current.

| Group | Devices | Unit current | L (um) | Finger (um) | Fingers | gm/ID at tt |
|---|---|---|---|---|---|---|
| input pair | M1, M2, MR | 2 Ib | 1 | 5 | 8 | 16.2 |
| NMOS bias mirror | MB, MB6 (1 unit), MB1, MTC (2), MT (4) | Ib | 6 | 5 | 10 per unit | 11.2 |
| PMOS mirror | MB7 (1), MB2 (2), M3, M4 (4), M13, M14 (8) | Ib | 8 | 5 | 4 per unit | 3.8 |
| PMOS cascode | MB3 (1), M5, M6, MB5 (2) | Ib | 1 | 5 | 2 per unit | 9.3 |
| NMOS cascode | M20C (1), M7, M8 (2) | Ib | 1 | 5 | 2 per unit | 13.0 |
| sink | M20 (1), M9, M10 (2) | Ib | 2.25 | 5 | 2 per unit | 8.6 |
| second stage | M11, M12 | 8 Ib | 0.5 | 5 | 3 | 10.3 |
| error pair | M15, M16 | Ib | 4.5 | 5 | 3 | 7.9 |
| error mirror | M18 (1), M19 (2), M17, M21 (3) | Ib/3 | 3.25 | 2 | 1 per unit | 3.2 |
| level shift | M22 | Ib | 0.5 | 5 | 4 | 18.6 |
| gcn diode | MB8 | Ib | 3.75 | 2 | 1 | 2.9 |

| Part | Model | Size | Value at tt |
|---|---|---|---|
| CC1, CC2 | cap_mim_m3_1 | 4 units of 15.66 x 15.66 um | 2.0 pF |
| CS1, CS2 | cap_mim_m3_1 | 1 unit of 11.03 x 11.03 um | 250 fF |
| RZ1, RZ2 | res_high_po_0p35 | 1 segment of L 1.625 um | 2.58 kOhm |
| RS1, RS2 | res_high_po_0p35 | 16 segments of L 11.595 um | 200 kOhm |
| RP | res_high_po_0p35 | 11 segments of L 7.91 um | 97.2 kOhm |

A capacitor takes the fewest units, in a square array, whose side stays within 30 um, and the unit side that gives the value at tt. A resistor takes about the square root of its length over the 0.83 um segment pitch as its count of segments, for a near-square footprint, and the segment length that gives the value at tt with every segment's ends counted. RZ puts the nulling zero on the output pole at tt. The gcn diode is the one, of fingers of 2 and 5 um and L from 1 to 8 um, that leaves M9 the most headroom while M7 stays 50 mV clear of saturation at all 20 points. RP is the least resistor, in segments, that leaves M3 50 mV beyond its headroom rule at all 20 points. The least margins of the relations were these.

| Relation | Least margin | Where |
|---|---|---|
| V_SD of M3 at least V_dsat + 150 mV | 50 mV | fs_hot_high |
| V_DS of M9 at least V_dsat + 150 mV | 18 mV | fs at -40 C |
| V_SD of MB2 at least V_dsat + 150 mV | 39 mV | fs_hot_high |
| V_SD of MB2 within 50 mV of V_SD of M3 | 39 mV | fs_hot_high |
| V_DS of MTC at least V_dsat + 50 mV | 217 mV | fs at -40 C |
| omega_cm = 2 gm15 / C_c under omega_u / 2 | 0.09 MHz | ss at 125 C |
| a copy ratio of three moves the output common mode by at least 25 mV | 9.0 mV | ff_cold_high |

Sizing also prints the effect that the relations predict for each planted fault. A copy ratio of three moves the output common mode by 34.0 to 54.3 mV, C_c at a quarter leaves 41 to 61 deg of phase margin and shorted nulling resistors 42 to 47 deg. It prints the spread of the output common-mode error at the five corners, 3.46 to 3.67 mV, as the next section derives it.

### Output common-mode error

The common-mode loop balances two currents. The sinks need I_M3 + I_M4 - I_MT, which MB1 and MB2 set from `gbn`, and the error amplifier's chain delivers the current of M20, which the sinks copy twice. A current error anywhere in that balance is cancelled at the error pair, so it reaches the output common mode divided by the gm/ID of M15, while the pair's own offset reaches it one to one. The same holds for the copy-ratio fault, whose error is a third of M20's current, so the ratio of the fault's shift to the mismatch spread does not depend on the loop's transconductance.

`relations.cm_error_spread` sums, in quadrature, each device's threshold sigma from the kit's mismatch model times its sensitivity below. A mirror's reference takes the gm/ID of its copies, and MB2 and M20 each feed two copies. The gate of MB drops out, because MT, MB1 and MTC all copy it.

| Device | Output common-mode error per volt of its threshold |
|---|---|
| M15, M16 | 1 |
| M20 | mean gm/ID of M9 and M10 over gm/ID of M15 |
| M9, M10 | half the device's gm/ID over gm/ID of M15 |
| MB2 | sum of the gm/ID of M3 and M4 over gm/ID of M15 |
| M3, M4 | the device's gm/ID over gm/ID of M15 |
| M19, M21 | gm/ID of M21 over gm/ID of M15 |
| M17, M18 | half the gm/ID of M18 over gm/ID of M15 |
| MB1 | twice its gm/ID over gm/ID of M15 |
| MT, MTC | the device's gm/ID over gm/ID of M15 |

`make cm-spread` measures the same sensitivities with a 1 mV series gate source on each sized device in turn, one operating point each in one ngspice run, and multiplies them by each device's threshold sigma. A test holds the relation's sensitivities within 10 % of the study's at tt, where they lie within -5.1 % and +1.7 %. The kit's threshold mismatch enters BSIM4's mobility term as well as its threshold, so per mV of threshold the figure moves up to 10 % further than per mV on the gate, most in the PMOS devices, and the gate-source figures read a few percent low.

The shares of the variance were these, from `make cm-spread` on 2026-12-26 at commit 3eaa1a9 for the design as now sized, and on a checkout of 1207a03, the design before the resize.

| Devices | 1207a03, tt (%) | 1207a03, ss_hot_low (%) | Now, tt (%) | Now, ss_hot_low (%) |
|---|---|---|---|---|
| M20, M9, M10 | 30.1 | 29.3 | 35.9 | 35.2 |
| M17, M18, M19, M21 | 27.4 | 28.5 | 34.4 | 35.9 |
| MB1, MT, MTC | 17.7 | 17.0 | 10.1 | 9.7 |
| M15, M16 | 13.2 | 12.1 | 15.5 | 14.4 |
| MB2, M3, M4 | 11.7 | 13.0 | 4.2 | 4.7 |
| every other device | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| spread (mV) | 5.08 | 5.32 | 3.59 | 3.73 |

M20 alone holds 24 % of the variance before the resize and 29 % after it, MB1 13 % before and 7 % after.

| Spread of the output common-mode error (mV) | tt | ss_hot_low | fs_hot_high | fs_hot_3v1 |
|---|---|---|---|---|
| the relation, in sizing | 3.54 | 3.63 | 3.67 | |
| `make cm-spread` | 3.59 | 3.73 | 3.71 | 3.75 |
| 500 mismatch samples, seed 1 (`make montecarlo`) | 3.49 | 3.68 | 3.66 | 3.70 |

The relation lies 1.4 % above the 500-sample sigma at tt, and a test holds it within 15 % of the figure in `doc/montecarlo.csv`.

The mean, the output common-mode error without mismatch, had two causes, found by reading each branch current at the operating point. MTC sits under the error pair at `ct`, one V_GS of M15 below `vocm`, about 0.43 V, while MT and MB1 work at 0.6 to 0.65 V, and at gm/ID of 6.6 MTC was close to the edge of saturation. It carried 1.0 % less than MB1 at tt and 1.5 % less at ss_hot_low, which moved the output common mode by -1.5 and -2.7 mV. M21 copies M19 at a V_SD of vdd less `ls`, 1.0 V at 2.97 V, while M19's V_SD is its V_SG of 1.5 V, and it carried 0.6 % less than 3/2 of M19 at tt and 1.5 % less at ss_hot_low, -0.9 and -2.7 mV. At 3.63 V the gap turns over and M21 carries 0.5 % more. No size closes that gap, because `ls` is one V_GS of M20 and one of M22 above `vss`.

The resize therefore works on the loop's transconductance, the area of the devices that are not on a node of the loop, and the operating point of MTC and M22.

- The NMOS bias mirror takes L of 6 um, ten fingers a unit and gm/ID of 11. MTC keeps 0.22 V beyond its V_dsat + 50 mV, carries 0.45 % less than MB1 at ss_hot_low, and its current no longer follows `vss`.
- The PMOS mirror takes L of 8 um and four fingers a unit, four times the area of MB2, M3 and M4.
- The error pair takes three fingers of 5/4.5 um, gm/ID of 7.9 at tt. Its transconductance rises up to the crossover relation, with 0.09 MHz left at ss at 125 C.
- M22 takes four fingers, near weak inversion, which lowers `ls` and raises the V_SD of M21.
- The sinks take L of 2.25 um at two fingers a unit, and the error mirror 3.25 um at one finger a unit, as long as the common-mode phase margin allows.

The area of the bias devices slows the wake-up, because `ib` charges `gbn` and MB1 then pulls `gbp`, each through the gates of its whole mirror.

### Benches

The benches are plain ngspice decks in `benches/amplifier/`. Each feeds `ib` from a pfet_g5v0d10v5 mirror whose output device sits on the block's `vdd`, loads each output with 2 pF and sets `vocm` and the input common mode to 1.65 V. The buffer ties each output to the opposite input through a voltage-controlled source. Where a bench applies a differential test signal, `sig`, half of it is added to each input with opposite signs, so the buffer's differential gain from `sig` is one.

| Bench | Circuit | Figures |
|---|---|---|
| `op.sp` | buffer at rest | `idd_ua`, `reference_ua`, `vocm_error_mv`, `offset_mv` |
| `openloop.sp` | outputs tied back to the inputs through 1 TH inductors, AC drive through 1 F capacitors | `idd_ua`, `gain_db`, `ugf_mhz`, `pm_deg` |
| `cmloop.sp` | loop broken between `cmo` and `cmg`, Middlebrook voltage and current injection combined | `idd_ua`, `gain_db`, `ugf_mhz`, `pm_deg` |
| `step.sp` | buffer, `sig` stepped from -200 to +200 mV in 1 ns | `idd_ua`, `slew_v_per_us`, `settle_ns`, `cm_kick_mv` |
| `cmstep.sp` | buffer, `vocm` stepped from 1.625 to 1.675 V in 1 ns | `idd_ua`, `settle_ns` |
| `psrr.sp` | buffer, 1 V of AC on `vdd` and the mirror's input branch, then on `vss` alone | `idd_ua`, `diff_vdd_db`, `diff_vss_db`, `cm_vdd_db`, `cm_vss_db`, and the worse rail as `diff_db` and `cm_db`, at 1 kHz |
| `cmrr.sp` | buffer, 1 V of AC added to both inputs | `idd_ua`, `cmrr_db`, `cm_db` at 1 kHz |
| `noise.sp` | buffer, `.noise` of the differential output referred to `sig` | `idd_ua`, `density_1k_nv`, `total_uv` from 1 Hz to 1 MHz, `output_total_1g_uv` at the output from 1 Hz to 1 GHz |
| `wake.sp` | buffer with `sig` at 400 mV, `pd` at `vdd` until 5 us and then released in 10 ns | `idd_ua`, `settle_us` |
| `powerdown.sp` | buffer with `pd` at `vdd` and `ib` fed | `idd_na`, `mirror_na`, `reference_na` |

A settling time runs from the start of the step or release to the last time that the output leaves a band of 1 % of the step around its value at the end of the run. For the differential step and the wake-up the band is 4 mV, and for the common-mode step 0.5 mV. The slew rate is the largest magnitude of the slope of the differential output from the step to the end of the run, and `cm_kick_mv` is the largest excursion of the output common mode after the step. At ss_hot_low `signoff sim` of the step bench on 2026-12-25 on a230fb2 gave 16.36 V/us, against 17.83 V/us for the 40 uA of the tail MT into C_c of 2.244 pF at that corner. A test holds the ratio of the two between 0.75 and 1.25. The former figure, the mean slope between 10 % and 90 % of the step, was 12.86 V/us there.

A run that does not start from the point that its bench sets up prints an ngspice error that begins with `false start` and stops, so that sign-off voids it and never takes its figures. Each awake bench prints the supply current that it checked as `idd_ua`.

| Bench | Checked | Voids the run when |
|---|---|---|
| op, openloop, cmloop, psrr, cmrr, noise | current from `vdd` at the operating point | above 1 mA |
| step, cmstep | current from `vdd` at 45 ns, 5 ns before the step | above 1 mA |
| wake | current from `vdd` at 15 us, 10 us after the release | above 1 mA |
| step | `vd_start`, the differential output at 45 ns | more than 10 mV from -200 mV |
| cmstep | `vc_start`, the output common mode at 45 ns | more than 10 mV from 1.625 V |

In the `signoff sim` runs of 2026-12-25 on a230fb2 the awake amplifier drew 321 to 335 uA at the five corners. The common-mode step is not run over mismatch samples, whose output common mode reaches -15.2 mV from `vocm` at tt and would void it. Tests plant a current source on `vdd` in a copy of each awake bench, sized from the current of an unplanted run so that the total is 999 or 1001 uA. They also move the start of the differential step 9.9 and 10.1 mV, and of the common-mode step 9.8 and 10.2 mV, to either side of its set value, and require each run to be measured or voided.

The rejections are printed as positive decibels, the ratio of the AC input to the output's response at 1 kHz. The buffer's differential gain is one, so the response is already referred to the input. The supply bench runs two AC analyses. The first puts 1 V on `vdd` and on the mirror's input branch, which carries the same ripple as it would on the block's own rail, and the second puts 1 V on `vss` alone. `diff_db` and `cm_db`, which the rows judge, are the worse of the two rails. With the mirror's input branch held quiet, the mirror's output alone turns the ripple on `vdd` into about 80 uA/V of `ib`, and the common-mode figure fell to 28.5 to 39.2 dB over the five corners.

A response under 1e-9 is taken as the numerical floor of a symmetric circuit. Its figure is printed as the rejection of the response plus 1e-10, so that it stays finite, under its name with `_floor` before `_db`, such as `diff_floor_db`. No row names such a figure. `signoff sim` reports a row whose figure a run does not print, or prints under another name, as not measured, and names the run and the figures that it did print. For a row over samples it counts the runs that gave no value. On the symmetric schematic the differential responses to ripple and to the input common mode lie at the floor at every corner, so the rows psrr_differential and cmrr are judged on the 40 mismatch samples alone. Tests plant a response of 0.99e-9 and 1.01e-9 in copies of both benches and require the floor name and the row's name in turn.

The noise bench runs with `sqrnoise` set, so that powers keep their sign. Beside the input-referred figures it prints `output_total_1g_uv`, the noise at the differential output from 1 Hz to 1 GHz, because a sampling stage after the amplifier sees the whole band. A noise power that is negative, zero or not a number voids the run with an ngspice error. Tests plant a negative input total and a negative output total in copies of the deck and require the error.

The contribution of the series switch MS, which the kit's model of a fully-on nfet_g5v0d10v5 can make negative, is printed by `benches/amplifier/switch_noise.sp` as `switch_1k_nv` and `switch_total_uv`, each root with the sign of its power. The deck names the device `m.xdut.xms`, which holds on the schematic only because sign-off renumbers the devices of an extracted netlist, so it is not a sign-off bench. `make switch-noise` runs it on `build/spice/amplifier.spice` at tt with the kit's corner files, and fails when ngspice reports an error or leaves a figure out. Tests hold its circuit equal to the noise bench's and require that no sign-off deck names a device of the block.

The wake-up and power-down benches start from the sleeping operating point. `mirror_na` is the current of the feeding mirror's output device, which is part of `idd_na`. The op and power-down benches print the current of the mirror's reference branch, which `vbias` feeds, as `reference_ua` and `reference_na`. It is the 10 uA of `iref` at every corner, awake or asleep, and no row counts it.

| Row | Figure | Counts | Leaves out |
|---|---|---|---|
| supply_current | `op.idd_ua` | the current from `vdd`, which is the block's own current and the mirror output's `ib` | the reference branch, `reference_ua` |
| powerdown_current | `powerdown.idd_na` | the current from `vdd`, which is the block's leakage and the mirror output's `mirror_na` | the reference branch, `reference_na` |

The common-mode loop bench holds the input common mode at `vocm` while the differential loop stays closed. In the plain buffer the input common mode follows the output, and the tail's output conductance then closes a second, positive common-mode loop through the first stage that the return ratio at the break would include.

Every deck switches off ngspice's transient fallback for the operating point (`optran 1 1 1 0 0 0`), so a DC solution that Newton, gmin and source stepping do not reach is an ngspice error and voids the run. Without it a failed operating point of the open-loop bench settled as a transient through the 1 TH inductors, and one run at ff_cold_high printed a gain of 6.7 dB. The open-loop deck also checks that no voltage stands across its inductors.

No deck carries node sets. Each awake bench except the wake bench feeds back the outputs' difference around `vocm`, as the common-mode loop bench does, so the input common mode is held at `vocm` while the differential loop is the buffer's. In the plain buffer the input common mode follows the outputs, and below about 2.8 V at the slow PMOS corners the amplifier then has a second operating point with both outputs at `vss` and the input pair off. gmin and source stepping run along that branch and fail, and Newton reaches the wanted point only from node sets within about 0.1 V of it, which node sets fitted in `vdd` alone cannot give across temperature. With the input common mode at `vocm` every bench converges from no node sets at the 45 conditions of the corner study. The wake bench keeps the plain buffer and holds both outputs at `vss` while asleep, so its release shows at every corner that the amplifier leaves that state. No deck calls `reset`, and each bench is one ngspice run with all of its analyses.

A voltage-only break of the common-mode loop at tt, driving `cmg` through 1 F with a 1 TH inductor from `cmo`, gave a crossover of 9.19 MHz and 71.2 deg against the Middlebrook figures of 9.10 MHz and 63.9 deg on 2026-12-25. The crossovers agree within 1 %. The voltage break leaves out the loading of the diode node `cmo` by the sinks' gates, which the combined injection includes.

### Results on the schematic

`make check` on 2026-12-26 on a clean clone of 69166e0 ran the ten benches at the five corners, the op, psrr and cmrr benches over 40 mismatch samples at tt, and the op bench over 40 samples at ss_hot_low and fs_hot_high for output_cm_error_sigma, on the schematic. Every binding and stretch row was met. The table gives each row's worst figure, its corner and its margin.

| Row | Kind | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|---|
| supply_current | binding | at most 500 uA | 333.6 uA | fs_hot_high | 166.4 uA |
| output_cm_error | binding | -20 to 20 mV | -2.79 mV | ss_hot_low | 17.2 mV |
| output_cm_error_mismatch | binding | -20 to 20 mV, every sample | -9.21 mV | tt, sample 36 | 10.8 mV |
| output_cm_error_sigma | binding | sigma at most 4.0 mV | 3.95 mV | ss_hot_low, 40 samples | 0.05 mV |
| dc_gain | binding | at least 60 dB | 110.4 dB | ss_hot_low | 50.4 dB |
| unity_gain_frequency | binding | at least 10 MHz | 16.44 MHz | fs_hot_high | 6.44 MHz |
| phase_margin | binding | at least 55 deg | 76.0 deg | fs_hot_high | 21.0 deg |
| cm_phase_margin | binding | at least 45 deg | 52.2 deg | ff_cold_high | 7.2 deg |
| wake_settling | binding | at most 3 us | 1.086 us | sf_cold_low | 1.91 us |
| powerdown_current | stretch | at most 50 nA | 2.29 nA | fs_hot_high | 47.7 nA |
| step_settling | stretch | at most 200 ns | 45.0 ns | ss_hot_low | 155.0 ns |
| psrr_differential | stretch | at least 50 dB, every sample | 79.5 dB | tt, sample 12 | 29.5 dB |
| cmrr | stretch | at least 50 dB, every sample | 78.0 dB | tt, sample 12 | 28.0 dB |
| offset_sigma | stretch | sigma at most 3 mV | 1.96 mV | tt, 40 samples | 1.04 mV |
| cm_step_settling | stretch | at most 200 ns | 174.3 ns | ss_hot_low | 25.7 ns |
| slew_rate | stretch | at least 10 V/us | 16.26 V/us | fs_hot_high | 6.26 V/us |
| psrr_common_mode | stretch | at least 35 dB | 41.67 dB | ss_hot_low | 6.67 dB |
| noise_1khz | stretch | printed | 227.6 to 289.7 nV/rtHz | | |
| noise_total | stretch | printed | 30.3 to 40.7 uVrms | | |

Every binding row stays open in `signoff/pending` until the layout is extracted. The resize of the common-mode path (see Output common-mode error) moved the other rows little, apart from the wake-up, which grew from 0.343 to 1.086 us with the gate area of the bias mirrors, cm_phase_margin, whose least figure fell from 60.3 to 52.2 deg, and psrr_common_mode, which rose from 32.5 to 41.7 dB at its worst corner. The common-mode step settles faster, at 174.3 against 191.3 ns, because gm15 rose.

In power-down the feeding mirror's output sits a few mV under `vdd` in triode and carries 3 pA to 0.23 nA of `idd_na`, the leakage of the open switch MS. The rest is the leakage of the block's own devices, larger now with the bias mirrors' area, and the total grows to 2.18 nA at ss_hot_low and 2.29 nA at fs_hot_high. The noise at 1 kHz lies far above the input pair's thermal noise, about 12 nV/rtHz by hand at tt, and is flicker noise of the thick-oxide devices. `make switch-noise` on 2026-12-25 on a230fb2 printed 5.0e-14 nV/rtHz and 2.6e-14 uVrms for the series switch at tt. The switch sits in series with the mirror's high output resistance, so its noise current circulates through its own channel and hardly reaches `gbn`.

| Corner | Supply (uA) | Output common mode (mV) | Gain (dB) | Unity gain (MHz) | Phase margin (deg) | Common-mode margin (deg) |
|---|---|---|---|---|---|---|
| tt | 328.5 | -1.18 | 116.7 | 25.23 | 84.5 | 56.3 |
| ss_hot_low | 332.9 | -2.79 | 110.4 | 17.05 | 83.0 | 59.7 |
| ff_cold_high | 332.8 | -0.29 | 119.6 | 37.02 | 84.7 | 52.2 |
| sf_cold_low | 323.6 | -1.90 | 118.9 | 41.17 | 92.6 | 57.2 |
| fs_hot_high | 333.6 | +0.06 | 111.8 | 16.44 | 76.0 | 55.3 |

| Corner | Wake-up (us) | Power-down (nA) | Step settling (ns) | Slew (V/us) | Common-mode step (ns) | Supply rejection, common mode (dB) | Noise at 1 kHz (nV/rtHz) | Noise, 1 Hz to 1 MHz (uVrms) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.050 | 0.35 | 35.1 | 19.62 | 131.2 | 46.3 | 255.1 | 34.7 |
| ss_hot_low | 1.020 | 2.18 | 45.0 | 16.66 | 174.3 | 41.7 | 284.9 | 40.2 |
| ff_cold_high | 1.042 | 0.35 | 27.0 | 23.35 | 100.5 | 49.3 | 231.4 | 30.7 |
| sf_cold_low | 1.086 | 0.29 | 30.9 | 28.58 | 123.7 | 47.6 | 227.6 | 30.3 |
| fs_hot_high | 1.022 | 2.29 | 39.4 | 16.26 | 142.3 | 43.9 | 289.7 | 40.7 |

The supply rejection is the worse rail's. The reference branch carried 10.0 uA at every corner, awake and asleep. The table below comes from the logs of the same run.

| Corner | Common-mode rejection of ripple on `vdd` (dB) | Common-mode rejection of ripple on `vss` (dB) | Output noise, 1 Hz to 1 GHz (uVrms) |
|---|---|---|---|
| tt | 50.9 | 46.3 | 149.3 |
| ss_hot_low | 45.5 | 41.7 | 165.4 |
| ff_cold_high | 53.8 | 49.3 | 137.0 |
| sf_cold_low | 50.8 | 47.6 | 143.3 |
| fs_hot_high | 50.0 | 43.9 | 164.4 |

Ripple on `vss` reaches the output common mode through the error amplifier, whose 3:1 and 2:3 mirror chain hands half of any change of its tail current to M21 as if it were a differential input. At gm/ID of 6.6 and L of 4 um the tail MTC sat 0.12 to 0.14 V above its V_dsat at the hot corners, its current moved with `vss`, and psrr_common_mode missed at nine of the 57 conditions of the crossings (design review R45). Three sizings of the NMOS bias mirror were tried with `signoff sim` of the psrr bench on 2026-12-26, on trial sizings of the common-mode resize (design review R62). The row is now met at every condition of `make crossings`.

| Attempt | NMOS bias mirror | Other groups changed | fs, 125 C, 2.97 V (dB) | fs_hot_3v1 (dB) | ss_hot_low (dB) |
|---|---|---|---|---|---|
| before the resize | L 4 um, gm/ID 6.6, 2 fingers a unit | none | 31.2 | 31.7 | 32.6 |
| 1 | L 8 um, gm/ID 9, 8 fingers a unit | none | 35.2 | 36.1 | 36.5 |
| 2 | L 6 um, gm/ID 11, 10 fingers a unit | PMOS mirror at L of 8 um, error pair of three fingers of 5/5 um | 38.5 | 39.7 | 39.7 |
| 3 | L 8 um, gm/ID 12.5, 19 fingers a unit | as attempt 2 | 39.1 | 40.4 | 40.3 |
| as sized | as attempt 2 | the whole resize | 40.6 | 41.7 | 41.7 |

On the symmetric schematic the differential rejections lie at the floor, 199.96 to 200 dB, at every corner, and print as `diff_floor_db` and `cmrr_floor_db`, which no row judges. The rows psrr_differential and cmrr are judged on the mismatch samples.

### Wake-up

With `pd` high the bias gates sit at the rails, and the wake bench holds both outputs at `vss` through two bench switches. When `pd` falls the switches open, the bias chain wakes one node after the other, and the differential output cannot settle before the cascode gate `gcn` has arrived. `make wake-study` runs the wake bench at the five corners, follows the bias nodes and the drain current of the device that moves each one, and takes the node's capacitance as that current times its 10 % to 90 % time over 80 % of its swing. Its run of 2026-12-26 at commit 3eaa1a9, on the resized amplifier, gave these figures.

| Corner | gbn at 90 % (ns) | gbp at 90 % (ns) | gcn at 90 % (ns) | Differential output within 1 % (us) | Common-mode loop at 90 % (ns) |
|---|---|---|---|---|---|
| tt | 471 | 916 | 951 | 1.050 | 996 |
| ss_hot_low | 451 | 896 | 936 | 1.020 | 946 |
| ff_cold_high | 441 | 901 | 936 | 1.042 | 990 |
| sf_cold_low | 446 | 941 | 981 | 1.086 | 1041 |
| fs_hot_high | 471 | 896 | 926 | 1.022 | 936 |

The wake time is set by the two bias gates in turn. First `ib`, 10.2 to 10.7 uA through MS, charges `gbn` in 441 to 471 ns, into an effective 5.3 to 6.4 pF on the gates of MB, MT, MTC, MB1 and MB6. Only then does MB1 pull `gbp` from `vdd` through MR, at 18.3 to 19.4 uA into 5.4 to 7.1 pF on the gates of M3, M4, M13, M14, MB2 and MB7, which takes a further 425 to 495 ns. MB7 then lifts `gcn` at about 4 uA in 30 to 40 ns, and the differential output is within 1 % about 100 ns later. A test compares the capacitance of `gbn` and `gbp` at tt with two thirds of the kit's oxide capacitance over their gate area, within a factor of 1.6. The error amplifier's node `ea` is the last bias node to arrive, at 936 to 1041 ns, because the outputs start at `vss` and the common-mode loop has to lift them to `vocm`. The output common mode does not enter the wake row.

Before the resize of the common-mode path the same study gave 0.311 to 0.343 us (2026-12-25, commit 04ddd7b), with 0.84 to 1.04 pF on `gbn` and 1.35 to 1.88 pF on `gbp`. The NMOS bias mirror now has 7.5 times its former gate area and the PMOS mirror 4 times, both for the spread of the output common-mode error, and the wake row keeps a margin of 1.9 us. A shorter wake-up would need more current into `gbn` and `gbp`.

After the release the wake bench runs a second transient, awake, with both outputs held at `vss` until 2 us. The input pair is then off and the fold outputs are high, the state in which the plain buffer has a second operating point below the supply range (design review R50). The run is void unless the differential output, once let go, reaches the settled value of the first transient. In the run of the wake bench at the 45 conditions of the corner study the outputs left that state in 0.10 to 0.15 us. `signoff sim signoff/amplifier.toml wake --corner fs_hot_high,ss_hot_low,tt --at temp=-40,27 --at vdd=2.6,2.7,2.97` on 2026-12-25 voided the runs at 2.6 and 2.7 V at fs at -40 and 27 C and at ss at -40 C, and at 2.6 V at ss at 27 C and at tt at -40 C, where the state holds. At 2.97 V every run left it, so the margin to the supply range is about 0.2 V at the slow PMOS corners.

### Mismatch and Monte Carlo

Sign-off runs a row with samples at tt, or at the corners that the row names. `make montecarlo` runs, with `signoff sim` on the schematic and outside CI, the op bench over 500 samples at each of tt, ss_hot_low, fs_hot_high and fs_hot_3v1 (fs, 125 C, 3.1 V, resistors and capacitors high), and the psrr and cmrr benches over 40 samples at each of ss_hot_low and fs_hot_high. fs_hot_3v1 is not a locked corner, so the study writes `build/montecarlo/amplifier.toml`, which includes `signoff/amplifier.toml` and adds it, and stops unless `signoff validate` accepts it. `SEED` chooses the draw, 1 unless given, so that the study never reuses sign-off's samples of seed 0. The study judges the five rows with samples wherever their bench ran, and three aims of the project's own on the output common-mode error: |mean| + 4 sigma at most 20 mV, so that the row of every sample holds on any redraw, |mean| at most 3 mV and sigma at most 3.4 mV. It writes the document Mismatch samples, its table `doc/montecarlo.csv` and two histograms of the op figures. A miss is printed and listed in `signoff/pending`.

Its run of 2026-12-26 at commit 98ab789, `make montecarlo SEED=1 JOBS=5`, missed no row and the sigma aim at all four conditions.

| Condition | Samples | Offset sigma (mV) | Output common mode, mean (mV) | Sigma (mV) | \|mean\| + 4 sigma (mV) | Worst sample (mV) |
|---|---|---|---|---|---|---|
| tt | 500 | 2.18 | -1.21 | 3.49 | 15.18 | -12.61 |
| ss_hot_low | 500 | 2.22 | -2.82 | 3.68 | 17.52 | -14.83 |
| fs_hot_high | 500 | 2.22 | +0.03 | 3.66 | 14.67 | +13.43 |
| fs_hot_3v1 | 500 | 2.22 | -2.01 | 3.70 | 16.82 | -14.15 |

| Corner | Samples | Supply rejection, differential, least (dB) | Common-mode rejection, least (dB) |
|---|---|---|---|
| ss_hot_low | 40 | 75.9 | 76.2 |
| fs_hot_high | 40 | 77.1 | 75.5 |

Before the resize, the run of 2026-12-25 at commit 508be5e gave a sigma of 5.16 mV and a mean of -3.20 mV over 500 samples at tt, and seed 4711 put sample 47110013 at -23.82 mV at fs_hot_3v1 (design review R58). The sigma is now 3.49 to 3.70 mV, over the aim of 3.4 mV, which stays a listed miss (`almar:misses:cm_error_sigma_aim`). The 40 samples of sign-off's seed give 3.75, 3.95 and 3.93 mV at tt, ss_hot_low and fs_hot_high against the row's 4.0 mV, and `make crossings` gives 3.999 mV at fs_hot_high at 125 C and 2.97 V, so the row holds by its draw. A 40-sample sigma scatters by about 11 % from the draws alone.

`make replay-sample` replays sample 47110013. `make sample-shifts` reads each device's threshold shift in that sample from sign-off's own deck on a checkout of 1207a03, as the difference of `@m[vth]` with and without mismatch, and writes them to `tests/cases/sample_47110013_shifts.csv`. The replay adds each device's shift, scaled by the square root of its old gate area over the new, to the `delvto` of every finger, and runs the op bench at fs_hot_3v1 without random mismatch. On 1207a03 it gives -23.75 mV against -23.82 mV, and on the resized amplifier -16.65 mV, 3.35 mV inside the row (runs of 2026-12-26). Series gate sources in place of `delvto` gave -22.69 mV on 1207a03, because the kit's threshold term also enters BSIM4's mobility.

`almar/mismatch.py` works the input offset sigma out by hand from the kit's threshold mismatch, A_VT of 8.2 mV um for the nfet_g5v0d10v5 and 12.0 mV um for the pfet_g5v0d10v5, over each device's gate area. The input pair gives 1.83 mV, the sinks M9 and M10 referred to the input 0.92 mV and the fold sources M3 and M4 0.31 mV, 2.07 mV in all. The kit models no current-factor mismatch for these devices. A test holds the measured sigma of `doc/montecarlo.csv` at tt within 0.75 to 1.33 times the hand figure.

### Corner crossings

`make crossings` runs sign-off's ten benches, unchanged, with `signoff sim` outside CI. Each of the five locked corners keeps its process and its resistor and capacitor corner and runs at -40, 27 and 125 C and at 2.97, 3.3 and 3.63 V. The twelve crossings of the corner ranges that `almar/crossings.py` lists run as corners of their own, and at each of the 57 conditions the op bench also runs over 40 mismatch samples. The locked file holds none of the crossings' resistor and capacitor corners, so the runner writes `build/crossings/amplifier.toml`, which includes `signoff/amplifier.toml` and adds the twelve corners, and stops unless `signoff validate` accepts it. One `signoff sim` call runs one condition, because sign-off leaves a row out of its values file altogether once any run of the row gave no value.

The runner reads each call's values file and what `signoff sim` printed, and writes the document Corner crossings with the least margin of each row and every condition and bench that gave no figure, with sign-off's reason. Such a condition is a miss, and the runner then exits non-zero. A figure past its limit is listed and does not stop the run. `--corners`, `--temperatures`, `--supplies`, `--cases` and `--samples` narrow a run.

The document holds the run of 2026-12-26 at commit fe33aa3, `make crossings JOBS=4`, whose 114 calls took 21 min 46 s while other runs held the remaining cores. Every bench gave its figures at all 57 conditions, and every op sample converged. Every row was met, psrr_common_mode included. The least margins of the binding rows were 1.64 deg for cm_phase_margin (46.64 deg at the crossing ss_hot_low_res_low), 13.9 deg for phase_margin at the same crossing, 6.21 MHz for unity_gain_frequency at fs_hot_high at 125 C on 2.97 V, 8.58 mV for output_cm_error_mismatch and 1.2 uV for output_cm_error_sigma, 3.999 mV over 40 samples at fs_hot_high at 125 C on 2.97 V. The stretch row cm_step_settling held by 14.9 ns, at 185.1 ns at the crossing ff_hot_low, and psrr_common_mode by 5.63 dB, at 40.63 dB at fs_hot_high at 125 C on 2.97 V. The run at commit 0fede03, before the common-mode path was resized, had left cm_phase_margin 10.2 deg and cm_step_settling 0.37 ns, and psrr_common_mode had missed at nine conditions, down to 31.23 dB.

### Faults

Sign-off plants each fault in a copy of the project and requires its row to fail. In the `make check` run of 69166e0 the three faults of the amplifier gave these figures over the five corners.

| Fault | Planted in | Row | Figures | Sizing's prediction |
|---|---|---|---|---|
| sink_ratio_three | M9 and M10 at three times the fingers of M20 in `design/amplifier.json` | output_cm_error | 33.5 to 56.0 mV | 34.0 to 54.3 mV |
| cc1_quarter | CC1 and CC2 at a quarter of C_c in `design/amplifier.json` | phase_margin | 37.8 to 42.8 deg | 41.4 to 60.7 deg |
| rz_short | RZ1 and RZ2 left out of the schematic, CC1 and CC2 on `o1` and `o2` | phase_margin | 37.8 to 44.5 deg | 41.4 to 46.9 deg |

Sizing holds the copy-ratio fault's shift to at least 25 mV at every corner, and sign-off saw 33.5 mV at its least. The compensation faults are planted in both halves, because the differential loop gain is the mean of the two. The one-sided variants, run once with `signoff sim` on 2026-12-25 before the resize of the common-mode path, are recorded in the design review. RZ1 alone leaves 62.6 deg at its worst corner and escapes the row.

### Predictions

`make predictions` puts the tables' I_D and gm of the 34 sized transistors beside ngspice's operating point of the buffer at the five corners, in `build/predictions/devices.csv`. The switches, the pull-downs and pull-ups, the `pd_b` inverter and the input pair's dummies have no gm/ID target and are listed as not predicted. `make predictions-after` puts the relations' unity-gain frequency and phase margin beside sign-off's figures of each corner, in `build/predictions/amplifier.csv`, and fails when the report, its spec section or a figure is missing. A difference of more than 15 % is printed as a miss. In the `make check` run of 2026-12-26 on a clean clone of 69166e0 none of the 350 figures missed.

| Prediction | Largest difference | Where |
|---|---|---|
| I_D, tables against ngspice | -4.9 % (MB8 and MB7 at 10.0 against 10.52 uA) | ff_cold_high |
| gm, tables against ngspice | -3.4 % (M22 at 141.9 against 146.8 uS) | ss_hot_low |
| unity-gain frequency, g_m1 / C_c against sign-off | -10.1 % (37.02 against 41.17 MHz) | sf_cold_low |
| phase margin, relations against sign-off | +8.1 % (100.0 against 92.6 deg) | sf_cold_low |

The device currents run up to 5 % above the design current where a copy works at a larger V_DS than its reference, such as MB7 and MB8 at ff_cold_high.

## Layout primitives

Every device of the amplifier is drawn by one of three generators in `almar/layout/`, from the same description that writes its netlist. Each primitive is signed off alone as a `[[cell]]` of `signoff/amplifier.toml` at the size that the amplifier uses, against a schematic written by `python -m almar netlist CELL`.

| Generator | Draws |
|---|---|
| `mos_group.py` | two matched thick-oxide devices of one size, interleaved ABBA over BAAB in two rows with one dummy finger at each end of each row, drains and shared source on met1 strips joined by met2 buses, gates on poly and li bands, and pins on met3 straps. An NMOS group sits in a p+ ring with hvntm over its diffusion, a PMOS group in an n-well under an n+ ring. Dummies are tied to the bulk on li. A shared gate takes one band between the rows |
| `capacitor.py` | the units of a `cap_mim_m3_1` in a square array, on one met3 bottom plate that encloses each unit by 0.2 um, 1.2 um apart. Each top plate is reached by one row of via3 under a 0.5 um met4 bar along its upper edge, the bars of a row are joined on met4 and the rows by a met4 spine beyond the plate. The top plate is labelled on met4 and the bottom plate on met3 |
| `resistor.py` | the segments of a `res_high_po_0p35` or `res_xhigh_po_0p35` as straight poly bodies of 0.35 um at a pitch of 0.83 um, each with a 0.19 x 2.0 um licon head at each end, joined in series on met1 alternately at the top and the bottom, under rpm or urpm, inside a p+ ring on the bulk net |

A MIM unit is covered by a bar rather than a full met4 pad because Magic's extraction adds a capacitance between the plates wherever met4 lies over the capacitor. With full pads it added 91.2 fF across the Miller capacitor, 4.6 % of its value, and with the bars 10.8 fF.

### Signed-off cells

The CI run of 2026-12-26 on a clean clone of c0b6a1a passed drc, lvs and pex on each cell, with the areas and wiring below. The step times come from `signoff run --only drc,lvs,pex` on each cell alone, pinned to 2 cores, on 2026-12-25 on the layouts of 35c0444, and on 2026-12-26 at fe33aa3 for the fold sources and at 66d1613 for the input pair. LVS and extraction share one Magic run, which sign-off reports under both.

| Cell | Devices | Area (um2) | DRC (s) | LVS (s) | Extraction (s) | Wiring (fF) |
|---|---|---|---|---|---|---|
| `input_pair` | M1, M2, 8 fingers of 5/1 um each, 4 dummies | 331.6 | 5.3 | 1.3 | 1.3 | 38.8 |
| `fold_sources` | M3, M4, 16 fingers of 5/8 um each, 4 dummies | 2656.8 | 4.0 | 0.5 | 0.5 | 480.4 |
| `miller_cap` | CC1, 4 units of 15.66 um | 1149.6 | 4.7 | 0.6 | 0.6 | 33.9 |
| `sense_cap` | CS1, 1 unit of 11.03 um | 142.1 | 4.2 | 1.0 | 1.0 | 5.7 |
| `nulling_resistor` | RZ1, 1 segment of 1.625 um | 17.2 | 4.3 | 1.0 | 1.0 | 1.5 |
| `sense_resistor` | RS1, 16 segments of 11.595 um | 259.2 | 4.7 | 1.0 | 1.0 | 12.4 |

### Passive values

`make passive-values` simulates, at tt and 27 C, the netlist that sign-off extracted from each passive cell, with 1 V across a resistor or 1 V at 1 MHz across a capacitor, and compares the result with the value that the description asks by the kit figures of `almar/passives.py`. A difference beyond 2 % fails. `make check` runs it after sign-off. The same CI run gave these values.

| Cell | Drawn | Extracted | Difference |
|---|---|---|---|
| `miller_cap` | 1999.7 fF | 2010.5 fF | +0.54 % |
| `sense_cap` | 249.99 fF | 251.43 fF | +0.58 % |
| `nulling_resistor` | 2.5802 kOhm | 2.5801 kOhm | -0.00 % |
| `sense_resistor` | 199.99 kOhm | 199.99 kOhm | +0.00 % |

### Second sizes

`make second-sizes`, outside CI, builds a second size of each primitive, runs `signoff run --only drc,lvs,pex` on them, and compares the passives' values in the same way. Its run on 2026-12-25 passed every item in 6.0 s of sign-off, pinned to 2 cores.

| Cell | Devices | Area (um2) | Drawn | Extracted | Difference |
|---|---|---|---|---|---|
| `pmos_group_2um` | two devices of 16 fingers of 2/1 um, 4 dummies | 344.4 | | | |
| `cap_half_pf` | 1 unit of 15.66 um | 274.0 | 499.93 fF | 501.96 fF | +0.41 % |
| `cap_nine_units` | 9 units of 20 um | 4069.4 | 7308.6 fF | 7340.6 fF | +0.44 % |
| `res_high_10k` | 3 segments of 2.38 um of res_high_po_0p35 | 32.9 | 9.994 kOhm | 9.9938 kOhm | -0.00 % |
| `res_xhigh_10k` | 1 segment of 1.39 um of res_xhigh_po_0p35 | 16.7 | 10.001 kOhm | 9.9794 kOhm | -0.22 % |

The xhigh figures of `almar/passives.py` hold for the nominal corner at 27 C alone. Their ends come out at -251.8 ohm, because the kit's model takes 0.0592 um off the drawn length, which outweighs the two heads.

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
| `almar/blocks/` | cell descriptions (`input_pair`, the amplifier's schematic and the cells of its devices) and the amplifier's sizing |
| `almar/relations.py`, `almar/passives.py` | the amplifier's design relations, and the kit's resistor and MIM figures at the sign-off corners |
| `almar/predictions.py`, `almar/crossings.py`, `almar/ngspice.py` | the device and block predictions beside ngspice and sign-off, the corner-crossing runs, and the kit header and batch run that they share |
| `almar/montecarlo.py`, `almar/spread.py`, `almar/replay.py`, `almar/mismatch.py` | the mismatch study, the gate-source study of the output common-mode spread, the replay of a mismatch sample's threshold shifts, and the hand offset sigma |
| `benches/amplifier/` | the amplifier's ngspice benches |
| `design/` | the committed sizing result, written by `make sizing` |
| `almar/layout/` | primitives, the MOS group, capacitor and resistor generators, the GDS writer, the ring check, the centroid measurement and the passive value check |
| `almar/gmid/` | the table sweep, the table build, the lookup, the headroom evaluation, the single-device reference runs and the off-grid accuracy cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, the sign-off report and values that the prediction tests read in `tests/fixtures/`, `tests/compare_extracted.py` for `make extracted-currents`, and planted faults in `tests/faults/` |
| `doc/` | the design review table and the corner crossings |
