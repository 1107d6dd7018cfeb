import math
from dataclasses import dataclass

HEADROOM_MARGIN_V = 0.150
SATURATION_MARGIN_V = 0.050
REPLICA_TRACKING_V = 0.050
CM_CROSSOVER_SHARE = 0.5
COPY_FAULT_SHIFT_MIN_V = 0.025
SPREAD_DEVICES = ("M15", "M16", "M17", "M18", "M19", "M21", "M20", "M9", "M10", "M3", "M4", "MB2", "MTC", "MB1", "MT")


class RelationError(ValueError):
    def __init__(self, relation, corner, margin, unit, detail=""):
        self.relation = relation
        self.corner = corner
        self.margin = margin
        text = f"relation {relation} fails at {corner}: margin {margin:+.4g} {unit}"
        super().__init__(text + (f" ({detail})" if detail else ""))


@dataclass(frozen=True)
class Check:
    relation: str
    corner: str
    margin: float
    unit: str
    detail: str = ""

    @property
    def met(self):
        return self.margin >= 0

    def require(self):
        if not self.met:
            raise RelationError(self.relation, self.corner, self.margin, self.unit, self.detail)
        return self


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be a positive finite number")
    return float(value)


def parallel(*resistances):
    return 1.0 / sum(1.0 / positive("resistance", value) for value in resistances)


def balance_currents(ib):
    ib = positive("Ib", ib)
    return {"M18": ib / 3, "M19": 2 * ib / 3, "M21": ib, "M20": ib, "M9": 2 * ib, "M10": 2 * ib}


def first_stage_resistance(gm7, ro7, ro9, gm5, ro5, ro3, ro1):
    sink_side = positive("gm7", gm7) * positive("ro7", ro7) * positive("ro9", ro9)
    source_side = positive("gm5", gm5) * positive("ro5", ro5) * parallel(ro3, ro1)
    return parallel(sink_side, source_side)


def dc_gain(gm1, r_o1, gm11, ro11, ro13, rs):
    return positive("gm1", gm1) * positive("R_o1", r_o1) * positive("gm11", gm11) * parallel(ro11, ro13, rs)


def unity_gain_frequency(gm1, cc):
    return positive("gm1", gm1) / positive("C_c", cc)


def nulling_zero(cc, rz, gm11):
    """The compensation zero in rad/s: positive in the left half-plane, negative in the right."""
    excess = positive("R_z", rz) - 1.0 / positive("gm11", gm11)
    if excess == 0:
        return math.inf
    return 1.0 / (positive("C_c", cc) * excess)


def output_pole(gm11, cl, cs, cgd11):
    return positive("gm11", gm11) / (positive("C_L", cl) + positive("C_S", cs) + positive("C_gd11", cgd11))


def nulling_resistor(gm11, cc, cl, cs, cgd11):
    """R_z that puts the nulling zero on the output pole."""
    load = positive("C_L", cl) + positive("C_S", cs) + positive("C_gd11", cgd11)
    return 1.0 / positive("gm11", gm11) + load / (gm11 * positive("C_c", cc))


def phase_margin(unity, poles=(), zeros=()):
    """Phase margin in degrees of a loop with a dominant integrator, further left-half-plane poles and
    signed zeros (a negative zero lies in the right half-plane and takes phase)."""
    unity = positive("unity-gain frequency", unity)
    phase = 90.0
    for pole in poles:
        phase -= math.degrees(math.atan(unity / positive("pole", pole)))
    for zero in zeros:
        if math.isinf(zero):
            continue
        if zero == 0 or not math.isfinite(zero):
            raise ValueError(f"zero = {zero!r} must be finite and not zero")
        phase += math.degrees(math.atan(unity / zero))
    return phase


def headroom(corner, device, vds, vdsat, margin=HEADROOM_MARGIN_V):
    return Check(f"headroom {device}", corner, vds - (vdsat + margin), "V",
                 f"V_DS {vds:.3f} V against V_dsat {vdsat:.3f} V + {margin * 1e3:.0f} mV")


def replica_tracking(corner, vsd_replica, vsd_copy, limit=REPLICA_TRACKING_V):
    return Check("replica tracking MB2-M3", corner, limit - abs(vsd_replica - vsd_copy), "V",
                 f"V_SD of MB2 {vsd_replica:.3f} V against M3 {vsd_copy:.3f} V")


def cm_crossover(gm15, cc):
    return 2 * positive("gm15", gm15) / positive("C_c", cc)


def cm_crossover_check(corner, omega_cm, omega_u, share=CM_CROSSOVER_SHARE):
    return Check("common-mode crossover", corner, share * omega_u - omega_cm, "rad/s",
                 f"omega_cm {omega_cm:.4g} against {share:g} omega_u {share * omega_u:.4g}")


def copy_ratio_shift(k, gm_id15):
    """Output common-mode shift in volts when the sinks copy M20 k times instead of twice."""
    return (1 - 2 / positive("k", k)) / positive("gm/ID of M15", gm_id15)


def copy_fault_check(corner, gm_id15, limit=COPY_FAULT_SHIFT_MIN_V):
    shift = copy_ratio_shift(3, gm_id15)
    return Check("copy-ratio fault", corner, shift - limit, "V",
                 f"a copy ratio of three moves the output common mode {shift * 1e3:.1f} mV against "
                 f"{limit * 1e3:g} mV, with gm/ID of M15 {gm_id15:.2f}")


def cm_error_sensitivities(gm_id):
    """Output common-mode error per unit of threshold shift of each device that sets the sink current.

    The error pair's offset reaches the output one to one. Every other shift is a current error (gm/ID times the
    shift) that the loop cancels at the error pair, so it arrives divided by the gm/ID of M15. A mirror's reference
    is weighted by the gm/ID of its copies, and MB2 and M20 feed two copies each."""
    missing = [name for name in SPREAD_DEVICES if name not in gm_id]
    if missing:
        raise ValueError(f"no gm/ID of {', '.join(missing)}")
    g = {name: positive(f"gm/ID of {name}", gm_id[name]) for name in SPREAD_DEVICES}
    refer = 1 / g["M15"]
    return {
        "M15": 1.0, "M16": 1.0,
        "M17": refer * g["M18"] / 2, "M18": refer * g["M18"] / 2,
        "M19": refer * g["M21"], "M21": refer * g["M21"],
        "M20": refer * (g["M9"] + g["M10"]) / 2, "M9": refer * g["M9"] / 2, "M10": refer * g["M10"] / 2,
        "MB2": refer * (g["M3"] + g["M4"]), "M3": refer * g["M3"], "M4": refer * g["M4"],
        "MTC": refer * g["MTC"], "MB1": refer * 2 * g["MB1"], "MT": refer * g["MT"],
    }


def cm_error_spread(gm_id, sigma_vt):
    """Sigma of the output common-mode error, in the unit of sigma_vt, as the sum in quadrature of every device's
    threshold sigma times its sensitivity."""
    missing = [name for name in SPREAD_DEVICES if name not in sigma_vt]
    if missing:
        raise ValueError(f"no threshold sigma of {', '.join(missing)}")
    sensitivities = cm_error_sensitivities(gm_id)
    return math.sqrt(sum((sensitivity * positive(f"threshold sigma of {name}", sigma_vt[name])) ** 2
                         for name, sensitivity in sensitivities.items()))


def worst(checks):
    """The check of least margin; the first of equals, and the first whose margin could not be worked out."""
    checks = list(checks)
    if not checks:
        raise ValueError("no checks to take the worst of")
    least = checks[0]
    for check in checks:
        if math.isnan(check.margin):
            return check
        if check.margin < least.margin:
            least = check
    return least
