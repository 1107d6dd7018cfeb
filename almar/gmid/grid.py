DEVICES = {
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "polarity": "n"},
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "polarity": "p"},
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

WIDTHS_UM = (2.0, 5.0)

# ngspice serves a length on a bin edge from the shorter bin and one 5 nm longer from the next, whose
# figures differ by up to 20 %, so each edge is swept on both sides and no interpolation crosses it
LENGTH_EDGES_UM = (0.6, 0.8, 1.0, 2.0, 4.0)
EDGE_STEP_UM = 0.005
LENGTHS_UM = (0.5, 0.525, 0.55, 0.575, 0.6, 0.605, 0.7, 0.8, 0.805, 0.9, 0.95, 1.0, 1.005, 1.25, 1.5, 1.75, 1.9, 2.0,
              2.005, 2.1, 2.5, 3.0, 4.0, 4.005, 5.0, 6.0, 8.0)
VDS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.575, 0.65, 0.8, 0.9, 1.0, 1.2, 1.4, 1.65, 1.9, 2.2, 2.6, 3.0, 3.63)
VSB = (0.0, 0.3, 0.6, 0.9, 1.2)
VGS_STOP = 3.65
VGS_STEP = 0.025
VGS_POINTS = int(round(VGS_STOP / VGS_STEP)) + 1
SEED = 1

QUANTITIES = ("id", "isub", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat")


def vgs_axis():
    return tuple(round(index * VGS_STEP, 4) for index in range(VGS_POINTS))


def table_name(process, temperature):
    return f"{process}_{temperature}"


def all_tables():
    return [(device, process, temperature)
            for device in DEVICES for process in PROCESSES for temperature in TEMPERATURES]


def sweep_devices():
    return [(width, length) for width in WIDTHS_UM for length in LENGTHS_UM]
