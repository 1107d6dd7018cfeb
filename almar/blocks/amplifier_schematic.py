import json
from pathlib import Path

from almar.blocks.input_pair import input_pair
from almar.circuit import Cell, Instance
from almar.devices import Capacitor, DescriptionError, Mos, Resistor

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
MODELS = {"n": NMOS, "p": PMOS}

PORTS = ("inp", "inn", "outp", "outn", "vdd", "vss", "vocm", "ib", "cmo", "cmg", "pd")
DESIGN = Path("design/amplifier.json")

# drain, gate, source of every sized transistor; NMOS bulks are on vss and PMOS bulks on vdd
TRANSISTORS = {
    "MB": ("n", "gbn", "gbn", "vss"),
    "MT": ("n", "tail", "gbn", "vss"),
    "M3": ("p", "f1", "gbp", "vdd"),
    "M4": ("p", "f2", "gbp", "vdd"),
    "M5": ("p", "o1", "gcp", "f1"),
    "M6": ("p", "o2", "gcp", "f2"),
    "M7": ("n", "o1", "gcn", "n1"),
    "M8": ("n", "o2", "gcn", "n2"),
    "M9": ("n", "n1", "cmg", "vss"),
    "M10": ("n", "n2", "cmg", "vss"),
    "M11": ("n", "outp", "o1", "vss"),
    "M12": ("n", "outn", "o2", "vss"),
    "M13": ("p", "outp", "gbp", "vdd"),
    "M14": ("p", "outn", "gbp", "vdd"),
    "MTC": ("n", "ct", "gbn", "vss"),
    "M15": ("n", "ea", "avg", "ct"),
    "M16": ("n", "eb", "vocm", "ct"),
    "M17": ("p", "ea", "ea", "vdd"),
    "M18": ("p", "eb", "ea", "vdd"),
    "M19": ("p", "eb", "eb", "vdd"),
    "M21": ("p", "ls", "eb", "vdd"),
    "M22": ("n", "ls", "ls", "cmo"),
    "M20C": ("n", "cmo", "gcn", "nc"),
    "M20": ("n", "nc", "cmo", "vss"),
    "MB1": ("n", "tr", "gbn", "vss"),
    "MR": ("n", "gbp", "vocm", "tr"),
    "MB2": ("p", "rd", "gbp", "vdd"),
    "MB5": ("p", "gbp", "gcp", "rd"),
    "MB3": ("p", "g3", "g3", "vdd"),
    "MB6": ("n", "gcp", "gbn", "vss"),
    "MB7": ("p", "gcn", "gbp", "vdd"),
    "MB8": ("n", "gcn", "gcn", "vss"),
}

# plus, minus of each resistor, and top, bottom of each capacitor; the bottom plate sits on the
# low-impedance side, where its larger parasitic does least harm
RESISTORS = {
    "RZ1": ("o1", "z1"),
    "RZ2": ("o2", "z2"),
    "RS1": ("outp", "avg"),
    "RS2": ("outn", "avg"),
    "RP": ("g3", "gcp"),
}
CAPACITORS = {
    "CC1": ("z1", "outp"),
    "CC2": ("z2", "outn"),
    "CS1": ("avg", "outp"),
    "CS2": ("avg", "outn"),
}

# power-down devices: none of them has a gm/ID target, so each is a fixed small size
SWITCH = {"w": 2.0, "l": 0.5, "fingers": 1}
POWER_DOWN = {
    "MS": ("n", "ib", "pd_b", "gbn"),
    "MINVP": ("p", "pd_b", "pd", "vdd"),
    "MINVN": ("n", "pd_b", "pd", "vss"),
    "MOFF_GBN": ("n", "gbn", "pd", "vss"),
    "MOFF_GCN": ("n", "gcn", "pd", "vss"),
    "MOFF_CMO": ("n", "cmo", "pd", "vss"),
    "MOFF_CMG": ("n", "cmg", "pd", "vss"),
    "MOFF_O1": ("n", "o1", "pd", "vss"),
    "MOFF_O2": ("n", "o2", "pd", "vss"),
    "MOFF_GBP": ("p", "gbp", "pd_b", "vdd"),
    "MOFF_GCP": ("p", "gcp", "pd_b", "vdd"),
    "MOFF_G3": ("p", "g3", "pd_b", "vdd"),
    "MOFF_EA": ("p", "ea", "pd_b", "vdd"),
    "MOFF_EB": ("p", "eb", "pd_b", "vdd"),
}
NOT_PREDICTED = tuple(POWER_DOWN)


def bulk(polarity):
    return "vss" if polarity == "n" else "vdd"


def transistor(name, polarity, drain, gate, source, size):
    return Mos(name, MODELS[polarity], w=size["w"], l=size["l"], fingers=size["fingers"],
               drain=drain, gate=gate, source=source, bulk=bulk(polarity))


def load_design(path=DESIGN):
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DescriptionError(f"{path}: cannot read the sizing result ({error}); run make sizing") from None
    return check_design(design, path)


def check_design(design, where="sizing result"):
    if not isinstance(design, dict):
        raise DescriptionError(f"{where}: the sizing result is not a table of sections")
    for section in ("devices", "resistors", "capacitors"):
        if not isinstance(design.get(section), dict):
            raise DescriptionError(f"{where}: the sizing result has no {section} section")
    return design


def size_of(design, section, name, fields):
    entry = design[section].get(name)
    if entry is None:
        raise DescriptionError(f"sizing result: {section} has no entry for {name}")
    missing = [field for field in fields if field not in entry]
    if missing:
        raise DescriptionError(f"sizing result: {section} entry {name} has no {', '.join(missing)}")
    return entry


def amplifier(design=None):
    design = load_design() if design is None else check_design(design)
    devices = []
    for name, (polarity, drain, gate, source) in TRANSISTORS.items():
        size = size_of(design, "devices", name, ("w", "l", "fingers"))
        devices.append(transistor(name, polarity, drain, gate, source, size))
    for name, (plus, minus) in RESISTORS.items():
        size = size_of(design, "resistors", name, ("model", "l", "segments"))
        devices.append(Resistor(name, size["model"], l=size["l"], plus=plus, minus=minus, bulk="vss",
                                segments=size["segments"]))
    for name, (top, bottom) in CAPACITORS.items():
        size = size_of(design, "capacitors", name, ("model", "w", "l", "units"))
        devices.append(Capacitor(name, size["model"], w=size["w"], l=size["l"], top=top, bottom=bottom,
                                 units=size["units"]))
    for name, (polarity, drain, gate, source) in POWER_DOWN.items():
        devices.append(transistor(name, polarity, drain, gate, source, SWITCH))

    pair = size_of(design, "devices", "M1", ("w", "l", "fingers"))
    other = size_of(design, "devices", "M2", ("w", "l", "fingers"))
    if (pair["w"], pair["l"], pair["fingers"]) != (other["w"], other["l"], other["fingers"]):
        raise DescriptionError("sizing result: M1 and M2 differ, but the input pair draws them alike")
    cell = input_pair(fingers=pair["fingers"], w=pair["w"], l=pair["l"])
    instances = [Instance("PAIR", cell, {"inp": "inp", "inn": "inn", "d1": "f1", "d2": "f2",
                                          "tail": "tail", "vss": "vss"})]
    description = ("Two-stage fully differential amplifier: NMOS-input folded cascode, common-source "
                   "second stages with Miller compensation, resistive-capacitive common-mode sensing, "
                   "an error amplifier setting the sinks, a replica-biased PMOS reference and power-down.")
    return Cell("amplifier", PORTS, devices, instances, description=description)
