import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from almar.devices import KIT
from almar.gmid import grid

AXIS_NAMES = {"l": "L", "vds": "V_DS", "vsb": "V_SB", "vgs": "V_GS", "id_per_w": "I_D/W", "gm_id": "gm/ID"}
AXIS_UNITS = {"l": "um", "vds": "V", "vsb": "V", "vgs": "V", "id_per_w": "A/um", "gm_id": "1/V"}
RECORD = ("kit", "device", "model", "polarity", "process", "temperature", "width_um")
AXES = ("l_um", "vsb", "vds", "vgs")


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


def device_key(name):
    short = name.split("__", 1)[1] if "__" in name else name
    if short not in grid.DEVICES or (name != short and name != grid.DEVICES[short]["model"]):
        raise TableError(f"device {name} is not a {KIT} thick-oxide device with tables "
                         f"(known: {', '.join(grid.DEVICES[key]['model'] for key in grid.DEVICES)})")
    return short


class Table:
    def __init__(self, path, record, axes, data):
        self.path = path
        self.record = record
        self.axes = axes
        self.data = data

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
        record = {name: contents[name].item() for name in RECORD}
        axes = {name: np.asarray(contents[name], dtype=float) for name in AXES}
        shape = tuple(len(axes[name]) for name in AXES)
        data = {}
        for quantity in grid.QUANTITIES:
            values = np.asarray(contents[quantity], dtype=float)
            if values.shape != shape:
                raise TableError(f"{path}: {quantity} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {quantity} holds values that are not finite")
            data[quantity] = values
        for name in AXES:
            if np.any(np.diff(axes[name]) <= 0):
                raise TableError(f"{path}: the {name} axis is not increasing")
        return cls(path, record, axes, data)

    def require(self, device, process, temperature):
        wanted = {"device": device_key(device), "process": process, "temperature": float(temperature)}
        for name, value in wanted.items():
            if self.record[name] != value:
                raise TableError(f"{self.path}: table of {self.record['device']} at {self.record['process']}, "
                                 f"{self.record['temperature']:g} C was asked for {wanted['device']} at "
                                 f"{process}, {float(temperature):g} C ({name} differs)")
        if self.record["kit"] != KIT:
            raise TableError(f"{self.path}: table of kit {self.record['kit']}, expected {KIT}")


def table_record(device, process, temperature):
    short = device_key(device)
    return {"kit": KIT, "device": short, "model": grid.DEVICES[short]["model"],
            "polarity": grid.DEVICES[short]["polarity"], "process": process,
            "temperature": float(temperature), "width_um": grid.WIDTH_UM}


def table_axes():
    return {"l_um": grid.LENGTHS_UM, "vsb": grid.VSB, "vds": grid.VDS, "vgs": grid.vgs_axis()}


def write_table(path, record, axes, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **record, **{name: np.asarray(axes[name]) for name in AXES}, **arrays)
    partial.replace(path)
    return path


def table_path(device, process, temperature, root="build/tables"):
    return Path(root) / device_key(device) / f"{grid.table_name(process, temperature)}.npz"


def open_table(device, process, temperature, root="build/tables"):
    short = device_key(device)
    if process not in grid.PROCESSES:
        raise TableError(f"process {process} has no tables (known: {', '.join(grid.PROCESSES)})")
    if temperature not in grid.TEMPERATURES:
        raise TableError(f"temperature {temperature} C has no tables (known: {', '.join(map(str, grid.TEMPERATURES))})")
    table = Table.load(table_path(short, process, temperature, root))
    table.require(short, process, temperature)
    return table


def bracket(axis, value, name):
    low, high = float(axis[0]), float(axis[-1])
    if not low - 1e-9 <= value <= high + 1e-9:
        raise GridError(name, value, low, high)
    upper = int(np.searchsorted(axis, value, side="left"))
    upper = min(max(upper, 1), len(axis) - 1)
    lower = upper - 1
    weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, float(min(max(weight, 0.0), 1.0))


def curves(table, length_index, vsb, vds):
    body = bracket(table.axes["vsb"], vsb, "vsb")
    drain = bracket(table.axes["vds"], vds, "vds")
    result = {}
    for quantity, values in table.data.items():
        plane = values[length_index]
        low = plane[body[0]] * (1 - body[2]) + plane[body[1]] * body[2]
        result[quantity] = low[drain[0]] * (1 - drain[2]) + low[drain[1]] * drain[2]
    return result


def within(value, low, high, name):
    if not low - 1e-9 * abs(low) <= value <= high + 1e-9 * abs(high):
        raise GridError(name, value, low, high)
    return min(max(value, low), high)


def monotonic_tail(values, rising):
    """First index of the longest run that ends at the top of the V_GS axis and rises (or falls) at every step."""
    steps = np.diff(values)
    broken = np.nonzero(steps <= 0 if rising else steps >= 0)[0]
    return int(broken[-1]) + 1 if len(broken) else 0


def gate_voltage(table, curve, key, value):
    axis = table.axes["vgs"]
    if key == "vgs":
        bracket(axis, value, "vgs")
        return value

    # the leakage floor at low V_GS is flat or noisy, so only the branch that runs up to the top of the axis serves as a key
    if key == "id_per_w":
        current = curve["id"]
        start = monotonic_tail(current, rising=True)
        value = within(value, current[start], current[-1], "id_per_w")
        return float(np.interp(value, current[start:], axis[start:]))
    ratio = curve["gm"] / (curve["id"] * table.record["width_um"])
    start = monotonic_tail(ratio, rising=False)
    value = within(value, ratio[-1], ratio[start], "gm_id")
    return float(np.interp(value, ratio[start:][::-1], axis[start:][::-1]))


def at_gate(table, curve, vgs):
    axis = table.axes["vgs"]
    return {quantity: float(np.interp(vgs, axis, values)) for quantity, values in curve.items()}


def lookup(table, l, vds, vsb, *, w=None, vgs=None, gm_id=None, id_per_w=None):
    keys = {name: value for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_per_w", id_per_w)) if value is not None}
    if len(keys) != 1:
        raise TableError("give exactly one key of vgs, gm_id or id_per_w")
    (key, value), = keys.items()
    width = table.record["width_um"]
    w = width if w is None else w
    lengths = table.axes["l_um"]
    lower, upper, _ = bracket(lengths, l, "l")

    # weigh the two lengths in 1/L, as the kit's binned parameters vary with 1/L
    weight = (1 / l - 1 / lengths[lower]) / (1 / lengths[upper] - 1 / lengths[lower])
    weight = float(min(max(weight, 0.0), 1.0))

    # a length of zero weight is left out, so that a request on a grid length is not refused by its neighbour
    normalised = []
    shares = [(index, share) for index, share in ((lower, 1 - weight), (upper, weight)) if share > 0]
    for index, _ in shares:
        length = float(lengths[index])
        curve = curves(table, index, vsb, vds)
        wanted = value * l / length if key == "id_per_w" else value
        gate = gate_voltage(table, curve, key, wanted)
        values = at_gate(table, curve, gate)
        current = values["id"] * width
        normalised.append({
            "vgs": gate,
            "id_l_w": values["id"] * length,
            "gm_id": values["gm"] / current,
            "gmb_id": values["gmb"] / current,
            "gds_l": values["gds"] / width * length,
            "cgg_wl": values["cgg"] / (width * length),
            "cgd_w": values["cgd"] / width,
            "vth": values["vth"],
            "vdsat": values["vdsat"],
        })
    mixed = {name: sum(values[name] * share for values, (_, share) in zip(normalised, shares)) for name in normalised[0]}
    current = mixed["id_l_w"] / l * w
    return Point(vgs=mixed["vgs"], id=current, gm=mixed["gm_id"] * current, gds=mixed["gds_l"] / l * w,
                 gmb=mixed["gmb_id"] * current, cgg=mixed["cgg_wl"] * w * l, cgd=mixed["cgd_w"] * w,
                 vth=mixed["vth"], vdsat=mixed["vdsat"])
