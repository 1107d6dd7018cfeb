from almar.blocks.input_pair import ROWS
from almar.layout import layers
from almar.layout.geometry import Box, Canvas, bounding
from almar.layout.primitives import (END_STRIP, ENDCAP, HVI_ENCLOSURE, HVNTM_ENCLOSURE, IMPLANT_ENCLOSURE,
                                     LI_ENCLOSURE, LICON, NPC_ENCLOSURE, POLY_ENCLOSURE, contact_column,
                                     gate_contacts, mos_island, tap_ring, via_stack)

ROW_GAP = 1600
DIFF_GAP = 400
BAND_OFFSET = 635
TAP_CLEARANCE = 800
BAND_TO_TAP = 600
RING_WIDTH = 500
BUS_HEIGHT = 400
BUS_SPACE = 300
BUS_MARGIN = 200
STRAP_WIDTH = 500
STRAP_PITCH = 1500
PIN_REACH = 1000


def nm(value_um):
    return int(round(value_um * 1000))


def band_side(row, letter):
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


def draw(cell):
    first = cell.device("M1")
    devices = {"A": first, "B": cell.device("M2")}
    tail = first.source
    bus_order = (devices["A"].drain, tail, devices["B"].drain)
    strap_order = (devices["A"].drain, devices["A"].gate, tail, devices["B"].gate, devices["B"].drain)
    width = nm(first.w)
    length = nm(first.l)
    per_letter = first.fingers // 4
    stack = len(bus_order) * BUS_HEIGHT + (len(bus_order) - 1) * BUS_SPACE
    if width < stack + 2 * BUS_MARGIN:
        raise ValueError(f"input_pair layout: field w = {first.w:g} um of M1 leaves no room for "
                         f"{len(bus_order)} met2 buses over each row (at least {(stack + 2 * BUS_MARGIN) / 1000:g} um)")
    canvas = Canvas(cell.name)

    row_bottoms = [width + ROW_GAP, 0]
    bands = {
        "top": row_bottoms[0] + width + BAND_OFFSET,
        "middle": width + ROW_GAP // 2,
        "bottom": -BAND_OFFSET,
    }
    row_bands = [{"up": "top", "down": "middle"}, {"up": "middle", "down": "bottom"}]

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
            side = band_side(row, letter)
            band_y = bands[row_bands[row][side]]
            draw_poly(canvas, finger, side, band_y, diffusion)
            band_contacts[row_bands[row][side]] += gate_contacts(canvas, finger.left, finger.right, band_y)

        strip_nets = []
        for index, x in enumerate(strips):
            if index % 2 == 0:
                strip_nets.append(tail)
            else:
                strip_nets.append(devices[letters[index - 1]].drain)
            contact_column(canvas, x, diffusion.bottom, diffusion.top)

        first_bus = diffusion.center_y + stack // 2 - BUS_HEIGHT // 2
        for index, net in enumerate(bus_order):
            y = first_bus - index * (BUS_HEIGHT + BUS_SPACE)
            bus = canvas.add(layers.MET2, Box(strips[0] - 200, y - BUS_HEIGHT // 2, strips[-1] + 200, y + BUS_HEIGHT // 2))
            buses[(row, net)] = bus
            for x, strip_net in zip(strips, strip_nets):
                if strip_net == net:
                    bus_vias.append((x, y))

        outer_side = "up" if row == 0 else "down"
        band_y = bands[row_bands[row][outer_side]]
        for dummy_left in (0, diffusion.right + DIFF_GAP):
            island, dummy_strips, dummy_fingers = mos_island(canvas, dummy_left, bottom, width, length, ["vss"])
            diffusions.append(island)
            draw_poly(canvas, dummy_fingers[0], outer_side, band_y, island)
            contacts = gate_contacts(canvas, dummy_fingers[0].left, dummy_fingers[0].right, band_y)
            dummy_contacts.append((contacts, band_y, island))
            for x in dummy_strips:
                contact_column(canvas, x, island.bottom, island.top, with_met1=False)

    for x, y in bus_vias:
        via_stack(canvas, x, y, "met1", "met2")

    band_boxes = {name: draw_band(canvas, xs, bands[name]) for name, xs in band_contacts.items()}
    dummy_bands = [(draw_band(canvas, xs, y), island) for xs, y, island in dummy_contacts]

    array = bounding(diffusions)
    inner = Box(array.left - TAP_CLEARANCE,
                bands["bottom"] - LICON // 2 - POLY_ENCLOSURE - BAND_TO_TAP,
                array.right + TAP_CLEARANCE,
                bands["top"] + LICON // 2 + POLY_ENCLOSURE + BAND_TO_TAP)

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

    canvas.add(layers.NSDM, array.grow(IMPLANT_ENCLOSURE))
    canvas.add(layers.HVNTM, array.grow(HVNTM_ENCLOSURE))

    outer = tap_ring(canvas, inner, RING_WIDTH, "p")
    canvas.add(layers.HVI, outer.grow(HVI_ENCLOSURE))

    center = diffusions[0].center_x
    pin_top = outer.top + PIN_REACH
    for index, net in enumerate(strap_order):
        x = center + (index - len(strap_order) // 2) * STRAP_PITCH
        if net in bus_order:
            points = [(x, buses[(row, net)].center_y) for row in range(len(ROWS))]
            for point in points:
                via_stack(canvas, point[0], point[1], "met2", "met3")
        elif net == devices["A"].gate:
            points = [(x, bands["top"]), (x, bands["bottom"])]
            for point in points:
                via_stack(canvas, point[0], point[1], "li", "met3")
        else:
            points = [(x, bands["middle"])]
            via_stack(canvas, x, bands["middle"], "li", "met3")
        bottom = min(y for _, y in points) - STRAP_WIDTH // 2
        strap = canvas.add(layers.MET3, Box(x - STRAP_WIDTH // 2, bottom, x + STRAP_WIDTH // 2, pin_top))
        pin = Box(strap.left, pin_top - STRAP_WIDTH, strap.right, pin_top)
        canvas.add(layers.PIN[layers.MET3], pin)
        canvas.label(net, layers.LABEL[layers.MET3], pin.center_x, pin.center_y)

    pin = Box(outer.left, inner.center_y - RING_WIDTH // 2, outer.left + RING_WIDTH, inner.center_y + RING_WIDTH // 2)
    canvas.add(layers.PIN[layers.MET1], pin)
    canvas.label(first.bulk, layers.LABEL[layers.MET1], pin.center_x, pin.center_y)
    return canvas
