import math
import re
from dataclasses import dataclass
from pathlib import Path

from almar.crossings import FIGURE_LINE
from almar.devices import Capacitor, Resistor
from almar.ngspice import RunError, corner_header, run_deck
from almar.passives import NOMINAL, PassiveError

LIMIT_PERCENT = 2.0
FREQUENCY_HZ = 1e6


class PassiveValueError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    cell: str
    device: str
    unit: str
    described: float
    extracted: float

    @property
    def percent(self):
        return (self.extracted - self.described) / self.described * 100

    @property
    def passed(self):
        return abs(self.percent) <= LIMIT_PERCENT

    def text(self):
        verdict = "pass" if self.passed else "FAIL"
        factor, name = (1e-3, "kOhm") if self.unit == "ohm" else (1e15, "fF")
        return (f"{verdict} {self.cell}: {self.device} described {self.described * factor:.5g} {name}, "
                f"extracted {self.extracted * factor:.5g} {name}, {self.percent:+.2f} % "
                f"(limit {LIMIT_PERCENT:g} %)")


def passive_of(cell):
    devices = [device for device in cell.devices if isinstance(device, (Resistor, Capacitor))]
    if len(devices) != 1 or len(cell.devices) != 1:
        raise PassiveValueError(f"{cell.name}: a passive cell holds one resistor or one capacitor")
    return devices[0]


def described_value(device, passives=NOMINAL):
    try:
        if isinstance(device, Resistor):
            return device.segments * passives.resistance(device.model, device.l)
        return device.units * passives.capacitance(device.model, device.w, device.l)
    except PassiveError as error:
        raise PassiveValueError(f"{device.name}: {error}") from None


def deck(cell, device, netlist, corner):
    lines = [f"* {cell.name} as extracted, at {corner.name}"] + corner_header(corner)
    lines.append(f".include {Path(netlist).resolve()}")
    nets = {port: f"n_{port}" for port in cell.ports}
    lines.append(f"xdut {' '.join(nets[port] for port in cell.ports)} {cell.name}")
    if isinstance(device, Resistor):
        lines += [f"vforce {nets[device.plus]} 0 1", f"vmeter {nets[device.minus]} 0 0",
                  f"vbulk {nets[device.bulk]} 0 0"]
        control = ["op", "let value = 1/i(vmeter)"]
    else:
        lines += [f"vforce {nets[device.top]} 0 0 ac 1", f"vmeter {nets[device.bottom]} 0 0"]
        control = [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                   f"let value = imag(i(vmeter))/(2*pi*{FREQUENCY_HZ:g})"]
    lines += [".control", "set num_threads=1"] + control + ["print value", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def extracted_value(cell, device, netlist, folder, corner):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PassiveValueError(f"{cell.name}: no extracted netlist {netlist}")
    if not re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s", netlist.read_text(errors="replace"),
                     re.MULTILINE | re.IGNORECASE):
        raise PassiveValueError(f"{cell.name}: {netlist} holds no subcircuit {cell.name}")
    try:
        returncode, output, log = run_deck(folder, cell.name, deck(cell, device, netlist, corner))
    except RunError as error:
        raise PassiveValueError(f"{cell.name}: {error}") from None
    if returncode != 0:
        raise PassiveValueError(f"{cell.name}: ngspice exited with {returncode}, see {log}")
    found = [value for name, value in FIGURE_LINE.findall(output) if name == "value"]
    if len(found) != 1:
        raise PassiveValueError(f"{cell.name}: ngspice printed {len(found)} values, see {log}")
    try:
        value = float(found[0])
    except ValueError:
        raise PassiveValueError(f"{cell.name}: ngspice printed value = {found[0]}, see {log}") from None
    if not math.isfinite(value) or value <= 0:
        raise PassiveValueError(f"{cell.name}: ngspice gave {value:g}, see {log}")
    return value


def compare(cell, netlist, folder, corner):
    device = passive_of(cell)
    unit = "ohm" if isinstance(device, Resistor) else "F"
    described = described_value(device, corner.passives)
    return Comparison(cell.name, device.name, unit, described, extracted_value(cell, device, netlist, folder, corner))
