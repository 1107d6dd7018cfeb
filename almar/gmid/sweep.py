import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from almar.gmid import grid
from almar.gmid.lookup import table_axes, table_record, write_table

LIBRARY = "libs.tech/combined/sky130.lib.spice"
DONE = "almar sweep complete"
PARAMETERS = ("id", "isub", "gm", "gds", "gmbs", "cgg", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat")
SWEEP = "v-sweep"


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
    return [f"@{instance(device, index)}[{parameter}]" for parameter in PARAMETERS]


def block_name(vsb, vds):
    return f"sweep_{number(vsb)}_{number(vds)}.raw"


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
    devices = grid.sweep_devices()
    for index, (width, length) in enumerate(devices):
        lines.append(f"xm{index} d g 0 b {model} W={number(width)} L={number(length)} nf=1")
    saved = [name for index in range(len(devices)) for name in vectors(device, index)]
    lines.append(".save " + " ".join(saved))

    stop = sign * grid.VGS_STOP
    step = sign * grid.VGS_STEP
    body_sign = "-" if sign > 0 else ""
    drain_sign = "" if sign > 0 else "-"
    lines += [".control",
              "set num_threads=1",
              f"set rndseed={grid.SEED}",
              "set filetype=binary",
              f"foreach vsb {' '.join(number(v) for v in grid.VSB)}",
              f"  foreach vds {' '.join(number(v) for v in grid.VDS)}",
              f"    alter vb dc = {body_sign}$vsb",
              f"    alter vd dc = {drain_sign}$vds",
              f"    dc vg 0 {number(stop)} {number(step)}",
              # a bare write takes every saved vector; naming all of them took half of the run's time
              "    write sweep_{$vsb}_{$vds}.raw",
              "    destroy all",
              "  end",
              "end",
              f"echo {DONE}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Names and data of an ngspice binary raw file holding one real plot."""
    if not path.is_file():
        raise SweepError(f"{path.name} was not written")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise SweepError(f"{path.name}: no binary section")
    header = content[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise SweepError(f"{path.name}: unreadable variable line '{line.strip()}'")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key] = value.strip()
    if fields.get("Flags") != "real":
        raise SweepError(f"{path.name}: flags '{fields.get('Flags')}', expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SweepError(f"{path.name}: no variable or point count in the header") from None
    if count != len(names):
        raise SweepError(f"{path.name}: {len(names)} variables listed, header says {count}")
    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SweepError(f"{path.name}: {len(body)} bytes of data, expected {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    # ngspice wraps current vectors as i(...) and the sweep as v(v-sweep)
    names = [name[2:-1] if name[:2] in ("i(", "v(") and name.endswith(")") else name for name in names]
    return names, data


def read_block(path, device):
    names, data = read_raw(path)
    if data.shape[0] != grid.VGS_POINTS:
        raise SweepError(f"{path.name}: {data.shape[0]} points, expected {grid.VGS_POINTS}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path.name}: holds values that are not finite")
    columns = dict(zip(names, data.T))
    if SWEEP not in columns:
        raise SweepError(f"{path.name}: no column {SWEEP}")
    if not np.allclose(np.abs(columns[SWEEP]), grid.vgs_axis(), atol=1e-6):
        raise SweepError(f"{path.name}: the V_GS axis differs from the grid")
    devices = grid.sweep_devices()
    block = {quantity: np.empty((len(devices), grid.VGS_POINTS)) for quantity in grid.QUANTITIES}
    for index, (width, _) in enumerate(devices):
        def column(parameter):
            name = f"@{instance(device, index)}[{parameter}]"
            if name not in columns:
                raise SweepError(f"{path.name}: no column {name}")
            return columns[name]

        block["id"][index] = np.abs(column("id")) / width
        block["isub"][index] = np.abs(column("isub")) / width
        block["gm"][index] = np.abs(column("gm")) / width
        block["gds"][index] = np.abs(column("gds")) / width
        block["gmb"][index] = np.abs(column("gmbs")) / width
        block["cgg"][index] = (column("cgg") + column("cgso") + column("cgdo") + column("cgbo")) / width
        block["cgd"][index] = (column("cgdo") - column("cgd")) / width
        block["vth"][index] = np.abs(column("vth"))
        block["vdsat"][index] = np.abs(column("vdsat"))
    return block


def collect(folder, device):
    widths, lengths = len(grid.WIDTHS_UM), len(grid.LENGTHS_UM)
    shape = (widths, lengths, len(grid.VSB), len(grid.VDS), grid.VGS_POINTS)
    arrays = {quantity: np.empty(shape) for quantity in grid.QUANTITIES}
    for body_index, vsb in enumerate(grid.VSB):
        for drain_index, vds in enumerate(grid.VDS):
            block = read_block(folder / block_name(vsb, vds), device)
            for quantity in grid.QUANTITIES:
                arrays[quantity][:, :, body_index, drain_index, :] = block[quantity].reshape(
                    widths, lengths, grid.VGS_POINTS)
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
    path = write_table(target, table_record(device, process, temperature), table_axes(), arrays)

    # the raw sweeps are many times the table's size, so only the deck and the log stay
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return path
