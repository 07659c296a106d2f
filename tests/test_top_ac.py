"""The top cell's ac bench on a small-signal stand-in for ctle, held to a hand calculation."""

import math
import re
import tomllib

import numpy as np
import pytest

from ac_stand_in import (
    BENCH,
    BODY,
    BOOST,
    DC,
    NOMINAL,
    POINTS,
    ROOT,
    SPACING,
    STAND_IN,
    TOP,
    bandwidth,
    boost,
    check_figures,
    dc_gain,
    expected_figures,
    fractions,
    gain_db,
    output_of,
    run_case,
    span,
    tolerances,
    wrapper,
)
from decks import assemble
from lode_sizer.spice import SpiceError, parse_figures, run_deck

LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ctle.limits.toml").read_text())["spec"]}
SUMMARIES = ("boost_range_db", "gain_range_db", "bw_min_boost_mhz", "dc_gain_shift_vc_db", "boost_shift_vg_db")

# A case in which every figure stands well clear of zero and no two settings agree
CLEAR = {
    "k0": 0.2,
    "k_vg": 0.4,
    "k_vc_vg": -0.5,
    "fo_vg": 3e8,
    "fo_vc": -2e8,
    "shift": 0.6,
    "range_vc": 1.0,
    "bend": 0.2,
}


def files_written(folder):
    return sorted(path.name for path in (folder / "run").glob("ac_vc*_vg*.txt"))


# BENCH FORM
def test_body_uses_only_parameter_names():
    """Outside the control block the body's braces name vdd and what the wrapper sets, and all of that."""
    body = BODY.read_text()
    assert not re.search(r"^\s*\.(end|title|lib|include|temp|model|subckt)\b", body, re.IGNORECASE | re.MULTILINE)
    given = set(re.findall(r"^\.param (\w+)", BENCH.read_text(), re.MULTILINE))
    assert given == {"ac_vc_steps", "ac_vg_steps", "ac_write"}
    circuit = body.split(".control")[0]
    expressions = re.findall(r"\{([^{}]*)\}", circuit)
    used = {word for expression in expressions for word in re.findall(r"[A-Za-z_]\w*", expression)}
    assert used == given | {"vdd"}


# HAND CALCULATION
def test_hand_calculation_against_closed_forms():
    """At VC = 0 the nominal stand-in is one pole at 1.5 GHz; at VC = VDD its boost path has k = 3.

    |1 + k j r/(1 + j r)|^2 = (1 + (1 + k)^2 r^2)/(1 + r^2) with r = f/fp.
    """
    pole = NOMINAL["fo0"]
    ratio = BOOST / NOMINAL["fp"]
    rolloff = -10 * math.log10(1 + (BOOST / pole) ** 2)
    assert boost(NOMINAL, 0, 0) == pytest.approx(rolloff, abs=1e-9)
    assert boost(NOMINAL, 0, 0) == pytest.approx(-0.6952, abs=1e-4)
    lift = 10 * math.log10((1 + 16 * ratio**2) / (1 + ratio**2))
    assert boost(NOMINAL, 1, 0.5) == pytest.approx(lift + rolloff, abs=1e-8)  # k moves the 1 kHz point
    assert boost(NOMINAL, 1, 0.5) == pytest.approx(10.9503, abs=1e-4)
    assert bandwidth(NOMINAL, 0, 1) == pytest.approx(pole * math.sqrt(10**0.3 - 1), rel=1e-9)
    assert dc_gain(NOMINAL, 0.5, 0.5) == pytest.approx(NOMINAL["g0"] + NOMINAL["range"] / 2, abs=1e-9)


def test_hand_calculation_figures():
    figures = expected_figures(NOMINAL)
    assert figures["boost_range_db"] == pytest.approx(10.9503 + 0.6952, abs=2e-4)
    assert figures["gain_range_db"] == pytest.approx(NOMINAL["range"])
    assert figures["bw_min_boost_mhz"] == pytest.approx(1496.44, abs=0.01)
    # the boost path's weight moves the 1 kHz point by (k f/fp)^2, about 1.6e-9 dB over VC
    assert figures["dc_gain_shift_vc_db"] == pytest.approx(0, abs=1e-8)
    assert figures["boost_shift_vg_db"] == pytest.approx(0, abs=1e-9)


# ONE POINT AGAINST THE HAND CALCULATION
@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_nominal(tmp_path, vdd):
    printed = run_case(tmp_path, vdd=vdd)
    check_figures(printed, NOMINAL)
    assert files_written(tmp_path) == []


def test_tolerance_catches_a_factor_of_2_or_a_swapped_sign(tmp_path):
    """The tolerances hold each figure far closer than a factor of 2, a sign or a swap would move it."""
    values = dict(NOMINAL, **CLEAR)
    printed = run_case(tmp_path, CLEAR)
    check_figures(printed, values)
    expected = expected_figures(values)
    allowed = tolerances(values)

    # every figure, doubled, halved or negated
    for name, value in expected.items():
        assert abs(value) > 0.05, name
        for wrong in (2 * value, value / 2, -value):
            assert abs(printed[name] - wrong) > 10 * allowed[name], name

    # a factor of 2 in the boost corner or the output pole, or 6 dB read for 3 dB
    for parameter, names in (
        ("fp", ("boost_vc1_vg1_db", "boost_range_db", "boost_shift_vg_db")),
        ("fo0", ("boost_vc1_vg1_db", "bw_vc0_vg1_mhz", "bw_min_boost_mhz")),
    ):
        for factor in (2, 0.5):
            wrong = expected_figures(dict(values, **{parameter: factor * values[parameter]}))
            for name in names:
                assert abs(printed[name] - wrong[name]) > 10 * allowed[name], (parameter, factor, name)
    for j, x in enumerate(fractions(2)):
        wide = bandwidth(values, 0, x, drop=6) / 1e6
        assert abs(printed[f"bw_vc0_vg{j}_mhz"] - wide) > 10 * allowed[f"bw_vc0_vg{j}_mhz"]

    # VC and VG swapped in a setting's name
    for kind in ("dc_gain", "boost"):
        for i, j in ((0, 1), (0, 2), (1, 2)):
            name, swapped = f"{kind}_vc{i}_vg{j}_db", f"{kind}_vc{j}_vg{i}_db"
            assert abs(printed[name] - expected[swapped]) > 10 * allowed[name], name


# LEAST AND GREATEST
# Each summary is the least or greatest over one control of a figure of each setting of that
# control. For the two shifts, that figure is itself a span over the other control.
def per_setting(figure, values, vc_steps=2, vg_steps=2):
    vcs, vgs = fractions(vc_steps), fractions(vg_steps)
    if figure == "boost_range_db":
        return [boost(values, 1, x) - boost(values, 0, x) for x in vgs]
    if figure == "gain_range_db":
        return [dc_gain(values, u, 1) - dc_gain(values, u, 0) for u in vcs]
    if figure == "bw_min_boost_mhz":
        return [bandwidth(values, 0, x) / 1e6 for x in vgs]
    if figure == "dc_gain_shift_vc_db":
        return [[dc_gain(values, u, x) for u in vcs] for x in vgs]
    if figure == "boost_shift_vg_db":
        return [[boost(values, u, x) for x in vgs] for u in vcs]
    raise ValueError(figure)


LEAST = {"boost_range_db", "gain_range_db", "bw_min_boost_mhz"}

EXTREMES = [
    pytest.param("boost_range_db", {"k_vc_vg": 1.0}, 0, id="boost_range_least_at_vg0"),
    pytest.param("boost_range_db", {"k_vc_vg": -1.0}, 2, id="boost_range_least_at_vgmax"),
    pytest.param("boost_range_db", {"k_vg": 2.0, "k_vg2": -2.0, "k_vc_vg": 0.3}, 1, id="boost_range_least_at_vgmid"),
    pytest.param("gain_range_db", {"range_vc": 3.0, "k_vg": 0.5}, 0, id="gain_range_least_at_vc0"),
    pytest.param("gain_range_db", {"range_vc": -3.0, "k_vg": 0.5}, 2, id="gain_range_least_at_vcmax"),
    pytest.param("bw_min_boost_mhz", {"fo_vg": 5e8}, 0, id="bandwidth_least_at_vg0"),
    pytest.param("bw_min_boost_mhz", {"fo_vg": -5e8}, 2, id="bandwidth_least_at_vgmax"),
    pytest.param(
        "bw_min_boost_mhz", {"k0": 0.6, "k_vg": -2.0, "k_vg2": 2.0, "fo_vg": 1e8}, 1, id="bandwidth_least_at_vgmid"
    ),
    pytest.param("dc_gain_shift_vc_db", {"shift": 0.5, "range_vc": -0.4}, 0, id="dc_gain_shift_greatest_at_vg0"),
    pytest.param("dc_gain_shift_vc_db", {"shift": 0.5, "range_vc": 0.4}, 2, id="dc_gain_shift_greatest_at_vgmax"),
    pytest.param(
        "dc_gain_shift_vc_db", {"shift": 0.2, "bend_vc": 0.4, "range_vc": 0.1}, 1, id="dc_gain_shift_greatest_at_vgmid"
    ),
    pytest.param("boost_shift_vg_db", {"k_vg": 1.0, "k_vc_vg": -0.5}, 0, id="boost_shift_greatest_at_vc0"),
    pytest.param("boost_shift_vg_db", {"k_vg": 0.2, "k_vc_vg": 1.0}, 2, id="boost_shift_greatest_at_vcmax"),
]

# The DC gain peaks at VC = VDD/2 and the boost at VG = VDD/2, so each span is more than
# the difference between its ends.
PEAKS = [
    pytest.param("dc_gain_shift_vc_db", {"shift": 2.0, "shift2": -2.0, "range_vc": 0.2}, 2, id="dc_gain_peak_at_vcmid"),
    pytest.param("boost_shift_vg_db", {"k_vg": 2.0, "k_vg2": -2.0, "k_vc_vg": 0.3}, 0, id="boost_peak_at_vgmid"),
]


def check_extreme(folder, figure, changes, where):
    values = dict(NOMINAL, **changes)
    allowed = tolerances(values)[figure]
    rows = per_setting(figure, values)
    spans = [span(row) for row in rows] if isinstance(rows[0], list) else rows

    # one clear extreme where it is meant to be, far from the other pick
    pick, other = (min, max) if figure in LEAST else (max, min)
    assert spans.index(pick(spans)) == where
    for index, value in enumerate(spans):
        if index != where:
            assert abs(value - spans[where]) > 10 * allowed, index
    assert abs(other(spans) - spans[where]) > 10 * allowed

    printed = run_case(folder, changes)
    check_figures(printed, values)
    assert printed[figure] == pytest.approx(spans[where], abs=allowed, rel=0)
    return rows[where], allowed


@pytest.mark.parametrize("figure, changes, where", EXTREMES)
def test_least_or_greatest(tmp_path, figure, changes, where):
    check_extreme(tmp_path, figure, changes, where)


@pytest.mark.parametrize("figure, changes, where", PEAKS)
def test_span_with_its_peak_in_the_middle(tmp_path, figure, changes, where):
    row, allowed = check_extreme(tmp_path, figure, changes, where)
    assert span(row) - abs(row[-1] - row[0]) > 10 * allowed


# JUST PAST EACH LIMIT
# Each case sets one parameter by bisection on the hand calculation, so that the figure stands
# JUST past its limit, clear of the figure's own tolerance.
JUST = {"dB": 0.01, "MHz": 2.0}

TUNED = {
    "boost_range": ("k_vc", 0.5, 10.0),
    "gain_range": ("range", 1.0, 20.0),
    "gain_range_12": ("range", 1.0, 20.0),
    "bandwidth": ("fo0", 3e8, 3e9),
    "dc_gain_shift_vc": ("shift", 0.0, 3.0),
    "boost_shift_vg": ("k_vc_vg", 0.0, 3.0),
}


def tuned(row, target):
    parameter, low, high = TUNED[row]
    figure = LIMITS[row]["figure"].split(".")[1]

    def value(setting):
        return expected_figures(dict(NOMINAL, **{parameter: setting}))[figure]

    rising = value(high) > value(low)
    assert (value(low) - target) * (value(high) - target) < 0, row
    for _ in range(50):
        middle = (low + high) / 2
        if (value(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return {parameter: (low + high) / 2}


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("row", list(TUNED))
def test_just_past_a_limit(tmp_path, row, inside):
    spec = LIMITS[row]
    figure = spec["figure"].split(".")[1]
    assert spec["figure"].startswith("ac.")
    assert ("min" in spec) != ("max" in spec)
    bound = spec.get("min", spec.get("max"))
    step = JUST[spec["unit"]]
    target = bound + step if ("min" in spec) == inside else bound - step

    changes = tuned(row, target)
    values = dict(NOMINAL, **changes)
    allowed = tolerances(values)[figure]
    assert expected_figures(values)[figure] == pytest.approx(target, abs=1e-6 * max(1, abs(target)))
    assert allowed < step / 2

    printed = run_case(tmp_path, changes)
    check_figures(printed, values)
    holds = printed[figure] >= bound if "min" in spec else printed[figure] <= bound
    assert holds == inside


# MISSING OR GARBLED RESULTS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt"):
        run_case(tmp_path, stand_in=None)
    assert parse_figures(output_of(tmp_path)) == {}


def dead_stand_in(folder):
    stand_in = folder / "dead.sp"
    stand_in.write_text(STAND_IN.read_text().replace("EVI VI VSS INP INN 1\n", "EVI VI VSS INP INN 0\n"))
    assert stand_in.read_text() != STAND_IN.read_text()
    return stand_in


def test_output_that_does_not_follow_the_input_fails(tmp_path):
    with pytest.raises(SpiceError, match="do not follow the differential input"):
        run_case(tmp_path, stand_in=dead_stand_in(tmp_path))
    text = output_of(tmp_path)
    assert text.count("outputs do not follow the differential input") == 9
    assert "no figure over the grid is printed" in text
    assert not parse_figures(text)


def test_output_that_does_not_follow_the_input_prints_no_summary(tmp_path):
    with pytest.raises(SpiceError):
        run_case(tmp_path, stand_in=dead_stand_in(tmp_path))
    printed = parse_figures(output_of(tmp_path))
    assert not set(printed) & set(SUMMARIES), sorted(set(printed) & set(SUMMARIES))


@pytest.mark.parametrize(
    "changes, falling",
    [({"fo0": 1e11}, ()), ({"fo0": 1e11, "fo_vg": 1.5e9 - 1e11}, (2,))],
    ids=["no_setting", "only_vg_max"],
)
def test_gain_that_never_falls_3_db(tmp_path, changes, falling):
    """No bandwidth where the gain stays within 3 dB to 20 GHz, and no least, while the rest still print."""
    values = dict(NOMINAL, **changes)
    with pytest.raises(SpiceError, match="does not fall 3 dB"):
        run_case(tmp_path, changes)
    text = output_of(tmp_path)
    assert text.count("Error:") == 3 - len(falling)
    for j in range(3):
        assert (f"VG step {j} the gain does not fall" in text) == (j not in falling)
    check_figures(parse_figures(text), values)
    assert "bw_min_boost_mhz" not in parse_figures(text)


@pytest.mark.parametrize(
    "vc_steps, vg_steps",
    [(1.5, 2), (2, 2.5), (0, 2), (2, 0)],
    ids=["vc_not_whole", "vg_not_whole", "vc_zero", "vg_zero"],
)
def test_step_count_must_be_whole_and_positive(tmp_path, vc_steps, vg_steps):
    deck = assemble(wrapper(tmp_path, vc_steps, vg_steps), tmp_path, STAND_IN, "ac")
    with pytest.raises(SpiceError, match="whole numbers of at least 1"):
        run_deck(deck, tmp_path / "run")
    assert parse_figures(output_of(tmp_path)) == {}


def test_odd_vg_steps_has_no_position(tmp_path):
    """With VG in three steps the ac figures are still whole; only the gain law's position is missing."""
    values = dict(NOMINAL, **CLEAR)
    deck = assemble(wrapper(tmp_path, vg_steps=3), tmp_path, STAND_IN, "ac", CLEAR)
    with pytest.raises(SpiceError, match="odd"):
        run_deck(deck, tmp_path / "run")
    printed = parse_figures(output_of(tmp_path))
    check_figures(printed, values, vg_steps=3)
    assert not any(name.startswith("vg_mid_position") for name in printed)


# THE LONG FORM
def test_long_form_writes_every_response(tmp_path):
    values = dict(NOMINAL, **CLEAR)
    deck = assemble(wrapper(tmp_path, vc_steps=8, vg_steps=4, write=1), tmp_path, STAND_IN, "ac", CLEAR)
    printed = run_deck(deck, tmp_path / "run")
    check_figures(printed, values, vc_steps=8, vg_steps=4)
    assert files_written(tmp_path) == sorted(f"ac_vc{i}_vg{j}.txt" for i in range(9) for j in range(5))

    # VC = 3/8 VDD and VG = 1/4 VDD, against the response with the two swapped
    columns = np.loadtxt(tmp_path / "run" / "ac_vc3_vg1.txt")
    assert columns.shape == (POINTS, 2)
    frequency, gain = columns[:, 0], columns[:, 1]
    assert frequency == pytest.approx(DC * 10 ** (SPACING * np.arange(POINTS)), rel=1e-7)
    assert frequency[-1] == pytest.approx(TOP, rel=1e-7)
    expected = gain_db(values, 3 / 8, 1 / 4, frequency)
    assert gain == pytest.approx(expected, abs=1e-6, rel=1e-7)
    swapped = gain_db(values, 1 / 4, 3 / 8, frequency)
    assert np.max(np.abs(gain - swapped)) > 0.1


# GAIN FLOOR OF THE BODY: -60 DB AT 1 KHZ
# VG = 0 carries g0 at every VC, so a floor crossing there voids three settings of nine.
@pytest.mark.parametrize("g0, voided", [(-59.9, 0), (-60.1, 3)], ids=["over_floor", "under_floor"])
def test_gain_just_past_the_floor(tmp_path, g0, voided):
    changes = {"g0": g0, "range": 50.0}
    if not voided:
        printed = run_case(tmp_path, changes)
        assert printed["dc_gain_vc0_vg0_db"] == pytest.approx(g0, abs=1e-3)
        assert printed["gain_range_db"] == pytest.approx(50.0, abs=1e-3)
        return
    with pytest.raises(SpiceError, match="do not follow the differential input"):
        run_case(tmp_path, changes)
    text = output_of(tmp_path)
    assert text.count("outputs do not follow the differential input") == voided
    printed = parse_figures(text)
    assert not set(printed) & set(SUMMARIES)
    assert not any(name.endswith("_vg0_db") for name in printed)
    assert "dc_gain_vc2_vg2_db" in printed
