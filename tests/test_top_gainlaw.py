"""The gain law of VG in the top cell's ac bench, on a behavioural stand-in for ctle."""

import math
from pathlib import Path

import pytest

from decks import assemble
from lode_sizer.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_ac.sp"
BODY = ROOT / "benches" / "ctle_ac_body.sp"
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "law_ctle.sp"

# THE SHORT FORM: VC AND VG AT 0, VDD/2 AND VDD
STEPS = 2
GAINS = tuple(f"dc_gain_vc{i}_vg{j}_db" for i in range(STEPS + 1) for j in range(STEPS + 1))
POSITIONS = tuple(f"vg_mid_position_vc{i}" for i in range(STEPS + 1))
LAW = ("vg_mid_position_min", "vg_mid_position_max")
FIGURES = GAINS + POSITIONS + ("gain_range_db",) + LAW

# OUR OWN ROWS (design review S3): VG = VDD/2 in the middle third of the gain range in dB
LOWER = 0.3333
UPPER = 0.6667

# NOMINAL STAND-IN, AS IN cases/law_ctle.sp
NOMINAL = {"g0": -8.0, "shift": 0.0, "range": 6.0, "range_vc": 0.0, "bend": 0.2, "bend_vc": 0.0, "bend_vc2": 0.0}


# HAND CALCULATION
def bend(values, u):
    return values["bend"] + values["bend_vc"] * u + values["bend_vc2"] * u * u


def gain_db(values, u, x):
    rise = values["range"] + values["range_vc"] * u
    return values["g0"] + values["shift"] * u + rise * (x + bend(values, u) * x * (1 - x))


def expected_figures(values):
    fractions = [step / STEPS for step in range(STEPS + 1)]
    figures = {}
    for i, u in enumerate(fractions):
        for j, x in enumerate(fractions):
            figures[f"dc_gain_vc{i}_vg{j}_db"] = gain_db(values, u, x)
    ranges = [gain_db(values, u, 1) - gain_db(values, u, 0) for u in fractions]
    figures["gain_range_db"] = min(ranges)
    if min(ranges) > 1:
        positions = [(gain_db(values, u, 0.5) - gain_db(values, u, 0)) / span for u, span in zip(fractions, ranges)]
        for i, position in enumerate(positions):
            figures[f"vg_mid_position_vc{i}"] = position
        figures["vg_mid_position_min"] = min(positions)
        figures["vg_mid_position_max"] = max(positions)
    return figures


def bend_for(position):
    """The stand-in's c that puts VG = VDD/2 at this position."""
    return 4 * (position - 0.5)


def test_hand_calculation():
    """At the nominal point G is -8, -4.7 and -2 dB at VG = 0, VDD/2 and VDD, so the position is 3.3/6."""
    figures = expected_figures(NOMINAL)
    assert [figures[f"dc_gain_vc0_vg{j}_db"] for j in range(3)] == pytest.approx([-8.0, -4.7, -2.0])
    assert figures["vg_mid_position_vc0"] == pytest.approx(3.3 / 6) == pytest.approx(0.5 + 0.2 / 4)
    assert figures["gain_range_db"] == pytest.approx(6.0)


def test_stand_in_values_match_hand_calculation():
    text = STAND_IN.read_text()
    for name, value in NOMINAL.items():
        line = next(row for row in text.splitlines() if row.startswith(f".param law_{name} "))
        number = line.split("=")[1].split("$")[0].strip()
        assert float(number) == pytest.approx(value), name


def test_wrapper_sets_the_short_form_and_includes_the_body():
    """One body on .param names (design review R6), found beside the wrapper."""
    lines = [line.split() for line in BENCH.read_text().splitlines() if line.startswith(".")]
    assert [".param", "ac_steps", "=", str(STEPS)] in lines
    assert [".include", BODY.name] in lines
    assert not any(word[0].lower() in (".control", ".subckt") for word in lines)
    assert ".param ac_steps" not in BODY.read_text()


# DECK ASSEMBLY
def run_case(folder, overrides=None, stand_in=STAND_IN, expected=FIGURES, vdd=1.8):
    deck = assemble(BENCH, folder, stand_in, "law", overrides, vdd)
    return run_deck(deck, Path(folder) / "run", expected=expected)


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


def check_figures(printed, values):
    expected = expected_figures(values)
    assert set(printed) == set(expected)
    for name, value in expected.items():
        tolerance = 1e-4 if name.endswith("_db") else 1e-5
        assert printed[name] == pytest.approx(value, abs=tolerance), name


# ONE POINT AGAINST THE HAND CALCULATION
@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_nominal_law(tmp_path, vdd):
    printed = run_case(tmp_path, vdd=vdd)
    check_figures(printed, NOMINAL)
    assert printed["vg_mid_position_min"] == pytest.approx(0.55, abs=1e-5)


def test_law_with_gain_moved_by_vc(tmp_path):
    """VC moving the whole gain moves no position, and the range is the smallest over VC."""
    changes = {"shift": -1.5, "range_vc": 2.0, "bend": -0.4}
    printed = run_case(tmp_path, overrides=changes)
    values = dict(NOMINAL, **changes)
    check_figures(printed, values)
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
    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, dict(NOMINAL, **changes))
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
    values = dict(NOMINAL, **changes)
    expected = expected_figures(values)
    positions = [expected[name] for name in POSITIONS]
    assert len(set(round(position, 4) for position in positions)) >= 2
    assert min(positions) == positions[least] and max(positions) == positions[greatest]
    # the other figure is well clear, so a swapped least and greatest fails
    assert positions[greatest] - positions[least] > 0.05

    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, values)
    assert printed["vg_mid_position_min"] == pytest.approx(positions[least], abs=1e-5)
    assert printed["vg_mid_position_max"] == pytest.approx(positions[greatest], abs=1e-5)


@pytest.mark.parametrize(
    "changes, smallest",
    [({"range_vc": 3.0}, 0), ({"range_vc": -3.0}, 2), ({"range": 7.0, "range_vc": -1.0, "shift": 4.0}, 2)],
    ids=["rising", "falling", "falling_under_shift"],
)
def test_gain_range_is_smallest_over_vc(tmp_path, changes, smallest):
    values = dict(NOMINAL, **changes)
    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, values)
    u = smallest / STEPS
    assert printed["gain_range_db"] == pytest.approx(gain_db(values, u, 1) - gain_db(values, u, 0), abs=1e-4)


# A GAIN THAT DOES NOT MOVE WITH VG
def check_law_fails(folder, changes, positions_printed=()):
    with pytest.raises(SpiceError, match="not above VG = 0 by more than 1 dB"):
        run_case(folder, overrides=changes)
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
    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, dict(NOMINAL, **changes))


def test_one_vc_without_range_fails(tmp_path):
    """At VC = VDD the range is 0.5 dB: the other positions print, but no least or greatest."""
    text = check_law_fails(tmp_path, {"range_vc": -5.5}, positions_printed=POSITIONS[:2])
    assert text.count("Error:") == 1 and "VC step 2" in text


# MISSING OR GARBLED RESULTS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle|unknown subckt"):
        run_case(tmp_path, stand_in=None)
    assert not any(f"{name} =" in output_of(tmp_path) for name in LAW)


def test_output_without_gain_fails(tmp_path):
    """An output that does not follow the input has no gain in dB."""
    stand_in = tmp_path / "dead.sp"
    stand_in.write_text(STAND_IN.read_text().replace("*(v(INP) - v(INN))", "*0"))
    assert stand_in.read_text().count("*0\n") == 2
    with pytest.raises(SpiceError):
        run_case(tmp_path, stand_in=stand_in)
    assert not any(f"{name} =" in output_of(tmp_path) for name in LAW)


def test_unconnected_gain_control_fails(tmp_path):
    """A stand-in that never reads VG has one gain over the VG range."""
    stand_in = tmp_path / "no_vg.sp"
    stand_in.write_text(STAND_IN.read_text().replace("v(VG)/v(VDD)", "0.5"))
    assert stand_in.read_text() != STAND_IN.read_text()
    with pytest.raises(SpiceError, match="not above VG = 0"):
        run_case(tmp_path, stand_in=stand_in)
    assert not any(f"{name} =" in output_of(tmp_path) for name in LAW + POSITIONS)


def test_law_needs_a_middle_point(tmp_path):
    """An odd number of steps has no VG = VDD/2: the gains print, but no position."""
    wrapper = tmp_path / "odd.sp"
    text = BENCH.read_text().replace(f"ac_steps = {STEPS}", "ac_steps = 3")
    wrapper.write_text(text.replace(f".include {BODY.name}", f".include {BODY}"))
    assert "ac_steps = 3" in wrapper.read_text() and str(BODY) in wrapper.read_text()
    deck = assemble(wrapper, tmp_path, STAND_IN, "law")
    with pytest.raises(SpiceError, match="odd"):
        run_deck(deck, tmp_path / "run")
    text = output_of(tmp_path)
    assert "dc_gain_vc3_vg3_db =" in text
    assert not any(f"{name} =" in text for name in LAW)


def test_printed_gains_are_figures(tmp_path):
    """Every printed line parses, and each figure is printed once."""
    printed = run_case(tmp_path)
    assert all(math.isfinite(value) for value in printed.values())
    assert len(printed) == len(FIGURES)
