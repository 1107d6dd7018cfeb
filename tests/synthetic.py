import numpy as np

from almar.gmid import grid
from almar.gmid.lookup import table_axes, table_path, table_record, write_table


def synthetic_arrays(threshold=0.7, slope=0.06, scale=2e-6, saturation=0.2):
    """A smooth long-channel device: I_D/W falls exactly as 1/L, so I_D·L/W is the same at every L."""
    lengths = np.array(grid.LENGTHS_UM)[:, None, None, None]
    vsb = np.array(grid.VSB)[None, :, None, None]
    vds = np.array(grid.VDS)[None, None, :, None]
    vgs = np.array(grid.vgs_axis())[None, None, None, :]
    shape = (len(grid.LENGTHS_UM), len(grid.VSB), len(grid.VDS), grid.VGS_POINTS)
    vth = threshold + 0.1 * vsb + 0 * vds + 0 * lengths
    drive = np.logaddexp(0, (vgs - vth) / (2 * slope))
    sigmoid = 1 / (1 + np.exp(-(vgs - vth) / (2 * slope)))
    current = scale / lengths * drive ** 2 * (1 + 0.05 * vds)
    gm = scale / lengths * 2 * drive * sigmoid / (2 * slope) * (1 + 0.05 * vds) * grid.WIDTH_UM
    return {
        "id": np.broadcast_to(current, shape).copy(),
        "gm": np.broadcast_to(gm, shape).copy(),
        "gds": np.broadcast_to(current * 0.05 * grid.WIDTH_UM, shape).copy(),
        "gmb": np.broadcast_to(0.2 * gm, shape).copy(),
        "cgg": np.broadcast_to(3e-15 * grid.WIDTH_UM * lengths + 0 * vgs, shape).copy(),
        "cgd": np.broadcast_to(0.3e-15 * grid.WIDTH_UM + 0 * lengths + 0 * vgs, shape).copy(),
        "vth": np.broadcast_to(vth + 0 * vgs, shape).copy(),
        "vdsat": np.broadcast_to(saturation + 0.5 * np.maximum(vgs - vth, 0) + 0 * lengths, shape).copy(),
    }


def write_synthetic(root, device="nfet_g5v0d10v5", process="tt", temperature=27, recorded=None, **shape):
    record = table_record(device, process, temperature)
    record.update(recorded or {})
    return write_table(table_path(device, process, temperature, root), record, table_axes(),
                       synthetic_arrays(**shape))
