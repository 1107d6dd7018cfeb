import argparse
import csv
import math
import os
import re
import shlex
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from almar.blocks.amplifier import LIMITS, signoff_corners
from almar.blocks.amplifier_schematic import DESIGN, load_design
from almar.files import write_atomically
from almar.ngspice import corner_header
from almar.predictions import NETLIST, current_netlist, write_csv

GENERATOR = "python -m almar.crossings"
CONFIG = Path("signoff/amplifier.toml")
FOLDER = Path("build/crossings")
DOC = Path("doc")
PAGE = "crossings.rst"
GENERATED = "amplifier.toml"

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (2.97, 3.3, 3.63)
SAMPLED = ("op",)
SAMPLES = 40

# name, process, vdd, temperature, res, cap
CASES = (
    ("ss_cold_low", "ss", 2.97, -40, "high", "high"),
    ("ss_cold_high", "ss", 3.63, -40, "low", "low"),
    ("ff_hot_low", "ff", 2.97, 125, "high", "high"),
    ("ff_hot_high", "ff", 3.63, 125, "low", "low"),
    ("sf_hot_low", "sf", 2.97, 125, "low", "high"),
    ("fs_cold_low", "fs", 2.97, -40, "high", "low"),
    ("fs_cold_high", "fs", 3.63, -40, "low", "high"),
    ("tt_res_low_cap_high", "tt", 3.3, 27, "low", "high"),
    ("tt_res_high_cap_low", "tt", 3.3, 27, "high", "low"),
    ("ss_hot_low_res_low", "ss", 2.97, 125, "low", "low"),
    ("ff_cold_high_res_high", "ff", 3.63, -40, "high", "high"),
    ("sf_cold_high", "sf", 3.63, -40, "low", "high"),
)

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ("condition", "row", "bench", "status", "value", "unit", "where", "margin", "reason")

ROW_LINE = re.compile(r"^row (\w+), ([^:]+?)(?:: (.*))?$")
RUN_LINE = re.compile(r"^(\w+) (.+?)( mismatch)?: (.*)$")
PRINTED_FIGURE = re.compile(r"^\w+=\S")
SEE_LOG = re.compile(r"^(.*?)(?:; see (\S+))?$")
SAMPLE_PLACE = re.compile(r"(?: sample (\d+)|, sigma of (\d+) samples)$")
CLOSING = "Not a sign-off."
STATUSES = ("met", "missed", "measured")

FIGURE_LINE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int = 0
    statistic: str | None = None
    stretch: bool = False

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            bounds = f"{self.minimum:g} to {self.maximum:g} {self.unit}"
        elif self.minimum is not None:
            bounds = f"at least {self.minimum:g} {self.unit}"
        elif self.maximum is not None:
            bounds = f"at most {self.maximum:g} {self.unit}"
        else:
            return "printed"
        if self.statistic == "sigma":
            return f"sigma {bounds}"
        return f"{bounds}, every sample" if self.samples else bounds

    def margin(self, value):
        if self.minimum is None and self.maximum is None:
            return None
        return margin_within(self.minimum, self.maximum, value)

    @property
    def kind(self):
        if self.minimum is None and self.maximum is None:
            return "printed"
        return "stretch" if self.stretch else "binding"


def margin_within(minimum, maximum, value):
    """Distance to the nearer limit, positive inside."""
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    return min(margins)


def limit_value(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{path}: row {entry.get('name', '?')} has {key} = {value!r}, not a number")
    return float(value)


def read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: cannot read the {what} ({error})") from None


def configuration_files(config):
    """The configuration and every file it includes, each with its entries. As in signoff, an included path is
    taken from the project's root and not from the including file."""
    found, pending = {}, [Path(config)]
    while pending:
        path = pending.pop(0)
        if path in found:
            raise CrossingError(f"{config}: {path} is included twice")
        found[path] = read_toml(path, "rows")
        include = found[path].get("include", [])
        include = [include] if isinstance(include, str) else include
        if not isinstance(include, list) or not all(isinstance(name, str) and name for name in include):
            raise CrossingError(f"{path}: include = {include!r} names no file")
        pending += [Path(name) for name in include]
    return found


def read_rows(config, benches):
    rows, holder = [], {}
    for path, data in configuration_files(config).items():
        for entry in data.get("spec", []):
            name = entry.get("name", "?")
            if name in holder:
                raise CrossingError(f"{path}: row {name} stands in {holder[name]} as well")
            holder[name] = path
            bench, _, figure = str(entry.get("figure", "")).partition(".")
            if not bench or not figure:
                raise CrossingError(f"{path}: row {name} has figure {entry.get('figure')!r}, not bench.name")
            if bench not in benches:
                continue
            samples = entry.get("samples", 0)
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
                raise CrossingError(f"{path}: row {name} has samples = {samples!r}, not a count")
            rows.append(Row(name, bench, figure, limit_value(entry, "min", path), limit_value(entry, "max", path),
                            entry.get("unit", ""), samples, entry.get("statistic"),
                            bool(entry.get("stretch", False))))
    if not rows:
        raise CrossingError(f"{config}: no row judges a figure of {', '.join(benches)}")
    return rows


def read_benches(config):
    names = [entry.get("name") for entry in read_toml(config, "configuration").get("bench", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise CrossingError(f"{config}: the configuration names no benches, or one without a name")
    return tuple(names)


@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: float | None = None
    vdd: float | None = None

    @property
    def name(self):
        if self.temperature is None:
            return self.corner
        return f"{self.corner}_temp_{self.temperature:g}_vdd_{self.vdd:g}"

    @property
    def label(self):
        if self.temperature is None:
            return self.corner
        return f"{self.corner}, {self.temperature:g} C, {self.vdd:g} V"

    def settings(self):
        if self.temperature is None:
            return []
        return ["--at", f"temp={self.temperature:g}", "--at", f"vdd={self.vdd:g}"]

    def holds(self, where):
        """Whether a place that sign-off names, with or without its sample, lies at this condition."""
        words = SAMPLE_PLACE.sub("", where.strip()).split()
        if not words or words[0] != self.corner:
            return False
        found = {}
        for word in words[1:]:
            key, _, value = word.partition("=")
            try:
                found[key] = float(value)
            except ValueError:
                return False
        wanted = {} if self.temperature is None else {"temp": self.temperature, "vdd": self.vdd}
        return found == wanted

    def place(self, where):
        match = SAMPLE_PLACE.search(where.strip())
        if match is None:
            return self.label
        if match.group(1):
            return f"{self.label}, sample {match.group(1)}"
        return f"{self.label}, {match.group(2)} samples"


def grid(corners, temperatures=TEMPERATURES, supplies=SUPPLIES):
    return tuple(Condition(corner, float(temperature), float(vdd))
                 for corner in corners for temperature in temperatures for vdd in supplies)


@dataclass(frozen=True)
class Call:
    condition: Condition
    part: str
    config: Path
    benches: tuple
    samples: int
    out: Path
    seed: int = 0

    # signoff sim empties its --out folder before it starts, so its printout is kept beside that folder
    @property
    def log(self):
        return self.out.with_name(f"{self.out.name}.log")

    def command(self, cores, program="signoff"):
        return [program, "sim", str(self.config), *self.benches, "--corner", self.condition.corner,
                *self.condition.settings(), "--samples", str(self.samples), "--seed", str(self.seed),
                "--out", str(self.out), "-j", str(cores)]


def calls_at(condition, config, benches, folder, samples=SAMPLES, seed=0, sampled=SAMPLED):
    # One condition to a call. Sign-off leaves a row out of its values file altogether once any of its runs gave
    # no value, so a sweep of --at in one call would lose every condition's figures to one failed condition.
    folder = Path(folder) / condition.name
    alone = tuple(bench for bench in benches if bench not in sampled)
    drawn = tuple(bench for bench in benches if bench in sampled)
    calls = []
    if alone:
        calls.append(Call(condition, "benches", Path(config), alone, 0, folder / "benches", seed))
    if drawn:
        calls.append(Call(condition, "samples", Path(config), drawn, samples, folder / "samples", seed))
    return calls


@dataclass(frozen=True)
class Figure:
    condition: Condition
    row: Row
    status: str
    value: float
    where: str

    @property
    def margin(self):
        return self.row.margin(self.value)


@dataclass(frozen=True)
class Gap:
    condition: Condition
    bench: str
    reason: str
    log: str | None = None
    part: str = ""

    @property
    def what(self):
        return f"{self.bench}, {self.part}" if self.part else self.bench


@dataclass(frozen=True)
class Printout:
    runs: dict
    rows: dict


def read_values(path, condition):
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingError(f"{condition.label}: signoff sim left no values file ({error})") from None
    if not lines or lines[0] != VALUE_COLUMNS:
        header = ", ".join(lines[0]) if lines else "nothing"
        raise CrossingError(f"{path}: the values file starts with {header}, not {', '.join(VALUE_COLUMNS)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUE_COLUMNS):
            raise CrossingError(f"{path}, line {number}: {len(line)} fields, not {len(VALUE_COLUMNS)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingError(f"{path}, line {number}: {row} at {where} is {text!r}, not a number")
        if not condition.holds(where):
            raise CrossingError(f"{path}, line {number}: {row} is given at {where}, not at {condition.label}")
        found.append((row, where, value, unit))
    return found


def read_printout(path, condition, benches, samples):
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise CrossingError(f"{condition.label}: no printout of signoff sim ({error})") from None
    if not any(line.startswith(CLOSING) for line in lines):
        raise CrossingError(f"{path}: the printout stops before signoff sim's closing line")
    runs, rows = {}, {}
    for line in lines:
        match = ROW_LINE.match(line)
        if match is not None:
            name, status, detail = match.groups()
            if name in rows:
                raise CrossingError(f"{path}: row {name} is printed twice")
            rows[name] = (status, detail or "")
            continue
        match = RUN_LINE.match(line)
        if match is None or match.group(1) not in benches:
            continue
        bench, where, drawn, detail = match.groups()
        if not condition.holds(where):
            raise CrossingError(f"{path}: {bench} ran at {where}, not at {condition.label}")
        key = (bench, drawn is not None)
        if key in runs:
            raise CrossingError(f"{path}: the {bench} run at {where} is printed twice")
        figures = all(PRINTED_FIGURE.match(part) for part in detail.split(", "))
        runs[key] = None if figures else detail
    wanted = [(bench, False) for bench in benches] + [(bench, True) for bench in benches if samples]
    for bench, drawn in wanted:
        if (bench, drawn) not in runs:
            kind = "mismatch samples" if drawn else "run"
            raise CrossingError(f"{path}: signoff sim printed nothing on the {bench} {kind} at {condition.label}")
    return Printout(runs, rows)


def status_of(text, path, name):
    if text.startswith("not measured"):
        return None
    word = text.split()[0] if text.split() else ""
    if word not in STATUSES:
        raise CrossingError(f"{path}: row {name} is {text!r}, which is no verdict")
    return word


def read_call(call, rows):
    values = read_values(call.out / "spec" / "values.csv", call.condition)
    printout = read_printout(call.log, call.condition, call.benches, call.samples)
    judged = {row.name: row for row in rows if row.bench in call.benches and (call.samples or not row.samples)}

    gaps = []
    for (bench, drawn), reason in printout.runs.items():
        if reason is not None:
            text, log = SEE_LOG.match(reason).groups()
            gaps.append(Gap(call.condition, bench, text, log, "mismatch samples" if drawn else ""))

    given = {}
    for name, where, value, unit in values:
        if name not in judged:
            raise CrossingError(f"{call.out}: the values file gives row {name}, which this call does not run")
        if unit != judged[name].unit:
            raise CrossingError(f"{call.out}: row {name} is given in {unit!r}, not in {judged[name].unit!r}")
        given.setdefault(name, []).append((where, value))

    figures = []
    for name, row in judged.items():
        if name not in printout.rows:
            raise CrossingError(f"{call.log}: signoff sim printed no verdict on row {name}")
        text, detail = printout.rows[name]
        status = status_of(text, call.log, name)
        entries = given.get(name, [])
        if status is None:
            if entries:
                raise CrossingError(f"{call.out}: row {name} is not measured, yet the values file gives it")
            if not any(gap.bench == row.bench for gap in gaps):
                reason, log = SEE_LOG.match(detail).groups()
                gaps.append(Gap(call.condition, row.bench, reason or "not measured", log, f"row {name}"))
            continue
        if not entries:
            raise CrossingError(f"{call.out}: row {name} is {status}, yet the values file does not give it")
        figures += [Figure(call.condition, row, status, value, where) for where, value in entries]
    return figures, gaps


def run_call(call, rows, cores=1, program="signoff"):
    command = call.command(cores, program)
    call.out.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(call.log, "w") as log:
            log.write(f"$ {shlex.join(command)}\n")
            log.flush()
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise CrossingError(f"{program} cannot be run ({error})") from None
    if result.returncode not in (0, 1):
        raise CrossingError(f"{call.condition.label}: signoff sim exited with {result.returncode}; see {call.log}")
    return read_call(call, rows)


def crossing_config(config, cases=CASES):
    lines = [f"# written by {GENERATOR}", f'include = "{Path(config).as_posix()}"', ""]
    for name, process, vdd, temperature, res, cap in cases:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd:g}",
                  f"temp = {temperature:g}", f'res = "{res}"', f'cap = "{cap}"', ""]
    return "\n".join(lines)


def write_config(path, config, locked, cases=CASES, program="signoff"):
    clash = sorted({case[0] for case in cases} & set(locked))
    if clash:
        raise CrossingError(f"the crossings {', '.join(clash)} share a name with a locked corner")
    text = crossing_config(config, cases)
    path = write_atomically(path, lambda partial: partial.write_text(text))
    try:
        result = subprocess.run([program, "validate", str(path)], capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"{program} cannot be run ({error})") from None
    if result.returncode != 0:
        said = (result.stdout + result.stderr).strip().splitlines()
        reason = said[-1] if said else f"exit status {result.returncode}"
        raise CrossingError(f"{path}: signoff validate refuses the configuration: {reason}")
    return path


def least(figures):
    """The figure of least margin of each row with a limit; the first of equal margins stands."""
    found = {}
    for figure in figures:
        margin = figure.margin
        if margin is None:
            continue
        held = found.get(figure.row.name)
        if held is None or margin < held.margin:
            found[figure.row.name] = figure
    return found


def extremes(figures):
    found = {}
    for figure in figures:
        if figure.margin is not None:
            continue
        low, high = found.get(figure.row.name, (figure, figure))
        found[figure.row.name] = (figure if figure.value < low.value else low,
                                  figure if figure.value > high.value else high)
    return found


def by_condition(figures):
    """The figure of least margin, or the first of a printed row, at each condition and row."""
    found = {}
    for figure in figures:
        key = (figure.condition, figure.row.name)
        held = found.get(key)
        if held is None or (figure.margin is not None and figure.margin < held.margin):
            found[key] = figure
    return found


def missed(figures):
    return [figure for figure in by_condition(figures).values() if figure.status == "missed"]


def revision(git="git"):
    def ask(*arguments):
        try:
            result = subprocess.run([git, *arguments], capture_output=True, text=True)
        except OSError as error:
            raise CrossingError(f"{git} cannot be run ({error})") from None
        if result.returncode != 0:
            raise CrossingError(f"git {' '.join(arguments)} exited with {result.returncode}: "
                                f"{result.stderr.strip()}")
        return result.stdout.strip()

    commit = ask("rev-parse", "--short", "HEAD")
    changed = ask("status", "--porcelain", "--untracked-files=no")
    return f"{commit} plus uncommitted changes" if changed else commit


def spoken(values, unit=""):
    words = [f"{value:g}" if isinstance(value, float) else str(value) for value in values]
    text = words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"
    return f"{text} {unit}".rstrip()


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def csv_rows(figures, gaps):
    rows = [(figure.condition.name, figure.row.name, figure.row.bench, figure.status, number(figure.value, 8),
             figure.row.unit, figure.where, number(figure.margin, 6), "")
            for figure in by_condition(figures).values()]
    rows += [(gap.condition.name, gap.part.removeprefix("row "), gap.bench, "no figure", "", "", "", "", gap.reason)
             for gap in gaps]
    return rows


def elapsed(seconds):
    minutes, rest = divmod(round(seconds), 60)
    return f"{minutes} min {rest} s" if minutes else f"{rest} s"


@dataclass(frozen=True)
class Study:
    conditions: tuple
    crossings: tuple
    rows: tuple
    benches: tuple
    calls: tuple
    figures: tuple
    gaps: tuple
    samples: int
    cores: int
    seconds: float


def coverage(study, locked, cases):
    grid_count = sum(condition.temperature is not None for condition in study.conditions)
    full = len(grid(locked))
    if grid_count == full and len(study.crossings) == len(cases):
        return f"It covered all {full} conditions of the locked corners and all {len(cases)} crossings."
    sentence = (f"It covered {grid_count} of the {full} conditions of the locked corners and "
                f"{len(study.crossings)} of the {len(cases)} crossings.")
    if grid_count < full:
        corners = sorted({condition.corner for condition in study.conditions if condition.temperature is not None},
                         key=list(locked).index)
        temperatures = sorted({condition.temperature for condition in study.conditions
                               if condition.temperature is not None})
        supplies = sorted({condition.vdd for condition in study.conditions if condition.temperature is not None})
        if corners:
            sentence += (f" Those run were {spoken(corners)} at {spoken(temperatures, 'C')} and at "
                         f"{spoken(supplies, 'V')}.")
    if 0 < len(study.crossings) < len(cases):
        sentence += f" The crossings run were {spoken(study.crossings)}."
    return sentence


def page(study, locked, command, commit, day, jobs, cases=CASES):
    rows = study.rows
    out = [f".. written by {GENERATOR}", "", "Corner crossings", "================", "",
           "The two-stage fully differential amplifier is signed off at five locked corners. Each of them ties one "
           "process corner to one temperature, one supply and one resistor and capacitor corner, and the ranges of "
           "those corners allow other combinations as well. Here sign-off's own benches were run unchanged "
           "with ``signoff sim`` outside CI at each locked corner over the range of temperature and supply, and at "
           "twelve crossings of the corner ranges with resistor and capacitor corners of their own.", "",
           "Conditions", "----------", "",
           f"Each locked corner keeps its process and its resistor and capacitor corner and is run at "
           f"{spoken(TEMPERATURES, 'C')} and at {spoken(SUPPLIES, 'V')}, {len(grid(locked))} conditions in all. "
           f"A condition is named by its corner, its temperature and its supply.", ""]
    out += list_table(("Corner", "Process", "Resistors", "Capacitors", "Signed off at (C)", "Signed off at (V)"),
                      [(corner.name, corner.process, corner.passives.res, corner.passives.cap,
                        f"{corner.temperature:g}", f"{corner.vdd:g}") for corner in locked.values()],
                      (20, 12, 14, 14, 16, 16))
    out += ["The crossings are slow devices when cold, fast devices when hot at the low supply, and resistors and "
            "capacitors against the transistors. A crossing is named by its case.", ""]
    out += list_table(("Case", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"),
                      [(name, process, f"{vdd:g}", f"{temperature:g}", res, cap)
                       for name, process, vdd, temperature, res, cap in cases], (30, 12, 12, 14, 12, 12))

    out += ["Running the crossings", "---------------------", "",
            f"At each condition the benches other than {spoken(SAMPLED)} run once without mismatch, in one "
            f"``signoff sim`` call, and {spoken(SAMPLED)} runs once without and over {study.samples} mismatch "
            f"samples, in a second call. The rows psrr_differential and cmrr are judged on samples alone and are "
            f"not run here. The document Mismatch samples gives them at ss_hot_low and fs_hot_high.", "",
            f"The locked file holds no corner of a crossing. The runner therefore writes ``{GENERATED}`` beside the "
            f"runs, a configuration that includes ``{CONFIG.as_posix()}`` and adds the twelve crossings as corners, "
            f"and requires ``signoff validate`` to accept it before any run.", "",
            "Each figure and each verdict is sign-off's, from its values file and from what ``signoff sim`` printed. "
            "The margin is the distance to the nearer limit and is positive inside it. A values file or printout "
            "that is missing, cut short, or names another condition stops the runner with an error. A bench that "
            "gave no figure at a condition is listed with sign-off's reason, and the runner then exits non-zero.",
            "", "Run", "---", "",
            f"The figures were made by ``{command}`` at commit {commit} on {day}, with at most {jobs} ``signoff sim`` "
            f"calls at once. Its {len(study.calls)} calls took {elapsed(study.seconds)}. "
            f"{coverage(study, locked, cases)} The calls at one condition were these.", "", "::", ""]
    out += [f"   {shlex.join(call.command(study.cores))}" for call in study.calls[:2]]
    out += [""]

    out += ["Least margins", "-------------", "",
            "The table gives, for each row with a limit, the figure of least margin over all conditions and "
            "samples, and sign-off's verdict on it. A condition at which a row gave no figure is left out of its "
            "least margin and is listed under Conditions without a figure.", ""]
    found = least(study.figures)
    lines = []
    for row in rows:
        if row.kind == "printed":
            continue
        if row.samples and row.bench not in SAMPLED:
            continue
        figure = found.get(row.name)
        if figure is None:
            lines.append((row.name, row.kind, row.limit(), "no figure", "", "", ""))
            continue
        lines.append((row.name, row.kind, row.limit(), f"{number(figure.value)} {row.unit}",
                      figure.condition.place(figure.where), f"{number(figure.margin, 3)} {row.unit}", figure.status))
    out += list_table(("Row", "Kind", "Limit", "Figure", "Condition", "Margin", "Sign-off"), lines,
                      (22, 9, 20, 14, 26, 12, 9))

    spans = extremes(study.figures)
    printed = [row for row in rows if row.kind == "printed" and row.name in spans]
    if printed:
        out += ["The printed rows have no limit. Their least and greatest figures were these.", ""]
        out += list_table(("Row", "Least", "Condition", "Greatest", "Condition"),
                          [(row.name, f"{number(spans[row.name][0].value)} {row.unit}",
                            spans[row.name][0].condition.place(spans[row.name][0].where),
                            f"{number(spans[row.name][1].value)} {row.unit}",
                            spans[row.name][1].condition.place(spans[row.name][1].where)) for row in printed],
                          (20, 16, 24, 16, 24))

    out += ["Figures past a limit", "--------------------", ""]
    past = missed(study.figures)
    if past:
        out += ["Sign-off judged these figures past their row's limit. For a row over samples the worst sample is "
                "given.", ""]
        out += list_table(("Condition", "Row", "Kind", "Figure", "Limit", "Margin"),
                          [(figure.condition.place(figure.where), figure.row.name, figure.row.kind,
                            f"{number(figure.value)} {figure.row.unit}", figure.row.limit(),
                            f"{number(figure.margin, 3)} {figure.row.unit}") for figure in past],
                          (26, 22, 9, 14, 20, 12))
    else:
        out += ["No figure lay past its limit.", ""]

    out += ["Conditions without a figure", "---------------------------", ""]
    if study.gaps:
        out += [f"At {len({gap.condition for gap in study.gaps})} conditions a bench gave no figure, and each of "
                f"them is a miss.", ""]
        out += list_table(("Condition", "Bench", "Sign-off's reason"),
                          [(gap.condition.label, gap.what, gap.reason) for gap in study.gaps], (26, 18, 56))
    else:
        out += ["Every bench gave its figures at every condition.", ""]
    return "\n".join(out).rstrip() + "\n"


def summary(study, path):
    lines = []
    found = least(study.figures)
    for row in study.rows:
        figure = found.get(row.name)
        if figure is not None:
            lines.append(f"least {row.name}: {number(figure.value)} {row.unit} at "
                         f"{figure.condition.place(figure.where)}, margin {number(figure.margin, 3)} {row.unit}, "
                         f"{figure.status}")
    for low, high in extremes(study.figures).values():
        lines.append(f"printed {low.row.name}: {number(low.value)} to {number(high.value)} {low.row.unit}")
    past = missed(study.figures)
    lines += [f"missed: {figure.row.name} at {figure.condition.place(figure.where)}: {number(figure.value)} "
              f"{figure.row.unit} ({figure.row.limit()})" for figure in past]
    lines += [f"no figure: {gap.condition.label}, {gap.what}: {gap.reason}"
              + (f" ({gap.log})" if gap.log else "") for gap in study.gaps]
    lines.append(f"crossings: {len(study.calls)} signoff sim calls at {len(study.conditions)} conditions in "
                 f"{elapsed(study.seconds)}; figures past a limit: {len(past)}; conditions without a figure: "
                 f"{len({gap.condition for gap in study.gaps})}; {path}")
    return lines


def share(jobs, count):
    workers = max(1, min(jobs, count))
    return workers, max(1, jobs // workers)


def run_calls(calls, rows, jobs, program="signoff"):
    workers, cores = share(jobs, len(calls))
    figures, gaps = [], []
    finished = []
    lock = threading.Lock()

    def job(call):
        found = run_call(call, rows, cores, program)
        with lock:
            finished.append(call)
            print(f"crossings: {len(finished)} of {len(calls)} calls, {call.condition.label} {call.part}: "
                  f"{len(found[1])} without a figure", flush=True)
        return found

    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = [pool.submit(job, call) for call in calls]
        done, _ = wait(pending, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            for future in pending:
                future.cancel()
            raise failed[0].exception()
        for future in pending:
            found, missing = future.result()
            figures += found
            gaps += missing
    return figures, gaps


def cross(command, jobs=1, config=CONFIG, limits=LIMITS, design=DESIGN, netlist=NETLIST, folder=FOLDER, doc=DOC,
          corners=None, temperatures=TEMPERATURES, supplies=SUPPLIES, cases=None, samples=SAMPLES, seed=0,
          program="signoff", git="git"):
    locked = {corner.name: corner for corner in signoff_corners(limits)}
    unknown = [name for name in corners or () if name not in locked]
    if unknown:
        raise CrossingError(f"{limits}: no locked corner {', '.join(unknown)}")
    unknown = [name for name in cases or () if name not in {case[0] for case in CASES}]
    if unknown:
        raise CrossingError(f"no crossing {', '.join(unknown)}")
    current_netlist(load_design(design), netlist)
    benches = read_benches(config)
    rows = tuple(read_rows(config, benches))
    folder = Path(folder)
    commit = revision(git)
    day = date.today().isoformat()

    chosen = grid([name for name in locked if corners is None or name in corners], temperatures, supplies)
    calls = [call for condition in chosen for call in calls_at(condition, config, benches, folder, samples, seed)]
    crossings = tuple(case[0] for case in CASES if cases is None or case[0] in cases)
    if crossings:
        generated = write_config(folder / GENERATED, config, locked, CASES, program)
        chosen += tuple(Condition(name) for name in crossings)
        calls += [call for name in crossings
                  for call in calls_at(Condition(name), generated, benches, folder, samples, seed)]
    if not calls:
        raise CrossingError("no condition is left to run")

    started = time.monotonic()
    figures, gaps = run_calls(calls, rows, jobs, program)
    gaps.sort(key=lambda gap: (chosen.index(gap.condition), benches.index(gap.bench), gap.part))
    study = Study(chosen, crossings, rows, benches, tuple(calls), tuple(figures), tuple(gaps), samples,
                  share(jobs, len(calls))[1], time.monotonic() - started)

    path = write_csv(folder / "crossings.csv", COLUMNS, csv_rows(study.figures, study.gaps))
    text = page(study, locked, command, commit, day, jobs)
    written = write_atomically(Path(doc) / PAGE, lambda partial: partial.write_text(text))
    return study, summary(study, f"{path}, {written}")


def read_log(text, returncode, wanted):
    figures, garbled = {}, []
    for name, value in FIGURE_LINE.findall(text):
        try:
            parsed = float(value)
        except ValueError:
            parsed = math.nan
        if not math.isfinite(parsed):
            garbled.append(f"{name} = {value}")
        figures[name] = parsed
    errors = [line.strip() for line in text.splitlines() if "Error" in line]
    if errors:
        return figures, errors[0]
    if returncode != 0:
        return figures, f"ngspice exited with {returncode}"
    if garbled:
        return figures, f"ngspice printed {garbled[0]}, not a number"
    missing = [name for name in wanted if name not in figures]
    if missing:
        return figures, f"ngspice printed no {', '.join(missing)}"
    return figures, None


def bench_text(bench, benches):
    path = Path(benches) / f"{bench}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read the bench ({error})") from None
    if len(lines) < 2:
        raise CrossingError(f"{path}: the bench holds no circuit")
    return lines[1:]


def conditions(corner):
    passives = corner.passives
    return (f"{corner.process}, {corner.vdd:g} V, {corner.temperature:g} C, res {passives.res}, "
            f"cap {passives.cap}")


def corner_deck(title, corner, body, netlist, kit=None):
    lines = [title] + corner_header(corner, kit) + [f".include {Path(netlist).resolve()}"]
    return "\n".join(lines + body) + "\n"


def listed(text):
    return [word for word in text.split(",") if word]


def arguments_of(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Run sign-off's benches of the amplifier over "
                                     "temperature and supply at the locked corners and at the crossings of their "
                                     "ranges, and write the document Corner crossings.")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--folder", default=str(FOLDER), help="signoff sim's runs and the generated configuration")
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--corners", help="locked corners, with commas between them (default: all)")
    parser.add_argument("--temperatures", help="in C, with commas between them (default: -40,27,125)")
    parser.add_argument("--supplies", help="in V, with commas between them (default: 2.97,3.3,3.63)")
    parser.add_argument("--cases", help="crossings, with commas between them (default: all; empty: none)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the op bench")
    parser.add_argument("--seed", type=int, default=0, help="signoff sim's draw of samples")
    parser.add_argument("--jobs", type=int, default=None, help="cores for signoff sim (default: the core count)")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = arguments_of(argv)
    try:
        settings = {}
        for name in ("temperatures", "supplies"):
            given = getattr(arguments, name)
            if given is not None:
                try:
                    settings[name] = tuple(float(word) for word in listed(given))
                except ValueError:
                    raise CrossingError(f"--{name}: {given!r} is not a list of numbers") from None
        corners = None if arguments.corners is None else listed(arguments.corners)
        cases = None if arguments.cases is None else listed(arguments.cases)
        study, lines = cross(shlex.join(["python", "-m", "almar.crossings", *argv]),
                             arguments.jobs or len(os.sched_getaffinity(0)), arguments.config, arguments.limits,
                             arguments.design, arguments.netlist, arguments.folder, arguments.doc, corners,
                             cases=cases, samples=arguments.samples, seed=arguments.seed, **settings)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if study.gaps else 0


if __name__ == "__main__":
    sys.exit(main())
