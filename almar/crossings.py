import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from almar.blocks.amplifier import LIMITS, Corner, Tables, nodeset_lines_at, operating_point, sizes_from_design
from almar.blocks.amplifier_schematic import DESIGN, load_design
from almar.ngspice import RunError, corner_header, run_deck
from almar.passives import Passives
from almar.predictions import NETLIST, current_netlist, write_csv

FOLDER = Path("build/crossings")
BENCHES = Path("benches/amplifier")
BENCH_NAMES = ("op", "openloop", "cmloop", "wake")
# the wake bench starts asleep, so the awake node sets do not apply to it
ASLEEP = ("wake",)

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

FIGURE_LINE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)
COLUMNS = ("case", "bench", "row", "figure", "unit", "min", "max", "value", "margin", "verdict", "reason")


class CrossingError(RuntimeError):
    pass


def crossing(name, process, vdd, temperature, res, cap):
    return Corner(name, process, float(vdd), float(temperature), Passives(res, cap, float(temperature)))


CROSSINGS = tuple(crossing(*case) for case in CASES)


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}"
        if self.minimum is not None:
            return f">= {self.minimum:g} {self.unit}"
        return f"<= {self.maximum:g} {self.unit}"

    def margin(self, value):
        return margin_within(self.minimum, self.maximum, value)


def margin_within(minimum, maximum, value):
    """Distance to the nearer limit, positive inside."""
    margins = []
    if minimum is not None:
        margins.append(value - minimum)
    if maximum is not None:
        margins.append(maximum - value)
    return min(margins)


@dataclass(frozen=True)
class Run:
    case: str
    bench: str
    figures: dict
    reason: str | None = None
    log: Path | None = None

    @property
    def failed(self):
        return self.reason is not None


@dataclass(frozen=True)
class Verdict:
    case: str
    row: Row
    value: float | None
    margin: float | None
    reason: str | None = None

    @property
    def status(self):
        if self.reason is not None:
            return "failed"
        return "met" if self.margin >= 0 else "missed"


def limit_value(entry, key, path):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{path}: row {entry.get('name', '?')} has {key} = {value!r}, not a number")
    return float(value)


def read_rows(path=LIMITS, benches=BENCH_NAMES):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: cannot read the rows ({error})") from None
    rows, elsewhere = [], []
    for entry in limits.get("spec", []):
        if "samples" in entry or entry.get("stretch", False):
            continue
        name = entry.get("name", "?")
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if not bench or not figure:
            raise CrossingError(f"{path}: row {name} has figure {entry.get('figure')!r}, not bench.name")
        if bench not in benches:
            elsewhere.append(name)
            continue
        minimum, maximum = limit_value(entry, "min", path), limit_value(entry, "max", path)
        if minimum is None and maximum is None:
            raise CrossingError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(name, bench, figure, minimum, maximum, entry.get("unit", "")))
    if not rows:
        raise CrossingError(f"{path}: no row judges a figure of {', '.join(benches)}")
    return rows, elsewhere


def judge(case, row, value):
    return Verdict(case, row, value, row.margin(value))


def worst(verdicts):
    found = {}
    for verdict in verdicts:
        if verdict.status == "failed":
            continue
        least = found.get(verdict.row.name)
        if least is None or verdict.margin < least.margin:
            found[verdict.row.name] = verdict
    return found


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


def bench_text(bench, benches=BENCHES):
    path = Path(benches) / f"{bench}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: cannot read the bench ({error})") from None
    if len(lines) < 2:
        raise CrossingError(f"{path}: the bench holds no circuit")
    return lines[1:]


def with_node_sets(body, lines):
    """The bench's text with its node sets, fitted over the sign-off corners, replaced by the given ones."""
    start = next((index for index, line in enumerate(body) if line.lower().startswith(".nodeset")), None)
    if start is None:
        raise CrossingError("the bench holds no .nodeset block")
    end = start + 1
    while end < len(body) and body[end].startswith("+"):
        end += 1
    return body[:start] + lines + body[end:]


def conditions(corner):
    passives = corner.passives
    return (f"{corner.process}, {corner.vdd:g} V, {corner.temperature:g} C, res {passives.res}, "
            f"cap {passives.cap}")


def corner_deck(title, corner, body, netlist, kit=None):
    lines = [title] + corner_header(corner, kit) + [f".include {Path(netlist).resolve()}"]
    return "\n".join(lines + body) + "\n"


def deck(corner, bench, body, netlist, kit=None):
    return corner_deck(f"{bench} bench at crossing {corner.name}: {conditions(corner)}", corner, body, netlist, kit)


def simulate(case, bench, folder, text, wanted, program="ngspice", kit=None):
    try:
        returncode, output, log = run_deck(folder, "run", text, program, kit)
    except RunError as error:
        return Run(case, bench, {}, str(error))
    figures, reason = read_log(output, returncode, wanted)
    return Run(case, bench, figures, reason, log)


def verdicts_of(runs, rows):
    verdicts = []
    for run in runs:
        for row in rows:
            if row.bench != run.bench:
                continue
            if run.failed:
                verdicts.append(Verdict(run.case, row, None, None, run.reason))
            else:
                verdicts.append(judge(run.case, row, run.figures[row.figure]))
    return verdicts


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def table(verdicts):
    header = ("case", "row", "figure", "limit", "margin", "verdict")
    lines = [(verdict.case, verdict.row.name,
              "" if verdict.value is None else f"{number(verdict.value)} {verdict.row.unit}",
              verdict.row.limit(), number(verdict.margin, 3), verdict.status) for verdict in verdicts]
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header] + lines]


def csv_rows(verdicts):
    return [(verdict.case, verdict.row.bench, verdict.row.name, verdict.row.figure, verdict.row.unit,
             number(verdict.row.minimum, 6), number(verdict.row.maximum, 6), number(verdict.value, 6),
             number(verdict.margin, 6), verdict.status, verdict.reason or "") for verdict in verdicts]


def report(runs, rows, elsewhere, path):
    verdicts = verdicts_of(runs, rows)
    failed = [run for run in runs if run.failed]
    misses = [verdict for verdict in verdicts if verdict.status == "missed"]
    lines = table(verdicts)
    least = worst(verdicts)
    for row in rows:
        verdict = least.get(row.name)
        if verdict is None:
            lines.append(f"worst {row.name}: no run gave {row.bench}.{row.figure}")
            continue
        lines.append(f"worst {row.name}: {number(verdict.value)} {row.unit} at {verdict.case}, "
                     f"margin {number(verdict.margin, 3)} {row.unit}")
    lines += [f"failed: {run.case} {run.bench}: {run.reason} ({run.log})" for run in failed]
    if elsewhere:
        lines.append(f"rows of other benches, not judged: {', '.join(elsewhere)}")
    lines.append(f"crossings: {len(runs)} runs at {len({run.case for run in runs})} cases, "
                 f"{len(misses)} misses, {len(failed)} failed runs; {path}")
    return verdicts, lines


def cross(design=DESIGN, limits=LIMITS, netlist=NETLIST, benches=BENCHES, folder=FOLDER, jobs=None,
          crossings=CROSSINGS, bench_names=BENCH_NAMES, program="ngspice", kit=None, root="build/tables"):
    sizing = load_design(design)
    netlist = current_netlist(sizing, netlist)
    rows, elsewhere = read_rows(limits, bench_names)
    folder = Path(folder)
    tables = Tables(root)
    sizes = sizes_from_design(sizing)

    # The benches' node sets are fitted in vdd over the sign-off corners, and ngspice reads them before it
    # knows the temperature. At the cold crossings they sit up to 0.3 V off and Newton misses the buffer's
    # operating point, so each crossing starts from the estimate at its own conditions.
    starts = {corner.name: nodeset_lines_at(operating_point(tables, corner, sizes, sizing["resistors"])[0])
              for corner in crossings}

    # decks
    work = []
    for corner in crossings:
        for bench in bench_names:
            wanted = [row.figure for row in rows if row.bench == bench]
            body = bench_text(bench, benches)
            if bench not in ASLEEP:
                body = with_node_sets(body, starts[corner.name])
            text = deck(corner, bench, body, netlist, kit)
            work.append((corner.name, bench, folder / corner.name / bench, text, wanted))

    # one folder and one ngspice thread per run
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        pending = [pool.submit(simulate, *entry, program, kit) for entry in work]
        runs = [run.result() for run in pending]

    path = folder / "crossings.csv"
    verdicts, lines = report(runs, rows, elsewhere, path)
    write_csv(path, COLUMNS, csv_rows(verdicts))
    return runs, verdicts, lines
