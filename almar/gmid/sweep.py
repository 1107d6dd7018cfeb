import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from almar.gmid import grid
from almar.gmid.lookup import table_axes, table_record, write_table

LIBRARY = "libs.tech/combined/sky130.lib.spice"
DONE = "almar sweep complete"
PARAMETERS = ("gm", "gds", "gmbs", "cgg", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat")


class SweepError(RuntimeError):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = Path(root) / "sky130A" / LIBRARY
    if not path.is_file():
        raise SweepError(f"no model library at {path}")
    return path


def number(value):
    return f"{value:g}"


def instance(device, index):
    return f"m.xm{index}.m{grid.DEVICES[device]['model']}"


def vectors(device, index):
    names = [f"vd{index}#branch"]
    names += [f"@{instance(device, index)}[{parameter}]" for parameter in PARAMETERS]
    return names


def deck(device, process, temperature, library=None):
    library = library or kit_library()
    model = grid.DEVICES[device]["model"]
    sign = 1 if grid.DEVICES[device]["polarity"] == "n" else -1
    lines = [f"* almar gm/ID sweep of {model} at {process}, {temperature} C",
             f".lib {library} {process}",
             f".temp {temperature}",
             "vg g 0 0",
             "vd d 0 0",
             "vb b 0 0"]
    for index, length in enumerate(grid.LENGTHS_UM):
        lines.append(f"vd{index} d d{index} 0")
        lines.append(f"xm{index} d{index} g 0 b {model} W={number(grid.WIDTH_UM)} L={number(length)} nf=1")
    saved = [name for index in range(len(grid.LENGTHS_UM)) for name in vectors(device, index)]
    lines.append(".save " + " ".join(saved))

    stop = sign * grid.VGS_STOP
    step = sign * grid.VGS_STEP
    body_sign = "-" if sign > 0 else ""
    drain_sign = "" if sign > 0 else "-"
    lines += [".control",
              "set num_threads=1",
              f"set rndseed={grid.SEED}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"foreach vsb {' '.join(number(v) for v in grid.VSB)}",
              f"  foreach vds {' '.join(number(v) for v in grid.VDS)}",
              f"    alter vb dc = {body_sign}$vsb",
              f"    alter vd dc = {drain_sign}$vds",
              f"    dc vg 0 {number(stop)} {number(step)}",
              "    wrdata sweep_{$vsb}_{$vds}.txt " + " ".join(saved),
              "    destroy all",
              "  end",
              "end",
              f"echo {DONE}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_block(path, device):
    if not path.is_file():
        raise SweepError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SweepError(f"{path.name}: unreadable data ({error})") from None
    if data.shape != (grid.VGS_POINTS, len(header)):
        raise SweepError(f"{path.name}: {data.shape[0]} rows of {data.shape[1] if data.ndim == 2 else 0} columns, "
                         f"expected {grid.VGS_POINTS} of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path.name}: holds values that are not finite")
    columns = {name: data[:, position] for position, name in enumerate(header)}
    sweep = np.abs(columns["v-sweep"])
    if not np.allclose(sweep, grid.vgs_axis(), atol=1e-6):
        raise SweepError(f"{path.name}: the V_GS axis differs from the grid")
    block = {quantity: np.empty((len(grid.LENGTHS_UM), grid.VGS_POINTS)) for quantity in grid.QUANTITIES}
    for index in range(len(grid.LENGTHS_UM)):
        def column(parameter):
            name = f"@{instance(device, index)}[{parameter}]"
            if name not in columns:
                raise SweepError(f"{path.name}: no column {name}")
            return columns[name]

        current = columns.get(f"vd{index}#branch")
        if current is None:
            raise SweepError(f"{path.name}: no column vd{index}#branch")
        block["id"][index] = np.abs(current) / grid.WIDTH_UM
        block["gm"][index] = np.abs(column("gm"))
        block["gds"][index] = np.abs(column("gds"))
        block["gmb"][index] = np.abs(column("gmbs"))
        block["cgg"][index] = column("cgg") + column("cgso") + column("cgdo") + column("cgbo")
        block["cgd"][index] = column("cgdo") - column("cgd")
        block["vth"][index] = np.abs(column("vth"))
        block["vdsat"][index] = np.abs(column("vdsat"))
    return block


def collect(folder, device):
    shape = (len(grid.LENGTHS_UM), len(grid.VSB), len(grid.VDS), grid.VGS_POINTS)
    arrays = {quantity: np.empty(shape) for quantity in grid.QUANTITIES}
    for body_index, vsb in enumerate(grid.VSB):
        for drain_index, vds in enumerate(grid.VDS):
            block = read_block(folder / f"sweep_{number(vsb)}_{number(vds)}.txt", device)
            for quantity in grid.QUANTITIES:
                arrays[quantity][:, body_index, drain_index, :] = block[quantity]
    return arrays


def run(device, process, temperature, build="build/tables", ngspice="ngspice"):
    if device not in grid.DEVICES:
        raise SweepError(f"unknown device {device} (known: {', '.join(grid.DEVICES)})")
    if process not in grid.PROCESSES:
        raise SweepError(f"unknown process {process} (known: {', '.join(grid.PROCESSES)})")
    build = Path(build)
    name = grid.table_name(process, temperature)
    folder = build / "runs" / f"{device}_{name}"
    target = build / device / f"{name}.npz"
    target.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(device, process, temperature))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SweepError(f"{device} {name}: ngspice exited with {result.returncode} (see {folder}/ngspice.log)")
    if DONE not in text:
        raise SweepError(f"{device} {name}: ngspice stopped before the end of the sweep (see {folder}/ngspice.log)")
    for line in text.splitlines():
        if line.lower().startswith("error"):
            raise SweepError(f"{device} {name}: ngspice reported '{line.strip()}'")

    arrays = collect(folder, device)
    return write_table(target, table_record(device, process, temperature), table_axes(), arrays)
