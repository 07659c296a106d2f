"""Writes gmid_small.npz, a made-up table for the Lookup tests: python3 gmid_small.py"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lode_sizer.gmid import QUANTITIES, TABLE_FORMAT, Table  # noqa: E402

LENGTHS = np.array([0.2, 0.4])
VGS = np.array([0.0, 0.5, 1.0])
VDS = np.array([0.0, 0.5, 1.0])
VSB = np.array([0.0, 0.5])


def grid():
    return np.meshgrid(LENGTHS, VGS, VDS, VSB, indexing="ij")


def nfet(scale):
    # Linear in VGS, VDS and VSB, so linear interpolation returns them exactly
    length, vgs, vds, vsb = grid()
    gm_id = 20 - 10 * vgs + 10 * (length - 0.2) + 4 * (vds - 0.5) - 2 * vsb
    gm_id = np.where(vds > 0, gm_id, np.nan)
    id_w = scale * 1e-6 * (1 + 2 * vgs) * (1 + vds) * (1 - vsb) * (0.2 / length)
    arrays = {quantity: np.full(length.shape, 1.0) for quantity in QUANTITIES}
    arrays.update(gm_id=gm_id, id_w=id_w, vth=0.4 + 0.1 * vsb + 0 * vgs)
    return arrays


def pfet():
    # gm/ID rises again at the top of the VGS axis
    length, vgs, vds, vsb = grid()
    gm_id = np.where(vgs < 0.75, 20 - 20 * vgs, 12.0) + 0 * length + 0 * vds + 0 * vsb
    arrays = {quantity: np.full(length.shape, 1.0) for quantity in QUANTITIES}
    arrays.update(gm_id=gm_id)
    return arrays


def table():
    arrays = {}
    for device, widths in (("nfet_01v8", {1.0: 1.0, 2.0: 3.0}), ("pfet_01v8", {1.0: None})):
        per_width = [nfet(scale) if device == "nfet_01v8" else pfet() for scale in widths.values()]
        for quantity in QUANTITIES:
            arrays[f"{device}.{quantity}"] = np.stack([values[quantity] for values in per_width])
    meta = {
        "format": TABLE_FORMAT,
        "generator": "tests/cases/gmid_small.py, made-up values",
        "corner": "tt",
        "temperature": 27,
        "model_file": "none",
        "devices": {"nfet_01v8": [1.0, 2.0], "pfet_01v8": [1.0]},
    }
    return Table(meta, LENGTHS, VGS, VDS, VSB, arrays)


if __name__ == "__main__":
    table().save(Path(__file__).with_name("gmid_small.npz"))
