import math
from dataclasses import dataclass

from almar.devices import GRID_UM

# Resistance of a straight body is per_um * L + ends, and a MIM capacitor is area * W * L + edge * 2 (W + L).
# The figures were read from ngspice operating points of the kit's models at each resistor and capacitor
# corner and temperature of sign-off, and of the crossing cases at 27 C; tests/test_passives.py simulates
# them again. Those of xhigh_po are for the nominal corner at 27 C alone.
RESISTOR_FIGURES = {
    "sky130_fd_pr__res_high_po_0p35": {
        ("nominal", 27): (994.93, 963.4),
        ("high", 125): (1163.08, 1076.5),
        ("low", -40): (852.57, 853.1),
        ("high", -40): (1100.40, 1079.1),
        ("low", 125): (900.13, 850.2),
        ("low", 27): (848.00, 837.3),
        ("high", 27): (1132.70, 1087.0),
    },
    "sky130_fd_pr__res_xhigh_po_0p35": {
        # The ends are negative because the model takes 0.0592 um off the drawn length, more than its two heads add.
        ("nominal", 27): (7376.15, -251.8),
    },
}
CAPACITOR_FIGURES = {
    "sky130_fd_pr__cap_mim_m3_1": {
        "nominal": (1.99986e-15, 0.15148e-15),
        "high": (2.22955e-15, 0.27765e-15),
        "low": (1.77998e-15, 0.04910e-15),
    },
}


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class Passives:
    res: str
    cap: str
    temperature: float

    def resistance(self, model, length):
        per_um, ends = resistor_figures(model, self.res, self.temperature)
        return per_um * length + ends

    def resistor_length(self, model, resistance):
        per_um, ends = resistor_figures(model, self.res, self.temperature)
        return (resistance - ends) / per_um

    def series(self, model, resistance, pitch_um, round_up=False):
        """Segments in series, each of its own body and ends, that give a resistance with a footprint near
        square at a segment pitch: the count and each body's length, to the 5 nm grid."""
        body = max(self.resistor_length(model, resistance), 0.0)
        count = max(1, round((body / pitch_um) ** 0.5))
        length = self.resistor_length(model, resistance / count)
        steps = length / GRID_UM
        steps = math.ceil(steps - 1e-9) if round_up else round(steps)
        if steps < 1:
            raise PassiveError(f"{resistance:g} ohm of {model} leaves no body in {count} segments")
        return count, round(steps * GRID_UM, 3)

    def capacitance(self, model, w, l):
        area, edge = capacitor_figures(model, self.cap)
        return area * w * l + edge * 2 * (w + l)

    def square_side(self, model, capacitance):
        area, edge = capacitor_figures(model, self.cap)
        # area s^2 + 4 edge s = C
        return (-4 * edge + (16 * edge ** 2 + 4 * area * capacitance) ** 0.5) / (2 * area)


def resistor_figures(model, res, temperature):
    if model not in RESISTOR_FIGURES:
        raise PassiveError(f"no resistor figures for {model} (known: {', '.join(sorted(RESISTOR_FIGURES))})")
    figures = RESISTOR_FIGURES[model].get((res, int(round(temperature))))
    if figures is None:
        raise PassiveError(f"no figures for {model} at res {res} and {temperature:g} C")
    return figures


def capacitor_figures(model, cap):
    if model not in CAPACITOR_FIGURES:
        raise PassiveError(f"no capacitor figures for {model} (known: {', '.join(sorted(CAPACITOR_FIGURES))})")
    figures = CAPACITOR_FIGURES[model].get(cap)
    if figures is None:
        raise PassiveError(f"no figures for {model} at cap {cap}")
    return figures


NOMINAL = Passives("nominal", "nominal", 27)
