import math

from almar.devices import Capacitor
from almar.layout import layers
from almar.layout.geometry import Box, Canvas, bounding, centered, nm
from almar.layout.primitives import cut_positions, grid

MODEL = "sky130_fd_pr__cap_mim_m3_1"

UNIT_SPACE = 1200
PLATE_MARGIN = 200
VIA3 = 200
VIA3_SPACE = 200
VIA3_MARGIN = 200
PAD_INSET = 100
BAR_WIDTH = 500
SPINE_SPACE = 500
PIN_SIZE = 1000


def the_capacitor(cell):
    devices = list(cell.devices)
    if (len(devices) == 1 and not cell.instances and isinstance(devices[0], Capacitor)
            and devices[0].model == MODEL):
        return devices[0]
    held = [f"{type(device).__name__} {device.name}" for device in devices]
    held += [f"instance {instance.name}" for instance in cell.instances]
    raise ValueError(f"capacitor layout: cell {cell.name} must hold one Capacitor of model {MODEL} and nothing "
                     f"else, not {', '.join(held) or 'nothing'}")


def draw(cell):
    capacitor = the_capacitor(cell)
    width = nm(capacitor.w)
    length = nm(capacitor.l)
    # copies under m= are drawn as more units, which LVS merges in parallel with the rest
    count = capacitor.units * capacitor.multiplier
    columns = math.isqrt(count - 1) + 1
    canvas = Canvas(cell.name)

    # units and their top plate cuts
    units = []
    for index in range(count):
        row, column = divmod(index, columns)
        left = column * (width + UNIT_SPACE)
        bottom = row * (length + UNIT_SPACE)
        units.append(canvas.add(layers.CAPM, Box(left, bottom, left + width, bottom + length)))
    # Magic's extraction adds a capacitance between the plates wherever met4 lies over capm, so each top
    # plate is reached by one bar of cuts along its upper edge rather than a full pad
    bars = []
    for unit in units:
        bar = canvas.add(layers.MET4, Box(unit.left + PAD_INSET, unit.top - PAD_INSET - BAR_WIDTH,
                                          unit.right - PAD_INSET, unit.top - PAD_INSET))
        bars.append(bar)
        for x in cut_positions(unit.left, unit.right, VIA3, VIA3_SPACE, VIA3_MARGIN):
            canvas.add(layers.VIA3, centered(x, bar.center_y, VIA3, VIA3))

    # bottom plate with a pin tab on the left
    array = bounding(units)
    plate = canvas.add(layers.MET3, Box(array.left - PLATE_MARGIN - PIN_SIZE, array.bottom - PLATE_MARGIN,
                                        array.right + PLATE_MARGIN, array.top + PLATE_MARGIN))

    # top plate straps along each row, and a spine beyond the plate that joins the rows
    spine = Box(plate.right + SPINE_SPACE, bars[0].bottom, plate.right + SPINE_SPACE + BAR_WIDTH, bars[-1].top)
    for index, bar in enumerate(bars):
        column = index % columns
        last = column + 1 == columns or index + 1 == count
        if not last:
            canvas.add(layers.MET4, Box(bar.right, bar.bottom, bars[index + 1].left, bar.top))
        elif count > columns:
            canvas.add(layers.MET4, Box(bar.right, bar.bottom, spine.right, bar.top))
    if count > columns:
        canvas.add(layers.MET4, spine)

    # pins
    first = units[0]
    bottom_pin = Box(plate.left, first.bottom, plate.left + PIN_SIZE, first.bottom + min(PIN_SIZE, length))
    top_pin = bars[0]
    for net, metal, pin in ((capacitor.top, layers.MET4, top_pin), (capacitor.bottom, layers.MET3, bottom_pin)):
        canvas.add(layers.PIN[metal], pin)
        canvas.label(net, layers.LABEL[metal], grid(pin.center_x), grid(pin.center_y))
    return canvas
