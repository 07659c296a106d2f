#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (1e6, 1.25e9)
GRID_POINTS = 4001  # log-spaced points over the band, integrated by the trapezoid rule

# Channel noise factor of every transistor. The long-channel value in saturation is 2/3; the
# pairs run at L = 0.15 um, where velocity saturation raises it, so 1 is taken for all.
GAMMA = 1.0


class RecordError(RuntimeError):
    pass


def value(record, *path):
    item = record
    for key in path:
        if not isinstance(item, dict) or key not in item:
            raise RecordError(f"sizing record has no {'.'.join(path)}")
        item = item[key]
    if not isinstance(item, (int, float)) or isinstance(item, bool) or not math.isfinite(item) or item <= 0:
        raise RecordError(f"sizing record's {'.'.join(path)} is not a positive number: {item!r}")
    return float(item)


def inputs(record):
    """What the hand calculation reads from the sizing record, at tt and maximum gain."""
    return {
        "rl": value(record, "choices", "rl_ohm"),
        "rdeg": value(record, "choices", "rdeg_ohm"),
        "rb": value(record, "choices", "rb_ohm"),
        "gm_flat_device": value(record, "devices", "M1P", "gm"),
        "gm_tail": value(record, "devices", "MTFP", "gm"),
        "gm_boost": value(record, "devices", "M2P", "gm"),
        "gm_cross": value(record, "devices", "M3P", "gm"),
        "dc_gain": 10 ** (value_db(record, "dc_gain_max_db") / 20),
        "r_out": value(record, "figures", "output_resistance_ohm"),
        "ratio": value(record, "figures", "ratio_full"),
        "fp": value(record, "figures", "fp_hz"),
        "f_out": value(record, "figures", "output_pole_tt_hz"),
    }


def value_db(record, name):
    figures = record.get("figures")
    if not isinstance(figures, dict) or not isinstance(figures.get(name), (int, float)):
        raise RecordError(f"sizing record has no figures.{name}")
    return float(figures[name])


# GAIN MODEL
# The half circuit's output current is Gm(f) vin, with Gm(f) = Gm_f (1 + r H(f)) and H the boost
# path's high-pass at fp. Every source below reaches the outputs as a current, so the output
# impedance, and with it the output pole, cancels when that current is referred to the input.
def transconductance(quantities, frequency):
    high_pass = (1j * frequency / quantities["fp"]) / (1 + 1j * frequency / quantities["fp"])
    return flat_transconductance(quantities) * (1 + quantities["ratio"] * high_pass)


def flat_transconductance(quantities):
    return quantities["dc_gain"] / quantities["r_out"]


def gain(quantities, frequency):
    """The predicted differential gain, for comparison with the bench."""
    return transconductance(quantities, frequency) * quantities["r_out"] / (1 + 1j * frequency / quantities["f_out"])


# NOISE TERMS
def densities(quantities, frequency, temperature):
    """Input-referred densities in V^2/Hz, both sides of each term together."""
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    gm_flat = flat_transconductance(quantities)
    gm_total = np.abs(transconductance(quantities, frequency)) ** 2

    # The flat pair's degeneration, gm/Gm_f = 1 + (gm + gmb) Rdeg/2, is read from the predicted
    # gain, so that the body effect is counted where it shifts current between the two sides.
    degeneration = quantities["gm_flat_device"] / gm_flat
    shared = (degeneration - 1) / degeneration
    boost_gate = 1 / np.abs(1 + 1j * frequency / quantities["fp"]) ** 2

    currents = {
        "loads": 2 * four_kt / quantities["rl"],
        "flat pair": 2 * four_kt * GAMMA * quantities["gm_flat_device"] / degeneration**2,
        "Rdeg": four_kt * quantities["rdeg"] * (2 * shared / quantities["rdeg"]) ** 2,
        "flat tails": 2 * four_kt * GAMMA * quantities["gm_tail"] * shared**2,
        "boost pair": 2 * four_kt * GAMMA * quantities["gm_boost"],
        "Rb": 2 * four_kt * quantities["rb"] * quantities["gm_boost"] ** 2 * boost_gate,
        "cross pair": 2 * four_kt * GAMMA * quantities["gm_cross"],
    }
    return {name: current / gm_total * np.ones_like(frequency) for name, current in currents.items()}


def hand_noise(record, temperature=27.0):
    """Input-referred noise of each term and in total over the band, in uV rms."""
    quantities = inputs(record)
    frequency = np.geomspace(*BAND, GRID_POINTS)
    terms = {name: 1e6 * math.sqrt(np.trapezoid(density, frequency))
             for name, density in densities(quantities, frequency, temperature).items()}
    total = math.sqrt(sum(term**2 for term in terms.values()))
    return {"terms": terms, "total": total, "quantities": quantities}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", type=Path, default=Path(__file__).resolve().parents[2] / "sizing" / "ctle.json")
    arguments = parser.parse_args()
    try:
        record = json.loads(arguments.record.read_text())
        result = hand_noise(record)
    except (OSError, json.JSONDecodeError, RecordError) as error:
        sys.exit(f"noise.py: {error}")

    quantities = result["quantities"]
    print(f"Input-referred thermal noise at tt, 27 C, maximum boost and gain, "
          f"{BAND[0] / 1e6:g} MHz to {BAND[1] / 1e9:g} GHz, gamma {GAMMA:g}, from {arguments.record}")
    print(f"Gm_f {1e3 * flat_transconductance(quantities):.3f} mS, r {quantities['ratio']:.3f}, "
          f"fp {quantities['fp'] / 1e6:.1f} MHz, degeneration {quantities['gm_flat_device'] / flat_transconductance(quantities):.3f}")
    print()
    print("| Term | uV rms | Share of the power |")
    print("|---|---|---|")
    for name, term in result["terms"].items():
        print(f"| {name} | {term:.1f} | {100 * term**2 / result['total']**2:.1f} % |")
    print(f"| total | {result['total']:.1f} | |")
    print()
    for frequency in (1e6, 625e6, 1.25e9):
        print(f"predicted gain at {frequency / 1e6:g} MHz: {20 * math.log10(abs(gain(quantities, frequency))):.2f} dB")


if __name__ == "__main__":
    main()
