from almar.devices import Resistor
from almar.layout import layers
from almar.layout.geometry import Box, Canvas, nm
from almar.layout.primitives import IMPLANT_ENCLOSURE, LI_ENCLOSURE, MCON, MET1_ENCLOSURE, cut_positions, tap_ring

MARKERS = {
    "sky130_fd_pr__res_high_po_0p35": layers.RPM,
    "sky130_fd_pr__res_xhigh_po_0p35": layers.URPM,
}

WIDTH = 350
SPACE = 480
PITCH = WIDTH + SPACE
CONTACT_WIDTH = 190
CONTACT_LENGTH = 2000
POLY_END = 80
MCON_SPACE = 190
NPC_ENCLOSURE = 95
MARKER_ENCLOSURE = 200
MARKER_MIN_WIDTH = 1270
RING_CLEARANCE = 480
RING_WIDTH = 340
# the shortest body that Magic's generator draws
MIN_SEGMENT = 0.5


def resistor_of(cell):
    devices = list(cell.devices)
    if cell.instances or len(devices) != 1 or not isinstance(devices[0], Resistor):
        raise ValueError(f"resistor layout of cell {cell.name}: expected exactly one Resistor, "
                         f"found {len(devices)} devices and {len(cell.instances)} instances")
    resistor = devices[0]
    if resistor.model not in MARKERS:
        raise ValueError(f"resistor layout of cell {cell.name}: model {resistor.model} of {resistor.name} "
                         f"is not drawn (known: {', '.join(sorted(MARKERS))})")
    if resistor.multiplier != 1:
        raise ValueError(f"resistor layout of cell {cell.name}: {resistor.name} has multiplier "
                         f"{resistor.multiplier}, and only 1 is drawn")
    return resistor


def draw_head(canvas, x, low, high):
    """Contact, li, mcon and met1 over one end of a segment, whose contact runs from low to high."""
    middle = x + WIDTH // 2
    canvas.add(layers.LICON, Box(middle - CONTACT_WIDTH // 2, low, middle + CONTACT_WIDTH // 2, high))
    canvas.add(layers.LI, Box(x, low - LI_ENCLOSURE, x + WIDTH, high + LI_ENCLOSURE))
    for y in cut_positions(low, high, MCON, MCON_SPACE, MET1_ENCLOSURE):
        canvas.add(layers.MCON, Box(middle - MCON // 2, y - MCON // 2, middle + MCON // 2, y + MCON // 2))
    return Box(x, low, x + WIDTH, high)


def draw(cell):
    resistor = resistor_of(cell)
    count = resistor.segments
    length = nm(resistor.l)
    if resistor.l < MIN_SEGMENT:
        raise ValueError(f"resistor layout of cell {cell.name}: {resistor.name} has segments of {resistor.l:g} um, "
                         f"shorter than {MIN_SEGMENT:g} um")
    canvas = Canvas(cell.name)

    # segments and their heads
    heads = []
    for index in range(count):
        x = index * PITCH
        canvas.add(layers.POLY, Box(x, -CONTACT_LENGTH - POLY_END, x + WIDTH, length + CONTACT_LENGTH + POLY_END))
        canvas.add(layers.POLYRES, Box(x, 0, x + WIDTH, length))
        bottom = draw_head(canvas, x, -CONTACT_LENGTH, 0)
        top = draw_head(canvas, x, length, length + CONTACT_LENGTH)
        heads.append((bottom, top))
    poly = Box(0, -CONTACT_LENGTH - POLY_END, (count - 1) * PITCH + WIDTH, length + CONTACT_LENGTH + POLY_END)

    # series joints, alternately at the top and the bottom
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        canvas.add(layers.MET1, heads[index][end].union(heads[index + 1][end]))
    plus = heads[0][0]
    minus = heads[-1][1] if count % 2 == 1 else heads[-1][0]
    for head in (plus, minus):
        canvas.add(layers.MET1, head)

    # implants and markers
    canvas.add(layers.NPC, poly.grow(NPC_ENCLOSURE))
    marker = poly.grow(MARKER_ENCLOSURE)
    if marker.width < MARKER_MIN_WIDTH:
        marker = marker.grow(-(-(MARKER_MIN_WIDTH - marker.width) // 10) * 5, 0)
    canvas.add(MARKERS[resistor.model], marker)

    # The body's implant takes in the ring, so that no narrow gap is left between it and the ring's own.
    inner = poly.grow(RING_CLEARANCE)
    outer = tap_ring(canvas, inner, RING_WIDTH, "p")
    canvas.add(layers.PSDM, outer.grow(IMPLANT_ENCLOSURE))

    # pins
    for net, head in ((resistor.plus, plus), (resistor.minus, minus)):
        canvas.add(layers.PIN[layers.MET1], head)
        canvas.label(net, layers.LABEL[layers.MET1], head.center_x, head.center_y)
    pin = Box(outer.left, inner.center_y - RING_WIDTH // 2, inner.left, inner.center_y + RING_WIDTH // 2)
    canvas.add(layers.PIN[layers.MET1], pin)
    canvas.label(resistor.bulk, layers.LABEL[layers.MET1], pin.center_x, pin.center_y)
    return canvas
