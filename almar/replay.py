import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from almar.blocks.amplifier import LIMITS
from almar.blocks.amplifier_schematic import DESIGN, MODELS, load_design
from almar.crossings import CrossingError, Row, corner_deck, crossing_config, read_log, read_rows
from almar.files import write_atomically
from almar.ngspice import RunError, run_deck
from almar.predictions import BENCH, NETLIST, bench_circuit, current_netlist
from almar.spread import (ADDED, FIGURE, SUPPLY, bench_figures, check_supply, conditions_of, control,
                          operating_point, place, read_printout, sized_devices, spoken_conditions, top_instance)

GENERATOR = "make sample-shifts"
SHIFTS = Path("tests/cases/sample_47110013_shifts.csv")
FOLDER = Path("build/replay")
TABLES = Path("build/tables")
CONFIG = Path("signoff/amplifier.toml")

COMMIT = "1207a03"
SEED = 4711
SAMPLE = 13
CONDITION = "fs_hot_3v1"
BENCH_NAME = "op"
ROW = "output_cm_error_mismatch"
CORES = 3
# signoff sim numbers sample k of seed s as 10000 s + k
SEED_STRIDE = 10000

# the finding gives the figure to 0.01 mV
FINDING_MV = -23.82
FINDING_TOLERANCE_MV = 0.01
# ngspice prints ten digits, so sign-off's deck run again must give its own figure to 1e-6 mV
RERUN_TOLERANCE_MV = 1e-6
# the replay leaves out the draws of the bench's mirror, the resistors and the power-down devices, and each
# threshold shift is read at the operating point of its own run
REPLAY_TOLERANCE_MV = 0.2

COLUMNS = ("kind", "name", "model", "area_um2", "value_mv")
KINDS = ("figure", "shift")
NOMINAL = "_nominal"
SWITCH_ON = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^(\.include|\.lib)\s+(\S+)(.*)$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)


class ReplayError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shift:
    device: str
    model: str
    area: float
    shift_mv: float


@dataclass(frozen=True)
class Sample:
    figure_mv: float
    shifts: tuple


@dataclass(frozen=True)
class Replay:
    sample: Sample
    scales: dict
    nominal_mv: float
    figure_mv: float
    row: Row

    def lines(self, netlist=NETLIST):
        margin = self.row.margin(self.figure_mv)
        side = "inside" if margin >= 0 else "outside"
        lines = [f"replay of sample {sample_number()} at {CONDITION} on {netlist}: {FIGURE} {self.figure_mv:.3f} mV, "
                 f"{abs(margin):.3f} mV {side} {self.row.name} ({self.row.limit()})",
                 f"without the shifts {self.nominal_mv:.3f} mV; sign-off gave {self.sample.figure_mv:.3f} mV for the "
                 f"sample on {COMMIT}"]
        scaled = sorted(name for name, scale in self.scales.items() if not math.isclose(scale, 1.0, rel_tol=1e-9))
        if scaled:
            lines.append("shifts scaled by the square root of the area ratio: "
                         + ", ".join(f"{name} x{self.scales[name]:.3f}" for name in scaled))
        else:
            lines.append(f"every device keeps its area of {COMMIT}, so every shift is replayed as drawn")
        return lines


def sample_number(seed=SEED, sample=SAMPLE):
    return seed * SEED_STRIDE + sample


def threshold_term(polarity, rise_mv):
    # ngspice gives a PMOS threshold as a magnitude but adds delvto to the signed threshold, so a rise of the
    # magnitude is a fall of a PMOS delvto
    return (rise_mv if polarity == "n" else -rise_mv) / 1e3


def number_in(text, what, path, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReplayError(f"{path}, line {line}: {what} is {text!r}, not a finite number")
    return value


def read_shifts(path=SHIFTS):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ReplayError(f"{path}: cannot read the sample's shifts ({error}); run {GENERATOR}") from None
    if not lines or not lines[0].startswith(f"# written by {GENERATOR}"):
        raise ReplayError(f"{path}: the first line does not name {GENERATOR} as the file's generator")
    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ReplayError(f"{path}: the header is not {','.join(COLUMNS)}")

    figures, shifts = [], {}
    for line, row in enumerate(rows[1:], 3):
        if len(row) != len(COLUMNS):
            raise ReplayError(f"{path}, line {line}: {len(row)} fields, not {len(COLUMNS)}")
        kind, name, model, area, value = (field.strip() for field in row)
        if kind == "figure":
            if name != FIGURE or model or area:
                raise ReplayError(f"{path}, line {line}: a figure row gives {FIGURE} alone, not {','.join(row)}")
            figures.append(number_in(value, FIGURE, path, line))
        elif kind == "shift":
            if not name:
                raise ReplayError(f"{path}, line {line}: a shift without a device")
            if model not in MODELS.values():
                raise ReplayError(f"{path}, line {line}: {name} has model {model!r}, not one of "
                                  f"{', '.join(MODELS.values())}")
            if name in shifts:
                raise ReplayError(f"{path}, line {line}: {name} is given twice")
            size = number_in(area, f"the area of {name}", path, line)
            if not size > 0:
                raise ReplayError(f"{path}, line {line}: {name} has an area of {area} um2")
            shifts[name] = Shift(name, model, size, number_in(value, f"the shift of {name}", path, line))
        else:
            raise ReplayError(f"{path}, line {line}: kind {kind!r} is not one of {', '.join(KINDS)}")
    if len(figures) != 1:
        raise ReplayError(f"{path}: {len(figures)} figure rows, not one")
    if not shifts:
        raise ReplayError(f"{path}: no shifts")
    return Sample(figures[0], tuple(shifts.values()))


def csv_text(sample, place_text):
    lines = [f"# written by {GENERATOR} from {place_text}", ",".join(COLUMNS),
             f"figure,{FIGURE},,,{sample.figure_mv:.10g}"]
    lines += [f"shift,{entry.device},{entry.model},{entry.area:.6g},{entry.shift_mv:.6g}" for entry in sample.shifts]
    return "\n".join(lines) + "\n"


def scaled_shifts(sample, devices, path=SHIFTS):
    """Each device's threshold rise in mV, scaled from the sample's area to the device's own."""
    given = {entry.device: entry for entry in sample.shifts}
    designed = {device.name: device for device in devices}
    extra = [name for name in given if name not in designed]
    if extra:
        raise ReplayError(f"{path}: {', '.join(extra)} have a shift and are not sized in the design")
    missing = [name for name in designed if name not in given]
    if missing:
        raise ReplayError(f"{path}: {', '.join(missing)} of the design have no shift")
    shifts, scales = {}, {}
    for name, device in designed.items():
        entry = given[name]
        if entry.model != device.model:
            raise ReplayError(f"{path}: {name} is a {entry.model} in the sample and a {device.model} in the design")
        scales[name] = math.sqrt(entry.area / device.area)
        shifts[name] = entry.shift_mv * scales[name]
    return shifts, scales


def replay_deck(corner, netlist, circuit, figures, placements, shifts, prefix, kit=None):
    """The bench at the corner without random mismatch: its operating point as drawn, and again once each finger's
    threshold term has taken its device's shift."""
    # The shift goes where the kit's draw goes, onto delvto, and not onto a gate source. BSIM4 also takes the
    # threshold into its mobility degradation, so a gate source stands for up to 10 % less of the shift.
    body = operating_point(figures, NOMINAL)
    for placement in placements:
        term = threshold_term(placement.device.polarity, shifts[placement.device.name])
        for index, vector in enumerate(placement.vectors(prefix, "delvto"), 1):
            label = f"delvto_{placement.device.name.lower()}_{index}"
            body += [f"let {label} = {vector} + ({term:.9g})", f"alter {vector} = $&{label}"]
    body += operating_point(figures)
    title = f"replay of a mismatch sample at {corner.name}: {spoken_conditions(corner)}"
    return corner_deck(title, corner, circuit + control(body), netlist, kit)


def replay_figure(netlist, devices, shifts, corner, bench, folder, program="ngspice", kit=None):
    """vocm_error_mv as drawn and with the shifts."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise ReplayError(f"{netlist}: cannot read the netlist ({error})") from None
    _, placements = place(lines, devices)
    circuit = bench_circuit(bench)
    figures = bench_figures(bench)
    deck = replay_deck(corner, netlist, circuit, figures, placements, shifts, top_instance(circuit), kit)
    try:
        returncode, output, log = run_deck(folder, "replay", deck, program, kit)
    except RunError as error:
        raise ReplayError(f"{corner.name}: {error}") from None
    where = f"replay at {corner.name}"
    names = [FIGURE + NOMINAL, SUPPLY + NOMINAL, FIGURE, SUPPLY]
    printed = read_printout(output, returncode, log, names, where)
    check_supply(printed, [SUPPLY + NOMINAL, SUPPLY], where, log)
    return printed[FIGURE + NOMINAL], printed[FIGURE]


def judged_row(limits=LIMITS, name=ROW):
    try:
        rows = {row.name: row for row in read_rows(limits, (BENCH_NAME,))}
    except CrossingError as error:
        raise ReplayError(str(error)) from None
    if name not in rows:
        raise ReplayError(f"{limits}: no row {name}")
    return rows[name]


def replay(shifts=SHIFTS, design=DESIGN, limits=LIMITS, netlist=NETLIST, bench=BENCH, folder=FOLDER / "current",
           program="ngspice", kit=None):
    """vocm_error_mv of the committed design as drawn and with the sample's threshold shifts, at the sample's
    condition and without random mismatch."""
    sample = read_shifts(shifts)
    sizing = load_design(design)
    netlist = current_netlist(sizing, netlist)
    devices = sized_devices(sizing)
    scaled, scales = scaled_shifts(sample, devices, shifts)
    corner = conditions_of([CONDITION], limits)[0]
    row = judged_row(limits)
    nominal, figure = replay_figure(netlist, devices, scaled, corner, bench, folder, program, kit)
    return Replay(sample, scales, nominal, figure, row)


def run_logged(command, cwd, log, what, accepted=(0,), env=None):
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env)
    except OSError as error:
        raise ReplayError(f"{command[0]} cannot be run ({error})") from None
    if result.returncode not in accepted:
        raise ReplayError(f"{what} exited with {result.returncode}; see {log}")
    return log


def git_output(git, *arguments):
    try:
        result = subprocess.run([git, *arguments], capture_output=True, text=True)
    except OSError as error:
        raise ReplayError(f"{git} cannot be run ({error})") from None
    if result.returncode != 0:
        raise ReplayError(f"git {' '.join(arguments)} exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout.strip()


def checkout(tree, commit=COMMIT, tables=TABLES, python=None, git="git", make="make"):
    """A clean worktree of the commit with the tables linked and its own netlists built."""
    tree = Path(tree)
    wanted = git_output(git, "rev-parse", "--verify", f"{commit}^{{commit}}")
    if not tree.exists():
        # make clean leaves the worktree registered, and add refuses a registered path
        git_output(git, "worktree", "prune")
        tree.parent.mkdir(parents=True, exist_ok=True)
        git_output(git, "worktree", "add", "--detach", str(tree), wanted)
    if Path(git_output(git, "-C", str(tree), "rev-parse", "--show-toplevel")) != tree.resolve():
        raise ReplayError(f"{tree} is not a checkout of its own")
    if git_output(git, "-C", str(tree), "rev-parse", "HEAD") != wanted:
        raise ReplayError(f"{tree} is not a checkout of {commit}")
    if git_output(git, "-C", str(tree), "status", "--porcelain", "--untracked-files=no"):
        raise ReplayError(f"{tree} holds changes to {commit}")

    tables = Path(tables).resolve()
    if not tables.is_dir():
        raise ReplayError(f"{tables}: no gm/ID tables; run make tables")
    link = tree / "build" / "tables"
    if link.is_symlink() and link.resolve() == tables:
        pass
    elif link.exists() or link.is_symlink():
        raise ReplayError(f"{link} is not a link to {tables}")
    else:
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(tables)

    # the checkout's make runs apart from any make that called this one
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run_logged([make, "netlists", f"PYTHON={python or sys.executable}"], tree, tree / "build" / "netlists.log",
         f"make netlists in {tree}", env=env)
    return tree


def sample_config(tree, config=CONFIG, program="signoff"):
    conditions_of([CONDITION], tree / LIMITS)
    text = crossing_config(config, ADDED).split("\n", 1)[1]
    path = Path("build") / "replay" / "sample.toml"
    write_atomically(tree / path, lambda partial: partial.write_text(f"# written by {GENERATOR}\n{text}"))
    try:
        result = subprocess.run([program, "validate", str(path)], cwd=tree, capture_output=True, text=True)
    except OSError as error:
        raise ReplayError(f"{program} cannot be run ({error})") from None
    if result.returncode != 0:
        said = (result.stdout + result.stderr).strip().splitlines()
        raise ReplayError(f"{tree / path}: signoff validate refuses the configuration: "
                          f"{said[-1] if said else result.returncode}")
    return path


def run_sample(tree, config, program="signoff"):
    out = Path("build") / "replay" / "signoff"
    command = [program, "sim", str(config), BENCH_NAME, "--corner", CONDITION, "--seed", str(SEED),
               "--samples", str(SAMPLE), "--schematic", "-j", str(CORES), "--out", str(out)]
    # signoff sim empties its --out folder first, so its printout is kept beside it; a missed row exits with 1
    run_logged(command, tree, tree / out.with_name("signoff.log"), "signoff sim", accepted=(0, 1))
    return tree / out / "spec" / BENCH_NAME / f"{CONDITION}_sample_{sample_number()}"


def signoff_figure(run):
    log = Path(run) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ReplayError(f"sample {sample_number()}: signoff sim left no run log ({error})") from None
    figures, reason = read_log(text, 0, [FIGURE])
    if reason is not None:
        raise ReplayError(f"{log}: {reason}")
    return figures[FIGURE]


def threshold_deck(text, folder, labels, mismatch=True):
    """Sign-off's deck of the sample with each finger's threshold printed, its files found from any folder, and
    its mismatch switched off on request."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1:
        raise ReplayError("the sample's deck does not hold one control block")
    switches = [index for index, line in enumerate(lines)
                if line.lower().startswith(".param") and "mc_mm_switch" in line.lower()]
    if not switches or not all(SWITCH_ON.match(lines[index]) for index in switches):
        raise ReplayError("the sample's deck does not set MC_MM_SWITCH=1 wherever it sets the switch")
    if len(set(SEED_LINE.findall(text))) != 1:
        raise ReplayError("the sample's deck does not give one ngspice seed")

    for index, line in enumerate(lines):
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute():
            lines[index] = f"{match[1]} {(Path(folder) / match[2]).resolve()}{match[3]}"
    if not mismatch:
        for index in switches:
            lines[index] = ".param MC_MM_SWITCH=0"

    # the prints go last, and ten digits are asked for ahead of the deck's own print
    lines[ends[0]:ends[0]] = [line for label, vector in labels.items()
                              for line in (f"let {label} = {vector}", f"print {label}")]
    lines.insert(starts[0] + 1, "set numdgt=10")
    return "\n".join(lines) + "\n"


def finger_labels(placements, prefix):
    labels, owners = {}, {}
    for placement in placements:
        for index, vector in enumerate(placement.vectors(prefix, "vth"), 1):
            label = f"vth_{placement.device.name.lower()}_{index}"
            labels[label] = vector
            owners[label] = placement.device
    return labels, owners


def threshold_shifts(mismatched, nominal, owners):
    """Each device's mean rise of the threshold over its fingers, in mV, from the two runs' printouts."""
    found = {}
    for label, device in owners.items():
        found.setdefault(device, []).append(1e3 * (mismatched[label] - nominal[label]))
    return tuple(Shift(device.name, device.model, device.area, sum(values) / len(values))
                 for device, values in found.items())


def largest_shifts(shifts, count=5):
    return sorted(shifts, key=lambda entry: (-abs(entry.shift_mv), entry.device))[:count]


def read_thresholds(run, devices, folder, program="ngspice", kit=None):
    run = Path(run)
    try:
        deck = (run / "run.sp").read_text()
        cells = (run / "cells.spice").read_text()
    except OSError as error:
        raise ReplayError(f"sample {sample_number()}: signoff sim left no deck ({error})") from None
    _, placements = place(cells.splitlines(), devices)
    labels, owners = finger_labels(placements, top_instance(deck.splitlines()))

    printed = {}
    for name, mismatch in (("mismatch", True), ("nominal", False)):
        text = threshold_deck(deck, run, labels, mismatch)
        try:
            returncode, output, log = run_deck(Path(folder) / name, "run", text, program, kit)
        except RunError as error:
            raise ReplayError(f"sample {sample_number()}, {name}: {error}") from None
        printed[name] = read_printout(output, returncode, log, [FIGURE, *labels], f"sample {sample_number()}, {name}")
    return printed, threshold_shifts(printed["mismatch"], printed["nominal"], owners)


def sample_shifts(output=SHIFTS, tree=FOLDER / COMMIT, folder=FOLDER, tables=TABLES, python=None,
                  program="signoff", ngspice="ngspice", git="git", make="make", kit=None):
    """Sign-off's sample on a checkout of the commit, each device's threshold shift in it, the replay of those
    shifts on the commit's netlist, and the shifts written for the replay on later designs."""
    tree = checkout(tree, COMMIT, tables, python, git, make)
    devices = sized_devices(load_design(tree / DESIGN))
    corner = conditions_of([CONDITION], tree / LIMITS)[0]
    run = run_sample(tree, sample_config(tree, CONFIG, program), program)

    # sign-off's figure, its deck run again, and the deck without mismatch
    figure = signoff_figure(run)
    if abs(figure - FINDING_MV) > FINDING_TOLERANCE_MV:
        raise ReplayError(f"sample {sample_number()} gives {figure:.4f} mV at {CONDITION} on {COMMIT}, not "
                          f"{FINDING_MV:g} mV; see {run}")
    printed, shifts = read_thresholds(run, devices, Path(folder) / "thresholds", ngspice, kit)
    rerun = printed["mismatch"][FIGURE]
    if abs(rerun - figure) > RERUN_TOLERANCE_MV:
        raise ReplayError(f"sign-off's deck of sample {sample_number()} run again gives {rerun:.7f} mV, not "
                          f"{figure:.7f} mV")
    sample = Sample(figure, shifts)

    # the method on the old netlist, where every scale is one
    scaled, _ = scaled_shifts(sample, devices)
    _, replayed = replay_figure(tree / NETLIST, devices, scaled, corner, tree / BENCH, Path(folder) / "old", ngspice,
                                kit)
    if abs(replayed - figure) > REPLAY_TOLERANCE_MV:
        raise ReplayError(f"the shifts replayed on {COMMIT} give {replayed:.3f} mV against sign-off's "
                          f"{figure:.3f} mV, more than {REPLAY_TOLERANCE_MV:g} mV apart")

    source = (f"sample {sample_number()} (seed {SEED}, sample {SAMPLE}) of signoff sim's {BENCH_NAME} bench at "
              f"{CONDITION} on {COMMIT}")
    path = write_atomically(output, lambda partial: partial.write_text(csv_text(sample, source)))
    return sample, [
        f"sample {sample_number()} at {CONDITION} on {COMMIT}: {FIGURE} {figure:.4f} mV from sign-off, "
        f"{rerun:.4f} mV from its deck run again",
        "largest threshold shifts: " + ", ".join(f"{entry.device} {entry.shift_mv:+.2f} mV"
                                                 for entry in largest_shifts(shifts)),
        f"replayed on the netlist of {COMMIT}: {replayed:.4f} mV, {replayed - figure:+.4f} mV from sign-off; {path}",
    ]
