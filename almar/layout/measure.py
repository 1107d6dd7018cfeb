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


def gate_nets(layout, top):
    """Each MOS gate with the name of the labelled net that its poly reaches through the metal stack."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = []
    for layer in CONDUCTORS:
        index = layout.find_layer(*layer)
        stack.append(l2n.make_layer(index if index is not None else layout.layer(*layer), f"{layer[0]}_{layer[1]}"))
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    for metal in (layers.LI, layers.MET1, layers.MET2, layers.MET3):
        index = layout.find_layer(*layers.LABEL[metal])
        if index is None:
            continue
        texts = l2n.make_text_layer(index, f"{metal[0]}_label")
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
        name = net.expanded_name() if net is not None else ""
        found.append((name, gate))
    return found


def gate_centroids(path, nets):
    layout, top = load(path)
    unit = layout.dbu
    totals = {net: [0.0, 0.0, 0.0, 0] for net in nets}
    for name, gate in gate_nets(layout, top):
        if name not in totals:
            continue
        for polygon in gate.each():
            area = polygon.area()
            center = polygon.bbox().center()
            totals[name][0] += area * center.x
            totals[name][1] += area * center.y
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
    return offset_nm <= limit_nm, text
