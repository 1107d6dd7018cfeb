import subprocess
import sys
import time
from pathlib import Path

from almar import spice
from almar.blocks.amplifier import Corner
from almar.circuit import Cell
from almar.devices import Capacitor, Mos, Resistor, snap
from almar.layout import draw, gds
from almar.layout.resistor import PITCH
from almar.layout.values import PassiveValueError, compare
from almar.passives import NOMINAL

PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
HIGH_PO = "sky130_fd_pr__res_high_po_0p35"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p35"
TT = Corner("tt", "tt", 3.3, 27.0, NOMINAL)


def resistor(name, model, value):
    count, length = NOMINAL.series(model, value, PITCH / 1000)
    return Cell(name, ("plus", "minus", "vss"),
                [Resistor("R1", model, l=length, plus="plus", minus="minus", bulk="vss", segments=count)])


def cells():
    side = snap(NOMINAL.square_side(MIM, 0.5e-12))
    pair = [Mos(name, PMOS, w=2.0, l=1.0, fingers=16, drain=drain, gate="g", source="vdd", bulk="vdd")
            for name, drain in (("MA", "da"), ("MB", "db"))]
    return [
        Cell("pmos_group_2um", ("da", "db", "g", "vdd"), pair),
        Cell("cap_half_pf", ("top", "bottom"), [Capacitor("C1", MIM, w=side, l=side, top="top", bottom="bottom")]),
        Cell("cap_nine_units", ("top", "bottom"),
             [Capacitor("C1", MIM, w=20.0, l=20.0, top="top", bottom="bottom", units=9)]),
        resistor("res_high_10k", HIGH_PO, 10e3),
        resistor("res_xhigh_10k", XHIGH_PO, 10e3),
    ]


def config(built, folder):
    lines = ['include = "signoff/amplifier.limits.toml"', 'name = "second_sizes"']
    for cell in built:
        lines += ["", "[[cell]]", f'name = "{cell.name}"', f'layout = "{folder}/{cell.name}.gds"',
                  f'schematic = "{folder}/{cell.name}.spice"', f'ports = "{" ".join(cell.ports)}"']
    return "\n".join(lines) + "\n"


def main(folder="build/second_sizes"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    built = cells()
    for cell in built:
        gds.write(draw(cell), folder / f"{cell.name}.gds")
        spice.write(cell, folder / f"{cell.name}.spice")
        print(f"{cell.name}: {', '.join(spice.device_lines(cell.devices[0])[:1])}"
              f"{' and more' if len(spice.device_lines(cell.devices[0])) > 1 else ''}")
    path = folder / "second_sizes.toml"
    path.write_text(config(built, folder))

    start = time.monotonic()
    result = subprocess.run(["signoff", "run", str(path), "--only", "drc,lvs,pex", "-v"])
    print(f"signoff took {time.monotonic() - start:.1f} s")
    failed = result.returncode != 0

    for cell in built:
        if isinstance(cell.devices[0], Mos):
            continue
        try:
            comparison = compare(cell, Path("build/signoff/second_sizes/netlists") / f"{cell.name}.spice",
                                 folder / "values" / cell.name, TT)
        except PassiveValueError as error:
            print(f"FAIL {error}")
            failed = True
            continue
        print(comparison.text())
        failed |= not comparison.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
