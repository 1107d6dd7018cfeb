from pathlib import Path

import klayout.db as db

from almar.layout import layers


class LayoutError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def gates(layout, top):
    """MOS gates as (polarity, region): poly over diffusion, typed by implant and well."""
    diff = region(layout, top, layers.DIFF)
    poly = region(layout, top, layers.POLY)
    nsdm = region(layout, top, layers.NSDM)
    psdm = region(layout, top, layers.PSDM)
    nwell = region(layout, top, layers.NWELL)
    channel = diff & poly
    found = []
    for polygon in channel.each():
        gate = db.Region(polygon)
        if not (gate & nsdm).is_empty() and (gate & nwell).is_empty():
            found.append(("n", gate))
        elif not (gate & psdm).is_empty() and not (gate & nwell).is_empty():
            found.append(("p", gate))
        else:
            found.append(("?", gate))
    return found
