import gdstk

from almar.files import write_atomically


def library(*canvases):
    lib = gdstk.Library("almar", unit=1e-6, precision=1e-9)
    for canvas in canvases:
        lib.add(canvas.to_gdstk())
    return lib


def write(lib, path):
    return write_atomically(path, lambda partial: lib.write_gds(str(partial)))
