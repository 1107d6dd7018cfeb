import math
import re
from dataclasses import dataclass
from pathlib import Path

from almar.blocks.amplifier_schematic import MODELS, TRANSISTORS, check_design, load_design, size_of
from almar.blocks.input_pair import NMOS as PAIR_MODEL
from almar.devices import DescriptionError
from almar.ngspice import kit_folder

LIBRARY = "sky130.lib.spice"
FETS = "continuous/models_fet.spice"
CONSTANTS = "continuous/models_global.spice"
PROCESS = "tt"

PAIR = ("M1", "M2")
# each referred pair is listed in the order of the pair device whose current it meets at o1 and o2
REFERRED = {"fold sources": ("M3", "M4"), "sinks": ("M9", "M10")}
FIELDS = ("w", "l", "fingers", "current_ua", "gm_id_tt")
MODEL_OF = {name: MODELS[entry[0]] for name, entry in TRANSISTORS.items()} | {name: PAIR_MODEL for name in PAIR}

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
ASSIGNMENTS = re.compile(rf"\s*(?:{ASSIGNMENT.pattern}\s*)*")
TERM = re.compile(r"(\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\s*\(([^()]*)\)"
                  r"\s*/\s*sqrt\s*\(([^()]*)\)", re.IGNORECASE)
SWITCH = "mc_mm_switch"


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Threshold:
    model: str
    parameter: str
    value: float
    spread: float
    factor: float

    @property
    def a_vt_mv_um(self):
        return 1e3 * self.value * self.spread * self.factor

    def sigma_mv(self, size):
        # each finger is a kit instance of its own with its own draw, so the fingers of a device average
        return self.a_vt_mv_um / math.sqrt(size["w"] * size["l"] * size["fingers"])


@dataclass(frozen=True)
class Term:
    name: str
    devices: tuple
    model: str
    a_vt_mv_um: float
    device_sigma_mv: tuple
    gain: tuple
    sigma_mv: float


@dataclass(frozen=True)
class Offset:
    terms: tuple

    @property
    def total_mv(self):
        return math.sqrt(sum(term.sigma_mv ** 2 for term in self.terms))

    def share(self, term):
        return term.sigma_mv ** 2 / self.total_mv ** 2

    def term(self, name):
        for term in self.terms:
            if term.name == name:
                return term
        raise KeyError(name)

    def lines(self):
        lines = []
        for term in self.terms:
            devices = ", ".join(f"{device} {sigma:.3f} mV x {gain:.3f}"
                                for device, sigma, gain in zip(term.devices, term.device_sigma_mv, term.gain))
            lines.append(f"{term.name}: A_VT {term.a_vt_mv_um:.2f} mV um, {devices}, "
                         f"{term.sigma_mv:.3f} mV at the input, {100 * self.share(term):.1f} % of the variance")
        lines.append(f"total: {self.total_mv:.3f} mV")
        return lines


def kit_file(kit, name):
    path = Path(kit) / "combined" / name
    try:
        return path, path.read_text(errors="replace")
    except OSError as error:
        raise MismatchError(f"the kit has no readable {path} ({error.strerror})") from None


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def block(path, lines, opening, closing, name):
    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [opening, name.lower()]:
            inside = True
        elif inside and words[0] == closing:
            return body
        elif inside:
            body.append(line)
    if inside:
        raise MismatchError(f"{path}: {opening} {name} has no {closing}")
    raise MismatchError(f"{path}: no {opening} {name}")


def number(path, name, value):
    try:
        figure = float(value)
    except ValueError:
        raise MismatchError(f"{path}: {name} = {value} is not a number") from None
    if not math.isfinite(figure):
        raise MismatchError(f"{path}: {name} = {value} is not a finite number")
    return figure


def parameter(path, lines, name):
    found = []
    for line in lines:
        if not line.lower().startswith(".param"):
            continue
        assignments = line[len(".param"):]
        pairs = [(key, value) for key, value in ASSIGNMENT.findall(assignments) if key.lower() == name.lower()]
        if pairs and not ASSIGNMENTS.fullmatch(assignments):
            raise MismatchError(f"{path}: the line that sets {name} does not parse: {line}")
        found += [value for _, value in pairs]
    if not found:
        raise MismatchError(f"{path}: no parameter {name}")
    if len(set(found)) > 1:
        raise MismatchError(f"{path}: {name} is set to {' and to '.join(found)}")
    return number(path, name, found[0])


def threshold_term(path, body, model):
    # the one switched term, on delvto
    expressions = []
    for line in body:
        for key, value in ASSIGNMENT.findall(line):
            if SWITCH not in value.lower():
                continue
            if key.lower() != "delvto":
                raise MismatchError(f"{path}: {model} varies {key} under MC_MM_SWITCH, "
                                    f"which the hand calculation does not cover")
            expressions.append(value.strip("{}'"))
    mentions = sum(line.lower().count(SWITCH) for line in body)
    if not expressions:
        raise MismatchError(f"{path}: {model} has no MC_MM_SWITCH term on delvto")
    if len(expressions) > 1 or mentions != 1:
        raise MismatchError(f"{path}: {model} names MC_MM_SWITCH {mentions} times, where one delvto term is read")

    # coefficient, draw and area of the term
    expression = expressions[0]
    match = TERM.search(expression)
    if not match:
        raise MismatchError(f"{path}: the delvto term of {model} is not of the form "
                            f"A*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,s,n)/sqrt(l*w*mult): {expression}")
    before, after = expression[:match.start()].rstrip(), expression[match.end():].lstrip()
    if (before and before[-1] not in "+-") or (after and after[0] not in "+-"):
        raise MismatchError(f"{path}: the MC_MM_SWITCH term of {model} is not added alone to delvto: {expression}")
    if sorted(word.strip().lower() for word in match[3].split("*")) != ["l", "mult", "w"]:
        raise MismatchError(f"{path}: the MC_MM_SWITCH term of {model} scales with sqrt({match[3]}), "
                            f"not with sqrt(l*w*mult)")
    arguments = [number(path, f"AGAUSS argument of {model}", word.strip()) for word in match[2].split(",")]
    if len(arguments) != 3 or arguments[0] != 0 or arguments[2] <= 0:
        raise MismatchError(f"{path}: the AGAUSS draw of {model} is AGAUSS({match[2]}), not one of mean 0")
    return match[1], arguments[1] / arguments[2]


def kit_mismatch(kit=None, process=PROCESS):
    kit = Path(kit) if kit else kit_folder()
    library_path, library = kit_file(kit, LIBRARY)
    constants_path, constants = kit_file(kit, CONSTANTS)
    fets_path, fets = kit_file(kit, FETS)

    # sign-off draws its mismatch samples from the kit's section of the process with _mm appended
    section = block(library_path, logical_lines(library), ".lib", ".endl", f"{process}_mm")
    factor = parameter(library_path, section, "MC_MM_SWITCH") * parameter(library_path, section, "mismatch_factor")
    if factor <= 0:
        raise MismatchError(f"{library_path}: section {process}_mm sets MC_MM_SWITCH times mismatch_factor "
                            f"to {factor:g}, so it draws no mismatch")

    # threshold term of each model
    constant_lines, fet_lines = logical_lines(constants), logical_lines(fets)
    thresholds = {}
    for model in MODELS.values():
        body = block(fets_path, fet_lines, ".subckt", ".ends", model)
        name, spread = threshold_term(fets_path, body, model)
        thresholds[model] = Threshold(model, name, parameter(constants_path, constant_lines, name), spread, factor)
    return thresholds


def device(design, name):
    size = size_of(design, "devices", name, FIELDS)
    for field in FIELDS:
        value = size[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DescriptionError(f"sizing result: devices entry {name} has {field} = {value!r}, "
                                   f"not a positive number")
    return size


def transconductance_us(size):
    # gm/ID at tt 27 C for the design current, which is where the mismatch samples run
    return size["gm_id_tt"] * size["current_ua"]


def term(name, devices, design, thresholds):
    sizes = [device(design, device_name) for device_name in devices]
    pair = [device(design, device_name) for device_name in PAIR]
    models = {MODEL_OF[device_name] for device_name in devices}
    if len(models) != 1:
        raise DescriptionError(f"sizing result: {', '.join(devices)} are not all one model")
    threshold = thresholds[models.pop()]
    sigmas = tuple(threshold.sigma_mv(size) for size in sizes)
    gains = tuple(transconductance_us(size) / transconductance_us(reference) for size, reference in zip(sizes, pair))
    sigma = math.sqrt(sum((gain * device_sigma) ** 2 for gain, device_sigma in zip(gains, sigmas)))
    return Term(name, devices, threshold.model, threshold.a_vt_mv_um, sigmas, gains, sigma)


def offset_sigma(design=None, kit=None, process=PROCESS):
    design = load_design() if design is None else check_design(design)
    thresholds = kit_mismatch(kit, process)

    # pair, then the pairs referred by g_m
    terms = [term("input pair", PAIR, design, thresholds)]
    terms += [term(name, devices, design, thresholds) for name, devices in REFERRED.items()]
    return Offset(tuple(terms))
