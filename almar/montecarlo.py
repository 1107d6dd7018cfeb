import csv
import io
import math
import os
import re
import shlex
import subprocess
import tomllib
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from almar.blocks.amplifier import LIMITS, signoff_corners
from almar.blocks.amplifier_schematic import DESIGN, load_design
from almar.crossings import CrossingError, Row, list_table, read_log, revision, spoken
from almar.crossings import read_rows as rows_of
from almar.files import write_atomically
from almar.predictions import NETLIST, current_netlist

GENERATOR = "python -m almar montecarlo"
CONFIG = Path("signoff/amplifier.toml")
FOLDER = Path("build/montecarlo")
DOC = Path("doc")
BENCH = "op"
REJECTION = ("psrr", "cmrr")

# corner, samples, benches
RUNS = (("tt", 500, (BENCH,)), ("ss_hot_low", 40, (BENCH, *REJECTION)), ("fs_hot_high", 40, (BENCH, *REJECTION)))
FIGURES = {"op": ("offset_mv", "vocm_error_mv"), "psrr": ("diff_db",), "cmrr": ("cmrr_db",)}
ROWS = ("output_cm_error_mismatch", "offset_sigma", "psrr_differential", "cmrr")
COLUMNS = ("corner", "bench", "figure", "unit", "samples", "mean", "sigma", "least", "greatest", "row", "verdict")
PLOTS = {"offset_mv": "montecarlo_offset.svg", "vocm_error_mv": "montecarlo_cm_error.svg"}

# signoff sim numbers sample k of seed s as 10000 s + k
SEED_STRIDE = 10000

DECK_LINES = {
    "mismatch": re.compile(r"^\.param MC_MM_SWITCH=(\S+)\s*$", re.MULTILINE),
    "temperature": re.compile(r"^\.temp (\S+)\s*$", re.MULTILINE),
    "vdd": re.compile(r"^\.param vdd=(\S+)\s*$", re.MULTILINE),
    "process": re.compile(r"^\.include \S*/corners/(\w+)\.spice\s*$", re.MULTILINE),
    "seed": re.compile(r"^\.option seed=(\d+)\s*$", re.MULTILINE),
}


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    figures: dict


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float


@dataclass(frozen=True)
class Verdict:
    corner: str
    row: Row
    value: float
    sample: int | None = None
    past: int = 0

    @property
    def margin(self):
        return self.row.margin(self.value)

    @property
    def status(self):
        return "met" if self.margin >= 0 else "missed"


@dataclass(frozen=True)
class Axis:
    title: str
    label: str
    width: float
    reach: float
    tick: float


AXES = {
    "offset_mv": Axis("Offset over mismatch samples", "offset_mv, outp less outn (mV)", 0.5, 10.0, 2.0),
    "vocm_error_mv": Axis("Output common-mode error over mismatch samples",
                          "vocm_error_mv, output common mode less vocm (mV)", 2.0, 30.0, 10.0),
}
COLOURS = {"tt": "#4f81bd", "ss_hot_low": "#d9822b", "fs_hot_high": "#2e8b57"}
LIMIT_COLOUR = "#c0392b"


def read_rows(path=LIMITS, names=ROWS):
    path = Path(path)
    try:
        entries = {entry.get("name"): entry for entry in tomllib.loads(path.read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"{path}: cannot read the rows ({error})") from None
    try:
        found = {row.name: row for row in rows_of(path, tuple(FIGURES))}
    except CrossingError as error:
        raise MonteCarloError(str(error)) from None
    rows = []
    for name in names:
        row = found.get(name)
        if row is None:
            figure = entries[name].get("figure") if name in entries else None
            raise MonteCarloError(f"{path}: no row {name}" if figure is None else
                                  f"{path}: row {name} judges {figure!r}, not a figure of "
                                  f"{', '.join(FIGURES)}")
        if row.figure not in FIGURES[row.bench]:
            raise MonteCarloError(f"{path}: row {name} judges {row.bench}.{row.figure}, not one of "
                                  f"{', '.join(FIGURES[row.bench])}")
        if not row.samples:
            raise MonteCarloError(f"{path}: row {name} has no samples")
        if row.statistic not in (None, "sigma"):
            raise MonteCarloError(f"{path}: row {name} takes the {row.statistic} of its samples, which is not judged "
                                  f"here")
        if row.minimum is None and row.maximum is None:
            raise MonteCarloError(f"{path}: row {name} has neither min nor max")
        rows.append(row)
    return rows


def spread(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MonteCarloError(f"a spread needs at least two samples, not {len(values)}")
    return Spread(len(values), float(values.mean()), float(values.std(ddof=1)), float(values.min()),
                  float(values.max()))


def judge(corner, row, samples):
    values = [(sample.number, sample.figures[row.figure]) for sample in samples]
    if row.statistic == "sigma":
        return Verdict(corner, row, spread([value for _, value in values]).sigma)
    number, value = min(values, key=lambda item: row.margin(item[1]))
    past = sum(1 for _, each in values if row.margin(each) < 0)
    return Verdict(corner, row, value, number, past)


def check_deck(path, corner, number):
    """The ngspice seed of one sample's deck, once the deck is shown to draw mismatch at the corner. signoff writes
    the corner's parameters again after the bench, so a line may stand twice but must agree."""
    where = f"{corner.name} sample {number}"
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MonteCarloError(f"{where}: no deck ({error})") from None
    found = {}
    for key, pattern in DECK_LINES.items():
        values = set(pattern.findall(text))
        if len(values) != 1:
            given = ", ".join(sorted(values)) or "nothing"
            raise MonteCarloError(f"{where}: the deck {path} gives its {key} as {given}")
        found[key] = values.pop()
    try:
        temperature, vdd = float(found["temperature"]), float(found["vdd"])
    except ValueError:
        raise MonteCarloError(f"{where}: the deck {path} gives temperature {found['temperature']} and vdd "
                              f"{found['vdd']}, not numbers") from None
    if found["mismatch"] != "1":
        raise MonteCarloError(f"{where}: the deck {path} draws no mismatch (MC_MM_SWITCH={found['mismatch']})")
    if (found["process"], temperature, vdd) != (corner.process, corner.temperature, corner.vdd):
        raise MonteCarloError(f"{where}: the deck {path} runs at {found['process']}, {vdd:g} V, {temperature:g} C, "
                              f"not at {corner.process}, {corner.vdd:g} V, {corner.temperature:g} C")
    return int(found["seed"])


def read_samples(folder, corner, count, seed=0, bench=BENCH, figures=FIGURES[BENCH]):
    runs = Path(folder) / "spec" / bench
    first = seed * SEED_STRIDE + 1
    samples = []
    for number in range(first, first + count):
        where = f"{corner.name} {bench} sample {number}"
        log = runs / f"{corner.name}_sample_{number}" / "run.log"
        try:
            text = log.read_text(errors="replace")
        except OSError:
            raise MonteCarloError(f"{where}: signoff sim left no run log {log}") from None
        values, reason = read_log(text, 0, figures)
        if reason is not None:
            raise MonteCarloError(f"{where}: {reason} ({log})")
        ngspice_seed = check_deck(log.with_name("run.sp"), corner, number)
        samples.append(Sample(number, ngspice_seed, {name: values[name] for name in figures}))

    pattern = re.compile(rf"{re.escape(corner.name)}_sample_\d+")
    left = [path for path in runs.iterdir() if pattern.fullmatch(path.name)] if runs.is_dir() else []
    if len(left) != count:
        raise MonteCarloError(f"{corner.name}: signoff sim left {len(left)} samples in {runs}, {count} were asked for")
    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise MonteCarloError(f"{corner.name}: two samples share one ngspice seed")
    return samples


def simulate(config, corner, count, folder, jobs, seed=0, program="signoff", benches=(BENCH,)):
    command = [program, "sim", str(config), *benches, "--schematic", "--corner", corner, "--samples", str(count),
               "--seed", str(seed), "--out", str(folder), "-j", str(jobs)]
    print(shlex.join(command), flush=True)
    try:
        result = subprocess.run(command)
    except OSError as error:
        raise MonteCarloError(f"{corner}: {program} cannot be run ({error})") from None
    if result.returncode != 0:
        raise MonteCarloError(f"{corner}: signoff sim exited with {result.returncode}; its runs are in {folder}")
    return command


def number(value, digits=6):
    return f"{value:.{digits}g}"


def spreads_of(found):
    return {(corner, bench, figure): spread([sample.figures[figure] for sample in samples])
            for corner, benches in found.items() for bench, samples in benches.items() for figure in FIGURES[bench]}


def verdicts_of(found, rows):
    return [judge(corner, row, benches[row.bench]) for corner, benches in found.items() for row in rows
            if row.bench in benches]


def unit_of(figure, rows):
    return next((row.unit for row in rows if row.figure == figure), "")


def judged_by(verdicts, corner, figure):
    return [verdict for verdict in verdicts if verdict.corner == corner and verdict.row.figure == figure]


def csv_text(spreads, verdicts, rows):
    buffer = io.StringIO()
    buffer.write(f"# written by {GENERATOR}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for (corner, bench, figure), values in spreads.items():
        for verdict in judged_by(verdicts, corner, figure) or [None]:
            writer.writerow((corner, bench, figure, unit_of(figure, rows), values.count, number(values.mean),
                             number(values.sigma), number(values.least), number(values.greatest),
                             verdict.row.name if verdict else "", verdict.status if verdict else ""))
    return buffer.getvalue()


def bin_edges(axis, values):
    """Edges on a fixed grid of the axis's bin width, over its reach each side of zero and wider when a sample
    lies beyond it."""
    reach = round(axis.reach / axis.width)
    low = min(-reach, math.floor(min(values) / axis.width))
    high = max(reach, math.ceil(max(values) / axis.width))
    return np.arange(low, high + 1) * axis.width


def percent_step(top):
    for step in (1, 2, 5, 10, 20, 25, 50):
        if math.ceil(top / step) <= 5:
            return step
    return 100


def histogram_svg(figure, distributions, rows):
    """An SVG histogram of one figure: the first corner filled, the others as outlines, as percent of each
    corner's samples so that 500 and 40 samples compare."""
    axis = AXES[figure]
    edges = bin_edges(axis, [value for _, values in distributions for value in values])
    shares = [(corner, values, 100 * np.histogram(values, bins=edges)[0] / len(values))
              for corner, values in distributions]
    step = percent_step(max(float(share.max()) for _, _, share in shares))
    top = step * math.ceil(max(float(share.max()) for _, _, share in shares) / step)

    width, height = 840, 400
    left, right, upper, lower = 70, 520, 40, 340

    def x(value):
        return left + (value - edges[0]) / (edges[-1] - edges[0]) * (right - left)

    def y(value):
        return lower - value / top * (lower - upper)

    out = [f"<!-- written by {GENERATOR} -->",
           f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
           f'<rect width="{width}" height="{height}" fill="white"/>',
           f'<text x="{(left + right) / 2:.1f}" y="22" text-anchor="middle" font-size="14">{axis.title}</text>']

    # grid and axes
    for index in range(0, top // step + 1):
        level = index * step
        out.append(f'<line x1="{left}" y1="{y(level):.1f}" x2="{right}" y2="{y(level):.1f}" stroke="#dddddd"/>')
        out.append(f'<text x="{left - 6}" y="{y(level) + 4:.1f}" text-anchor="end">{level:g}</text>')
    for index in range(math.ceil(edges[0] / axis.tick), math.floor(edges[-1] / axis.tick) + 1):
        tick = index * axis.tick
        out.append(f'<line x1="{x(tick):.1f}" y1="{lower}" x2="{x(tick):.1f}" y2="{lower + 5}" stroke="black"/>')
        out.append(f'<text x="{x(tick):.1f}" y="{lower + 18}" text-anchor="middle">{tick:g}</text>')
    out.append(f'<path d="M{left},{upper} V{lower} H{right}" fill="none" stroke="black"/>')
    out.append(f'<text x="{(left + right) / 2:.1f}" y="{lower + 42}" text-anchor="middle">{axis.label}</text>')
    out.append(f'<text transform="translate(22,{(upper + lower) / 2:.1f}) rotate(-90)" text-anchor="middle">'
               f"samples in the bin (% of the corner)</text>")

    # histograms
    for index, (corner, _, share) in enumerate(shares):
        path = [f"M{x(edges[0]):.1f},{lower}"]
        for bin_index, value in enumerate(share):
            path.append(f"V{y(value):.1f} H{x(edges[bin_index + 1]):.1f}")
        path.append(f"V{lower}")
        colour = COLOURS.get(corner, "black")
        if index == 0:
            out.append(f'<path d="{" ".join(path)} Z" fill="{colour}" fill-opacity="0.35" stroke="{colour}"/>')
        else:
            out.append(f'<path d="{" ".join(path)}" fill="none" stroke="{colour}" stroke-width="2"/>')

    # limits of rows that hold every sample
    limited = [row for row in rows if row.figure == figure and row.statistic is None]
    for row in limited:
        for limit in (row.minimum, row.maximum):
            if limit is not None:
                out.append(f'<line class="limit" x1="{x(limit):.1f}" y1="{upper}" x2="{x(limit):.1f}" y2="{lower}" '
                           f'stroke="{LIMIT_COLOUR}" stroke-width="1.5" stroke-dasharray="6 4"/>')

    # legend
    line = upper + 8
    for corner, values, _ in shares:
        colour = COLOURS.get(corner, "black")
        out.append(f'<rect x="540" y="{line - 9}" width="18" height="10" fill="{colour}" '
                   f'fill-opacity="{0.35 if corner == shares[0][0] else 0}" stroke="{colour}" stroke-width="2"/>')
        out.append(f'<text x="566" y="{line}">{corner}, {len(values)} samples, sigma '
                   f"{spread(values).sigma:.2f} mV</text>")
        line += 20
    for row in limited:
        out.append(f'<line x1="540" y1="{line - 4}" x2="558" y2="{line - 4}" stroke="{LIMIT_COLOUR}" '
                   f'stroke-width="1.5" stroke-dasharray="6 4"/>')
        out.append(f'<text x="566" y="{line}">{row.name}</text>')
        out.append(f'<text x="566" y="{line + 16}">{row.limit()}</text>')
        line += 36
    for row in rows:
        if row.figure == figure and row.statistic is not None:
            out.append(f'<text x="540" y="{line}">{row.name}: {row.limit()}</text>')
            line += 20
    out.append("</svg>")
    return "\n".join(out) + "\n"


def row_sentence(verdict, count):
    row, unit = verdict.row, verdict.row.unit
    if row.statistic == "sigma":
        return f"The sigma of {row.figure}, {verdict.value:.2f} {unit}, {verdict.status} {row.name} ({row.limit()})."
    if verdict.status == "met":
        return (f"Every sample met {row.name}. The nearest to a limit was sample {verdict.sample} at "
                f"{verdict.value:.2f} {unit}, {verdict.margin:.2f} {unit} inside it.")
    return (f"{verdict.past} of {count} samples missed {row.name}. The worst was sample {verdict.sample} at "
            f"{verdict.value:.2f} {unit}, {-verdict.margin:.2f} {unit} past the limit.")


def counted(runs):
    """Sample counts in words: 500 samples at tt and 40 samples at each of ss_hot_low and fs_hot_high."""
    groups = {}
    for name, count in runs:
        groups.setdefault(count, []).append(name)
    return " and ".join(f"{count} samples at {'each of ' if len(names) > 1 else ''}{' and '.join(names)}"
                        for count, names in groups.items())


def page(runs, corners, spreads, verdicts, rows, command, calls, commit, day, seed):
    drawn = [(name, count) for name, count, benches in runs if BENCH in benches]
    rejection = [(name, count) for name, count, benches in runs if set(REJECTION) <= set(benches)]
    judged = spoken([f"{row.name} ({row.limit()})" for row in rows])
    out = [f".. written by {GENERATOR}", "", "Mismatch samples", "================", "",
           f"Sign-off draws the mismatch samples of a row at the typical corner only. Here the op bench, the "
           f"amplifier as a unity-gain differential buffer at rest, was simulated on the schematic over "
           f"{counted(drawn)}."]
    if rejection:
        out[-1] += (f" The supply and common-mode rejection benches {' and '.join(REJECTION)} were simulated over "
                    f"{counted(rejection)}.")
    out[-1] += (f" The samples of each corner were judged against the rows {judged}, with the limits of the "
                f"specification. A miss is reported and does not stop the run.")
    out += ["", "Run", "---", "",
            f"The figures were made by ``{command}`` at commit {commit} on {day}. It ran signoff sim once for each "
            f"corner, one after the other, with seed {seed}, and each sample drew its mismatch with an ngspice seed "
            f"of its own.", "", "::", ""]
    out += [f"   {shlex.join(call)}" for call in calls]
    out += ["", "Results", "-------", ""]

    for name, count, benches in runs:
        corner = corners[name]
        passives = corner.passives
        out += [name, "~" * len(name), "",
                f"Process {corner.process}, {corner.vdd:g} V, {corner.temperature:g} C, resistors {passives.res} "
                f"and capacitors {passives.cap}, {count} samples of {' and '.join(benches)}.", ""]
        lines = []
        for bench in benches:
            for figure in FIGURES[bench]:
                values = spreads[name, bench, figure]
                for verdict in judged_by(verdicts, name, figure) or [None]:
                    lines.append((f"``{bench}.{figure}``", unit_of(figure, rows), f"{values.mean:.2f}",
                                  f"{values.sigma:.2f}", f"{values.least:.2f}", f"{values.greatest:.2f}",
                                  verdict.row.name if verdict else "", verdict.status if verdict else ""))
        out += list_table(("Figure", "Unit", "Mean", "Sigma", "Least", "Greatest", "Row", "Verdict"), lines,
                          (22, 7, 9, 9, 9, 10, 24, 9))
        out += [" ".join(row_sentence(verdict, count) for verdict in verdicts if verdict.corner == name), ""]

    out += ["Distributions", "-------------", "",
            f"Each histogram gives the share of a corner's op samples in each bin, so that {drawn[0][0]} with "
            f"{drawn[0][1]} samples compares with the corners of fewer. The dashed lines are the limits of a "
            f"row that every sample must meet.", ""]
    for figure in PLOTS:
        out += [f".. image:: {PLOTS[figure]}", f"   :alt: histograms of {figure} at "
                f"{', '.join(name for name, _ in drawn)}", ""]
    return "\n".join(out).rstrip() + "\n"


def summary(spreads, verdicts):
    header = ("corner", "figure", "samples", "mean", "sigma", "least", "greatest")
    lines = [(corner, f"{bench}.{figure}", str(values.count), f"{values.mean:.3f}", f"{values.sigma:.3f}",
              f"{values.least:.3f}", f"{values.greatest:.3f}")
             for (corner, bench, figure), values in spreads.items()]
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    out = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header] + lines]
    for verdict in verdicts:
        row, unit = verdict.row, verdict.row.unit
        where = "sigma" if verdict.sample is None else f"sample {verdict.sample}"
        text = (f"{row.name}: {where} at {verdict.value:.3f} {unit}, margin {verdict.margin:.3f} {unit} "
                f"({row.limit()})")
        if verdict.status == "missed":
            past = "" if verdict.sample is None else f", {verdict.past} samples past the limit"
            out.append(f"missed at {verdict.corner}: {text}{past}")
        else:
            out.append(f"met at {verdict.corner}: {text}")
    return out


def write_documents(doc, runs, corners, found, rows, command, calls, commit, day, seed):
    doc = Path(doc)
    spreads = spreads_of(found)
    verdicts = verdicts_of(found, rows)
    text = csv_text(spreads, verdicts, rows)
    written = [write_atomically(doc / "montecarlo.csv", lambda path: path.write_text(text))]
    for figure, name in PLOTS.items():
        distributions = [(corner, [sample.figures[figure] for sample in benches[BENCH]])
                         for corner, benches in found.items() if BENCH in benches]
        plot = histogram_svg(figure, distributions, rows)
        written.append(write_atomically(doc / name, lambda path: path.write_text(plot)))
    text = page(runs, corners, spreads, verdicts, rows, command, calls, commit, day, seed)
    written.append(write_atomically(doc / "montecarlo.rst", lambda path: path.write_text(text)))
    return spreads, verdicts, written


def montecarlo(command, jobs=None, seed=0, config=CONFIG, limits=LIMITS, design=DESIGN, netlist=NETLIST,
               folder=FOLDER, doc=DOC, runs=RUNS, program="signoff", git="git"):
    current_netlist(load_design(design), netlist)
    rows = read_rows(limits)
    corners = {corner.name: corner for corner in signoff_corners(limits)}
    unknown = [name for name, _, _ in runs if name not in corners]
    if unknown:
        raise MonteCarloError(f"{limits}: no corner {', '.join(unknown)}")
    commit = revision(git)
    day = date.today().isoformat()
    jobs = jobs or len(os.sched_getaffinity(0))

    # one corner after another, each read before the next starts
    calls, found = [], {}
    for name, count, benches in runs:
        out = Path(folder) / name
        calls.append(simulate(config, name, count, out, jobs, seed, program, benches))
        found[name] = {bench: read_samples(out, corners[name], count, seed, bench, FIGURES[bench])
                       for bench in benches}

    spreads, verdicts, written = write_documents(doc, runs, corners, found, rows, command, calls, commit, day, seed)
    misses = sum(verdict.status == "missed" for verdict in verdicts)
    lines = summary(spreads, verdicts)
    runs_count = sum(len(samples) for benches in found.values() for samples in benches.values())
    lines.append(f"montecarlo: {runs_count} samples at {len(found)} corners, {misses} misses; "
                 f"{', '.join(str(path) for path in written)}")
    return verdicts, lines
