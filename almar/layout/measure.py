from dataclasses import dataclass

import klayout.db as db

from almar.layout import layers
from almar.layout.reader import LayoutError, gates, load

CONDUCTORS = [layers.POLY, layers.LICON, layers.LI, layers.MCON, layers.MET1, layers.VIA1,
              layers.MET2, layers.VIA2, layers.MET3]


@dataclass(frozen=True)
class Centroid:
    net: str
    x: float
    y: float
    area: float
    gates: int


def flattened(layout, top):
    copy = db.Layout()
    copy.assign(layout)
    copy_top = copy.cell(top.name)
    copy.flatten(copy_top.cell_index(), -1, True)
    return copy, copy_top


def gate_nets(layout, top):
    """Each MOS gate with the labelled net that its poly reaches through the metal stack, and that net's id."""
    # extract from a flat copy, because a text in a subcell does not name the net of the top cell
    layout, top = flattened(layout, top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = [l2n.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}") for layer in CONDUCTORS]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    for metal in (layers.LI, layers.MET1, layers.MET2, layers.MET3):
        texts = l2n.make_text_layer(layout.layer(*layers.LABEL[metal]), f"{metal[0]}_label")
        l2n.connect(stack[CONDUCTORS.index(metal)], texts)
    l2n.extract_netlist()

    unit = layout.dbu
    found = []
    for _, gate in gates(layout, top):
        polygon = next(gate.each())
        point = polygon.bbox().center()
        if not polygon.inside(point):
            raise LayoutError(f"gate at {point} is not convex enough to probe at its centre")
        net = l2n.probe_net(stack[0], db.DPoint(point.x * unit, point.y * unit))
        if net is None:
            found.append(("", gate, None))
            continue
        found.append((net.expanded_name(), gate, net.cluster_id))
    return found


def area_centroid(polygon):
    """Area and centroid of a polygon with holes, by the shoelace sums of its hull and each hole."""
    loops = [list(polygon.each_point_hull())]
    loops += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    area = moment_x = moment_y = 0.0
    for number, points in enumerate(loops):
        signed = 0.0
        loop_x = loop_y = 0.0
        for a, b in zip(points, points[1:] + points[:1]):
            cross = float(a.x) * b.y - float(b.x) * a.y
            signed += cross
            loop_x += (a.x + b.x) * cross
            loop_y += (a.y + b.y) * cross
        sign = 1.0 if number == 0 else -1.0
        loop_area = abs(signed) / 2
        if signed:
            area += sign * loop_area
            moment_x += sign * loop_area * loop_x / (3 * signed)
            moment_y += sign * loop_area * loop_y / (3 * signed)
    return area, moment_x / area, moment_y / area


def gate_centroids(path, nets):
    layout, top = load(path)
    unit = layout.dbu
    found = gate_nets(layout, top)
    for name, _, _ in found:
        labels = name.split(",")
        if len(labels) > 1 and any(label in nets for label in labels):
            raise LayoutError(f"{path}: one net carries the labels {name}, so they are shorted")
    for net in nets:
        pieces = {identity for name, _, identity in found if name == net}
        if len(pieces) > 1:
            raise LayoutError(f"{path}: net {net} is drawn as {len(pieces)} unconnected pieces")

    totals = {net: [0.0, 0.0, 0.0, 0] for net in nets}
    for name, gate, _ in found:
        if name not in totals:
            continue
        for polygon in gate.each():
            area, x, y = area_centroid(polygon)
            totals[name][0] += area * x
            totals[name][1] += area * y
            totals[name][2] += area
            totals[name][3] += 1
    result = {}
    for net, (moment_x, moment_y, area, count) in totals.items():
        if count == 0:
            raise LayoutError(f"{path}: no gate reaches net {net}")
        result[net] = Centroid(net, moment_x / area * unit, moment_y / area * unit, area * unit * unit, count)
    return result


def centroid_offset(path, first, second):
    centroids = gate_centroids(path, [first, second])
    a, b = centroids[first], centroids[second]
    return ((a.x - b.x) ** 2 + (a.y - b.y) ** 2) ** 0.5, centroids


def check_common_centroid(path, first="inp", second="inn", limit_nm=5.0):
    offset, centroids = centroid_offset(path, first, second)
    offset_nm = round(offset * 1000, 3)
    a, b = centroids[first], centroids[second]
    text = (f"gate centroid of {first} at ({a.x:.4f}, {a.y:.4f}) um over {a.gates} gates, "
            f"of {second} at ({b.x:.4f}, {b.y:.4f}) um over {b.gates} gates, "
            f"{offset_nm:g} nm apart (limit {limit_nm:g} nm)")
    if a.gates != b.gates or abs(a.area - b.area) > 1e-6:
        return False, text + f", but {a.area:g} um2 of gate against {b.area:g} um2"
    return offset_nm <= limit_nm, text
