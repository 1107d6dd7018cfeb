import numpy as np

from almar.gmid import grid
from almar.gmid.lookup import table_axes, table_path, table_record, write_table


def mesh():
    widths = np.array(grid.WIDTHS_UM)[:, None, None, None, None]
    lengths = np.array(grid.LENGTHS_UM)[None, :, None, None, None]
    vsb = np.array(grid.VSB)[None, None, :, None, None]
    vds = np.array(grid.VDS)[None, None, None, :, None]
    vgs = np.array(grid.vgs_axis())[None, None, None, None, :]
    return widths, lengths, vsb, vds, vgs


def synthetic_arrays(threshold=0.7, slope=0.06, scale=2e-6, saturation=0.2, body=0.1, drain=0.05, substrate=1e-3):
    """A smooth long-channel device per um of width: I_D/W falls exactly as 1/L, so I_D·L/W is the same at every L."""
    widths, lengths, vsb, vds, vgs = mesh()
    shape = (len(grid.WIDTHS_UM), len(grid.LENGTHS_UM), len(grid.VSB), len(grid.VDS), grid.VGS_POINTS)
    vth = threshold + body * vsb + 0 * vds + 0 * lengths + 0 * widths
    drive = np.logaddexp(0, (vgs - vth) / (2 * slope))
    sigmoid = 1 / (1 + np.exp(-(vgs - vth) / (2 * slope)))
    modulation = 1 + drain * vds
    current = scale / lengths * drive ** 2 * modulation
    gm = scale / lengths * 2 * drive * sigmoid / (2 * slope) * modulation

    def full(values):
        return np.broadcast_to(values, shape).copy()

    return {
        "id": full(current),
        "isub": full(substrate * current * vds),
        "gm": full(gm),
        "gds": full(current * drain / modulation),
        "gmb": full(0.2 * gm),
        "cgg": full(3e-15 * lengths + 0 * vgs),
        "cgd": full(0.3e-15 + 0 * lengths + 0 * vgs),
        "vth": full(vth + 0 * vgs),
        "vdsat": full(saturation + 0.5 * np.maximum(vgs - vth, 0) + 0 * lengths),
    }


def write_synthetic(root, device="nfet_g5v0d10v5", process="tt", temperature=27, recorded=None, arrays=None,
                    **shape):
    record = table_record(device, process, temperature)
    record.update(recorded or {})
    return write_table(table_path(device, process, temperature, root), record, table_axes(),
                       arrays if arrays is not None else synthetic_arrays(**shape))
