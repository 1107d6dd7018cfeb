import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from almar.blocks.amplifier import LIMITS, signoff_corners
from almar.blocks.amplifier_schematic import load_design
from almar.crossings import bench_text, conditions, corner_deck, number, read_log
from almar.ngspice import RunError, run_deck
from almar.predictions import NETLIST, current_netlist, write_csv

BENCH = Path("benches/amplifier")
FOLDER = Path("build/wake")
DATA = "wake.txt"

# bias nodes in the order that the bias chain wakes them, and the device whose drain current moves each one
NODES = ("gbn", "gbp", "gcp", "g3", "gcn", "ea", "eb", "ls", "cmo")
CHARGERS = {"gbn": "MS", "gbp": "MB1", "gcp": "MB6", "g3": "MB6", "gcn": "MB7", "ea": "M15", "eb": "M16",
            "ls": "M21", "cmo": "M22"}
OUTPUTS = ("outp", "outn")
LEVELS = (0.1, 0.5, 0.9)
# a node counts as settled when its last microsecond spans under 1 % of its swing
QUIET_S = 1e-6
SETTLED = 0.01
INSTANCE = re.compile(r"^(X(\w+?)(?:_f\d+)?)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\b",
                      re.MULTILINE | re.IGNORECASE)
RELEASE = re.compile(r"^vpd\s+pd\s+0\s+pwl\(0\s+\{vdd\}\s+(\S+)\s+\{vdd\}\s+\S+\s+0\)", re.MULTILINE)
UNITS = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
COLUMNS = ("corner", "node", "start_v", "final_v", "t10_ns", "t50_ns", "t90_ns", "charger", "charger_ua",
           "capacitance_pf")


class WakeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Motion:
    node: str
    start: float
    final: float
    times: tuple
    charger: str | None = None
    current: float | None = None

    @property
    def last(self):
        return self.times[-1]

    def capacitance(self):
        """C = I dt / dV over the node's swing from 10 % to 90 %."""
        if self.current is None:
            return None
        return abs(self.current) * (self.times[-1] - self.times[0]) / (0.8 * abs(self.final - self.start))


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([unp]?)", text.strip().lower())
    if match is None:
        raise WakeError(f"the release time {text!r} is not a time")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def release_time(text):
    match = RELEASE.search(text)
    if match is None:
        raise WakeError("the wake bench has no vpd pwl that holds pd at vdd and then releases it")
    return seconds(match.group(1))


def devices(netlist_text):
    """Each device of the amplifier subcircuit, with its kit model, as the netlist writes its fingers."""
    match = re.search(r"^\.subckt amplifier\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise WakeError("the netlist holds no amplifier subcircuit")
    found = {}
    for instance, name, model in INSTANCE.findall(match.group(0)):
        found.setdefault(name.upper(), []).append((instance.lower(), model.lower()))
    return found


def current_vectors(instances):
    return [f"@m.xdut.{instance}.m{model}[id]" for instance, model in instances]


def probes(netlist_text, nodes=NODES, chargers=CHARGERS):
    instances = devices(netlist_text)
    voltages = [f"v(xdut.{node})" if node != "cmo" else "v(cmo)" for node in nodes]
    voltages += [f"v({node})" for node in OUTPUTS]
    currents = {}
    for node in nodes:
        name = chargers.get(node)
        if name is None:
            continue
        if name not in instances:
            raise WakeError(f"the netlist has no device {name}, which moves {node}")
        currents[node] = current_vectors(instances[name])
    return voltages, currents


def with_probes(body, voltages, currents):
    """The bench with its device currents saved ahead of the release transient, the first of the deck, and
    every probe written while that transient's vectors are current."""
    vectors = [vector for group in currents.values() for vector in group]
    tran = [index for index, line in enumerate(body) if line.strip().lower().startswith("tran ")]
    end = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if not tran or len(end) != 1:
        raise WakeError("the wake bench needs a tran line and one .endc")
    body = list(body)
    body.insert(tran[0] + 1, f"wrdata {DATA} " + " ".join(voltages + vectors))
    body.insert(tran[0], "save all " + " ".join(vectors))
    return body


def read_data(path, count):
    """wrdata's columns: each vector after its own copy of the time."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WakeError(f"{path}: cannot read the waveforms ({error})") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise WakeError(f"{path}: {data.shape[1]} columns of {data.shape[0]} rows, not {2 * count} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise WakeError(f"{path}: a waveform holds a value that is not a number")
    return data[:, 0], data[:, 1::2]


def crossing_times(time, wave, release, levels=LEVELS, quiet=QUIET_S):
    """Times after the release at which a node first covers each fraction of its swing."""
    after = time >= release
    start = numpy.interp(release, time, wave)
    final = wave[-1]
    swing = final - start
    if swing == 0:
        raise WakeError("the node does not move")
    tail = wave[time >= time[-1] - quiet]
    if tail.max() - tail.min() > SETTLED * abs(swing):
        raise WakeError(f"the node still moves in the last {quiet * 1e9:.0f} ns")
    times = []
    for level in levels:
        covered = after & ((wave - start) / swing >= level)
        times.append(time[numpy.argmax(covered)] - release)
    return start, final, tuple(times)


def mean_between(time, wave, first, last):
    inside = (time >= first) & (time <= last)
    if not inside.any():
        return float(numpy.interp(first, time, wave))
    return float(wave[inside].mean())


def motions(time, voltages, currents, release, nodes=NODES, chargers=CHARGERS):
    found = []
    for index, node in enumerate(nodes):
        try:
            start, final, times = crossing_times(time, voltages[:, index], release)
        except WakeError as error:
            raise WakeError(f"{node}: {error}") from None
        current = None
        if node in currents:
            current = mean_between(time, currents[node], release + times[0], release + times[-1])
        found.append(Motion(node, float(start), float(final), times, chargers.get(node), current))
    return found


def last_to_move(found):
    if not found:
        raise WakeError("no node was followed")
    return max(found, key=lambda motion: motion.last)


@dataclass(frozen=True)
class Study:
    corner: str
    settle: float | None
    motions: tuple
    reason: str | None = None
    log: Path | None = None


def study_corner(corner, text, folder, voltages, currents, release, program="ngspice", kit=None):
    try:
        returncode, output, log = run_deck(folder, "run", text, program, kit)
    except RunError as error:
        return Study(corner.name, None, (), str(error))
    figures, reason = read_log(output, returncode, ["settle_us"])
    if reason is not None:
        return Study(corner.name, None, (), reason, log)
    try:
        time, waves = read_data(Path(folder) / DATA, len(voltages) + sum(len(group) for group in currents.values()))
        node_waves = waves[:, :len(NODES)]
        column = len(voltages)
        summed = {}
        for node, group in currents.items():
            summed[node] = waves[:, column:column + len(group)].sum(axis=1)
            column += len(group)
        found = motions(time, node_waves, summed, release)
    except WakeError as error:
        return Study(corner.name, None, (), str(error), log)
    return Study(corner.name, figures["settle_us"], tuple(found), None, log)


def deck(corner, body, netlist, kit=None):
    return corner_deck(f"wake study at {corner.name}: {conditions(corner)}", corner, body, netlist, kit)


def csv_rows(studies):
    rows = []
    for study in studies:
        for motion in study.motions:
            capacitance = motion.capacitance()
            rows.append((study.corner, motion.node, number(motion.start), number(motion.final),
                         *(number(value * 1e9) for value in motion.times), motion.charger or "",
                         number(None if motion.current is None else abs(motion.current) * 1e6),
                         number(None if capacitance is None else capacitance * 1e12)))
    return rows


def report(studies, path):
    lines = []
    for study in studies:
        if study.reason is not None:
            lines.append(f"failed: {study.corner}: {study.reason} ({study.log})")
            continue
        last = last_to_move(study.motions)
        lines.append(f"{study.corner}: differential output settled to 1 % in {study.settle:.3f} us")
        for motion in study.motions:
            charge = ""
            if motion.current is not None:
                charge = (f", moved by {motion.charger} at {abs(motion.current) * 1e6:.1f} uA "
                          f"into {motion.capacitance() * 1e12:.2f} pF")
            lines.append(f"  {motion.node}: {motion.start:.3f} V to {motion.final:.3f} V, 90 % at "
                         f"{motion.last * 1e9:.0f} ns{charge}")
        lines.append(f"  last bias node: {last.node}, 90 % of its swing at {last.last * 1e9:.0f} ns")
    lines.append(f"wake study: {len(studies)} corners, {sum(study.reason is not None for study in studies)} "
                 f"failed runs; {path}")
    return lines


def wake_study(design="design/amplifier.json", limits=LIMITS, netlist=NETLIST, benches=BENCH, folder=FOLDER,
               jobs=None, program="ngspice", kit=None, corners=None):
    sizing = load_design(design)
    netlist = current_netlist(sizing, netlist)
    try:
        netlist_text = Path(netlist).read_text()
    except OSError as error:
        raise WakeError(f"{netlist}: cannot read the netlist ({error})") from None
    body = bench_text("wake", benches)
    release = release_time("\n".join(body))
    voltages, currents = probes(netlist_text)
    body = with_probes(body, voltages, currents)
    folder = Path(folder)

    # one folder and one ngspice thread per run
    corners = [corner for corner in signoff_corners(limits) if corners is None or corner.name in corners]
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        pending = [pool.submit(study_corner, corner, deck(corner, body, netlist, kit),
                               folder / corner.name, voltages, currents, release, program, kit)
                   for corner in corners]
        studies = [entry.result() for entry in pending]

    path = folder / "wake.csv"
    write_csv(path, COLUMNS, csv_rows(studies))
    return studies, report(studies, path)
