import math
import sys
from pathlib import Path

from decks import BENCHES, run

DECK = BENCHES / "switch_noise.sp"
FIGURES = ("switch_1k_nv", "switch_total_uv")


def switch_noise(netlist, folder, deck=DECK, corner="tt"):
    result = run(Path(deck).read_text(), corner, netlist, folder)
    if result.voided:
        reason = result.errors[0] if result.errors else f"ngspice exited with {result.returncode}"
        raise SystemExit(f"switch noise at {corner}: {reason} (see {result.log})")
    missing = [name for name in FIGURES if not math.isfinite(result.figures.get(name, math.nan))]
    if missing:
        raise SystemExit(f"switch noise at {corner}: ngspice printed no {', '.join(missing)} (see {result.log})")
    return {name: result.figures[name] for name in FIGURES}


if __name__ == "__main__":
    netlist, folder = sys.argv[1:3]
    for name, value in switch_noise(netlist, folder).items():
        print(f"{name} = {value:.4g}")
