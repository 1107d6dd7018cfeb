from pathlib import Path

import gdstk


def library(*canvases):
    lib = gdstk.Library("almar", unit=1e-6, precision=1e-9)
    for canvas in canvases:
        lib.add(canvas.to_gdstk())
    return lib


def write(lib, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".partial")
    lib.write_gds(str(temporary))
    temporary.replace(path)
    return path
