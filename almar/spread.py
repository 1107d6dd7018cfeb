import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from almar.blocks.amplifier import LIMITS, Corner, signoff_corners
from almar.blocks.amplifier_schematic import DESIGN, MODELS, TRANSISTORS, load_design, size_of
from almar.crossings import conditions as spoken_conditions, corner_deck
from almar.devices import DescriptionError
from almar.files import write_atomically
from almar.mismatch import MODEL_OF, kit_mismatch
from almar.montecarlo import ADDED
from almar.ngspice import RunError, run_deck
from almar.passives import Passives
from almar.predictions import BENCH, NETLIST, PAIR, TRANSIENT_OP, bench_circuit, current_netlist, write_csv

FOLDER = Path("build/spread")
SHIFTED = "amplifier_shifted.spice"
TOP = "amplifier"
SIZED = tuple(TRANSISTORS) + PAIR
POLARITY_OF = {model: polarity for polarity, model in MODELS.items()}

CONDITIONS = ("tt", "ss_hot_low")

STEP_MV = 1.0
FIGURE = "vocm_error_mv"
SUPPLY = "idd_ua"
FALSE_START_UA = 1000.0
NODE_PREFIX = "shift_"

COLUMNS = ("device", "model", "sensitivity_mv_per_mv", "sigma_mv", "contribution_mv", "share_pct")
LET = re.compile(r"^\s*let\s+(\w+)\s*=\s*(.+?)\s*$", re.IGNORECASE)
PRINTED = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.MULTILINE)
FINGER = re.compile(r"(\w+)_f(\d+)")


class SpreadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    model: str
    w: float
    l: float
    fingers: int

    @property
    def area(self):
        return self.w * self.l * self.fingers

    @property
    def size(self):
        return {"w": self.w, "l": self.l, "fingers": self.fingers}


def sized_devices(design):
    devices = []
    for name in SIZED:
        size = size_of(design, "devices", name, ("w", "l", "fingers"))
        for field in ("w", "l", "fingers"):
            value = size[field]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise DescriptionError(f"sizing result: devices entry {name} has {field} = {value!r}, "
                                       f"not a positive number")
        if size["fingers"] != int(size["fingers"]):
            raise DescriptionError(f"sizing result: devices entry {name} has {size['fingers']!r} fingers")
        model = MODEL_OF[name]
        devices.append(Device(name, POLARITY_OF[model], model, float(size["w"]), float(size["l"]),
                              int(size["fingers"])))
    return tuple(devices)


@dataclass(frozen=True)
class Subcircuit:
    name: str
    start: int
    end: int

    def body(self):
        return range(self.start + 1, self.end)


def subcircuits(lines):
    found, opened = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if opened is not None:
                raise SpreadError(f"line {index + 1}: .subckt inside .subckt {opened[0]}")
            if len(words) < 2:
                raise SpreadError(f"line {index + 1}: .subckt without a name")
            opened = (words[1], index)
        elif keyword == ".ends":
            if opened is None:
                raise SpreadError(f"line {index + 1}: .ends without .subckt")
            name, start = opened
            if name.lower() in found:
                raise SpreadError(f"the netlist holds two subcircuits named {name}")
            found[name.lower()] = Subcircuit(name, start, index)
            opened = None
    if opened is not None:
        raise SpreadError(f"subcircuit {opened[0]} has no .ends")
    return found


def instance_paths(lines, cells, top=TOP):
    """The instance path of every placement of each subcircuit below the top cell, as ngspice names them."""
    if top.lower() not in cells:
        raise SpreadError(f"the netlist holds no subcircuit {top}")
    paths = {top.lower(): [()]}

    def walk(cell, path):
        if len(path) > len(cells):
            raise SpreadError(f"subcircuit {cell.name} holds itself")
        for index in cell.body():
            words = lines[index].split()
            if words and words[0][0] in "xX" and words[-1].lower() in cells:
                inner = path + (words[0].lower(),)
                paths.setdefault(words[-1].lower(), []).append(inner)
                walk(cells[words[-1].lower()], inner)

    walk(cells[top.lower()], ())
    return paths


@dataclass(frozen=True)
class Placement:
    device: Device
    cell: str
    path: tuple
    lines: tuple
    elements: tuple
    gate: str

    def instance(self, element, prefix):
        return ".".join((prefix,) + self.path + (element.lower(),))

    def vectors(self, prefix, quantity):
        return [f"@m.{self.instance(element, prefix)}.m{self.device.model.lower()}[{quantity}]"
                for element in self.elements]


def finger_of(element, wanted):
    if element in wanted:
        return element, None
    match = FINGER.fullmatch(element)
    if match and match[1] in wanted:
        return match[1], int(match[2])
    return None


def place(lines, devices, top=TOP):
    """Where each device's fingers stand: the subcircuit, its path below the top cell, the line of each finger
    and the one gate net that the fingers share."""
    cells = subcircuits(lines)
    paths = instance_paths(lines, cells, top)
    wanted = {device.name.lower(): device for device in devices}
    if len(wanted) != len(devices):
        raise SpreadError("the design names a device twice")

    found = {name: [] for name in wanted}
    for cell in cells.values():
        for index in cell.body():
            words = lines[index].split()
            if not words or words[0][0] not in "xX":
                continue
            finger = finger_of(words[0][1:].lower(), wanted)
            if finger is not None:
                found[finger[0]].append((cell, index, finger[1]))

    placements = []
    for key, device in wanted.items():
        fingers = found[key]
        if not fingers:
            raise SpreadError(f"the netlist holds no finger of {device.name}, a device of the design")
        holders = sorted({cell.name for cell, _, _ in fingers})
        if len(holders) > 1:
            raise SpreadError(f"{device.name} has fingers in subcircuits {' and '.join(holders)}, "
                              f"where one gate source is written")
        cell = fingers[0][0]
        numbers = [number for _, _, number in fingers]
        if len(numbers) != device.fingers:
            raise SpreadError(f"the netlist writes {len(numbers)} fingers of {device.name} in {cell.name}, "
                              f"the design {device.fingers}")
        if numbers != [None] and sorted(number or 0 for number in numbers) != list(range(1, device.fingers + 1)):
            raise SpreadError(f"the netlist names the fingers of {device.name} in {cell.name} "
                              f"{', '.join(str(number or '') for number in numbers)}, not 1 to {device.fingers}")
        holder_paths = paths.get(cell.name.lower(), [])
        if len(holder_paths) != 1:
            raise SpreadError(f"subcircuit {cell.name}, which holds {device.name}, is placed "
                              f"{len(holder_paths)} times below {top}, not once")

        gates = set()
        for _, index, _ in fingers:
            words = lines[index].split()
            if len(words) < 6 or words[5].lower() != device.model.lower():
                raise SpreadError(f"{words[0]} in {cell.name} is not a {device.model} with drain, gate, source "
                                  f"and bulk on its line")
            gates.add(words[2])
        if len(gates) != 1:
            raise SpreadError(f"the fingers of {device.name} take their gates from {', '.join(sorted(gates))}")
        indexes = tuple(index for _, index, _ in fingers)
        elements = tuple(lines[index].split()[0] for index in indexes)
        placements.append(Placement(device, cell.name, holder_paths[0], indexes, elements, gates.pop()))
    return cells, placements


@dataclass(frozen=True)
class Source:
    device: str
    cell: str
    path: tuple
    element: str
    node: str
    gate: str
    volts: float

    def vector(self, prefix):
        return "v." + ".".join((prefix,) + self.path + (self.element.lower(),))


def volts_text(value):
    if not math.isfinite(value):
        raise SpreadError(f"a gate source of {value!r} V")
    return f"{value:.9g}"


def names_in(lines, cell):
    names = set()
    for index in range(cell.start, cell.end + 1):
        names.update(word.lower() for word in lines[index].split() if "=" not in word)
    return names


def shift_gates(text, devices, volts=None, top=TOP):
    """A copy of the netlist in which every finger of each device takes its gate through a series voltage source
    of the device, one per device in the subcircuit that holds it. volts gives a source its DC value, 0 V
    otherwise; the source adds to the gate voltage."""
    volts = dict(volts or {})
    unknown = sorted(set(volts) - {device.name for device in devices})
    if unknown:
        raise SpreadError(f"a gate source is asked for {', '.join(unknown)}, which the design does not size")
    lines = text.splitlines()
    cells, placements = place(lines, devices, top)

    edits, added, sources = {}, {}, []
    for placement in placements:
        device = placement.device
        cell = cells[placement.cell.lower()]
        node = f"{NODE_PREFIX}{device.name.lower()}"
        element = f"V{node}"
        taken = names_in(lines, cell)
        for name in (node, element):
            if name.lower() in taken:
                raise SpreadError(f"subcircuit {cell.name} already names {name}, which the gate source of "
                                  f"{device.name} would take")
        for index in placement.lines:
            words = lines[index].split()
            words[2] = node
            edits[index] = " ".join(words)
        value = float(volts.get(device.name, 0.0))
        added.setdefault(cell.end, []).append(f"{element} {node} {placement.gate} dc {volts_text(value)}")
        sources.append(Source(device.name, cell.name, placement.path, element, node, placement.gate, value))

    out = []
    for index, line in enumerate(lines):
        out += added.get(index, [])
        out.append(edits.get(index, line))
    return "\n".join(out) + "\n", tuple(sources)


def top_instance(circuit, top=TOP):
    names = []
    for line in circuit:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == top.lower():
            names.append(words[0].lower())
    if len(names) != 1:
        raise SpreadError(f"the bench places {top} {len(names)} times, not once")
    return names[0]


def bench_figures(path=BENCH, names=(FIGURE, SUPPLY)):
    """The bench's own expression of each figure, from the let lines of its control block."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpreadError(f"{path}: cannot read the bench ({error})") from None
    inside, found = False, {}
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and LET.match(line):
            name, expression = LET.match(line).groups()
            found.setdefault(name, expression)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpreadError(f"{path}: the bench's control block computes no {', '.join(missing)}")
    return {name: found[name] for name in names}


def operating_point(figures, suffix=""):
    lines = ["op"]
    lines += [f"let {name}{suffix} = {expression}" for name, expression in figures.items()]
    return lines + ["print " + " ".join(f"{name}{suffix}" for name in figures)]


def control(body):
    # The benches' settings, one thread and no transient fallback for the operating point. Ten digits are
    # printed because a sensitivity is the difference of two close figures.
    return [".control", "set num_threads=1", "set numdgt=10", "optran 1 1 1 0 0 0"] + body + [".endc", ".end"]


def spread_deck(corner, netlist, circuit, figures, sources, prefix, kit=None):
    body = operating_point(figures)
    for source in sources:
        body.append(f"alter {source.vector(prefix)} dc={STEP_MV:g}m")
        body += operating_point(figures, f"_{source.device.lower()}")
        body.append(f"alter {source.vector(prefix)} dc={volts_text(source.volts)}")
    title = f"output common-mode spread at {corner.name}: {spoken_conditions(corner)}"
    return corner_deck(title, corner, circuit + control(body), netlist, kit)


def read_printout(text, returncode, log, names, where):
    """The figures that a run printed, each once and finite, after a run without an error, a failed exit or a
    transient operating point."""
    errors = [line.strip() for line in text.splitlines() if "Error" in line]
    if errors:
        raise SpreadError(f"{where}: ngspice reports {errors[0]} (see {log})")
    if returncode != 0:
        raise SpreadError(f"{where}: ngspice exited with {returncode} (see {log})")
    if TRANSIENT_OP in text:
        raise SpreadError(f"{where}: an operating point fell back to ngspice's transient operating point "
                          f"(see {log})")
    wanted, printed = set(names), {}
    for name, value in PRINTED.findall(text):
        if name not in wanted:
            continue
        if name in printed:
            raise SpreadError(f"{where}: ngspice printed {name} twice (see {log})")
        try:
            printed[name] = float(value)
        except ValueError:
            printed[name] = math.nan
        if not math.isfinite(printed[name]):
            raise SpreadError(f"{where}: ngspice printed {name} = {value}, not a finite number (see {log})")
    missing = [name for name in names if name not in printed]
    if missing:
        raise SpreadError(f"{where}: ngspice printed no {', '.join(missing)} (see {log})")
    return printed


def check_supply(printed, names, where, log):
    for name in names:
        if printed[name] > FALSE_START_UA:
            raise SpreadError(f"{where}: false start, {name} = {printed[name]:g} uA is more than "
                              f"{FALSE_START_UA:g} uA (see {log})")


def read_sensitivities(text, returncode, log, devices, where, step_mv=STEP_MV):
    """The unshifted figure and each device's sensitivity, in mV of the figure per mV on its gate."""
    suffixes = [""] + [f"_{name.lower()}" for name in devices]
    printed = read_printout(text, returncode, log, [name + suffix for suffix in suffixes
                                                    for name in (FIGURE, SUPPLY)], where)
    check_supply(printed, [SUPPLY + suffix for suffix in suffixes], where, log)
    base = printed[FIGURE]
    return base, {name: (printed[f"{FIGURE}_{name.lower()}"] - base) / step_mv for name in devices}


@dataclass(frozen=True)
class Contribution:
    device: str
    model: str
    sensitivity: float
    sigma_mv: float

    @property
    def spread_mv(self):
        return abs(self.sensitivity) * self.sigma_mv


@dataclass(frozen=True)
class Spread:
    condition: str
    unshifted_mv: float
    contributions: tuple

    @property
    def total_mv(self):
        return math.sqrt(sum(entry.spread_mv ** 2 for entry in self.contributions))

    def share(self, entry):
        total = self.total_mv
        if not total > 0:
            raise SpreadError(f"{self.condition}: no device moves the output common mode")
        return (entry.spread_mv / total) ** 2

    def ranked(self):
        return sorted(self.contributions, key=lambda entry: (-entry.spread_mv, entry.device))

    def contribution(self, device):
        for entry in self.contributions:
            if entry.device == device:
                return entry
        raise KeyError(device)

    @property
    def sensitivities(self):
        return {entry.device: entry.sensitivity for entry in self.contributions}

    @property
    def sigmas(self):
        return {entry.device: entry.sigma_mv for entry in self.contributions}


def contributions(devices, sensitivities, thresholds, where):
    # A sensitivity per mV on the gate is taken per mV of threshold. The kit's threshold term also enters BSIM4's
    # mobility degradation, so per mV of threshold the figure moves up to 10 % further, the most for the PMOS devices.
    found = []
    for device in devices:
        sensitivity = sensitivities.get(device.name)
        if sensitivity is None:
            raise SpreadError(f"{where}: no sensitivity of {device.name}")
        sigma = thresholds[device.model].sigma_mv(device.size)
        if not math.isfinite(sensitivity) or not math.isfinite(sigma):
            raise SpreadError(f"{where}: {device.name} has sensitivity {sensitivity!r} and sigma {sigma!r} mV")
        found.append(Contribution(device.name, device.model, sensitivity, sigma))
    return tuple(found)


def conditions_of(names, limits=LIMITS, added=ADDED):
    known = {corner.name: corner for corner in signoff_corners(limits)}
    for name, process, vdd, temperature, res, cap in added:
        if name in known:
            raise SpreadError(f"{limits}: the added condition {name} shares a name with a locked corner")
        known[name] = Corner(name, process, float(vdd), float(temperature), Passives(res, cap, temperature))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpreadError(f"no condition {', '.join(unknown)} (known: {', '.join(known)})")
    if not names:
        raise SpreadError("no condition to run")
    return [known[name] for name in names]


def run_condition(corner, text, folder, devices, program="ngspice", kit=None):
    try:
        returncode, output, log = run_deck(folder, "spread", text, program, kit)
    except RunError as error:
        raise SpreadError(f"{corner.name}: {error}") from None
    return read_sensitivities(output, returncode, log, [device.name for device in devices], corner.name)


def csv_rows(spread):
    rows = [(entry.device, entry.model, f"{entry.sensitivity:.6g}", f"{entry.sigma_mv:.6g}",
             f"{entry.spread_mv:.6g}", f"{100 * spread.share(entry):.3f}") for entry in spread.ranked()]
    return rows + [("total", "", "", "", f"{spread.total_mv:.6g}", f"{100.0:.3f}")]


def table(spread, corner, path):
    lines = [f"{corner.name} ({spoken_conditions(corner)}): {FIGURE} {spread.unshifted_mv:.3f} mV unshifted, "
             f"spread {spread.total_mv:.3f} mV over {len(spread.contributions)} devices; {path}",
             f"  {'device':<6} {'model':<28} {'mV/mV':>9} {'sigma mV':>9} {'spread mV':>9} {'share %':>8}"]
    for entry in spread.ranked():
        lines.append(f"  {entry.device:<6} {entry.model:<28} {entry.sensitivity:>+9.4f} {entry.sigma_mv:>9.3f} "
                     f"{entry.spread_mv:>9.3f} {100 * spread.share(entry):>8.2f}")
    lines.append(f"  {'total':<6} {'':<28} {'':>9} {'':>9} {spread.total_mv:>9.3f} {100.0:>8.2f}")
    return lines


def common_mode_spread(conditions=CONDITIONS, design=DESIGN, limits=LIMITS, netlist=NETLIST, bench=BENCH,
                       folder=FOLDER, jobs=None, program="ngspice", kit=None):
    """Each sized device's sensitivity and threshold sigma, and the spread of vocm_error_mv that they give, at
    each condition."""
    sizing = load_design(design)
    netlist = current_netlist(sizing, netlist)
    devices = sized_devices(sizing)
    corners = conditions_of(list(conditions), limits)
    circuit = bench_circuit(bench)
    figures = bench_figures(bench)
    prefix = top_instance(circuit)
    text, sources = shift_gates(Path(netlist).read_text(), devices)
    folder = Path(folder)
    shifted = write_atomically(folder / SHIFTED, lambda partial: partial.write_text(text))

    # one folder and one ngspice thread per condition
    decks = {corner.name: spread_deck(corner, shifted, circuit, figures, sources, prefix, kit) for corner in corners}
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        runs = {corner.name: pool.submit(run_condition, corner, decks[corner.name], folder / corner.name, devices,
                                         program, kit) for corner in corners}
        found = {name: run.result() for name, run in runs.items()}

    spreads, lines, thresholds = {}, [], {}
    for corner in corners:
        if corner.process not in thresholds:
            thresholds[corner.process] = kit_mismatch(kit, corner.process)
        base, sensitivities = found[corner.name]
        spread = Spread(corner.name, base, contributions(devices, sensitivities, thresholds[corner.process],
                                                         corner.name))
        path = write_csv(folder / f"{corner.name}.csv", COLUMNS, csv_rows(spread))
        spreads[corner.name] = spread
        lines += table(spread, corner, path)
    return spreads, lines
