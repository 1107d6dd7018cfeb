import tomllib
from dataclasses import dataclass
from pathlib import Path

from almar.gmid.lookup import TableError, lookup, open_table

MARGIN_V = 0.150


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: int


def corners_from_limits(path):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read the corners ({error})") from None
    corners = [Corner(entry["name"], entry["process"], int(entry["temp"])) for entry in limits.get("corner", [])]
    if not corners:
        raise TableError(f"{path}: no [[corner]] entries")
    return corners


def diode_point(table, l, w, current, vsb=0.0, fingers=1, steps=20):
    """A diode-connected device carrying current, found by setting V_DS to V_GS until they agree."""
    vds = 1.0
    for _ in range(steps):
        point = lookup(table, l, vds, vsb, w=w, fingers=fingers, id_per_w=current / (w * fingers))
        if abs(point.vgs - vds) < 1e-5:
            return point
        vds = point.vgs
    raise TableError(f"diode at I_D = {current:g} A, W = {w:g} um, L = {l:g} um did not settle in {steps} steps")


def headroom(point, vds):
    return vds - (point.vdsat + MARGIN_V)


def least_headroom(model, w, l, current, vds, vsb, corners, root="build/tables", fingers=1):
    worst = None
    for corner in corners:
        table = open_table(model, corner.process, corner.temperature, root)
        point = lookup(table, l, vds, vsb, w=w, fingers=fingers, id_per_w=current / (w * fingers))
        margin = headroom(point, vds)
        if worst is None or margin < worst[1]:
            worst = (corner, margin, point)
    if worst is None:
        raise TableError("no corner to evaluate the headroom at")
    return worst
