from almar.devices import Capacitor, Mos, Resistor
from almar.layout import gds


def generator(cell):
    kinds = {type(device) for device in cell.devices}
    if kinds == {Mos}:
        from almar.layout.mos_group import draw
    elif kinds == {Capacitor}:
        from almar.layout.capacitor import draw
    elif kinds == {Resistor}:
        from almar.layout.resistor import draw
    else:
        raise ValueError(f"no layout generator for cell {cell.name}")
    return draw


def draw(cell):
    return gds.library(generator(cell)(cell))
