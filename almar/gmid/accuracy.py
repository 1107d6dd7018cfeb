import math
import random
import statistics
from dataclasses import dataclass, field
from datetime import date

from almar.gmid import grid
from almar.gmid.lookup import lookup, open_table
from almar.gmid.reference import Bias, simulate

CASES = 60
HIGH_DRAIN_CASES = 40
SEED = 7
PROCESSES = grid.PROCESSES
LIMITS = {"id": 0.02, "gm": 0.02, "gds": 0.05, "cgg": 0.05, "gmb": 0.05, "isub": 0.10, "gm_id_key": 0.03}
QUANTITIES = ("id", "gm", "gds", "cgg", "gmb", "isub")

# rough thresholds that place the drawn gate voltages from weak to strong inversion; the tables are not read
THRESHOLD = {"nfet_g5v0d10v5": (0.82, 0.31), "pfet_g5v0d10v5": (1.00, 0.25)}
THRESHOLD_PER_KELVIN = -0.0012
GM_ID_CEILING = {-40: 19.0, 27: 15.0, 125: 12.0}
OVERDRIVE_RANGE = (-0.1, 1.3)
VDS_RANGE = (0.3, 3.63)
HIGH_DRAIN_RANGE = (2.5, 3.63)
SATURATION_MARGIN_V = 0.05


@dataclass(frozen=True)
class Case:
    name: str
    device: str
    process: str
    temperature: int
    w: float
    l: float
    vds: float
    vsb: float
    vgs: float
    gm_id: float


@dataclass
class Result:
    case: Case
    errors: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)

    def misses(self):
        return [name for name, error in self.errors.items() if abs(error) > LIMITS[name]]


def off_grid(chooser, draw, axis, clearance):
    for _ in range(1000):
        value = draw(chooser)
        if min(abs(value - point) for point in axis) > clearance:
            return value
    raise RuntimeError("no off-grid value found in 1000 draws")


def case_name(device, process, temperature, index):
    polarity = grid.DEVICES[device]["polarity"]
    temperature_name = f"m{-temperature}" if temperature < 0 else str(temperature)
    return f"{polarity}_{process}_{temperature_name}_{index:02d}"


def draw_cases(count=CASES, seed=SEED, processes=PROCESSES, high_drain=HIGH_DRAIN_CASES):
    """Off-grid cases from weak inversion to 1.3 V of overdrive, the last high_drain of them with V_DS at least 2.5 V,
    where the substrate current is judged."""
    chooser = random.Random(seed)
    devices = sorted(grid.DEVICES)
    combinations = [(device, process, temperature) for temperature in grid.TEMPERATURES
                    for process in processes for device in devices]
    cases = []
    for index in range(count + high_drain):
        device, process, temperature = combinations[index % len(combinations)]
        width = grid.WIDTHS_UM[(index // len(combinations)) % len(grid.WIDTHS_UM)]
        length = off_grid(chooser, lambda c: 0.5 * 16 ** c.random(), grid.LENGTHS_UM, 0.03)
        body = off_grid(chooser, lambda c: c.uniform(0.0, 1.2), grid.VSB, 0.03)
        base, slope = THRESHOLD[device]
        threshold = base + slope * body + THRESHOLD_PER_KELVIN * (temperature - 27)
        gate = off_grid(chooser, lambda c: threshold + c.uniform(*OVERDRIVE_RANGE), grid.vgs_axis(), 0.002)

        # V_dsat stays below the overdrive, so this keeps most draws in saturation and some near its edge
        low, high = (max(VDS_RANGE[0], gate - threshold), VDS_RANGE[1]) if index < count else HIGH_DRAIN_RANGE
        drain = off_grid(chooser, lambda c: c.uniform(low, high), grid.VDS, 0.02)
        ratio = chooser.uniform(5.0, GM_ID_CEILING[temperature])
        cases.append(Case(case_name(device, process, temperature, index), device, process, temperature,
                          width, round(length, 3), round(drain, 3), round(body, 3), round(gate, 4), round(ratio, 2)))
    return cases


def judged(case, vdsat):
    """Quantities that a case is judged on: gm and gds in saturation only, the substrate current at high V_DS only."""
    names = set(LIMITS)
    if case.vds < vdsat + SATURATION_MARGIN_V:
        names -= {"gm", "gds"}
    if case.vds < HIGH_DRAIN_RANGE[0]:
        names.discard("isub")
    return names


def relative(looked_up, simulated):
    if simulated == 0:
        return 0.0 if looked_up == 0 else math.inf
    return looked_up / simulated - 1


def evaluate(cases, folder, root="build/tables", jobs=None):
    """Each case looked up with the V_GS key and with the gm/ID key, and simulated alone in ngspice at both biases."""
    tables = {}
    predicted = []
    biases = []
    for case in cases:
        key = (case.device, case.process, case.temperature)
        if key not in tables:
            tables[key] = open_table(grid.DEVICES[case.device]["model"], *key[1:], root)
        table = tables[key]
        by_gate = lookup(table, case.l, case.vds, case.vsb, w=case.w, vgs=case.vgs)
        by_ratio = lookup(table, case.l, case.vds, case.vsb, w=case.w, gm_id=case.gm_id)
        predicted.append((by_gate, by_ratio))
        for gate in (case.vgs, by_ratio.vgs):
            biases.append(Bias(case.device, case.process, case.temperature, case.w, case.l, gate, case.vds, case.vsb))

    simulated = simulate(biases, folder, jobs)
    results = []
    for index, case in enumerate(cases):
        by_gate, by_ratio = predicted[index]
        at_gate, at_ratio = simulated[2 * index], simulated[2 * index + 1]
        result = Result(case)
        for name in QUANTITIES:
            result.errors[name] = relative(getattr(by_gate, name), getattr(at_gate, name))
        result.errors["gm_id_key"] = relative(case.gm_id, at_ratio.gm_id)
        kept = judged(case, at_gate.vdsat)
        saturated = {"gm", "gds"} <= kept
        result.lines.append(
            f"{case.name}: {case.device} W {case.w:g} um, L {case.l:g} um at {case.process} {case.temperature} C, "
            f"V_GS {case.vgs:g} V, V_DS {case.vds:g} V, V_SB {case.vsb:g} V, ngspice V_th {at_gate.vth:.3f} V, "
            f"V_dsat {at_gate.vdsat:.3f} V{'' if saturated else ' (within 50 mV of V_dsat)'}")
        for name in QUANTITIES:
            result.lines.append(f"  {name}: table {getattr(by_gate, name):.5e}, ngspice {getattr(at_gate, name):.5e}, "
                                f"{100 * result.errors[name]:+.2f} % (limit {100 * LIMITS[name]:g} %)")
        result.lines.append(f"  gm/ID key: asked {case.gm_id:g}, V_GS {by_ratio.vgs:.4f} V gives {at_ratio.gm_id:.3f} "
                            f"in ngspice, {100 * result.errors['gm_id_key']:+.2f} % "
                            f"(limit {100 * LIMITS['gm_id_key']:g} %)")
        if not saturated:
            result.lines.append("  gm and gds are not judged within 50 mV of V_dsat")
        if "isub" not in kept:
            result.lines.append(f"  isub is judged only from {HIGH_DRAIN_RANGE[0]:g} V of V_DS")
        result.errors = {name: error for name, error in result.errors.items() if name in kept}
        results.append(result)
    return results


def percentile(values, share):
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    lower = int(position)
    upper = min(lower + 1, len(ordered) - 1)
    return ordered[lower] + (ordered[upper] - ordered[lower]) * (position - lower)


def summary(results):
    rows = {}
    for name in QUANTITIES + ("gm_id_key",):
        values = [abs(result.errors[name]) for result in results if name in result.errors]
        if not values:
            raise RuntimeError(f"no case judged {name}")
        rows[name] = (len(values), statistics.median(values), percentile(values, 0.9), max(values))
    return rows


def bench(folder="build/bench-lookup", root="build/tables", jobs=None, report=print):
    results = evaluate(draw_cases(), folder, root, jobs)
    for result in results:
        for line in result.lines:
            report(line)
    report(f"bench-lookup on {date.today().isoformat()}, {len(results)} off-grid cases, seed {SEED}")
    report(f"{'quantity':<10} {'cases':>5} {'median %':>9} {'90th %':>8} {'worst %':>8} {'limit %':>8} {'misses':>6}")
    for name, (count, middle, high, worst) in summary(results).items():
        misses = sum(1 for result in results if name in result.misses())
        report(f"{name:<10} {count:>5} {100 * middle:>9.2f} {100 * high:>8.2f} {100 * worst:>8.2f} "
               f"{100 * LIMITS[name]:>8g} {misses:>6}")
    return results
