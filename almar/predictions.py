import csv
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from almar import spice
from almar.blocks.amplifier import LIMITS, evaluate
from almar.blocks.amplifier_schematic import DESIGN, TRANSISTORS, amplifier, load_design
from almar.devices import Mos
from almar.ngspice import RunError, corner_header, run_deck

NETLIST = Path("build/spice/amplifier.spice")
BENCH = Path("benches/amplifier/op.sp")
FOLDER = Path("build/predictions")
REPORT = Path("build/signoff/amplifier/report.json")
VALUES = Path("build/signoff/amplifier/spec/values.csv")
TABLES = "build/tables"
JOBS = 5

MISS_PERCENT = 15.0
PAIR = ("M1", "M2")
PREDICTED = tuple(TRANSISTORS) + PAIR
TRANSIENT_OP = "Transient op started"

DEVICE_UNITS = {"id": "uA", "gm": "uS"}
DEVICE_COLUMNS = ("device", "corner", "quantity", "unit", "table", "ngspice", "difference_pct")

# each loop figure: its unit, the row of sign-off's values file and the report's figure of the worst corner
LOOP_FIGURES = {
    "ugf_mhz": ("MHz", "unity_gain_frequency", "spec.unity_gain_frequency.schematic"),
    "pm_deg": ("deg", "phase_margin", "spec.phase_margin.schematic"),
}
LOOP_COLUMNS = ("corner", "quantity", "unit", "relations", "signoff", "netlist", "difference_pct")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLIST_PREFERENCE = ("layout", "schematic")


class PredictionError(RuntimeError):
    pass


def difference(predicted, reference):
    if not math.isfinite(predicted) or not math.isfinite(reference) or reference == 0:
        raise PredictionError(f"no difference can be taken between {predicted:g} and {reference:g}")
    return 100 * (predicted - reference) / reference


def is_miss(percent):
    return abs(percent) > MISS_PERCENT


def miss_line(subject, corner, predicted_label, predicted, reference_label, reference, unit, percent):
    return (f"miss: {subject} at {corner}: {predicted_label} {predicted:.1f} {unit}, "
            f"{reference_label} {reference:.1f} {unit} ({percent:+.1f} %)")


def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    partial.replace(path)
    return path


def figure(value):
    return f"{value:.6g}"


@dataclass(frozen=True)
class Probe:
    name: str
    polarity: str
    model: str
    fingers: int
    instance: str

    def vector(self, quantity):
        return f"@m.{self.instance}.m{self.model}[{quantity}]"

    def expression(self, quantity):
        # the first finger stands for all of them, and abs() keeps the PMOS current's sign convention out of it
        text = f"{self.vector(quantity)}*{self.fingers}"
        return f"abs({text})" if quantity == "id" and self.polarity == "p" else text


def device_probes(cell, prefix="xdut"):
    probes, skipped = [], []
    for device in cell.devices:
        if not isinstance(device, Mos):
            continue
        if device.name not in PREDICTED:
            skipped.append(device.name)
            continue
        if device.multiplier != 1:
            raise PredictionError(f"{device.name} has m={device.multiplier}, which the probe of its first finger "
                                  f"leaves out")
        instance = f"{prefix}.x{device.finger_names[0]}".lower()
        probes.append(Probe(device.name, device.polarity, device.model.lower(), device.fingers, instance))
    for instance in cell.instances:
        inner, inner_skipped = device_probes(instance.cell, f"{prefix}.x{instance.name}".lower())
        probes += inner
        skipped += inner_skipped
    return probes, skipped


def schematic_probes(design):
    probes, skipped = device_probes(amplifier(design))
    names = [probe.name for probe in probes]
    for name in PREDICTED:
        if names.count(name) != 1:
            raise PredictionError(f"the schematic holds {names.count(name)} devices named {name}, not one")
    return probes, skipped


def bench_circuit(path=BENCH):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PredictionError(f"{path}: cannot read the bench ({error})") from None
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise PredictionError(f"{path}: the bench has no .control block")
    return lines[1:starts[0]]


def deck(corner, netlist, circuit, probes, kit=None):
    passives = corner.passives
    lines = [f"* operating point for predictions at {corner.name}: {corner.process}, {corner.vdd:g} V, "
             f"{corner.temperature:g} C, res {passives.res}, cap {passives.cap}"]
    lines += corner_header(corner, kit)
    lines.append(f".include {Path(netlist).resolve()}")
    lines += circuit
    lines += [".control", "set num_threads=1", "op"]
    for probe in probes:
        for quantity in DEVICE_UNITS:
            label = f"{quantity}_{probe.name.lower()}"
            lines += [f"let {label} = {probe.expression(quantity)}", f"print {label}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_figures(text, probes, corner, log):
    found = {}
    for quantity, name, value in re.findall(r"^(id|gm)_(\S+) = (\S+)$", text, re.MULTILINE):
        try:
            found[quantity, name] = float(value)
        except ValueError:
            raise PredictionError(f"{corner}: ngspice printed {quantity}_{name} = {value} (see {log})") from None
    figures = {}
    for probe in probes:
        for quantity in DEVICE_UNITS:
            value = found.get((quantity, probe.name.lower()))
            if value is None or not math.isfinite(value):
                raise PredictionError(f"{corner}: ngspice printed no {quantity} for {probe.name} (see {log})")
            figures[probe.name, quantity] = value
    return figures


def simulate(corner, folder, text, probes, program="ngspice", kit=None):
    try:
        returncode, output, log = run_deck(folder, "op", text, program, kit)
    except RunError as error:
        raise PredictionError(f"{corner}: {error}") from None
    if returncode != 0:
        raise PredictionError(f"{corner}: ngspice exited with {returncode} (see {log})")
    if TRANSIENT_OP in output:
        raise PredictionError(f"{corner}: the operating point fell back to ngspice's transient operating point "
                              f"(see {log})")
    return read_figures(output, probes, corner, log)


def current_netlist(design, netlist):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictionError(f"{netlist}: no amplifier netlist; run make netlists")
    if netlist.read_text() != spice.netlist(amplifier(design)):
        raise PredictionError(f"{netlist} is not the netlist of the sizing result; run make netlists")
    return netlist


def device_rows(found, figures):
    rows = []
    for corner_name, (_, _, points, _) in found.items():
        for name, quantity in figures[corner_name]:
            point = points.get(name)
            if point is None:
                raise PredictionError(f"{corner_name}: the tables give no point for {name}")
            table = (point.id if quantity == "id" else point.gm) * 1e6
            ngspice = figures[corner_name][name, quantity] * 1e6
            rows.append((name, corner_name, quantity, DEVICE_UNITS[quantity], table, ngspice,
                         difference(table, ngspice)))
    return rows


def device_misses(rows):
    return [miss_line(f"{name} {quantity}", corner, "table", table, "ngspice", ngspice, unit, percent)
            for name, corner, quantity, unit, table, ngspice, percent in rows if is_miss(percent)]


def predict_devices(design_path=DESIGN, root=TABLES, limits=LIMITS, netlist=NETLIST, bench=BENCH, folder=FOLDER,
                    jobs=JOBS, program="ngspice"):
    design = load_design(design_path)
    netlist = current_netlist(design, netlist)
    probes, skipped = schematic_probes(design)
    circuit = bench_circuit(bench)
    found = evaluate(design, root, limits)
    folder = Path(folder)

    # one folder and one ngspice thread per corner
    decks = {name: deck(corner, netlist, circuit, probes) for name, (corner, _, _, _) in found.items()}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(decks)))) as pool:
        runs = {name: pool.submit(simulate, name, folder / name, text, probes, program)
                for name, text in decks.items()}
        figures = {name: run.result() for name, run in runs.items()}

    rows = device_rows(found, figures)
    path = write_csv(folder / "devices.csv", DEVICE_COLUMNS,
                     [row[:4] + tuple(figure(value) for value in row[4:6]) + (f"{row[6]:.2f}",) for row in rows])
    misses = device_misses(rows)
    lines = [f"predictions: {len(probes)} devices at {len(found)} corners, {len(rows)} figures, "
             f"{len(misses)} beyond {MISS_PERCENT:g} % of ngspice; {path}"]
    lines += misses
    lines.append(f"not predicted: {', '.join(skipped)}")
    return rows, skipped, lines


def read_report(path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no sign-off report; run make signoff")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PredictionError(f"{path}: the sign-off report is not JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or "spec" not in checks:
        raise PredictionError(f"{path}: the sign-off report has no spec section")
    figures = report.get("figures")
    worst = {}
    for quantity, (_, _, key) in LOOP_FIGURES.items():
        value = figures.get(key) if isinstance(figures, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictionError(f"{path}: the sign-off report has no figure {key}")
        worst[quantity] = float(value)
    return worst


def read_values(path=VALUES):
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no sign-off values; run make signoff")
    rows = {LOOP_FIGURES[quantity][1]: quantity for quantity in LOOP_FIGURES}
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != VALUES_COLUMNS:
                raise PredictionError(f"{path}: the header is not {','.join(VALUES_COLUMNS)}")
            for entry in reader:
                quantity = rows.get(entry["row"])
                if quantity is None:
                    continue
                unit = LOOP_FIGURES[quantity][0]
                key = (quantity, entry["where"], entry["netlist"])
                if entry["unit"] != unit:
                    raise PredictionError(f"{path}: {entry['row']} at {entry['where']} is in {entry['unit']}, "
                                          f"not {unit}")
                if key in values:
                    raise PredictionError(f"{path}: {entry['row']} at {entry['where']} appears twice for the "
                                          f"{entry['netlist']} netlist")
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise PredictionError(f"{path}: {entry['row']} at {entry['where']} holds {entry['value']!r}, "
                                          f"not a number") from None
                if not math.isfinite(value):
                    raise PredictionError(f"{path}: {entry['row']} at {entry['where']} holds {entry['value']!r}, "
                                          f"not a finite number")
                values[key] = value
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PredictionError(f"{path}: cannot read the sign-off values ({error})") from None
    return values


def signoff_figure(values, quantity, corner, path=VALUES):
    for netlist in NETLIST_PREFERENCE:
        value = values.get((quantity, corner, netlist))
        if value is not None:
            return value, netlist
    raise PredictionError(f"{path}: no {LOOP_FIGURES[quantity][1]} row for corner {corner}")


def require_same_run(worst, values, report, path):
    # the report's worst-corner figure must be one of the corner rows, or the two files come from different runs
    for quantity, value in worst.items():
        rows = [entry for (name, _, netlist), entry in values.items() if name == quantity and netlist == "schematic"]
        if not any(math.isclose(value, entry, rel_tol=1e-6) for entry in rows):
            raise PredictionError(f"{report}: {LOOP_FIGURES[quantity][2]} = {value:g} is on no schematic row of "
                                  f"{path}, so the two files are from different sign-off runs")


def loop_rows(found, values, path=VALUES):
    rows = []
    for corner_name, (_, _, _, loop) in found.items():
        for quantity, (unit, _, _) in LOOP_FIGURES.items():
            signoff, netlist = signoff_figure(values, quantity, corner_name, path)
            relations = loop[quantity]
            rows.append((corner_name, quantity, unit, relations, signoff, netlist, difference(relations, signoff)))
    return rows


def loop_misses(rows):
    return [miss_line(quantity, corner, "relations", relations, "sign-off", signoff, unit, percent)
            for corner, quantity, unit, relations, signoff, _, percent in rows if is_miss(percent)]


def predict_loop(report=REPORT, values_path=VALUES, design_path=DESIGN, root=TABLES, limits=LIMITS, folder=FOLDER):
    worst = read_report(report)
    values = read_values(values_path)
    require_same_run(worst, values, report, values_path)
    found = evaluate(load_design(design_path), root, limits)
    rows = loop_rows(found, values, values_path)
    path = write_csv(Path(folder) / "amplifier.csv", LOOP_COLUMNS,
                     [row[:3] + (figure(row[3]), figure(row[4]), row[5], f"{row[6]:.2f}") for row in rows])
    misses = loop_misses(rows)
    lines = [f"predictions-after: omega_u and phase margin at {len(found)} corners, {len(misses)} of {len(rows)} "
             f"beyond {MISS_PERCENT:g} % of sign-off; {path}"]
    return rows, lines + misses
