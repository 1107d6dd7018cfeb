# ALMAR

ALMAR designs analog blocks for the SKY130 3.3 V thick-oxide devices, `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5`. A block is described once as typed Python dataclasses (`Mos`, `Resistor`, `Capacitor` and `Cell`), and every view is written from that description. The SPICE netlist uses the kit's device lines, and the GDS is drawn by ALMAR's own thick-oxide primitives through gdstk. Sizing will be done by gm/ID from tables that ALMAR sweeps in ngspice.

The first block is the two-stage fully differential amplifier of the reference design, ported to 3.3 V. Its first cell, `input_pair`, is built and signed off. The comparator follows in a later release step.

## Set-up

```
python3 -m venv .venv
.venv/bin/pip install -r requirements.txt
```

## Use

| Command | Does |
|---|---|
| `make` | builds every view that exists so far: `build/spice/<cell>.spice` and `build/gds/<cell>.gds` |
| `make check` | runs the unit tests, the ring check and `signoff run signoff/amplifier.toml` |
| `make ring-check` | checks that every MOS gate in the built GDS lies inside a closed tap ring of its type |

`.ci/run` installs the system packages and the Python environment, runs `make check` with an empty `HOME` and prints `signoff/pending`.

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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, and planted faults in `tests/faults/` |
| `doc/` | the design review table |
