from almar.layout import layers
from almar.layout.geometry import Box, centered

LICON = 170
LICON_SPACE = 200
MCON = 170
VIA1 = 150
VIA2 = 200

GATE_TO_CONTACT = 150
END_CONTACT_TO_EDGE = 100
INNER_STRIP = LICON + 2 * GATE_TO_CONTACT
END_STRIP = GATE_TO_CONTACT + LICON + END_CONTACT_TO_EDGE
CONTACT_TO_DIFF_END = 120

LI_ENCLOSURE = 80
MET1_ENCLOSURE = 60
ENDCAP = 300
POLY_ENCLOSURE = 100
NPC_ENCLOSURE = 100
IMPLANT_ENCLOSURE = 125
HVNTM_ENCLOSURE = 185
HVI_ENCLOSURE = 300


def grid(value):
    return int(round(value / 5.0)) * 5


def cut_positions(low, high, size, space, margin):
    """Centres of a row of cuts of one size between low and high, with margin kept at each end."""
    room = high - low - 2 * margin
    if room < size:
        raise ValueError(f"no room for a {size} nm cut between {low} and {high}")
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = low + margin + (room - span) // 2 + size // 2
    return [grid(first + index * (size + space)) for index in range(count)]


def contact_column(canvas, x, bottom, top, with_met1=True):
    """A column of licon on diffusion, strapped on li and, where asked, on met1 through mcon."""
    centres = cut_positions(bottom, top, LICON, LICON_SPACE, CONTACT_TO_DIFF_END)
    for y in centres:
        canvas.add(layers.LICON, centered(x, y, LICON, LICON))
    low = centres[0] - LICON // 2
    high = centres[-1] + LICON // 2
    canvas.add(layers.LI, Box(x - LICON // 2 - LI_ENCLOSURE, low - LI_ENCLOSURE,
                              x + LICON // 2 + LI_ENCLOSURE, high + LI_ENCLOSURE))
    if with_met1:
        for y in centres:
            canvas.add(layers.MCON, centered(x, y, MCON, MCON))
        canvas.add(layers.MET1, Box(x - MCON // 2 - MET1_ENCLOSURE, low - MET1_ENCLOSURE,
                                    x + MCON // 2 + MET1_ENCLOSURE, high + MET1_ENCLOSURE))
    return Box(x - LICON // 2 - LI_ENCLOSURE, low - LI_ENCLOSURE, x + LICON // 2 + LI_ENCLOSURE, high + LI_ENCLOSURE)


def gate_contacts(canvas, left, right, y):
    """Two poly licons across a gate of one finger, centred on y; the poly pad is drawn by the caller."""
    middle = (left + right) // 2
    pitch = LICON + LICON_SPACE
    if right - left >= 2 * LICON + LICON_SPACE + 2 * POLY_ENCLOSURE:
        xs = [middle - pitch // 2, middle + pitch // 2]
    else:
        xs = [middle]
    for x in xs:
        canvas.add(layers.LICON, centered(x, y, LICON, LICON))
    return xs


def via_stack(canvas, x, y, bottom, top):
    """Cuts and pads from one layer up to another at one point: 'li', 'met1', 'met2' or 'met3'."""
    order = ["li", "met1", "met2", "met3"]
    pads = {"met1": 400, "met2": 400, "met3": 500}
    cuts = {"li": (layers.MCON, MCON), "met1": (layers.VIA1, VIA1), "met2": (layers.VIA2, VIA2)}
    metals = {"met1": layers.MET1, "met2": layers.MET2, "met3": layers.MET3}
    for lower, upper in zip(order[order.index(bottom):order.index(top)], order[order.index(bottom) + 1:order.index(top) + 1]):
        layer, size = cuts[lower]
        canvas.add(layer, centered(x, y, size, size))
        canvas.add(metals[upper], centered(x, y, pads[upper], pads[upper]))


def mos_island(canvas, x0, y0, width, length, gates):
    """One diffusion island of fingers side by side.

    gates lists each finger's gate as (name, side), where side is 'up', 'down' or None and says
    where its poly runs on to a contact band; the caller draws the bands. Returns the strip
    centres and the finger boxes."""
    pitch = length + INNER_STRIP
    count = len(gates)
    right = x0 + 2 * END_STRIP + count * length + (count - 1) * INNER_STRIP
    diffusion = canvas.add(layers.DIFF, Box(x0, y0, right, y0 + width))

    fingers = []
    for index in range(count):
        left = x0 + END_STRIP + index * pitch
        fingers.append(Box(left, y0, left + length, y0 + width))

    strips = [x0 + END_STRIP - GATE_TO_CONTACT - LICON // 2]
    for index in range(1, count):
        strips.append((fingers[index - 1].right + fingers[index].left) // 2)
    strips.append(fingers[-1].right + GATE_TO_CONTACT + LICON // 2)
    strips = [grid(x) for x in strips]
    return diffusion, strips, fingers


def island_strips(count):
    """Source and drain strip of each finger, with the source on the even strips as mos_island's users draw it."""
    return [(index, index + 1) if index % 2 == 0 else (index + 1, index) for index in range(count)]


def strip_share(strip, count, width):
    """Area (nm2) and perimeter (nm) of a strip that one finger takes: an end strip whole, an inner strip half.

    The perimeter runs all round the strip, gate edges included, because every bin of the kit's g5v0d10v5
    models has perMod = 1, and Magic extracts it so."""
    if strip in (0, count):
        return END_STRIP * width, 2 * (END_STRIP + width)
    return INNER_STRIP * width // 2, INNER_STRIP + width


def finger_diffusion(width, count):
    """ad, as, pd and ps of each finger in um2 and um, from a finger width in nm."""
    figures = []
    for source, drain in island_strips(count):
        drain_area, drain_perimeter = strip_share(drain, count, width)
        source_area, source_perimeter = strip_share(source, count, width)
        figures.append({"ad": drain_area / 1e6, "as": source_area / 1e6,
                        "pd": drain_perimeter / 1e3, "ps": source_perimeter / 1e3})
    return figures


def tap_ring(canvas, inner, width, kind="p"):
    """A closed ring of tap with its implant, contacted on li and met1 all round."""
    outer = inner.grow(width)
    sides = [
        Box(outer.left, outer.bottom, outer.right, inner.bottom),
        Box(outer.left, inner.top, outer.right, outer.top),
        Box(outer.left, inner.bottom, inner.left, inner.top),
        Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    implant = layers.PSDM if kind == "p" else layers.NSDM
    for side in sides:
        canvas.add(layers.TAP, side)
        canvas.add(layers.LI, side)
        canvas.add(layers.MET1, side)
    for side in sides:
        canvas.add(implant, side.grow(IMPLANT_ENCLOSURE))
    half = width // 2
    middle_bottom = inner.bottom - half
    middle_top = inner.top + half
    middle_left = inner.left - half
    middle_right = inner.right + half
    margin = half + 100
    for x in cut_positions(outer.left, outer.right, LICON, 330, margin):
        for y in (middle_bottom, middle_top):
            canvas.add(layers.LICON, centered(x, y, LICON, LICON))
            canvas.add(layers.MCON, centered(x, y, MCON, MCON))
    for y in cut_positions(outer.bottom, outer.top, LICON, 330, margin + width):
        for x in (middle_left, middle_right):
            canvas.add(layers.LICON, centered(x, y, LICON, LICON))
            canvas.add(layers.MCON, centered(x, y, MCON, MCON))
    return outer
