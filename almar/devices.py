import math
import re
from dataclasses import dataclass

GRID_UM = 0.005
KIT = "sky130"

MOS_MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": {"type": "n", "min_l": 0.5, "min_w": 0.42},
    "sky130_fd_pr__pfet_g5v0d10v5": {"type": "p", "min_l": 0.5, "min_w": 0.42},
}

RESISTOR_MODELS = {
    "sky130_fd_pr__res_high_po_0p35": {"w": 0.35},
    "sky130_fd_pr__res_high_po_0p69": {"w": 0.69},
    "sky130_fd_pr__res_high_po_1p41": {"w": 1.41},
    "sky130_fd_pr__res_high_po_2p85": {"w": 2.85},
    "sky130_fd_pr__res_high_po_5p73": {"w": 5.73},
    "sky130_fd_pr__res_xhigh_po_0p35": {"w": 0.35},
    "sky130_fd_pr__res_xhigh_po_0p69": {"w": 0.69},
    "sky130_fd_pr__res_xhigh_po_1p41": {"w": 1.41},
    "sky130_fd_pr__res_xhigh_po_2p85": {"w": 2.85},
    "sky130_fd_pr__res_xhigh_po_5p73": {"w": 5.73},
}

# the largest side is that of Magic's device generator, which the kit's layout tools keep to
CAPACITOR_MODELS = {
    "sky130_fd_pr__cap_mim_m3_1": {"min_side": 1.0, "max_side": 30.0},
}


# names that SPICE reads as one token and that no simulator takes for ground or a number
SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
# the kit's own subcircuits are named in this namespace
KIT_NAMESPACE = "sky130_fd_"


class DescriptionError(ValueError):
    pass


def spice_safe(name):
    return isinstance(name, str) and SPICE_NAME.match(name) is not None


def describe_name(name):
    return "is empty" if not isinstance(name, str) or not name.strip() else (
        f"{name!r} is not SPICE-safe (a letter or _, then letters, digits or _)")


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def _fail(device, field, message):
    raise DescriptionError(f"{type(device).__name__} {device.name}: field {field} {message}")


def _check_model(device, models):
    if device.model not in models:
        known = ", ".join(sorted(models))
        _fail(device, "model", f"'{device.model}' is not a {KIT} device of this kind (known: {known})")


def _check_name(device):
    if not spice_safe(device.name):
        raise DescriptionError(f"{type(device).__name__} {device.name!r}: field name {describe_name(device.name)}")


def _check_nets(device, names):
    for name in names:
        net = getattr(device, name)
        if not isinstance(net, str) or not net.strip():
            _fail(device, name, "has no net")
        if not spice_safe(net):
            _fail(device, name, f"names net {describe_name(net)}")


def _check_apart(device, first, second):
    # SPICE ignores case, so nets that differ in case alone are one node too
    net = getattr(device, second)
    if net.lower() == getattr(device, first).lower():
        _fail(device, second, f"names net {net}, the net of field {first}, so the device is shorted")


def _snap_sizes(device, names):
    for name in names:
        value = getattr(device, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            _fail(device, name, f"must be a number in um, not {value!r}")
        if not math.isfinite(value):
            _fail(device, name, f"must be a finite number in um, not {value!r}")
        object.__setattr__(device, name, snap(value))


def _check_count(device, name):
    value = getattr(device, name)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        _fail(device, name, f"must be a whole number of at least 1, not {value!r}")


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: int = 1
    multiplier: int = 1

    terminals = ("drain", "gate", "source", "bulk")

    def __post_init__(self):
        _check_name(self)
        _check_model(self, MOS_MODELS)
        _snap_sizes(self, ("w", "l"))
        limits = MOS_MODELS[self.model]
        if self.l < limits["min_l"]:
            _fail(self, "l", f"= {self.l:g} um is below the minimum {limits['min_l']:g} um of {self.model}")
        if self.w < limits["min_w"]:
            _fail(self, "w", f"= {self.w:g} um is below the minimum {limits['min_w']:g} um of {self.model}")
        _check_count(self, "fingers")
        _check_count(self, "multiplier")
        _check_nets(self, self.terminals)

    @property
    def polarity(self):
        return MOS_MODELS[self.model]["type"]

    @property
    def finger_names(self):
        """The name of each finger's own kit instance: the device's name alone for one finger."""
        if self.fingers == 1:
            return [self.name]
        return [f"{self.name}_f{index + 1}" for index in range(self.fingers)]


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    l: float
    plus: str
    minus: str
    bulk: str
    segments: int = 1
    multiplier: int = 1

    terminals = ("plus", "minus", "bulk")

    def __post_init__(self):
        _check_name(self)
        _check_model(self, RESISTOR_MODELS)
        _snap_sizes(self, ("l",))
        if self.l <= 0:
            _fail(self, "l", f"= {self.l:g} um must be positive")
        _check_count(self, "segments")
        _check_count(self, "multiplier")
        _check_nets(self, self.terminals)
        _check_apart(self, "plus", "minus")

    @property
    def segment_names(self):
        """The name of each segment's own kit instance, in series from plus to minus: the device's name alone
        for one segment."""
        if self.segments == 1:
            return [self.name]
        return [f"{self.name}_s{index + 1}" for index in range(self.segments)]

    @property
    def joints(self):
        """The nets between segments, which the netlist names after the device."""
        return [f"{self.name}_j{index + 1}" for index in range(self.segments - 1)]

    @property
    def w(self):
        return RESISTOR_MODELS[self.model]["w"]


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    w: float
    l: float
    top: str
    bottom: str
    units: int = 1
    multiplier: int = 1

    terminals = ("top", "bottom")

    def __post_init__(self):
        _check_name(self)
        _check_model(self, CAPACITOR_MODELS)
        _snap_sizes(self, ("w", "l"))
        limits = CAPACITOR_MODELS[self.model]
        for name in ("w", "l"):
            value = getattr(self, name)
            if value < limits["min_side"]:
                _fail(self, name, f"= {value:g} um is below the minimum {limits['min_side']:g} um of {self.model}")
            if value > limits["max_side"]:
                _fail(self, name, f"= {value:g} um is above the largest unit side {limits['max_side']:g} um of "
                                  f"{self.model}; take more units")
        _check_count(self, "units")
        _check_count(self, "multiplier")
        _check_nets(self, self.terminals)
        _check_apart(self, "top", "bottom")

    @property
    def unit_names(self):
        """The name of each unit's own kit instance: the device's name alone for one unit."""
        if self.units == 1:
            return [self.name]
        return [f"{self.name}_u{index + 1}" for index in range(self.units)]


def spice_names(device):
    """The names under which a device's kit instances are written, without the leading X."""
    if isinstance(device, Mos):
        return device.finger_names
    if isinstance(device, Capacitor):
        return device.unit_names
    return device.segment_names
