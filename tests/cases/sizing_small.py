"""Writes sizing_small/, made-up square-law tables and passives for the sizing tests: python3 sizing_small.py"""
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lode_sizer.gmid import QUANTITIES, TABLE_FORMAT, Table, voltage_axis  # noqa: E402
from lode_sizer.passives import PASSIVES_FORMAT  # noqa: E402

FOLDER = Path(__file__).with_name("sizing_small")
GENERATOR = "tests/cases/sizing_small.py, made-up values"

STEP = 0.025
LENGTHS = (0.15, 0.25, 0.5)
VSB = (0.0, 0.2, 0.4, 0.6)
FINGERS = {"nfet_01v8": (1.2, 3.6, 4.0), "pfet_01v8": (3.0,)}

# SQUARE LAW
# ID = K W (VGS - VTH)^2 above VTH and nothing below, with no VDS or VSB dependence.
# The flat device of 8 fingers of 3.6 um rests at 500 uA with an overdrive of 9.25 steps.
# Each nfet threshold lies a quarter step above a table point, so that rest point sits
# midway between two points, where the table's chord slope is the square law's gm. With
# the Rdeg that compresses by 0.36 dB the flat devices at 200 mV input (807 uA and 193 uA,
# 11.75 and 5.75 steps) sit on table points, where the table is exact.
FLAT_OVERDRIVE = 9.25 * STEP
K = {
    0.15: 500e-6 / (28.8 * FLAT_OVERDRIVE**2),
    0.25: 12.5e-6 / (2.4 * 0.625**2),  # weak, so that two fingers of the cross-coupled pair stay nearly inert
    0.5: 1e-4,
}
K_PFET = 2e-4
VTH = {"tt_27": 0.40625, "ss_125": 0.45625, "ff_-40": 0.35625, "ss_-40": 0.50625}
VTH_PFET = 2.0  # above the VGS axis, so the shunt never conducts

# capacitance per um of width
CGG = 1.6e-15
CGD = 0.4e-15
CDD = 0.8e-15

# PASSIVES
OHM_PER_UM = 100.0
FARAD_PER_UM2 = 2e-15


def device(k, vth):
    """Table quantities of one finger width and length against VGS, VDS and VSB."""
    vgs = voltage_axis()
    shape = (vgs.size, vgs.size, len(VSB))
    overdrive = np.round(vgs - vth, 9)[:, np.newaxis, np.newaxis] * np.ones(shape)
    conducting = overdrive > 0
    id_w = np.where(conducting, k * overdrive**2, 0.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(conducting, 2 / overdrive, np.nan)
    return {
        "id_w": id_w,
        "gm_id": gm_id,
        "gds_id": np.where(conducting, 0.0, np.nan),
        "ft": np.where(conducting, 2 * k * overdrive, 0.0) / (2 * np.pi * CGG),
        "vth": np.full(shape, vth),
        "vdsat": np.maximum(overdrive, 0.0),
        "cgg_w": np.full(shape, CGG),
        "cgd_w": np.full(shape, CGD),
        "cdd_w": np.full(shape, CDD),
    }


def table(corner):
    section, temperature = corner.split("_")
    laws = {
        "nfet_01v8": {length: (K[length], VTH[corner]) for length in LENGTHS},
        "pfet_01v8": {length: (K_PFET, VTH_PFET) for length in LENGTHS},
    }
    arrays = {}
    for name, widths in FINGERS.items():
        per_length = [device(*laws[name][length]) for length in LENGTHS]
        for quantity in QUANTITIES:
            stack = np.stack([values[quantity] for values in per_length])
            arrays[f"{name}.{quantity}"] = np.stack([stack] * len(widths))
    meta = {
        "format": TABLE_FORMAT,
        "generator": GENERATOR,
        "corner": section,
        "temperature": int(temperature),
        "model_file": "none",
        "devices": {name: list(widths) for name, widths in FINGERS.items()},
    }
    return Table(meta, LENGTHS, voltage_axis(), voltage_axis(), VSB, arrays)


def passives():
    entry = {
        "resistor": {"end": 0.0, "per_um": OHM_PER_UM},
        "capacitor": {"area": FARAD_PER_UM2, "side": 0.0, "constant": 0.0},
    }
    return {
        "format": PASSIVES_FORMAT,
        "generator": GENERATOR,
        "model_file": "none",
        "corners": {rescap: {str(temperature): entry for temperature in (-40, 27, 125)}
                    for rescap in ("typical", "high", "low")},
    }


def write(folder=FOLDER):
    folder.mkdir(exist_ok=True)
    for corner in VTH:
        table(corner).save(folder / f"{corner}.npz")
    (folder / "passives.json").write_text(json.dumps(passives(), indent=2, sort_keys=True) + "\n")


if __name__ == "__main__":
    write()
