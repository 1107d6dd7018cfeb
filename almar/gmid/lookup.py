import math
import numbers
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from almar.devices import KIT
from almar.gmid import grid

AXIS_NAMES = {"w": "W", "l": "L", "vds": "V_DS", "vsb": "V_SB", "vgs": "V_GS", "id_per_w": "I_D/W", "gm_id": "gm/ID"}
AXIS_UNITS = {"w": "um", "l": "um", "vds": "V", "vsb": "V", "vgs": "V", "id_per_w": "A/um", "gm_id": "1/V"}
RECORD = ("kit", "device", "model", "polarity", "process", "temperature")
AXES = ("w_um", "l_um", "vsb", "vds", "vgs")
EDGE_TOLERANCE = 1e-9

# currents and conductances are interpolated as logarithms, so exponential subthreshold curves stay exact
POSITIVE = ("id", "isub", "gm", "gds", "gmb")
FLOOR = 1e-30

# each quantity is carried across L as q * L**power, which varies little with L
LENGTH_POWER = {"id": 1, "isub": 1, "gm": 1, "gmb": 1, "gds": 1, "cgg": -1, "cgd": 0, "vth": 0, "vdsat": 0}

# BSIM4 holds exp(-B / x) at exp(-34) for B / x above 34
EXPONENT_CLAMP = 34.0

# where the exponent is clamped on both top drain planes their ratios agree only to the cubic along V_GS, which bends
# a ratio by about 0.6 % where B / x passes 34 between two gate steps
FLAT_RISE = 0.02

LENGTH_ORDER = 2
BODY_ORDER = 2
DRAIN_ORDER = 2


class TableError(ValueError):
    pass


class GridError(TableError):
    def __init__(self, axis, value, low, high):
        self.axis = AXIS_NAMES[axis]
        self.value = value
        unit = AXIS_UNITS[axis]
        super().__init__(f"{self.axis} = {value:g} {unit} is outside the table, which spans {low:g} to {high:g} {unit}")


@dataclass(frozen=True)
class Point:
    vgs: float
    id: float
    isub: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    vth: float
    vdsat: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def terminal(self):
        """Drain terminal current: the channel current and the substrate current that impact ionisation adds."""
        return self.id + self.isub


def device_key(name):
    short = name.split("__", 1)[1] if "__" in name else name
    if short not in grid.DEVICES or (name != short and name != grid.DEVICES[short]["model"]):
        raise TableError(f"device {name} is not a {KIT} thick-oxide device with tables "
                         f"(known: {', '.join(grid.DEVICES[key]['model'] for key in grid.DEVICES)})")
    return short


def table_record(device, process, temperature):
    short = device_key(device)
    return {"kit": KIT, "device": short, "model": grid.DEVICES[short]["model"],
            "polarity": grid.DEVICES[short]["polarity"], "process": process, "temperature": float(temperature)}


def table_axes():
    return {"w_um": grid.WIDTHS_UM, "l_um": grid.LENGTHS_UM, "vsb": grid.VSB, "vds": grid.VDS, "vgs": grid.vgs_axis()}


def read_record(path, contents):
    record = {}
    for name in RECORD:
        value = contents[name]
        if value.shape != ():
            raise TableError(f"{path}: record field {name} has shape {value.shape}, not a single value")
        value = value.item()
        if name == "temperature":
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise TableError(f"{path}: record field temperature holds {value!r}, not a number of degrees")
            value = float(value)
        elif not isinstance(value, str):
            raise TableError(f"{path}: record field {name} holds {value!r}, not text")
        record[name] = value
    return record


class Table:
    def __init__(self, path, record, axes, data):
        self.path = path
        self.record = record
        self.axes = axes
        self.data = data
        self.length_pieces = length_pieces(axes["l_um"])

        # the lookup blends whole curves, so they are held once, carried across L and as logarithms
        self.quantities = tuple(data)
        lengths = axes["l_um"][None, :, None, None, None]
        self.curves = np.stack([np.log(np.maximum(values * lengths ** LENGTH_POWER[quantity], FLOOR))
                                if quantity in POSITIVE else values * lengths ** LENGTH_POWER[quantity]
                                for quantity, values in data.items()])
        self.thresholds = np.median(data["vth"], axis=-1)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table; run make tables")
        try:
            with np.load(path, allow_pickle=False) as archive:
                contents = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
        missing = [name for name in RECORD + AXES + grid.QUANTITIES if name not in contents]
        if missing:
            raise TableError(f"{path}: the table has no {', '.join(missing)}")
        record = read_record(path, contents)
        axes = {}
        for name in AXES:
            try:
                axes[name] = np.asarray(contents[name], dtype=float)
            except ValueError:
                raise TableError(f"{path}: the {name} axis is not numeric") from None
            if axes[name].ndim != 1 or len(axes[name]) < 2 or np.any(np.diff(axes[name]) <= 0):
                raise TableError(f"{path}: the {name} axis is not an increasing list")
        steps = np.diff(axes["vgs"])
        if not np.allclose(steps, steps[0], rtol=1e-6):
            raise TableError(f"{path}: the vgs axis is not evenly spaced")
        shape = tuple(len(axes[name]) for name in AXES)
        data = {}
        for quantity in grid.QUANTITIES:
            try:
                values = np.asarray(contents[quantity], dtype=float)
            except ValueError:
                raise TableError(f"{path}: {quantity} is not numeric") from None
            if values.shape != shape:
                raise TableError(f"{path}: {quantity} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {quantity} holds values that are not finite")
            data[quantity] = values
        return cls(path, record, axes, data)

    def require(self, device, process, temperature):
        wanted = table_record(device, process, temperature)
        for name in ("kit", "device", "model", "polarity", "process", "temperature"):
            if self.record[name] != wanted[name]:
                raise TableError(f"{self.path}: table of {self.record['kit']} {self.record['device']} "
                                 f"({self.record['model']}, {self.record['polarity']}) at {self.record['process']}, "
                                 f"{self.record['temperature']:g} C was asked for {wanted['kit']} {wanted['device']} "
                                 f"({wanted['model']}, {wanted['polarity']}) at {process}, {float(temperature):g} C "
                                 f"({name} differs)")
        for name, values in table_axes().items():
            if self.axes[name].shape != (len(values),) or not np.allclose(self.axes[name], values, rtol=0, atol=1e-9):
                raise TableError(f"{self.path}: the {name} axis differs from the grid of this version; run make tables")


def write_table(path, record, axes, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        # single precision keeps seven digits, ample for the lookup, at half the size of the build
        np.savez(handle, **record, **{name: np.asarray(axes[name]) for name in AXES},
                 **{name: np.asarray(values, dtype=np.float32) for name, values in arrays.items()})
    partial.replace(path)
    return path


def table_path(device, process, temperature, root="build/tables"):
    return Path(root) / device_key(device) / f"{grid.table_name(process, temperature)}.npz"


def table_temperature(temperature):
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not math.isfinite(temperature):
        raise TableError(f"temperature {temperature!r} is not a number of degrees")
    if float(temperature).is_integer() and int(temperature) in grid.TEMPERATURES:
        return int(temperature)
    raise TableError(f"temperature {temperature:g} C has no tables (known: {', '.join(map(str, grid.TEMPERATURES))})")


def open_table(device, process, temperature, root="build/tables"):
    short = device_key(device)
    if process not in grid.PROCESSES:
        raise TableError(f"process {process} has no tables (known: {', '.join(grid.PROCESSES)})")
    temperature = table_temperature(temperature)
    table = Table.load(table_path(short, process, temperature, root))
    table.require(short, process, temperature)
    return table


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TableError(f"{AXIS_NAMES[name]} = {value!r} is not a finite number")
    return float(value)


def check_range(axis, value, name):
    low, high = float(axis[0]), float(axis[-1])
    if not low - EDGE_TOLERANCE <= value <= high + EDGE_TOLERANCE:
        raise GridError(name, value, low, high)


def lagrange(points, value):
    """Weights of the polynomial through points, evaluated at value."""
    weights = []
    for index, point in enumerate(points):
        weight = 1.0
        for other_index, other in enumerate(points):
            if other_index != index:
                weight *= (value - other) / (point - other)
        weights.append(weight)
    return weights


def on_grid(axis, value):
    hits = np.nonzero(np.abs(axis - value) <= EDGE_TOLERANCE)[0]
    return int(hits[0]) if len(hits) else None


def window(axis, value, order):
    """The order + 1 grid indices nearest to value that include the two around it."""
    upper = int(np.searchsorted(axis, value))
    upper = min(max(upper, 1), len(axis) - 1)
    chosen = [upper - 1, upper]
    while len(chosen) < min(order + 1, len(axis)):
        below, above = chosen[0] - 1, chosen[-1] + 1
        if below < 0:
            chosen.append(above)
        elif above >= len(axis) or value - axis[below] <= axis[above] - value:
            chosen.insert(0, below)
        else:
            chosen.append(above)
    return chosen


def axis_weights(axis, value, name, order):
    check_range(axis, value, name)
    exact = on_grid(axis, value)
    if exact is not None:
        return [(exact, 1.0)]
    chosen = window(axis, value, order)
    return list(zip(chosen, lagrange([float(axis[index]) for index in chosen], value)))


def length_pieces(lengths):
    """Runs of grid lengths inside one kit bin; a bin edge and the length one step past it start new runs."""
    pieces = [[0]]
    for index in range(1, len(lengths)):
        edge = float(lengths[index - 1])
        past = any(abs(edge - bin_edge) <= EDGE_TOLERANCE for bin_edge in grid.LENGTH_EDGES_UM)
        if past and abs(lengths[index] - edge - grid.EDGE_STEP_UM) <= EDGE_TOLERANCE:
            pieces.append([])
        pieces[-1].append(index)
    return pieces


def length_members(table, l):
    """Grid lengths that a request at L may be read from: L itself on the grid, else the kit bin's run of lengths or
    the two sides of an edge."""
    lengths = table.axes["l_um"]
    exact = on_grid(lengths, l)
    if exact is not None:
        return [exact]
    members = next((piece for piece in table.length_pieces
                    if lengths[piece[0]] - EDGE_TOLERANCE <= l <= lengths[piece[-1]] + EDGE_TOLERANCE), None)
    if members is None:
        # between a bin edge and the length just past it, the two sides of the edge are blended
        upper = int(np.searchsorted(lengths, l))
        members = [upper - 1, upper]
    return members


def length_window(table, l, members):
    if len(members) == 1:
        return [(members[0], 1.0)]
    lengths = table.axes["l_um"]
    chosen = [members[index] for index in window(lengths[members], l, LENGTH_ORDER)]

    # weigh the lengths in 1/L, as the kit's binned parameters vary with 1/L
    return list(zip(chosen, lagrange([1 / float(lengths[index]) for index in chosen], 1 / l)))


def length_weights(table, l):
    check_range(table.axes["l_um"], l, "l")
    return length_window(table, l, length_members(table, l))


def width_index(table, w):
    if w <= 0:
        raise TableError(f"W = {w:g} um must be positive")
    index = on_grid(table.axes["w_um"], w)
    if index is None:
        held = ", ".join(f"{width:g}" for width in table.axes["w_um"])
        raise TableError(f"W = {w:g} um is a finger width that no table holds (tables hold {held} um)")
    return index


def cubic(axis, values, points):
    """Values of shape (quantity, plane, axis) read at points of shape (plane, point) through the four nearest steps
    of an evenly spaced axis, and carried on straight past its ends."""
    step = axis[1] - axis[0]
    position = (points - axis[0]) / step
    last = len(axis) - 1
    first = np.clip(np.floor(position).astype(int) - 1, 0, last - 3)
    local = np.clip(position, 0, last) - first
    planes = np.arange(values.shape[1])[:, None]
    result = 0.0
    for node in range(4):
        weight = np.ones_like(local)
        for other in range(4):
            if other != node:
                weight = weight * (local - other) / (node - other)
        result = result + weight * values[:, planes, first + node]
    below = np.minimum(position, 0)
    above = np.maximum(position - last, 0)
    return result + below * (values[:, planes, 1] - values[:, planes, 0]) + above * (
        values[:, planes, last] - values[:, planes, last - 1])


@dataclass(frozen=True)
class Weights:
    lengths: tuple
    length_shares: tuple
    bodies: tuple
    body_shares: tuple
    drains: tuple
    drain_shares: tuple
    target: float


def weights(table, width, l, vds, vsb):
    lengths, length_shares = zip(*length_weights(table, l))
    bodies, body_shares = zip(*axis_weights(table.axes["vsb"], vsb, "vsb", BODY_ORDER))
    drains, drain_shares = zip(*axis_weights(table.axes["vds"], vds, "vds", DRAIN_ORDER))
    thresholds = table.thresholds[width][np.ix_(lengths, bodies, drains)]
    target = float(np.einsum("i,j,k,ijk->", length_shares, body_shares, drain_shares, thresholds))
    return Weights(lengths, length_shares, bodies, body_shares, drains, drain_shares, target)


def aligned(table, width, planes, target, gates, quantities=None):
    """The planes, given as lists of length, body and drain indices, read at the gate voltages, each at the overdrive
    of the request, because a current exponential in V_th does not interpolate at equal V_GS."""
    axis = table.axes["vgs"]
    quantities = range(len(table.quantities)) if quantities is None else quantities
    shifted = gates[None, :] + (table.thresholds[width][np.ix_(*planes)].ravel() - target)[:, None]

    # only the steps around the points are copied, with two to spare on each side for the cubic's window
    steps = (shifted - axis[0]) / (axis[1] - axis[0])
    first = max(int(np.floor(steps.min())) - 2, 0)
    last = max(min(int(np.ceil(steps.max())) + 3, len(axis)), first + 4)
    first = min(first, last - 4)
    curves = table.curves[:, width, ..., first:last][np.ix_(quantities, *planes)]
    read = cubic(axis[first:last], curves.reshape(len(curves), -1, curves.shape[-1]), shifted)
    return read.reshape(curves.shape[:-1] + (len(gates),))


def curve(table, width, l, share):
    """Every quantity per um of width at L, V_DS and V_SB, along the V_GS axis."""
    read = aligned(table, width, (share.lengths, share.bodies, share.drains), share.target, table.axes["vgs"])
    blended = np.einsum("i,j,k,qijkg->qg", share.length_shares, share.body_shares, share.drain_shares, read)
    result = {}
    for quantity, values in zip(table.quantities, blended):
        scale = l ** LENGTH_POWER[quantity]
        result[quantity] = (np.exp(values) if quantity in POSITIVE else values) / scale
    return result


def fit_law(logs, stretches, substrate, floor):
    """B of each length and body from the three highest drain planes, with the ratio logs = ln(I_sub / (I_D x)).
    With the lower of the two top planes clamped and the top one not, two planes fit two laws equally well, one with
    the exponent free on both planes and one with it held at 34 on the lower plane, so the third plane decides."""
    third, lower, upper = (logs[..., index] for index in range(3))
    x_third, x_lower, x_upper = (stretches[..., index] for index in range(3))
    with np.errstate(divide="ignore", invalid="ignore"):
        rise = upper - lower
        free = rise / (1 / x_lower - 1 / x_upper)
        held = x_upper * (EXPONENT_CLAMP - rise)
        free_ok = (free > 0) & (free < EXPONENT_CLAMP * x_lower)
        held_ok = (rise > -FLAT_RISE) & (held >= EXPONENT_CLAMP * x_lower)
        free_miss = np.abs(upper + free / x_upper - np.minimum(free / x_third, EXPONENT_CLAMP) - third)
        held_miss = np.abs(lower - third)
    judged = (x_third > 0) & (substrate[..., 0] > floor)
    # a ratio flat over all three planes fits either law, and is read as clamped rather than as B near zero
    choose_free = free_ok & ~(held_ok & judged & (held_miss <= free_miss + FLAT_RISE))
    exponent = np.where(choose_free, free, held)
    fitted = (free_ok | held_ok) & np.all(substrate[..., 1:] > floor, axis=-1)
    bound = fitted & ~choose_free & (rise < FLAT_RISE)
    return exponent, fitted, bound


def raise_bounds(exponent, fitted, bound, inverses):
    """A plane clamped on all three top drain planes gives only a lower bound on B, 34 times its top x. Its B is taken
    from the other lengths of the window, carried in 1/L, wherever that lies above the bound."""
    exponent = exponent.copy()
    for body in range(exponent.shape[1]):
        known = [index for index in range(len(inverses)) if fitted[index, body] and not bound[index, body]]
        if not known:
            continue
        for index in np.nonzero(bound[:, body])[0]:
            shares = lagrange([inverses[other] for other in known], inverses[index])
            estimate = sum(share * exponent[other, body] for share, other in zip(shares, known))
            exponent[index, body] = max(exponent[index, body], estimate)
    return exponent


def carrying_lengths(table, width, l, share, floor):
    """The request's length window with the lengths whose A or B is not positive left out. Such a length carries no
    substrate current at any bias, and the window is filled up again from the other lengths of its kit bin."""
    stored = table.curves[table.quantities.index("isub"), width]
    top = len(table.axes["vds"])
    kept = [index for index in length_members(table, l)
            if not np.all(stored[np.ix_([index], share.bodies, [top - 2, top - 1])] <= floor)]
    return length_window(table, l, kept) if kept else []


def ionisation(table, width, l, vds, share, gate, point):
    """Substrate current per um at the gate voltage by the kit's impact ionisation law,
    I_sub = A x exp(-min(B / x, 34)) I_D with x = V_DS - V_dsat. A and B depend on the device's L and W alone and are
    binned in 1/L. They change I_sub by decades inside one bin and bend it at the exponent's clamp, where its logarithm
    does not interpolate, so both are found on each plane and carried across the axes instead."""
    positions = [table.quantities.index(quantity) for quantity in ("id", "isub", "vdsat")]
    floor = np.log(FLOOR) + np.log(10)
    top = len(table.axes["vds"])
    gates = np.array([gate])

    window = carrying_lengths(table, width, l, share, floor)
    if not window:
        return point["isub"]
    lengths, length_shares = (list(column) for column in zip(*window))

    def ratios(drains):
        planes = aligned(table, width, (lengths, share.bodies, drains), share.target, gates, positions)
        current, substrate, saturation = planes[..., 0]
        stretches = table.axes["vds"][list(drains)][None, None, :] - saturation
        with np.errstate(divide="ignore", invalid="ignore"):
            return substrate - current - np.log(np.maximum(stretches, FLOOR)), stretches, substrate

    exponent, fitted, bound = fit_law(*ratios([top - 3, top - 2, top - 1]), floor)
    exponent = raise_bounds(exponent, fitted, bound, [1 / float(table.axes["l_um"][index]) for index in lengths])

    # A on each plane of the request's window
    logs, stretches, substrate = ratios(share.drains)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        prefactor = np.exp(logs + np.minimum(exponent[:, :, None] / stretches, EXPONENT_CLAMP))
    valid = fitted[:, :, None] & (stretches > 0) & (substrate > floor) & np.isfinite(prefactor)

    # A goes through zero inside some bins, so it is carried linearly, and a value below zero means no current
    carried_prefactor = np.einsum("i,j,k,ijk->", length_shares, share.body_shares, share.drain_shares,
                                  np.where(valid, prefactor, 0.0))
    carried_exponent = np.einsum("i,j,ij->", length_shares, share.body_shares, np.where(fitted, exponent, 0.0))
    stretch = vds - point["vdsat"]
    if not (np.all(valid) and stretch > 0):
        return point["isub"]
    if carried_prefactor <= 0 or carried_exponent <= 0:
        return 0.0
    law = carried_prefactor * stretch * math.exp(-min(carried_exponent / stretch, EXPONENT_CLAMP)) * point["id"]
    return law if math.isfinite(law) else point["isub"]


def within(value, low, high, name):
    if not low - EDGE_TOLERANCE * abs(low) <= value <= high + EDGE_TOLERANCE * abs(high):
        raise GridError(name, value, low, high)
    return min(max(value, low), high)


def monotonic_tail(values, rising):
    """First index of the longest run that ends at the top of the V_GS axis and rises (or falls) at every step."""
    steps = np.diff(values)
    broken = np.nonzero(steps <= 0 if rising else steps >= 0)[0]
    return int(broken[-1]) + 1 if len(broken) else 0


def gate_voltage(table, values, key, value):
    axis = table.axes["vgs"]
    if key == "vgs":
        check_range(axis, value, "vgs")
        return min(max(value, float(axis[0])), float(axis[-1]))

    # the leakage floor at low V_GS is flat or noisy, so only the branch that runs up to the top of the axis serves as a key
    if key == "id_per_w":
        current = values["id"]
        start = monotonic_tail(current, rising=True)
        value = within(value, current[start], current[-1], "id_per_w")
        return float(np.interp(math.log(value), np.log(current[start:]), axis[start:]))
    ratio = values["gm"] / values["id"]
    start = monotonic_tail(ratio, rising=False)
    value = within(value, ratio[-1], ratio[start], "gm_id")
    return float(np.interp(value, ratio[start:][::-1], axis[start:][::-1]))


def at_gate(table, values, vgs):
    stacked = np.stack([np.log(np.maximum(values[quantity], FLOOR)) if quantity in POSITIVE else values[quantity]
                        for quantity in table.quantities])
    read = cubic(table.axes["vgs"], stacked[:, None, :], np.array([[vgs]]))[:, 0, 0]
    return {quantity: float(np.exp(value) if quantity in POSITIVE else value)
            for quantity, value in zip(table.quantities, read)}


def lookup(table, l, vds, vsb, *, w, fingers=1, vgs=None, gm_id=None, id_per_w=None):
    """One device of fingers of width w at L, V_DS and V_SB, found by one key: vgs, gm_id or id_per_w (A per um)."""
    keys = {name: value for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_per_w", id_per_w)) if value is not None}
    if len(keys) != 1:
        raise TableError("give exactly one key of vgs, gm_id or id_per_w")
    (key, value), = keys.items()
    l, vds, vsb, w, value = (finite(name, number) for name, number in
                             (("l", l), ("vds", vds), ("vsb", vsb), ("w", w), (key, value)))
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise TableError(f"fingers = {fingers!r} must be a whole number of at least 1")
    width = width_index(table, w)

    share = weights(table, width, l, vds, vsb)
    values = curve(table, width, l, share)
    gate = gate_voltage(table, values, key, value)
    point = at_gate(table, values, gate)
    point["isub"] = ionisation(table, width, l, vds, share, gate, point)
    total = w * fingers
    return Point(vgs=gate, id=point["id"] * total, isub=point["isub"] * total, gm=point["gm"] * total,
                 gds=point["gds"] * total, gmb=point["gmb"] * total, cgg=point["cgg"] * total,
                 cgd=point["cgd"] * total, vth=point["vth"], vdsat=point["vdsat"])
