import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from almar import relations
from almar.blocks.amplifier_schematic import TRANSISTORS
from almar.devices import CAPACITOR_MODELS, snap
from almar.files import write_atomically
from almar.gmid import grid
from almar.gmid.headroom import diode_point
from almar.gmid.lookup import TableError, lookup, open_table
from almar.layout.resistor import PITCH as SEGMENT_PITCH
from almar.mismatch import MODEL_OF, kit_mismatch
from almar.passives import NOMINAL, Passives

GENERATOR = "make sizing (python -m almar sizing amplifier); do not edit by hand"
LIMITS = Path("signoff/amplifier.limits.toml")
BUILT = Path("build/design/amplifier.json")

IB = 10e-6
VOCM = 1.65
LOAD_F = 2e-12
MILLER_F = 2e-12
DETECTOR_F = 250e-15
DETECTOR_OHMS = 200e3
NOMINAL_VDD = 3.3

HIGH_PO = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Group:
    name: str
    polarity: str
    gm_id: float
    l: float
    finger: float
    unit: float
    members: dict
    reason: str
    fingers_multiple: int = 1


# each group: gm/ID at tt 27 C, L, finger width, the current of one unit and the units of each member
GROUPS = (
    Group("input pair", "n", 15.0, 1.0, 5.0, 2 * IB, {"M1": 1, "M2": 1, "MR": 1},
          "gm/ID high for gm1 and omega_u at the least current; L of 1 um for gain and matching; "
          "fingers a multiple of 8 for the two-row common centroid; MR replicates one side at vocm",
          fingers_multiple=8),
    Group("NMOS bias mirror", "n", 11.0, 6.0, 5.0, IB, {"MB": 1, "MT": 4, "MB1": 2, "MTC": 2, "MB6": 1},
          "L of 6 um and ten fingers a unit: MB1, MT and MTC set the sinks' demand against the error amplifier's "
          "supply, so their area sets a fifth of the output common-mode spread; gm/ID of 11 keeps V_dsat low "
          "enough that MTC, under the error pair at ct, copies MB1 in saturation and does not follow vss"),
    Group("PMOS mirror", "p", 4.0, 8.0, 5.0, IB, {"MB2": 2, "M3": 4, "M4": 4, "M13": 8, "M14": 8, "MB7": 1},
          "low gm/ID and L of 8 um: the ratio of M3 and M4 to MB2 sets the sinks' demand, which the "
          "common-mode loop turns into output common-mode error, and MB2 counts twice; also lower flicker noise "
          "of the fold sources"),
    Group("PMOS cascode", "p", 9.0, 1.0, 5.0, IB, {"M5": 2, "M6": 2, "MB5": 2, "MB3": 1},
          "moderate inversion for a small V_SG at f1; MB5 replicates M5 so MB2 sees the V_SD of M3, "
          "and the gcp diode MB3 runs at the same current density"),
    Group("NMOS cascode", "n", 12.0, 1.0, 5.0, IB, {"M7": 2, "M8": 2, "M20C": 1},
          "high gm/ID keeps V_GS small so the sinks keep headroom under gcn; M20C holds M20 at the V_DS of M9"),
    Group("sink", "n", 8.6, 2.25, 5.0, IB, {"M9": 2, "M10": 2, "M20": 1},
          "M20 carries a third of the output common-mode spread, so L is as long as the headroom of M9 under "
          "gcn and the pole on cmo allow"),
    Group("second stage", "n", 10.0, 0.5, 5.0, 8 * IB, {"M11": 1, "M12": 1},
          "short L and moderate inversion: gm11 sets the output pole against the load"),
    Group("error pair", "n", 7.8, 4.5, 5.0, IB, {"M15": 1, "M16": 1},
          "three fingers of 5/4.5 um raise gm15, which divides every current error of the common-mode loop, "
          "up to the crossover relation omega_cm = omega_u / 2, while a copy ratio of three still moves the "
          "output common mode by more than 25 mV; the larger area cuts the pair's own offset"),
    Group("error mirror", "p", 3.35, 3.25, 2.0, IB / 3, {"M17": 3, "M18": 1, "M19": 2, "M21": 3},
          "strong inversion on narrow fingers matches the 3:1 and 2:3 chain at little gate capacitance on ea "
          "and eb, whose poles set the common-mode phase margin; twice the area cost about 20 deg of it"),
    Group("level shift", "n", 17.0, 0.5, 5.0, IB, {"M22": 1},
          "short and wide, near weak inversion, for the least V_GS under its body effect, which brings the "
          "V_SD of M21 nearest the V_SG of M19"),
)

# devices that need only to stay in saturation, by the smaller margin of the relations
SATURATED = ("M5", "M7", "MT", "MTC", "M15", "M20C")

GCN_LENGTHS = tuple(round(1.0 + 0.25 * step, 2) for step in range(29))
GCN_FINGERS = (2.0, 5.0)
GCP_MARGIN_V = 0.05
GCP_RANGE_UM = (8.0, 110.0)
GCP_STEP_OHMS = 1.0


# a node that the estimate brings this close to a rail leaves its device out of saturation and off the tables
MINIMUM_DROP_V = 0.1


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    passives: Passives


def signoff_corners(path=LIMITS):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: cannot read the corners ({error})") from None
    corners = []
    for entry in limits.get("corner", []):
        try:
            passives = Passives(entry.get("res", "nominal"), entry.get("cap", "nominal"), entry["temp"])
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  passives))
        except KeyError as error:
            raise SizingError(f"{path}: corner {entry.get('name', '?')} has no {error.args[0]}") from None
    if not corners:
        raise SizingError(f"{path}: no [[corner]] entries")
    return corners


def table_points():
    return [Corner(f"{process}_{int(temperature)}", process, NOMINAL_VDD, float(temperature),
                   Passives("nominal", "nominal", 27))
            for process in grid.PROCESSES for temperature in grid.TEMPERATURES]


class Tables:
    def __init__(self, root):
        self.root = root
        self.cache = {}

    def get(self, polarity, process, temperature):
        key = (polarity, process, int(temperature))
        if key not in self.cache:
            device = "nfet_g5v0d10v5" if polarity == "n" else "pfet_g5v0d10v5"
            self.cache[key] = open_table(device, process, int(temperature), self.root)
        return self.cache[key]


def size_groups(tables):
    sizes = {}
    for group in GROUPS:
        table = tables.get(group.polarity, "tt", 27)
        vds = 0.6 if group.l >= 1 else 1.0
        point = lookup(table, group.l, vds, 0.0, w=group.finger, gm_id=group.gm_id)
        per_um = point.id / group.finger
        # a whole number of fingers per unit keeps every mirror ratio exact
        unit_fingers = max(1, round(group.unit / per_um / group.finger))
        if group.fingers_multiple > 1:
            unit_fingers = group.fingers_multiple * max(1, math.ceil(unit_fingers / group.fingers_multiple))
        for name, units in group.members.items():
            sizes[name] = {"w": group.finger, "l": group.l, "fingers": units * unit_fingers,
                           "current_a": units * group.unit, "group": group.name}
    return sizes


def mos(tables, corner, sizes, name, vds, vsb, current=None, vgs=None):
    size = sizes[name]
    polarity = TRANSISTORS[name][0] if name in TRANSISTORS else "n"
    table = tables.get(polarity, corner.process, corner.temperature)
    if vgs is not None:
        return lookup(table, size["l"], vds, vsb, w=size["w"], fingers=size["fingers"], vgs=vgs)
    current = size["current_a"] if current is None else current
    return lookup(table, size["l"], vds, vsb, w=size["w"], fingers=size["fingers"],
                  id_per_w=current / (size["w"] * size["fingers"]))


def diode(tables, corner, sizes, name, vsb=0.0, current=None):
    size = sizes[name]
    polarity = TRANSISTORS[name][0]
    table = tables.get(polarity, corner.process, corner.temperature)
    current = size["current_a"] if current is None else current
    return diode_point(table, size["l"], size["w"], current, vsb=vsb, fingers=size["fingers"])


def settle(function, start, steps=30, tolerance=1e-5):
    value = start
    for _ in range(steps):
        following = function(value)
        if abs(following - value) < tolerance:
            return following
        value = following
    raise SizingError(f"the operating-point estimate did not settle in {steps} steps")


def source_of(tables, corner, sizes, name, gate, drain, start, guard=None):
    """The source of a device that carries its design current, one V_GS from its gate: below the gate for an
    NMOS with its bulk on vss, above it for a PMOS with its bulk on vdd."""
    polarity = TRANSISTORS[name][0] if name in TRANSISTORS else "n"

    def step(source):
        if guard:
            guard(source)
        if polarity == "n":
            return gate - mos(tables, corner, sizes, name, drain - source, source).vgs
        return gate + mos(tables, corner, sizes, name, source - drain, corner.vdd - source).vgs
    return settle(step, start)


def operating_point(tables, corner, sizes, resistors):
    """Node voltages and device points from the tables, with every branch at its design current."""
    vdd = corner.vdd
    nodes, points = {}, {}

    points["MB"] = diode(tables, corner, sizes, "MB")
    nodes["gbn"] = points["MB"].vgs

    points["MB3"] = diode(tables, corner, sizes, "MB3")
    nodes["g3"] = vdd - points["MB3"].vgs
    nodes["gcp"] = nodes["g3"] - IB * resistance(corner.passives, resistors["RP"])

    points["M11"] = mos(tables, corner, sizes, "M11", VOCM, 0.0)
    nodes["o1"] = points["M11"].vgs

    nodes["f1"] = fold_node(tables, corner, sizes, nodes["gcp"], nodes["o1"])
    points["M5"] = mos(tables, corner, sizes, "M5", nodes["f1"] - nodes["o1"], vdd - nodes["f1"])

    points["MB2"] = mos(tables, corner, sizes, "MB2", vdd - nodes["f1"], 0.0)
    nodes["gbp"] = vdd - points["MB2"].vgs

    nodes["rd"] = source_of(tables, corner, sizes, "MB5", nodes["gcp"], nodes["gbp"], nodes["f1"])
    points["MB5"] = mos(tables, corner, sizes, "MB5", nodes["rd"] - nodes["gbp"], vdd - nodes["rd"])
    points["MB2"] = mos(tables, corner, sizes, "MB2", vdd - nodes["rd"], 0.0)
    points["M3"] = mos(tables, corner, sizes, "M3", vdd - nodes["f1"], 0.0)

    nodes["tail"] = source_of(tables, corner, sizes, "M1", VOCM, nodes["f1"], 0.5)
    points["M1"] = mos(tables, corner, sizes, "M1", nodes["f1"] - nodes["tail"], nodes["tail"])
    points["MT"] = mos(tables, corner, sizes, "MT", nodes["tail"], 0.0)

    nodes["tr"] = source_of(tables, corner, sizes, "MR", VOCM, nodes["gbp"], nodes["tail"])
    points["MR"] = mos(tables, corner, sizes, "MR", nodes["gbp"] - nodes["tr"], nodes["tr"])
    points["MB1"] = mos(tables, corner, sizes, "MB1", nodes["tr"], 0.0)

    points["MB8"] = diode(tables, corner, sizes, "MB8")
    nodes["gcn"] = points["MB8"].vgs
    points["MB7"] = mos(tables, corner, sizes, "MB7", vdd - nodes["gcn"], 0.0)

    nodes["n1"] = sink_node(tables, corner, sizes, nodes["gcn"], nodes["o1"])
    points["M7"] = mos(tables, corner, sizes, "M7", nodes["o1"] - nodes["n1"], nodes["n1"])
    points["M9"] = mos(tables, corner, sizes, "M9", nodes["n1"], 0.0)

    points["M20"] = mos(tables, corner, sizes, "M20", nodes["n1"], 0.0)
    nodes["cmo"] = points["M20"].vgs

    nodes["nc"] = source_of(tables, corner, sizes, "M20C", nodes["gcn"], nodes["cmo"], nodes["n1"])
    points["M20C"] = mos(tables, corner, sizes, "M20C", nodes["cmo"] - nodes["nc"], nodes["nc"])

    points["M22"] = diode(tables, corner, sizes, "M22", vsb=nodes["cmo"])
    nodes["ls"] = nodes["cmo"] + points["M22"].vgs

    points["M17"] = diode(tables, corner, sizes, "M17")
    nodes["ea"] = vdd - points["M17"].vgs
    points["M19"] = diode(tables, corner, sizes, "M19")
    nodes["eb"] = vdd - points["M19"].vgs
    points["M18"] = mos(tables, corner, sizes, "M18", vdd - nodes["eb"], 0.0)
    points["M21"] = mos(tables, corner, sizes, "M21", vdd - nodes["ls"], 0.0)

    nodes["ct"] = source_of(tables, corner, sizes, "M15", VOCM, nodes["ea"], 0.4)
    points["M15"] = mos(tables, corner, sizes, "M15", nodes["ea"] - nodes["ct"], nodes["ct"])
    points["MTC"] = mos(tables, corner, sizes, "MTC", nodes["ct"], 0.0)
    points["MB6"] = mos(tables, corner, sizes, "MB6", nodes["gcp"], 0.0)
    points["M13"] = mos(tables, corner, sizes, "M13", vdd - VOCM, 0.0)

    for name, twin in (("M2", "M1"), ("M4", "M3"), ("M6", "M5"), ("M8", "M7"), ("M10", "M9"), ("M12", "M11"),
                       ("M14", "M13"), ("M16", "M15")):
        points[name] = points[twin]
    for node, twin in (("f2", "f1"), ("o2", "o1"), ("n2", "n1")):
        nodes[node] = nodes[twin]
    nodes["outp"] = nodes["outn"] = nodes["avg"] = VOCM
    return nodes, points


def vds_of(nodes, name, vdd):
    _, drain, _, source = TRANSISTORS[name]
    level = dict(nodes, vdd=vdd, vss=0.0, vocm=VOCM, cmg=nodes["cmo"])
    return abs(level[drain] - level[source])


def checks_at(tables, corner, sizes, resistors, capacitors):
    nodes, points = operating_point(tables, corner, sizes, resistors)
    vdd = corner.vdd
    found = []
    for name in ("M3", "M9", "MB2"):
        found.append(relations.headroom(corner.name, name, vds_of(nodes, name, vdd), points[name].vdsat))
    for name in SATURATED:
        found.append(relations.headroom(corner.name, name, vds_of(nodes, name, vdd), points[name].vdsat,
                                        margin=relations.SATURATION_MARGIN_V))
    found.append(relations.replica_tracking(corner.name, vdd - nodes["rd"], vdd - nodes["f1"]))

    cc = capacitance(corner.passives, capacitors["CC1"])
    omega_u = relations.unity_gain_frequency(points["M1"].gm, cc)
    omega_cm = relations.cm_crossover(points["M15"].gm, cc)
    found.append(relations.cm_crossover_check(corner.name, omega_cm, omega_u))
    found.append(relations.copy_fault_check(corner.name, points["M15"].gm_id))
    return nodes, points, found


def loop_figures(corner, points, resistors, capacitors, rz_short=False, cc_scale=1.0):
    """omega_u, DC gain and phase margin of the differential loop from the relations."""
    passives = corner.passives
    cc = cc_scale * capacitance(passives, capacitors["CC1"])
    cs = capacitance(passives, capacitors["CS1"])
    rz = 1e-3 if rz_short else resistance(passives, resistors["RZ1"])
    rs = resistance(passives, resistors["RS1"])
    m1, m3, m5, m7, m9, m11, m13 = (points[name] for name in ("M1", "M3", "M5", "M7", "M9", "M11", "M13"))
    r_o1 = relations.first_stage_resistance(m7.gm, 1 / m7.gds, 1 / m9.gds, m5.gm, 1 / m5.gds, 1 / m3.gds,
                                            1 / m1.gds)
    gain = relations.dc_gain(m1.gm, r_o1, m11.gm, 1 / m11.gds, 1 / m13.gds, rs)
    omega_u = relations.unity_gain_frequency(m1.gm, cc)
    p2 = relations.output_pole(m11.gm, LOAD_F, cs, m11.cgd)
    zero = relations.nulling_zero(cc, rz, m11.gm)
    # R_z against the gate of M11 adds a pole of its own beside the output pole
    poles = [p2, 1 / (rz * m11.cgg)]
    margin = relations.phase_margin(omega_u, poles=poles, zeros=[zero])
    return {"omega_u": omega_u, "ugf_mhz": omega_u / (2 * math.pi) / 1e6, "gain_db": 20 * math.log10(gain),
            "pm_deg": margin, "p2": p2, "zero": zero}


def sink_node(tables, corner, sizes, gcn, o1):
    """n1, the sinks' drains, one V_GS of the cascode M7 under gcn."""
    def guard(n1):
        if n1 < MINIMUM_DROP_V:
            raise relations.RelationError("headroom M9", corner.name, n1 - relations.HEADROOM_MARGIN_V, "V",
                                          f"gcn at {gcn:.3f} V leaves the sinks' drains at {n1:.3f} V")
    return source_of(tables, corner, sizes, "M7", gcn, o1, 0.4, guard)


def sink_stack(tables, corner, sizes):
    """o1, gcn and n1 alone, for the search of the gcn diode."""
    o1 = mos(tables, corner, sizes, "M11", VOCM, 0.0).vgs
    gcn = diode(tables, corner, sizes, "MB8").vgs
    n1 = sink_node(tables, corner, sizes, gcn, o1)
    m7 = mos(tables, corner, sizes, "M7", o1 - n1, n1)
    m9 = mos(tables, corner, sizes, "M9", n1, 0.0)
    return (relations.headroom(corner.name, "M9", n1, m9.vdsat),
            relations.headroom(corner.name, "M7", o1 - n1, m7.vdsat, margin=relations.SATURATION_MARGIN_V))


def choose_gcn_diode(tables, corners, sizes):
    """The diode that leaves M9 the most headroom while M7 stays in saturation at every corner."""
    best = None
    for finger in GCN_FINGERS:
        for length in GCN_LENGTHS:
            trial = dict(sizes)
            trial["MB8"] = {"w": finger, "l": length, "fingers": 1, "current_a": IB, "group": "gcn diode"}
            try:
                found = [sink_stack(tables, corner, trial) for corner in corners]
            except (TableError, SizingError, relations.RelationError):
                continue
            if min(m7.margin for _, m7 in found) < 0:
                continue
            least = min(m9.margin for m9, _ in found)
            if best is None or least > best[0]:
                best = (least, trial["MB8"])
    if best is None:
        raise SizingError("no gcn diode of the lengths and fingers tried keeps M7 in saturation at every corner")
    return best[1]


def fold_node(tables, corner, sizes, gcp, o1):
    """f1, one V_SG of the cascode M5 above gcp."""
    def guard(f1):
        if corner.vdd - f1 < grid.VSB[0] + MINIMUM_DROP_V:
            raise relations.RelationError("headroom M3", corner.name,
                                          corner.vdd - f1 - relations.HEADROOM_MARGIN_V, "V",
                                          f"gcp at {gcp:.3f} V lifts f1 to {f1:.3f} V, "
                                          f"within {MINIMUM_DROP_V * 1e3:.0f} mV of vdd")
    return source_of(tables, corner, sizes, "M5", gcp, o1, corner.vdd - 0.5, guard)


def fold_headroom(tables, corner, sizes, resistors):
    vdd = corner.vdd
    o1 = mos(tables, corner, sizes, "M11", VOCM, 0.0).vgs
    g3 = vdd - diode(tables, corner, sizes, "MB3").vgs
    gcp = g3 - IB * resistance(corner.passives, resistors["RP"])
    f1 = fold_node(tables, corner, sizes, gcp, o1)
    m3 = mos(tables, corner, sizes, "M3", vdd - f1, 0.0)
    return relations.headroom(corner.name, "M3", vdd - f1, m3.vdsat).margin


def choose_gcp_resistor(tables, corners, sizes, resistors):
    """The least RP, in segments to the 5 nm grid, that leaves M3 GCP_MARGIN_V beyond its headroom at every
    corner."""
    def least(value):
        trial = dict(resistors, RP=series_resistor(value, round_up=True))
        try:
            return min(fold_headroom(tables, corner, sizes, trial) for corner in corners)
        except (TableError, SizingError, relations.RelationError):
            return -math.inf

    low, high = (NOMINAL.resistance(HIGH_PO, length) for length in GCP_RANGE_UM)
    if least(high) < GCP_MARGIN_V:
        raise SizingError(f"no gcp resistor up to {GCP_RANGE_UM[1]:g} um gives M3 its headroom at every corner")
    while high - low > GCP_STEP_OHMS:
        middle = (low + high) / 2
        if least(middle) >= GCP_MARGIN_V:
            high = middle
        else:
            low = middle
    return series_resistor(high, round_up=True)


def resistance(passives, entry):
    return entry["segments"] * passives.resistance(entry["model"], entry["l"])


def series_resistor(value, round_up=False):
    count, length = NOMINAL.series(HIGH_PO, value, SEGMENT_PITCH / 1000, round_up)
    return {"model": HIGH_PO, "l": length, "segments": count}


def capacitance(passives, entry):
    return entry["units"] * passives.capacitance(entry["model"], entry["w"], entry["l"])


def mim_array(value):
    """The fewest square units, in a square array, whose side stays within the kit's largest unit."""
    largest = CAPACITOR_MODELS[MIM]["max_side"]
    across = 1
    while NOMINAL.square_side(MIM, value / across ** 2) > largest:
        across += 1
    side = snap(NOMINAL.square_side(MIM, value / across ** 2))
    return {"model": MIM, "w": side, "l": side, "units": across ** 2}


def passive_sizes(tables, sizes):
    corner = Corner("tt", "tt", NOMINAL_VDD, 27.0, NOMINAL)
    m11 = mos(tables, corner, sizes, "M11", VOCM, 0.0)
    miller = mim_array(MILLER_F)
    detector = mim_array(DETECTOR_F)
    cs = capacitance(NOMINAL, detector)
    cc = capacitance(NOMINAL, miller)
    rz = relations.nulling_resistor(m11.gm, cc, LOAD_F, cs, m11.cgd)
    nulling = series_resistor(rz)
    detector_resistor = series_resistor(DETECTOR_OHMS)
    resistors = {"RZ1": dict(nulling), "RZ2": dict(nulling), "RS1": dict(detector_resistor),
                 "RS2": dict(detector_resistor)}
    capacitors = {"CC1": dict(miller), "CC2": dict(miller), "CS1": dict(detector), "CS2": dict(detector)}
    return resistors, capacitors


def size(root="build/tables", limits=LIMITS):
    tables = Tables(root)
    corners = signoff_corners(limits)
    everywhere = table_points() + corners
    sizes = size_groups(tables)
    resistors, capacitors = passive_sizes(tables, sizes)

    sizes["MB8"] = choose_gcn_diode(tables, everywhere, sizes)
    resistors["RP"] = choose_gcp_resistor(tables, everywhere, sizes, resistors)

    results = {}
    for corner in everywhere:
        nodes, points, found = checks_at(tables, corner, sizes, resistors, capacitors)
        results[corner.name] = (corner, nodes, points, found)
    return Sizing(sizes, resistors, capacitors, results, [corner.name for corner in corners])


@dataclass
class Sizing:
    sizes: dict
    resistors: dict
    capacitors: dict
    results: dict
    signoff: list

    def checks(self):
        return [check for _, _, _, found in self.results.values() for check in found]

    def require(self):
        for check in self.checks():
            check.require()

    def loop(self, name, **fault):
        corner, _, points, _ = self.results[name]
        return loop_figures(corner, points, self.resistors, self.capacitors, **fault)

    def spread(self, name, thresholds=None):
        """The relation's sigma of the output common-mode error in volts at one corner."""
        thresholds = thresholds or kit_mismatch()
        _, _, points, _ = self.results[name]
        gm_id = {device: points[device].gm_id for device in relations.SPREAD_DEVICES}
        sigma = {device: 1e-3 * thresholds[MODEL_OF[device]].sigma_mv(self.sizes[device])
                 for device in relations.SPREAD_DEVICES}
        return relations.cm_error_spread(gm_id, sigma)

    def spreads(self):
        thresholds = kit_mismatch()
        return {name: self.spread(name, thresholds) for name in self.signoff}

    def fault_effects(self):
        effects = {}
        for name in self.signoff:
            corner, _, points, _ = self.results[name]
            effects[name] = {
                "cc1_quarter_pm_deg": self.loop(name, cc_scale=0.25)["pm_deg"],
                "rz_short_pm_deg": self.loop(name, rz_short=True)["pm_deg"],
                "sink_ratio_three_mv": 1e3 * relations.copy_ratio_shift(3, points["M15"].gm_id),
            }
        return effects

    def record(self):
        devices = {}
        for name in list(TRANSISTORS) + ["M1", "M2"]:
            size = self.sizes[name]
            tt = self.results["tt"][2][name]
            devices[name] = {"group": size["group"], "w": size["w"], "l": size["l"], "fingers": size["fingers"],
                             "current_ua": fixed(size["current_a"] * 1e6, 3), "gm_id_tt": fixed(tt.gm_id, 2)}
        estimate = {name: {node: fixed(value, 3) for node, value in sorted(nodes.items())}
                    for name, (_, nodes, _, _) in self.results.items() if name in self.signoff}
        margins = {name: {check.relation: fixed(check.margin * (1e-6 if check.unit == "rad/s" else 1), 3)
                          for check in found}
                   for name, (_, _, _, found) in self.results.items()}
        loops = {name: {key: fixed(value, 2) for key, value in self.loop(name).items()
                        if key in ("ugf_mhz", "gain_db", "pm_deg")} for name in self.signoff}
        faults = {name: {key: fixed(value, 1) for key, value in effects.items()}
                  for name, effects in self.fault_effects().items()}
        spread = {name: fixed(1e3 * value, 2) for name, value in self.spreads().items()}
        groups = {group.name: {"gm_id": group.gm_id, "l": group.l, "finger": group.finger, "reason": group.reason}
                  for group in GROUPS}
        return {"generator": GENERATOR, "ib_ua": fixed(IB * 1e6, 3), "groups": groups, "devices": devices,
                "resistors": self.resistors, "capacitors": self.capacitors, "estimate": estimate,
                "loop": loops, "margins": margins, "faults": faults, "cm_error_spread_mv": spread}


def fixed(value, places):
    return float(f"{value:.{places}f}")


def write(record, path=BUILT):
    text = json.dumps(record, indent=1) + "\n"
    return write_atomically(path, lambda partial: partial.write_text(text))


def report(sizing):
    lines = []
    for group in GROUPS:
        members = ", ".join(f"{name} {sizing.sizes[name]['fingers']}x{sizing.sizes[name]['w']:g}/"
                            f"{sizing.sizes[name]['l']:g}" for name in group.members)
        lines.append(f"{group.name}: gm/ID {group.gm_id:g}, L {group.l:g} um: {members}")
    diode_size = sizing.sizes["MB8"]
    lines.append(f"gcn diode MB8: {diode_size['w']:g}/{diode_size['l']:g} um at {IB * 1e6:g} uA")
    for name, entry in sizing.resistors.items():
        lines.append(f"{name}: {entry['model']} {entry['segments']} of L {entry['l']:g} um")
    for name, entry in sizing.capacitors.items():
        lines.append(f"{name}: {entry['model']} {entry['units']} of {entry['w']:g} x {entry['l']:g} um")
    least = {}
    for check in sizing.checks():
        if check.relation not in least or check.margin < least[check.relation].margin:
            least[check.relation] = check
    for relation, check in least.items():
        lines.append(f"least margin of {relation}: {check.margin:+.4g} {check.unit} at {check.corner}")
    for name in sizing.signoff:
        figures = sizing.loop(name)
        lines.append(f"{name}: predicted gain {figures['gain_db']:.1f} dB, omega_u {figures['ugf_mhz']:.2f} MHz, "
                     f"phase margin {figures['pm_deg']:.1f} deg")
    for name, value in sizing.spreads().items():
        lines.append(f"{name}: output common-mode error spread {value * 1e3:.2f} mV")
    for name, effects in sizing.fault_effects().items():
        lines.append(f"{name}: cc1_quarter leaves {effects['cc1_quarter_pm_deg']:.1f} deg, rz_short "
                     f"{effects['rz_short_pm_deg']:.1f} deg, sink_ratio_three moves the output common mode by "
                     f"{effects['sink_ratio_three_mv']:.1f} mV")
    return "\n".join(lines)


def sizes_from_design(design):
    sizes = {}
    for name, entry in design["devices"].items():
        missing = [field for field in ("w", "l", "fingers", "current_ua", "group") if field not in entry]
        if missing:
            raise SizingError(f"sizing result: device {name} has no {', '.join(missing)}")
        sizes[name] = {"w": entry["w"], "l": entry["l"], "fingers": entry["fingers"],
                       "current_a": entry["current_ua"] * 1e-6, "group": entry["group"]}
    return sizes


def evaluate(design, root="build/tables", limits=LIMITS):
    """The committed sizing at each sign-off corner: its nodes, device points and loop figures."""
    tables = Tables(root)
    sizes = sizes_from_design(design)
    found = {}
    for corner in signoff_corners(limits):
        nodes, points = operating_point(tables, corner, sizes, design["resistors"])
        found[corner.name] = (corner, nodes, points,
                              loop_figures(corner, points, design["resistors"], design["capacitors"]))
    return found
