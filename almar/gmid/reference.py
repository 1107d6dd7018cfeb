import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from almar.gmid import grid
from almar.gmid.sweep import kit_library

# the gate current at this frequency gives C_gg apart from the operating-point capacitances
GATE_FREQUENCY_HZ = 1e6
PARAMETERS = ("id", "isub", "gm", "gds", "gmbs", "vth", "vdsat")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ReferenceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bias:
    device: str
    process: str
    temperature: int
    w: float
    l: float
    vgs: float
    vds: float
    vsb: float


@dataclass(frozen=True)
class Operating:
    id: float
    isub: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    vth: float
    vdsat: float

    @property
    def gm_id(self):
        return self.gm / self.id


def instance(bias, index):
    return f"m.x{index}.m{grid.DEVICES[bias.device]['model']}"


def deck(biases, process, temperature, library=None):
    library = library or kit_library()
    lines = [f"* almar single-device reference at {process}, {temperature} C",
             f".lib {library} {process}",
             f".temp {temperature}"]
    for index, bias in enumerate(biases):
        sign = 1 if grid.DEVICES[bias.device]["polarity"] == "n" else -1
        model = grid.DEVICES[bias.device]["model"]
        lines += [f"vg{index} g{index} 0 dc {sign * bias.vgs:.6g} ac 1",
                  f"vd{index} d{index} 0 {sign * bias.vds:.6g}",
                  f"vb{index} b{index} 0 {-sign * bias.vsb:.6g}",
                  f"x{index} d{index} g{index} 0 b{index} {model} W={bias.w:g} L={bias.l:g} nf=1"]
    lines += [".control", "set num_threads=1", f"set rndseed={grid.SEED}", "op"]
    for index, bias in enumerate(biases):
        name = instance(bias, index)
        lines.append("print " + " ".join(f"@{name}[{parameter}]" for parameter in PARAMETERS))
    lines.append(f"ac lin 1 {GATE_FREQUENCY_HZ:g} {GATE_FREQUENCY_HZ:g}")
    for index in range(len(biases)):
        lines.append(f"let cgg{index} = imag(vg{index}#branch) / (2 * pi * {GATE_FREQUENCY_HZ:g})")
        lines.append(f"print cgg{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(output, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", output, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise ReferenceError(f"ngspice printed {name} {len(found)} times, expected once")
    value = float(found[0])
    if not math.isfinite(value):
        raise ReferenceError(f"ngspice printed {name} = {value}")
    return value


def parse(output, biases):
    results = []
    for index, bias in enumerate(biases):
        name = instance(bias, index)
        values = {parameter: printed(output, f"@{name}[{parameter}]") for parameter in PARAMETERS}
        # the gate source delivers the charging current, so its branch current is -jwC
        cgg = -printed(output, f"cgg{index}")
        results.append(Operating(id=abs(values["id"]), isub=abs(values["isub"]), gm=abs(values["gm"]),
                                 gds=abs(values["gds"]), gmb=abs(values["gmbs"]), cgg=cgg,
                                 vth=abs(values["vth"]), vdsat=abs(values["vdsat"])))
    return results


def run_corner(folder, biases, process, temperature, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reference.sp").write_text(deck(biases, process, temperature))
    result = subprocess.run([ngspice, "-b", "reference.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    (folder / "reference.log").write_text(output)
    if result.returncode != 0:
        raise ReferenceError(f"{folder}: ngspice exited with {result.returncode}")
    for line in output.splitlines():
        if line.lower().startswith("error"):
            raise ReferenceError(f"{folder}: ngspice reported '{line.strip()}'")
    return parse(output, biases)


def simulate(biases, folder, jobs=None, ngspice="ngspice"):
    """Operating points of single devices, one ngspice run for each process and temperature."""
    biases = list(biases)
    corners = sorted({(bias.process, bias.temperature) for bias in biases})
    groups = {corner: [index for index, bias in enumerate(biases) if (bias.process, bias.temperature) == corner]
              for corner in corners}
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(corners) or 1))

    def one(corner):
        process, temperature = corner
        chosen = [biases[index] for index in groups[corner]]
        return run_corner(Path(folder) / f"{process}_{temperature}", chosen, process, temperature, ngspice)

    results = [None] * len(biases)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner, found in zip(corners, pool.map(one, corners)):
            for index, operating in zip(groups[corner], found):
                results[index] = operating
    return results
