import os
import shutil
import subprocess
from pathlib import Path

# the parameter files name the typical resistor and capacitor corner nom and the rescap files typical
PARAMETER_NAMES = {"nominal": "nom", "high": "high", "low": "low"}
RESCAP_NAMES = {"nominal": "typical", "high": "high", "low": "low"}


class RunError(RuntimeError):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A" / "libs.tech"


def run_deck(folder, name, text, program="ngspice", kit=None):
    """One batch run of a deck in a fresh folder of its own, on one thread, with the kit's start file.
    Returns the exit status, the output and the log's path."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spinit = (kit or kit_folder()) / "ngspice" / "spinit"
    try:
        shutil.copyfile(spinit, folder / ".spiceinit")
    except OSError as error:
        raise RunError(f"cannot copy the kit's ngspice start file ({error})") from None
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise RunError(f"{program} cannot be run ({error})") from None
    return result.returncode, log.read_text(errors="replace"), log


def corner_header(corner, kit=None):
    """The kit lines of a corner, as sign-off writes them ahead of a deck."""
    combined = (kit or kit_folder()) / "combined"
    process, res, cap = corner.process, corner.passives.res, corner.passives.cap
    if res not in RESCAP_NAMES or cap not in RESCAP_NAMES:
        raise RunError(f"corner {corner.name}: res {res} or cap {cap} is not one of {', '.join(RESCAP_NAMES)}")
    rescap = f"res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{PARAMETER_NAMES[res]}.spice",
             f"continuous/parameters_cap_{PARAMETER_NAMES[cap]}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            raise RunError(f"corner {corner.name}: the kit has no {combined / name}")
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {combined / name}" for name in files]
    return lines + [".option seed=1", f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}"]
