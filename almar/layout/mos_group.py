from almar.devices import Mos
from almar.layout import layers
from almar.layout.geometry import Box, Canvas, bounding, nm
from almar.layout.primitives import (END_STRIP, ENDCAP, HVI_ENCLOSURE, HVNTM_ENCLOSURE, IMPLANT_ENCLOSURE,
                                     LI_ENCLOSURE, LICON, NPC_ENCLOSURE, POLY_ENCLOSURE, contact_column,
                                     gate_contacts, mos_island, tap_ring, via_stack)

ROWS = ("ABBA", "BAAB")
ROW_GAP = 1600
DIFF_GAP = 400
BAND_OFFSET = 635
TAP_CLEARANCE = 800
BAND_TO_TAP = 600
RING_WIDTH = 500
# met2 buses over a row, as (height, space), the narrower only where the wider leave no room
BUSES = ((400, 300), (300, 250))
BUS_MARGIN = 200
STRAP_WIDTH = 500
STRAP_PITCH = 1500
PIN_REACH = 1000
# the kit asks 0.33 um of n-well round a thick-oxide n+ tap; 0.4 um leaves room for the grid
WELL_ENCLOSURE = 400


def band_side(row, letter, shared_gate):
    """Where a finger's poly runs to its contact band: the middle band serves every finger of a shared gate."""
    if shared_gate:
        return "down" if row == 0 else "up"
    if letter == "B":
        return "down" if row == 0 else "up"
    return "up" if row == 0 else "down"


def draw_poly(canvas, finger, side, band_y, diffusion):
    pad = LICON // 2 + POLY_ENCLOSURE
    if side == "up":
        box = Box(finger.left, diffusion.bottom - ENDCAP, finger.right, band_y + pad)
    else:
        box = Box(finger.left, band_y - pad, finger.right, diffusion.top + ENDCAP)
    canvas.add(layers.POLY, box)


def draw_band(canvas, contact_xs, band_y):
    low = min(contact_xs) - LICON // 2
    high = max(contact_xs) + LICON // 2
    half = LICON // 2
    canvas.add(layers.LI, Box(low - LI_ENCLOSURE, band_y - half - LI_ENCLOSURE, high + LI_ENCLOSURE, band_y + half + LI_ENCLOSURE))
    canvas.add(layers.NPC, Box(low - NPC_ENCLOSURE, band_y - half - NPC_ENCLOSURE, high + NPC_ENCLOSURE, band_y + half + NPC_ENCLOSURE))
    return Box(low - LI_ENCLOSURE, band_y - half - LI_ENCLOSURE, high + LI_ENCLOSURE, band_y + half + LI_ENCLOSURE)


def unique(nets):
    found = []
    for net in nets:
        if net not in found:
            found.append(net)
    return found


def check_pair(cell, first, second):
    if first.model != second.model or first.w != second.w or first.l != second.l:
        raise ValueError(f"{cell.name} layout: {first.name} and {second.name} differ in model or size, "
                         f"so they cannot share the interleaved rows")
    # each letter holds an even count of fingers, so its drain strips are its own
    letters = sum(row.count("A") for row in ROWS)
    if first.fingers != second.fingers or first.fingers % (2 * letters):
        raise ValueError(f"{cell.name} layout: {first.name} and {second.name} need the same number of fingers, "
                         f"a multiple of {2 * letters} for the rows {' over '.join(ROWS)}")
    if first.source != second.source or first.bulk != second.bulk:
        raise ValueError(f"{cell.name} layout: {first.name} and {second.name} must share source and bulk "
                         f"to share diffusion")
    if first.polarity != second.polarity:
        raise ValueError(f"{cell.name} layout: {first.name} and {second.name} are of opposite polarity")


def draw_pair(cell, first, second):
    """Two matched devices interleaved in two rows (ABBA over BAAB) with end dummies, inside a tap ring on bulk.

    An NMOS pair sits in a p+ ring with hvntm over its diffusion; a PMOS pair sits in an n-well under an
    n+ ring. Dummies are tied to the bulk net."""
    check_pair(cell, first, second)
    devices = {"A": first, "B": second}
    polarity = first.polarity
    source = first.source
    bulk = first.bulk
    shared_gate = first.gate == second.gate
    bus_order = (first.drain, source, second.drain)
    strap_order = unique((first.drain, first.gate, source, second.gate, second.drain))
    width = nm(first.w)
    length = nm(first.l)
    per_letter = first.fingers // sum(row.count("A") for row in ROWS)
    for bus_height, bus_space in BUSES:
        stack = len(bus_order) * bus_height + (len(bus_order) - 1) * bus_space
        if width >= stack + 2 * BUS_MARGIN:
            break
    else:
        raise ValueError(f"{cell.name} layout: field w = {first.w:g} um of {first.name} leaves no room for "
                         f"{len(bus_order)} met2 buses over each row (at least {(stack + 2 * BUS_MARGIN) / 1000:g} um)")
    canvas = Canvas(cell.name)

    row_bottoms = [width + ROW_GAP, 0]
    bands = {
        "top": row_bottoms[0] + width + BAND_OFFSET,
        "middle": width + ROW_GAP // 2,
        "bottom": -BAND_OFFSET,
    }
    row_bands = [{"up": "top", "down": "middle"}, {"up": "middle", "down": "bottom"}]
    gate_of_band = {}

    dummy_width = 2 * END_STRIP + length
    main_left = dummy_width + DIFF_GAP
    band_contacts = {name: [] for name in bands}
    dummy_contacts = []
    diffusions = []
    buses = {}
    bus_vias = []

    for row, pattern in enumerate(ROWS):
        bottom = row_bottoms[row]
        letters = [letter for letter in pattern for _ in range(per_letter)]
        diffusion, strips, fingers = mos_island(canvas, main_left, bottom, width, length, letters)
        diffusions.append(diffusion)

        for finger, letter in zip(fingers, letters):
            band = row_bands[row][band_side(row, letter, shared_gate)]
            gate_of_band[band] = devices[letter].gate
            draw_poly(canvas, finger, band_side(row, letter, shared_gate), bands[band], diffusion)
            band_contacts[band] += gate_contacts(canvas, finger.left, finger.right, bands[band])

        strip_nets = []
        for index, x in enumerate(strips):
            if index % 2 == 0:
                strip_nets.append(source)
            else:
                strip_nets.append(devices[letters[index - 1]].drain)
            contact_column(canvas, x, diffusion.bottom, diffusion.top)

        first_bus = diffusion.center_y + stack // 2 - bus_height // 2
        for index, net in enumerate(bus_order):
            y = first_bus - index * (bus_height + bus_space)
            bus = canvas.add(layers.MET2, Box(strips[0] - 200, y - bus_height // 2, strips[-1] + 200, y + bus_height // 2))
            buses[(row, net)] = bus
            for x, strip_net in zip(strips, strip_nets):
                if strip_net == net:
                    bus_vias.append((x, y))

        outer_side = "up" if row == 0 else "down"
        band_y = bands[row_bands[row][outer_side]]
        for dummy_left in (0, diffusion.right + DIFF_GAP):
            island, dummy_strips, dummy_fingers = mos_island(canvas, dummy_left, bottom, width, length, ["dummy"])
            diffusions.append(island)
            draw_poly(canvas, dummy_fingers[0], outer_side, band_y, island)
            contacts = gate_contacts(canvas, dummy_fingers[0].left, dummy_fingers[0].right, band_y)
            dummy_contacts.append((contacts, band_y, island))
            for x in dummy_strips:
                contact_column(canvas, x, island.bottom, island.top, with_met1=False)

    for x, y in bus_vias:
        via_stack(canvas, x, y, "met1", "met2")

    band_boxes = {name: draw_band(canvas, xs, bands[name]) for name, xs in band_contacts.items() if xs}
    dummy_bands = [(draw_band(canvas, xs, y), island) for xs, y, island in dummy_contacts]

    array = bounding(diffusions)
    inner = Box(array.left - TAP_CLEARANCE,
                bands["bottom"] - LICON // 2 - POLY_ENCLOSURE - BAND_TO_TAP,
                array.right + TAP_CLEARANCE,
                bands["top"] + LICON // 2 + POLY_ENCLOSURE + BAND_TO_TAP)

    # dummies reach the ring on li, so every terminal of a dummy sits on the bulk net
    for band, island in dummy_bands:
        to_left = island.left < array.center_x
        bridge_y = island.center_y
        half = LICON // 2 + LI_ENCLOSURE
        if to_left:
            canvas.add(layers.LI, Box(inner.left - 10, band.bottom, band.right, band.top))
            canvas.add(layers.LI, Box(inner.left - 10, bridge_y - half, island.right - END_STRIP + LICON // 2 + LI_ENCLOSURE + 100, bridge_y + half))
        else:
            canvas.add(layers.LI, Box(band.left, band.bottom, inner.right + 10, band.top))
            canvas.add(layers.LI, Box(island.left + END_STRIP - LICON // 2 - LI_ENCLOSURE - 100, bridge_y - half, inner.right + 10, bridge_y + half))

    if polarity == "n":
        canvas.add(layers.NSDM, array.grow(IMPLANT_ENCLOSURE))
        canvas.add(layers.HVNTM, array.grow(HVNTM_ENCLOSURE))
        outer = tap_ring(canvas, inner, RING_WIDTH, "p")
        canvas.add(layers.HVI, outer.grow(HVI_ENCLOSURE))
    else:
        canvas.add(layers.PSDM, array.grow(IMPLANT_ENCLOSURE))
        outer = tap_ring(canvas, inner, RING_WIDTH, "n")
        well = canvas.add(layers.NWELL, outer.grow(WELL_ENCLOSURE))
        canvas.add(layers.HVI, well)

    center = diffusions[0].center_x
    pin_top = outer.top + PIN_REACH
    for index, net in enumerate(strap_order):
        x = center + (index - len(strap_order) // 2) * STRAP_PITCH
        if net in bus_order:
            points = [(x, buses[(row, net)].center_y) for row in range(len(ROWS))]
            for point in points:
                via_stack(canvas, point[0], point[1], "met2", "met3")
        else:
            points = [(x, bands[name]) for name in ("top", "middle", "bottom")
                      if name in band_boxes and gate_of_band[name] == net]
            for point in points:
                via_stack(canvas, point[0], point[1], "li", "met3")
        bottom = min(y for _, y in points) - STRAP_WIDTH // 2
        strap = canvas.add(layers.MET3, Box(x - STRAP_WIDTH // 2, bottom, x + STRAP_WIDTH // 2, pin_top))
        if net == bulk:
            via_stack(canvas, x, outer.top - RING_WIDTH // 2, "met1", "met3")
        pin = Box(strap.left, pin_top - STRAP_WIDTH, strap.right, pin_top)
        canvas.add(layers.PIN[layers.MET3], pin)
        canvas.label(net, layers.LABEL[layers.MET3], pin.center_x, pin.center_y)

    if bulk not in strap_order:
        pin = Box(outer.left, inner.center_y - RING_WIDTH // 2, outer.left + RING_WIDTH, inner.center_y + RING_WIDTH // 2)
        canvas.add(layers.PIN[layers.MET1], pin)
        canvas.label(bulk, layers.LABEL[layers.MET1], pin.center_x, pin.center_y)
    return canvas


def draw(cell):
    # single fingers are the dummies that the description may name, and the generator draws its own
    mos = [device for device in cell.devices if isinstance(device, Mos) and device.fingers > 1]
    if len(mos) != 2:
        raise ValueError(f"{cell.name} layout: a MOS group holds two devices of several fingers, "
                         f"found {len(mos)}")
    return draw_pair(cell, mos[0], mos[1])
