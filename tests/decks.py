import math
import re
from dataclasses import dataclass
from pathlib import Path

from almar import spice
from almar.blocks.amplifier import signoff_corners
from almar.blocks.amplifier_schematic import amplifier, load_design
from almar.crossings import FIGURE_LINE, corner_deck
from almar.ngspice import run_deck

BENCHES = Path("benches/amplifier")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


@dataclass(frozen=True)
class Run:
    figures: dict
    errors: list
    returncode: int
    log: Path

    @property
    def voided(self):
        return bool(self.errors) or self.returncode != 0


def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


def corner(name):
    found = [entry for entry in signoff_corners() if entry.name == name]
    if not found:
        raise ValueError(f"no sign-off corner named {name}")
    return found[0]


def write_netlist(path):
    return spice.write(amplifier(load_design("design/amplifier.json")), path)


def figures_of(output):
    figures = {}
    for name, value in FIGURE_LINE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = math.nan
    return figures


def run(text, corner_name, netlist, folder):
    """One ngspice run of a deck with the kit lines of a sign-off corner ahead of it, as sign-off writes them."""
    lines = text.splitlines()
    returncode, output, log = run_deck(folder, "run", corner_deck(lines[0], corner(corner_name), lines[1:], netlist))
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    return Run(figures_of(output), errors, returncode, log)
