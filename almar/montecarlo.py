import csv
import io
import math
import os
import re
import shlex
import shutil
import subprocess
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from almar.blocks.amplifier import LIMITS, SizingError, signoff_corners
from almar.blocks.amplifier_schematic import DESIGN, load_design
from almar.crossings import (CrossingError, Row, configuration_files, list_table, read_log, revision, spoken,
                             write_config)
from almar.crossings import read_rows as rows_of
from almar.files import write_atomically
from almar.predictions import NETLIST, current_netlist

GENERATOR = "python -m almar montecarlo"
CONFIG = Path("signoff/amplifier.toml")
FOLDER = Path("build/montecarlo")
GENERATED = "amplifier.toml"
DOC = Path("doc")
BENCH = "op"
REJECTION = ("psrr", "cmrr")

# name, process, vdd, temperature, res, cap, as in crossings.CASES
ADDED = (("fs_hot_3v1", "fs", 3.1, 125, "high", "high"),)

# condition, samples, benches, one signoff sim call each
RUNS = (("tt", 500, (BENCH,)),
        ("ss_hot_low", 500, (BENCH,)), ("ss_hot_low", 40, REJECTION),
        ("fs_hot_high", 500, (BENCH,)), ("fs_hot_high", 40, REJECTION),
        ("fs_hot_3v1", 500, (BENCH,)))
FIGURES = {"op": ("offset_mv", "vocm_error_mv"), "psrr": ("diff_db",), "cmrr": ("cmrr_db",)}
ROWS = ("output_cm_error_mismatch", "output_cm_error_sigma", "offset_sigma", "psrr_differential", "cmrr")
COLUMNS = ("corner", "bench", "figure", "unit", "samples", "mean", "sigma", "least", "greatest", "judged", "value",
           "verdict")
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
class Aim:
    name: str
    mean: bool
    sigmas: int
    limit: float

    def value(self, values):
        return (abs(values.mean) if self.mean else 0.0) + self.sigmas * values.sigma

    @property
    def words(self):
        terms = ["|mean|"] if self.mean else []
        if self.sigmas:
            terms.append("sigma" if self.sigmas == 1 else f"{self.sigmas} sigma")
        return " + ".join(terms)


# The project's own aims on the op samples of vocm_error_mv, in mV. cm_error_reach keeps the limit of
# output_cm_error_mismatch four sigma from the mean, so that the row holds on any redraw of the samples.
AIM_FIGURE = "vocm_error_mv"
AIM_UNIT = "mV"
AIMS = (Aim("cm_error_reach", True, 4, 20.0), Aim("cm_error_mean", True, 0, 3.0), Aim("cm_error_sigma", False, 1, 3.4))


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
    def name(self):
        return self.row.name

    @property
    def figure(self):
        return self.row.figure

    @property
    def margin(self):
        return self.row.margin(self.value)

    @property
    def status(self):
        return "met" if self.margin >= 0 else "missed"


@dataclass(frozen=True)
class AimVerdict:
    corner: str
    aim: Aim
    value: float

    @property
    def name(self):
        return self.aim.name

    @property
    def figure(self):
        return AIM_FIGURE

    @property
    def margin(self):
        return self.aim.limit - self.value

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
COLOURS = {"tt": "#4f81bd", "ss_hot_low": "#d9822b", "fs_hot_high": "#2e8b57", "fs_hot_3v1": "#8e44ad"}
LIMIT_COLOUR = "#c0392b"


def read_rows(config=CONFIG, names=ROWS):
    try:
        found = {row.name: row for row in rows_of(config, tuple(FIGURES))}
        entries = {entry.get("name"): entry for data in configuration_files(config).values()
                   for entry in data.get("spec", [])}
    except CrossingError as error:
        raise MonteCarloError(str(error)) from None

    rows = []
    for name in names:
        if name not in entries:
            raise MonteCarloError(f"{config}: no row {name}, neither in it nor in a file it includes")
        row = found.get(name)
        if row is None:
            raise MonteCarloError(f"{config}: row {name} judges {entries[name].get('figure')!r}, not a figure of "
                                  f"{', '.join(FIGURES)}")
        if row.figure not in FIGURES[row.bench]:
            raise MonteCarloError(f"{config}: row {name} judges {row.bench}.{row.figure}, not one of "
                                  f"{', '.join(FIGURES[row.bench])}")
        if not row.samples:
            raise MonteCarloError(f"{config}: row {name} has no samples")
        if row.statistic not in (None, "sigma"):
            raise MonteCarloError(f"{config}: row {name} takes the {row.statistic} of its samples, which is not "
                                  f"judged here")
        if row.minimum is None and row.maximum is None:
            raise MonteCarloError(f"{config}: row {name} has neither min nor max")
        rows.append(row)
    return rows


def added_corners(path, cases=ADDED):
    """The added conditions as the generated configuration holds them, each checked against its case."""
    try:
        found = {corner.name: corner for corner in signoff_corners(path)}
    except SizingError as error:
        raise MonteCarloError(str(error)) from None
    corners = {}
    for name, process, vdd, temperature, res, cap in cases:
        corner = found.get(name)
        if corner is None:
            raise MonteCarloError(f"{path}: no corner {name}")
        held = (corner.process, corner.vdd, corner.temperature, corner.passives.res, corner.passives.cap)
        if held != (process, vdd, temperature, res, cap):
            raise MonteCarloError(f"{path}: corner {name} is {described(*held)}, not "
                                  f"{described(process, vdd, temperature, res, cap)}")
        corners[name] = corner
    return corners


def described(process, vdd, temperature, res, cap):
    return f"{process}, {vdd:g} V, {temperature:g} C, resistors {res} and capacitors {cap}"


def add_conditions(folder, config, locked, cases=ADDED, program="signoff"):
    try:
        generated = write_config(Path(folder) / GENERATED, config, locked, cases, program)
    except CrossingError as error:
        raise MonteCarloError(str(error)) from None
    return generated, added_corners(generated, cases)


def check_runs(runs):
    seen = set()
    for name, count, benches in runs:
        unknown = [bench for bench in benches if bench not in FIGURES]
        if unknown:
            raise MonteCarloError(f"{name}: no figures are read from {', '.join(unknown)}")
        if count < 2:
            raise MonteCarloError(f"{name}: {count} samples of {', '.join(benches)} give no spread")
        twice = seen & {(name, bench) for bench in benches}
        if twice:
            raise MonteCarloError(f"{name}: {', '.join(bench for _, bench in sorted(twice))} is run twice")
        seen |= {(name, bench) for bench in benches}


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

    # signoff sim empties its folder only once it starts, and a run it refused must not leave older samples behind
    shutil.rmtree(folder, ignore_errors=True)
    try:
        result = subprocess.run(command)
    except OSError as error:
        raise MonteCarloError(f"{corner}: {program} cannot be run ({error})") from None

    # signoff sim exits with 1 when a row misses, which is judged here from the samples and does not stop the run
    if result.returncode not in (0, 1):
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


def aims_of(spreads, aims=AIMS):
    return [AimVerdict(corner, aim, aim.value(values)) for (corner, bench, figure), values in spreads.items()
            if (bench, figure) == (BENCH, AIM_FIGURE) for aim in aims]


def nearest(verdicts):
    """The verdict of least margin of each aim; the first of equal margins stands."""
    found = {}
    for verdict in verdicts:
        held = found.get(verdict.name)
        if held is None or verdict.margin < held.margin:
            found[verdict.name] = verdict
    return found


def unit_of(figure, rows):
    return next((row.unit for row in rows if row.figure == figure), "")


def judged_by(verdicts, corner, figure):
    return [verdict for verdict in verdicts if verdict.corner == corner and verdict.figure == figure]


def csv_text(spreads, verdicts, rows, seed):
    buffer = io.StringIO()
    buffer.write(f"# written by {GENERATOR}\n# seed {seed}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for (corner, bench, figure), values in spreads.items():
        for verdict in judged_by(verdicts, corner, figure) or [None]:
            writer.writerow((corner, bench, figure, unit_of(figure, rows), values.count, number(values.mean),
                             number(values.sigma), number(values.least), number(values.greatest),
                             verdict.name if verdict else "", number(verdict.value) if verdict else "",
                             verdict.status if verdict else ""))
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


def histogram_svg(figure, distributions, rows, seed):
    """An SVG histogram of one figure: the first condition filled, the others as outlines, as percent of each
    condition's samples so that counts of their own compare."""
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
           f'<text x="{(left + right) / 2:.1f}" y="22" text-anchor="middle" font-size="14">{axis.title}, '
           f'seed {seed}</text>']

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
               f"samples in the bin (% of the condition)</text>")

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
    """Sample counts in words: 500 samples at each of tt and fs_hot_3v1 and 40 samples at ss_hot_low."""
    groups = {}
    for name, count in runs:
        groups.setdefault(count, []).append(name)
    return " and ".join(f"{count} samples at {'each of ' if len(names) > 1 else ''}{spoken(names)}"
                        for count, names in groups.items())


def aim_lines(names, spreads, aims):
    combined = [aim for aim in AIMS if aim.mean and aim.sigmas]
    header = ("Condition", "Samples", f"Mean ({AIM_UNIT})", f"Sigma ({AIM_UNIT})",
              *(f"``{aim.words}`` ({AIM_UNIT})" for aim in combined), *(aim.name for aim in AIMS))
    lines = []
    for name in names:
        values = spreads.get((name, BENCH, AIM_FIGURE))
        if values is None:
            continue
        status = {verdict.name: verdict.status for verdict in aims if verdict.corner == name}
        lines.append((name, str(values.count), f"{values.mean:.2f}", f"{values.sigma:.2f}",
                      *(f"{aim.value(values):.2f}" for aim in combined), *(status[aim.name] for aim in AIMS)))
    return list_table(header, lines, (16, 9, 10, 10, *(16 for _ in combined), *(14 for _ in AIMS)))


def aim_section(names, spreads, aims):
    reach = next(aim for aim in AIMS if aim.mean and aim.sigmas)
    out = ["Output common-mode error", "------------------------", "",
           f"Besides the rows, the op samples of ``{AIM_FIGURE}`` at every condition are held to aims of the "
           f"project's own, which gate nothing. The aim {reach.name} keeps the limit of output_cm_error_mismatch "
           f"{reach.sigmas} sigma from the mean, so that the row holds on any redraw of the samples.", ""]
    out += list_table(("Aim", "Judged", "Limit"),
                      [(aim.name, f"``{aim.words}``", f"at most {aim.limit:g} {AIM_UNIT}") for aim in AIMS],
                      (20, 30, 20))
    out += ["The output common-mode error at each condition, and the verdict of each aim, were these.", ""]
    out += aim_lines(names, spreads, aims)

    sentences = []
    for verdict in nearest(aims).values():
        side = "inside" if verdict.status == "met" else "past"
        sentences.append(f"{verdict.name} came nearest its limit at {verdict.corner}, "
                         f"{abs(verdict.margin):.2f} {AIM_UNIT} {side} it.")
    out += [" ".join(sentences), ""]

    misses = [verdict for verdict in aims if verdict.status == "missed"]
    if not misses:
        return out + ["Every aim was met at every condition.", ""]
    out += ["These aims were missed.", ""]
    return out + list_table(("Condition", "Aim", "Judged", f"Figure ({AIM_UNIT})", f"Past the limit by ({AIM_UNIT})"),
                            [(verdict.corner, verdict.name, f"``{verdict.aim.words}``", f"{verdict.value:.2f}",
                              f"{-verdict.margin:.2f}") for verdict in misses], (16, 16, 24, 12, 20))


def page(runs, corners, spreads, verdicts, aims, rows, command, calls, commit, day, seed, config=CONFIG,
         generated=None, added=()):
    names = list(dict.fromkeys(name for name, _, _ in runs))
    drawn = [(name, count) for name, count, benches in runs if BENCH in benches]
    rejection = [(name, count) for name, count, benches in runs if set(REJECTION) <= set(benches)]
    judged = spoken([f"{row.name} ({row.limit()})" for row in rows])
    out = [f".. written by {GENERATOR}", "", "Mismatch samples", "================", "",
           f"Sign-off draws the mismatch samples of a row at the typical corner, or at the corners that the row "
           f"names. Here the op bench, the amplifier as a unity-gain differential buffer at rest, was simulated on "
           f"the schematic over {counted(drawn)}."]
    if rejection:
        out[-1] += (f" The supply and common-mode rejection benches {' and '.join(REJECTION)} were simulated over "
                    f"{counted(rejection)}.")
    out[-1] += (f" The samples of each condition were judged against the rows {judged}, with the limits of the "
                f"specification.")
    if aims:
        out[-1] += " The output common-mode error was also judged against aims of the project's own."
    out[-1] += " A miss is reported and does not stop the run."

    out += ["", "Run", "---", "",
            f"The figures were made by ``{command}`` at commit {commit} on {day}. It made {len(calls)} calls of "
            f"signoff sim, one after the other, with seed {seed}, and each sample drew its mismatch with an ngspice "
            f"seed of its own."]
    if seed != 0:
        out[-1] += " Sign-off draws its own samples with seed 0, so these are other samples."
    if added:
        what = "a corner" if len(added) == 1 else "corners"
        out += ["", f"The specification holds no corner {spoken(added)}. The run therefore wrote "
                f"``{Path(generated).as_posix()}``, a configuration that includes ``{Path(config).as_posix()}`` and "
                f"adds {spoken(added)} as {what}, and ``signoff validate`` accepted that file before the first call."]
    out += ["", "::", ""]
    out += [f"   {shlex.join(call)}" for call in calls]
    out += ["", "Results", "-------", ""]

    for name in names:
        corner = corners[name]
        passives = corner.passives
        counts = spoken([f"{count} samples of {spoken(benches)}" for each, count, benches in runs if each == name])
        out += [name, "~" * len(name), "",
                f"Process {corner.process}, {corner.vdd:g} V, {corner.temperature:g} C, resistors {passives.res} "
                f"and capacitors {passives.cap}, {counts}.", ""]
        lines, sentences = [], []
        for (each, bench, figure), values in spreads.items():
            if each != name:
                continue
            judging = [verdict for verdict in judged_by(verdicts, name, figure) if verdict.row.bench == bench]
            for verdict in judging or [None]:
                lines.append((f"``{bench}.{figure}``", unit_of(figure, rows), f"{values.mean:.2f}",
                              f"{values.sigma:.2f}", f"{values.least:.2f}", f"{values.greatest:.2f}",
                              verdict.name if verdict else "", verdict.status if verdict else ""))
            sentences += [row_sentence(verdict, values.count) for verdict in judging]
        out += list_table(("Figure", "Unit", "Mean", "Sigma", "Least", "Greatest", "Row", "Verdict"), lines,
                          (22, 7, 9, 9, 9, 10, 24, 9))
        out += [" ".join(sentences), ""]

    if aims:
        out += aim_section(names, spreads, aims)

    out += ["Distributions", "-------------", "",
            "Each histogram gives the share of a condition's op samples in each bin, so that conditions of "
            "different sample counts compare. The dashed lines are the limits of a row that every sample must "
            "meet.", ""]
    for figure in PLOTS:
        out += [f".. image:: {PLOTS[figure]}", f"   :alt: histograms of {figure} at "
                f"{', '.join(name for name, _ in drawn)}", ""]
    return "\n".join(out).rstrip() + "\n"


def summary(spreads, verdicts, aims):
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
    for verdict in aims:
        aim = verdict.aim
        out.append(f"{verdict.status} at {verdict.corner}: aim {aim.name}: {aim.words} {verdict.value:.3f} "
                   f"{AIM_UNIT}, margin {verdict.margin:.3f} {AIM_UNIT} (at most {aim.limit:g} {AIM_UNIT})")
    return out


def write_documents(doc, runs, corners, found, rows, command, calls, commit, day, seed, config=CONFIG,
                    generated=None, added=()):
    doc = Path(doc)
    spreads = spreads_of(found)
    verdicts = verdicts_of(found, rows)
    aims = aims_of(spreads)
    text = csv_text(spreads, verdicts + aims, rows, seed)
    written = [write_atomically(doc / "montecarlo.csv", lambda path: path.write_text(text))]
    for figure, name in PLOTS.items():
        distributions = [(corner, [sample.figures[figure] for sample in benches[BENCH]])
                         for corner, benches in found.items() if BENCH in benches]
        plot = histogram_svg(figure, distributions, rows, seed)
        written.append(write_atomically(doc / name, lambda path: path.write_text(plot)))
    text = page(runs, corners, spreads, verdicts, aims, rows, command, calls, commit, day, seed, config, generated,
                added)
    written.append(write_atomically(doc / "montecarlo.rst", lambda path: path.write_text(text)))
    return spreads, verdicts, aims, written


def montecarlo(command, jobs=None, seed=0, config=CONFIG, limits=LIMITS, design=DESIGN, netlist=NETLIST,
               folder=FOLDER, doc=DOC, runs=RUNS, cases=ADDED, program="signoff", git="git"):
    current_netlist(load_design(design), netlist)
    check_runs(runs)
    rows = read_rows(config)
    locked = {corner.name: corner for corner in signoff_corners(limits)}
    added = [name for name in dict.fromkeys(name for name, _, _ in runs) if name not in locked]
    unknown = [name for name in added if name not in {case[0] for case in cases}]
    if unknown:
        raise MonteCarloError(f"{limits}: no corner {', '.join(unknown)}, and no case adds it")
    commit = revision(git)
    day = date.today().isoformat()
    jobs = jobs or len(os.sched_getaffinity(0))

    # added conditions
    corners, generated = dict(locked), None
    if added:
        generated, written = add_conditions(folder, config, locked, [case for case in cases if case[0] in added],
                                            program)
        corners.update(written)

    # one call after another, each read before the next starts
    calls, found = [], {}
    for name, count, benches in runs:
        out = Path(folder) / name / "_".join(benches)
        calls.append(simulate(config if name in locked else generated, name, count, out, jobs, seed, program,
                              benches))
        for bench in benches:
            found.setdefault(name, {})[bench] = read_samples(out, corners[name], count, seed, bench, FIGURES[bench])

    spreads, verdicts, aims, written = write_documents(doc, runs, corners, found, rows, command, calls, commit, day,
                                                       seed, config, generated, added)
    lines = summary(spreads, verdicts, aims)
    count = sum(len(samples) for benches in found.values() for samples in benches.values())
    rows_missed = sum(verdict.status == "missed" for verdict in verdicts)
    aims_missed = sum(verdict.status == "missed" for verdict in aims)
    lines.append(f"montecarlo: {count} samples at {len(found)} conditions with seed {seed}, {rows_missed} rows and "
                 f"{aims_missed} aims missed; {', '.join(str(path) for path in written)}")
    return verdicts, lines
