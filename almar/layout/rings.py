from dataclasses import dataclass, field

import klayout.db as db

from almar.layout import layers
from almar.layout.reader import LayoutError, gates, load, region

RING_OF = {"n": "p+", "p": "n+"}
DEVICE_OF = {"n": "NMOS", "p": "PMOS"}


@dataclass
class RingReport:
    path: str
    cell: str = ""
    checked: int = 0
    failures: list = field(default_factory=list)
    error: str = ""

    @property
    def passed(self):
        return not self.error and self.checked > 0 and not self.failures

    def text(self):
        if self.error:
            return f"ring check FAIL {self.path}: {self.error}"
        if self.checked == 0:
            return f"ring check FAIL {self.path}: no MOS gate found in cell {self.cell}"
        lines = [f"ring check {'PASS' if self.passed else 'FAIL'} {self.path} cell {self.cell}: "
                 f"{self.checked - len(self.failures)} of {self.checked} MOS gates inside a closed tap ring of their type"]
        lines += [f"  {failure}" for failure in self.failures]
        return "\n".join(lines)


def ring_taps(layout, top):
    tap = region(layout, top, layers.TAP)
    nsdm = region(layout, top, layers.NSDM)
    psdm = region(layout, top, layers.PSDM)
    nwell = region(layout, top, layers.NWELL)

    # merge with minimum coherence, so that pieces meeting only at a corner do not close a ring
    return {
        "p+": ((tap & psdm) - nwell).merged(True, 0),
        "n+": ((tap & nsdm) & nwell).merged(True, 0),
    }


def enclosed_areas(taps):
    """The holes of every merged tap polygon, each the area that one closed ring surrounds."""
    holes = db.Region()
    for polygon in taps.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes.merged()


def check_layout(layout, top, path=""):
    report = RingReport(path=str(path), cell=top.name)
    taps = ring_taps(layout, top)
    inside_p = enclosed_areas(taps["p+"])
    diff = region(layout, top, layers.DIFF)
    nwell = region(layout, top, layers.NWELL)
    unit = layout.dbu
    for polarity, gate in gates(layout, top):
        report.checked += 1
        box = gate.bbox()
        where = f"({box.center().x * unit:.3f}, {box.center().y * unit:.3f}) um"
        if polarity not in RING_OF:
            report.failures.append(f"gate at {where} has neither an NMOS nor a PMOS implant and well")
            continue
        wanted = RING_OF[polarity]
        if polarity == "n":
            area = inside_p
        else:
            # an n+ ring only serves a PMOS when it taps the well that the PMOS sits in
            area = enclosed_areas(taps[wanted].interacting(nwell.interacting(gate)))
        if (diff.interacting(gate) - area).is_empty():
            continue
        report.failures.append(f"{DEVICE_OF[polarity]} gate at {where} lies outside a closed {wanted} tap ring")
    return report


def check_file(path):
    try:
        layout, top = load(path)
    except LayoutError as error:
        return RingReport(path=str(path), error=str(error))
    return check_layout(layout, top, path)
