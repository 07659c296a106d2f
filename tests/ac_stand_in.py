import math
import re
from pathlib import Path

import numpy as np
import pytest

from decks import assemble, stand_in_values
from lode_sizer.spice import run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_ac.sp"
BODY = ROOT / "build" / "bench" / "tb_ctle_ac.spice"
STAND_IN = Path(__file__).resolve().parent / "cases" / "ac_ctle.sp"

# THE BENCH'S SWEEP
DC = 1e3  # first point of every .ac, which the bench takes as DC
BOOST = 625e6
TOP = 20e9
DROP = 3.0  # dB under the DC gain for the bandwidth

# ngspice spreads the points of "ac dec 40" evenly from DC to TOP, in whole steps just over
# 1/40 decade.
POINTS = math.floor(40 * math.log10(TOP / DC)) + 1
SPACING = math.log10(TOP / DC) / (POINTS - 1)

# PRINTED FIGURES
# ngspice prints six significant digits of a negative number and seven of a positive one.
PRINTED = 5e-6
FLOOR = 1e-6  # for figures near zero


NOMINAL = stand_in_values(STAND_IN, "ac")


# HAND CALCULATION
def controls(values, u, x):
    """DC gain in dB, boost path weight and output pole at u = VC/VDD and x = VG/VDD."""
    bend = values["bend"] + values["bend_vc"] * u + values["bend_vc2"] * u * u
    rise = values["range"] + values["range_vc"] * u
    gain = values["g0"] + values["shift"] * u + values["shift2"] * u * u + rise * (x + bend * x * (1 - x))
    weight = (
        values["k0"]
        + values["k_vc"] * u
        + values["k_vg"] * x
        + values["k_vg2"] * x * x
        + values["k_vc_vg"] * u * x
    )
    pole = values["fo0"] + values["fo_vg"] * x + values["fo_vc"] * u
    return gain, weight, pole


def response(values, u, x, frequency):
    gain, weight, pole = controls(values, u, x)
    corner = 1j * np.asarray(frequency, dtype=float) / values["fp"]
    return 10 ** (gain / 20) * (1 + weight * corner / (1 + corner)) / (1 + 1j * np.asarray(frequency) / pole)


def gain_db(values, u, x, frequency):
    return 20 * np.log10(np.abs(response(values, u, x, frequency)))


def dc_gain(values, u, x):
    return float(gain_db(values, u, x, DC))


def boost(values, u, x):
    return float(gain_db(values, u, x, BOOST)) - dc_gain(values, u, x)


def bandwidth(values, u, x, drop=DROP):
    """First frequency drop dB under the DC gain, in Hz, or None if there is none by TOP."""
    target = dc_gain(values, u, x) - drop
    frequencies = np.logspace(math.log10(DC), math.log10(TOP), 20000)
    under = np.nonzero(gain_db(values, u, x, frequencies) < target)[0]
    if not len(under):
        return None
    low, high = math.log10(frequencies[under[0] - 1]), math.log10(frequencies[under[0]])
    for _ in range(60):
        middle = (low + high) / 2
        if gain_db(values, u, x, 10**middle) < target:
            high = middle
        else:
            low = middle
    return 10 ** ((low + high) / 2)


def fractions(steps):
    return [step / steps for step in range(steps + 1)]


def span(numbers):
    return max(numbers) - min(numbers)


def expected_figures(values, vc_steps=2, vg_steps=2):
    """Every figure the bench prints, from the definitions in the specification."""
    vcs, vgs = fractions(vc_steps), fractions(vg_steps)
    gains = [[dc_gain(values, u, x) for x in vgs] for u in vcs]
    boosts = [[boost(values, u, x) for x in vgs] for u in vcs]
    figures = {}
    for i in range(len(vcs)):
        for j in range(len(vgs)):
            figures[f"dc_gain_vc{i}_vg{j}_db"] = gains[i][j]
            figures[f"boost_vc{i}_vg{j}_db"] = boosts[i][j]

    bandwidths = [bandwidth(values, 0.0, x) for x in vgs]
    for j, found in enumerate(bandwidths):
        if found is not None:
            figures[f"bw_vc0_vg{j}_mhz"] = found / 1e6
    if None not in bandwidths:
        figures["bw_min_boost_mhz"] = min(bandwidths) / 1e6

    figures["boost_range_db"] = min(boosts[-1][j] - boosts[0][j] for j in range(len(vgs)))
    figures["gain_range_db"] = min(row[-1] - row[0] for row in gains)
    figures["dc_gain_shift_vc_db"] = max(span([row[j] for row in gains]) for j in range(len(vgs)))
    figures["boost_shift_vg_db"] = max(span(row) for row in boosts)

    ranges = [row[-1] - row[0] for row in gains]
    if vg_steps % 2 == 0:
        positions = [
            (row[vg_steps // 2] - row[0]) / rise for row, rise in zip(gains, ranges) if rise > 1
        ]
        for i, (row, rise) in enumerate(zip(gains, ranges)):
            if rise > 1:
                figures[f"vg_mid_position_vc{i}"] = (row[vg_steps // 2] - row[0]) / rise
        if len(positions) == len(vcs):
            figures["vg_mid_position_min"] = min(positions)
            figures["vg_mid_position_max"] = max(positions)
    return figures


# TOLERANCES
# The bench reads a figure between two points on a straight line in dB over log f. On a
# curve G(y), y = log10 f, that line is off by at most SPACING^2/8 max|G''| over the two
# points, and a crossing read from it is off by that over the least |G'| there.
def curvature_bound(values, u, x, frequency):
    """Largest error of the straight line, in dB, between points around frequency."""
    step = SPACING / 20
    centre = math.log10(frequency)
    logs = np.arange(centre - SPACING - step, centre + SPACING + 2 * step, step)
    curve = gain_db(values, u, x, 10**logs)
    second = np.diff(curve, 2) / step**2
    return SPACING**2 / 8 * float(np.max(np.abs(second)))


def boost_tolerance(values, u, x):
    return curvature_bound(values, u, x, BOOST)


def bandwidth_tolerance(values, u, x):
    """In MHz, for the crossing at bandwidth(values, u, x)."""
    crossing = bandwidth(values, u, x)
    step = SPACING / 20
    centre = math.log10(crossing)
    logs = np.arange(centre - SPACING - step, centre + SPACING + 2 * step, step)
    slope = np.min(np.abs(np.diff(gain_db(values, u, x, 10**logs)) / step))
    assert slope > 1, "no clear fall at the crossing, so its tolerance would be loose"
    shift = curvature_bound(values, u, x, crossing) / slope
    return crossing * (10**shift - 1) / 1e6


def tolerances(values, vc_steps=2, vg_steps=2):
    """How far each printed figure may honestly stand from expected_figures."""
    vcs, vgs = fractions(vc_steps), fractions(vg_steps)
    boosts = [[boost_tolerance(values, u, x) for x in vgs] for u in vcs]
    figures = expected_figures(values, vc_steps, vg_steps)
    method = {}
    for i in range(len(vcs)):
        for j in range(len(vgs)):
            method[f"boost_vc{i}_vg{j}_db"] = boosts[i][j]
    for j, x in enumerate(vgs):
        if f"bw_vc0_vg{j}_mhz" in figures:
            method[f"bw_vc0_vg{j}_mhz"] = bandwidth_tolerance(values, 0.0, x)
    if "bw_min_boost_mhz" in figures:
        method["bw_min_boost_mhz"] = max(method[f"bw_vc0_vg{j}_mhz"] for j in range(len(vgs)))
    method["boost_range_db"] = max(boosts[-1][j] + boosts[0][j] for j in range(len(vgs)))
    method["boost_shift_vg_db"] = max(2 * max(row) for row in boosts)
    return {name: method.get(name, 0.0) + PRINTED * abs(value) + FLOOR for name, value in figures.items()}


# RUNS
def run_case(folder, overrides=None, stand_in=STAND_IN, vdd=1.8):
    deck = assemble(BENCH, folder, stand_in, "ac", overrides, vdd)
    return run_deck(deck, Path(folder) / "run")


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


def wrapper(folder, vc_steps=2, vg_steps=2, write=0):
    """The short-form wrapper with other settings, written into folder."""
    text = BENCH.read_text()
    for name, value in (("ac_vc_steps", vc_steps), ("ac_vg_steps", vg_steps), ("ac_write", write)):
        line = re.search(rf"^\.param {name} = .*$", text, re.MULTILINE)
        text = text.replace(line.group(0), f".param {name} = {value}")
    text = text.replace("../build/bench/", f"{BODY.parent}/")
    assert str(BODY) in text
    path = Path(folder) / "wrapper.sp"
    path.write_text(text)
    return path


def check_figures(printed, values, vc_steps=2, vg_steps=2):
    expected = expected_figures(values, vc_steps, vg_steps)
    allowed = tolerances(values, vc_steps, vg_steps)
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=allowed[name], rel=0), name
