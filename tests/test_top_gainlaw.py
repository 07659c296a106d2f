"""The gain law of VG in the top cell's ac bench, on a small-signal stand-in for ctle."""

import math
import re
from pathlib import Path

import pytest

from ac_stand_in import (
    BENCH,
    BODY,
    NOMINAL,
    STAND_IN,
    check_figures,
    controls,
    dc_gain,
    expected_figures,
    gain_db,
    output_of,
    run_case,
    wrapper,
)
from decks import assemble
from lode_sizer.spice import SpiceError, run_deck

# THE SHORT FORM: VC AND VG AT 0, VDD/2 AND VDD
STEPS = 2
POSITIONS = tuple(f"vg_mid_position_vc{i}" for i in range(STEPS + 1))
LAW = ("vg_mid_position_min", "vg_mid_position_max")

# OUR OWN ROWS (design review S3): VG = VDD/2 in the middle third of the gain range in dB
LOWER = 0.3333
UPPER = 0.6667

# The law's cases start from a bent law, with VG = VDD/2 at 0.55 of the range.
BENT = {"bend": 0.2}
BASE = dict(NOMINAL, **BENT)


def bend_for(position):
    """The stand-in's c that puts VG = VDD/2 at this position."""
    return 4 * (position - 0.5)


def run_law(folder, changes=None, **options):
    return run_case(folder, overrides=dict(BENT, **(changes or {})), **options)


def test_hand_calculation():
    """On the bent law G is -8, -4.7 and -2 dB at VG = 0, VDD/2 and VDD, so the position is 3.3/6."""
    figures = expected_figures(BASE)
    assert [figures[f"dc_gain_vc0_vg{j}_db"] for j in range(3)] == pytest.approx([-8.0, -4.7, -2.0], abs=1e-9)
    assert figures["vg_mid_position_vc0"] == pytest.approx(3.3 / 6) == pytest.approx(0.5 + 0.2 / 4)
    assert figures["gain_range_db"] == pytest.approx(6.0)


def test_dc_point_is_the_law():
    """The bench's DC point at 1 kHz carries the boost path's weight at 5 ppm of fp, far under 1e-6 dB."""
    for u in (0.0, 0.5, 1.0):
        for x in (0.0, 0.5, 1.0):
            values = dict(BASE, k0=1.0)
            assert dc_gain(values, u, x) == pytest.approx(controls(values, u, x)[0], abs=1e-6)


def test_stand_in_values_match_hand_calculation():
    """The hand calculation reads every parameter of the stand-in but the output common mode."""
    text = STAND_IN.read_text()
    declared = set(re.findall(r"^\.param ac_(\w+) =", text, re.MULTILINE))
    used = set(re.findall(r"\bac_(\w+)", text.split(".subckt")[1]))
    assert declared == used == set(NOMINAL)
    for name in declared - {"vocm"}:
        step = 1e8 if name.startswith("f") else 0.3  # poles in Hz
        changed = dict(BASE, **{name: BASE[name] + step})
        moved = gain_db(changed, 0.7, 0.4, 625e6) - gain_db(BASE, 0.7, 0.4, 625e6)
        assert abs(moved) > 1e-3, name


def test_wrapper_sets_the_short_form_and_includes_the_body():
    """One body on .param names (design review R6), netlisted from the schematic by make."""
    lines = [line.split() for line in BENCH.read_text().splitlines() if line.startswith(".")]
    assert [".param", "ac_vc_steps", "=", str(STEPS)] in lines
    assert [".param", "ac_vg_steps", "=", str(STEPS)] in lines
    assert [".param", "ac_write", "=", "0"] in lines
    assert [".include", "../build/bench/" + BODY.name] in lines
    assert not any(word[0].lower() in (".control", ".subckt") for word in lines)
    assert BODY.is_file(), f"{BODY} is missing: run make bodies"
    assert not re.search(r"^\.param ac_", BODY.read_text(), re.MULTILINE)


# ONE POINT AGAINST THE HAND CALCULATION
@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_nominal_law(tmp_path, vdd):
    printed = run_law(tmp_path, vdd=vdd)
    check_figures(printed, BASE)
    assert printed["vg_mid_position_min"] == pytest.approx(0.55, abs=1e-5)


def test_law_with_gain_moved_by_vc(tmp_path):
    """VC moving the whole gain moves no position, and the range is the smallest over VC."""
    changes = {"shift": -1.5, "range_vc": 2.0, "bend": -0.4}
    printed = run_law(tmp_path, changes)
    check_figures(printed, dict(BASE, **changes))
    assert printed["gain_range_db"] == pytest.approx(6.0, abs=1e-4)
    assert printed["vg_mid_position_max"] == pytest.approx(0.4, abs=1e-5)


# JUST PAST EACH BOUND, ON EACH SIDE
@pytest.mark.parametrize(
    "position, inside",
    [(LOWER - 0.001, False), (LOWER + 0.001, True), (UPPER - 0.001, True), (UPPER + 0.001, False)],
    ids=["under_lower", "over_lower", "under_upper", "over_upper"],
)
def test_position_just_past_a_bound(tmp_path, position, inside):
    changes = {"bend": bend_for(position)}
    printed = run_law(tmp_path, changes)
    check_figures(printed, dict(BASE, **changes))
    for name in LAW:
        assert printed[name] == pytest.approx(position, abs=1e-5), name
    holds = LOWER <= printed["vg_mid_position_min"] and printed["vg_mid_position_max"] <= UPPER
    assert holds == inside


# LEAST AND GREATEST OVER VC
# c = bend + bend_vc u + bend_vc2 u^2 gives positions 0.5 + c/4 at u = 0, 1/2 and 1.
@pytest.mark.parametrize(
    "changes, least, greatest",
    [
        ({"bend": -0.6, "bend_vc": 0.8}, 0, 2),
        ({"bend": 0.2, "bend_vc": -0.8}, 2, 0),
        ({"bend": 0.2, "bend_vc": 1.6, "bend_vc2": -1.2}, 0, 1),
        ({"bend": -0.2, "bend_vc": -1.6, "bend_vc2": 1.2}, 1, 0),
    ],
    ids=["rising", "falling", "peak_at_mid", "dip_at_mid"],
)
def test_least_and_greatest_over_vc(tmp_path, changes, least, greatest):
    values = dict(BASE, **changes)
    expected = expected_figures(values)
    positions = [expected[name] for name in POSITIONS]
    assert len(set(round(position, 4) for position in positions)) >= 2
    assert min(positions) == positions[least] and max(positions) == positions[greatest]
    # the other figure is well clear, so a swapped least and greatest fails
    assert positions[greatest] - positions[least] > 0.05

    printed = run_law(tmp_path, changes)
    check_figures(printed, values)
    assert printed["vg_mid_position_min"] == pytest.approx(positions[least], abs=1e-5)
    assert printed["vg_mid_position_max"] == pytest.approx(positions[greatest], abs=1e-5)


@pytest.mark.parametrize(
    "changes, smallest",
    [({"range_vc": 3.0}, 0), ({"range_vc": -3.0}, 2), ({"range": 7.0, "range_vc": -1.0, "shift": 4.0}, 2)],
    ids=["rising", "falling", "falling_under_shift"],
)
def test_gain_range_is_smallest_over_vc(tmp_path, changes, smallest):
    values = dict(BASE, **changes)
    printed = run_law(tmp_path, changes)
    check_figures(printed, values)
    u = smallest / STEPS
    rise = dc_gain(values, u, 1) - dc_gain(values, u, 0)
    assert printed["gain_range_db"] == pytest.approx(rise, abs=1e-4)


# A GAIN THAT DOES NOT MOVE WITH VG
def check_law_fails(folder, changes, positions_printed=()):
    with pytest.raises(SpiceError, match="not above VG = 0 by more than 1 dB"):
        run_law(folder, changes)
    text = output_of(folder)
    for name in LAW + POSITIONS:
        assert (f"{name} =" in text) == (name in positions_printed), name
    assert "gain_range_db =" in text
    return text


@pytest.mark.parametrize(
    "changes",
    [{"range": 0.0}, {"range": 0.95}, {"range": -6.0}],
    ids=["flat", "under_1_db", "falling"],
)
def test_gain_not_moved_by_vg_fails(tmp_path, changes):
    text = check_law_fails(tmp_path, changes)
    assert text.count("Error:") == STEPS + 1


def test_just_over_1_db_has_a_position(tmp_path):
    changes = {"range": 1.05}
    printed = run_law(tmp_path, changes)
    check_figures(printed, dict(BASE, **changes))


def test_one_vc_without_range_fails(tmp_path):
    """At VC = VDD the range is 0.5 dB: the other positions print, but no least or greatest."""
    text = check_law_fails(tmp_path, {"range_vc": -5.5}, positions_printed=POSITIONS[:2])
    assert text.count("Error:") == 1 and "VC step 2" in text


# MISSING OR GARBLED RESULTS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle|unknown subckt"):
        run_law(tmp_path, stand_in=None)
    assert not any(f"{name} =" in output_of(tmp_path) for name in LAW)


def test_output_without_gain_fails(tmp_path):
    """An output that does not follow the input has no gain in dB."""
    stand_in = tmp_path / "dead.sp"
    stand_in.write_text(STAND_IN.read_text().replace("EVI VI VSS INP INN 1\n", "EVI VI VSS INP INN 0\n"))
    assert stand_in.read_text() != STAND_IN.read_text()
    with pytest.raises(SpiceError):
        run_law(tmp_path, stand_in=stand_in)
    assert not any(f"{name} =" in output_of(tmp_path) for name in LAW)


def test_unconnected_gain_control_fails(tmp_path):
    """A stand-in that never reads VG has one gain over the VG range."""
    stand_in = tmp_path / "no_vg.sp"
    stand_in.write_text(STAND_IN.read_text().replace("v(VG)/v(VDD)", "0.5"))
    assert stand_in.read_text() != STAND_IN.read_text()
    with pytest.raises(SpiceError, match="not above VG = 0"):
        run_law(tmp_path, stand_in=stand_in)
    assert not any(f"{name} =" in output_of(tmp_path) for name in LAW + POSITIONS)


def test_law_needs_a_middle_point(tmp_path):
    """An odd number of VG steps has no VG = VDD/2: the gains print, but no position."""
    deck = assemble(wrapper(tmp_path, vg_steps=3), tmp_path, STAND_IN, "ac", BENT)
    with pytest.raises(SpiceError, match="odd"):
        run_deck(deck, tmp_path / "run")
    text = output_of(tmp_path)
    assert "dc_gain_vc2_vg3_db =" in text
    assert not any(f"{name} =" in text for name in LAW + POSITIONS)


def test_printed_gains_are_figures(tmp_path):
    """Every printed line parses, and each figure is printed once."""
    printed = run_law(tmp_path)
    assert all(math.isfinite(value) for value in printed.values())
    assert len(printed) == len(expected_figures(BASE))
    assert len(re.findall(r"^\s*\w+ = ", output_of(tmp_path), re.MULTILINE)) == len(printed)
