from almar.circuit import Cell
from almar.devices import Mos

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PORTS = ("inp", "inn", "d1", "d2", "tail", "vss")
ROWS = ("ABBA", "BAAB")


def input_pair(fingers, w, l, model=NMOS):
    units = sum(len(row) for row in ROWS)
    if fingers % units:
        raise ValueError(f"input_pair: fingers = {fingers} must be a multiple of {units}, "
                         f"so each letter of {' over '.join(ROWS)} holds an even share of each device")
    devices = [
        Mos("M1", model, w=w, l=l, fingers=fingers, drain="d1", gate="inp", source="tail", bulk="vss"),
        Mos("M2", model, w=w, l=l, fingers=fingers, drain="d2", gate="inn", source="tail", bulk="vss"),
    ]
    for index in range(2 * len(ROWS)):
        devices.append(Mos(f"MD{index + 1}", model, w=w, l=l, drain="vss", gate="vss", source="vss", bulk="vss"))
    description = (
        f"Input pair M1 and M2 of the amplifier in common centroid, rows {' over '.join(ROWS)}, "
        f"with one dummy finger at each end of each row and the array in one p+ ring on vss. "
        f"Each device takes {fingers} fingers of W {w:g} um and L {l:g} um.")
    return Cell("input_pair", PORTS, devices, description=description)
