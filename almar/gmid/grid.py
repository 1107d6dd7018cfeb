DEVICES = {
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "polarity": "n"},
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "polarity": "p"},
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)
VDS = (0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.65, 2.2, 3.0, 3.63)
VSB = (0.0, 0.3, 0.6, 0.9, 1.2)
VGS_STOP = 3.65
VGS_STEP = 0.025
VGS_POINTS = int(round(VGS_STOP / VGS_STEP)) + 1
WIDTH_UM = 5.0
SEED = 1

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat")


def vgs_axis():
    return tuple(round(index * VGS_STEP, 4) for index in range(VGS_POINTS))


def table_name(process, temperature):
    return f"{process}_{temperature}"


def all_tables():
    return [(device, process, temperature)
            for device in DEVICES for process in PROCESSES for temperature in TEMPERATURES]
