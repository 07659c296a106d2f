import math
from pathlib import Path

import pytest

from decks import assemble
from lode_sizer.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_core_large.sp"
CASES = Path(__file__).resolve().parent / "cases"

FIGURES = ("compression_full_db", "compression_quarter_db", "compression_db")

# BENCH CONDITIONS
INPUT_PEAK = 0.2
SMALL_STEP = 1e-3
QUARTER = 0.25

# NOMINAL TANH STAND-IN, AS IN cases/tanh_core.sp
TANH = {"vs": 0.3, "iref": 37.5e-6, "power": 0.5}


# HAND CALCULATION
def limit_voltage(values, scale):
    """Vs of the tanh stand-in with the flat-tail current at the given fraction of the unit."""
    return values["vs"] * scale ** values["power"]


def compression_db(limit):
    ratio = INPUT_PEAK / limit
    return 20 * math.log10(ratio / math.tanh(ratio))


def expected_figures(values):
    full = compression_db(limit_voltage(values, 1.0))
    quarter = compression_db(limit_voltage(values, QUARTER))
    return {
        "compression_full_db": full,
        "compression_quarter_db": quarter,
        "compression_db": max(full, quarter),
    }


def test_hand_calculation_matches_series():
    # x / tanh(x) is 1 + x^2/3 to second order
    limit = 2.0
    ratio = INPUT_PEAK / limit
    assert compression_db(limit) == pytest.approx(20 * math.log10(1 + ratio**2 / 3), abs=1e-4)
    assert compression_db(0.3) == pytest.approx(1.168, abs=1e-3)


def test_small_step_secant_is_negligible():
    """The bench takes the small-signal gain from the +/-1 mV points, not from the slope at zero."""
    for limit in (0.075, 0.15, 0.3, 0.6):
        secant = limit * math.tanh(SMALL_STEP / limit) / SMALL_STEP
        assert -20 * math.log10(secant) < 1e-3


# DECK ASSEMBLY
def build_deck(folder, stand_in, prefix="tanh", overrides=None):
    return assemble(BENCH, folder, stand_in, prefix, overrides)


def run_case(folder, stand_in=CASES / "tanh_core.sp", prefix="tanh", overrides=None):
    deck = build_deck(folder, stand_in, prefix, overrides)
    return run_deck(deck, Path(folder) / "run", expected=FIGURES)


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


# LINEAR STAND-IN
def test_linear_stand_in_has_no_compression(tmp_path):
    printed = run_case(tmp_path, stand_in=CASES / "linear_core.sp")
    for name in FIGURES:
        assert printed[name] == pytest.approx(0.0, abs=0.01), name


def test_resized_linear_stand_in_has_no_compression(tmp_path):
    changes = {"rl": 800.0, "kf": 120.0, "kx": 20.0}
    printed = run_case(tmp_path, stand_in=CASES / "linear_core.sp", prefix="lin", overrides=changes)
    for name in FIGURES:
        assert printed[name] == pytest.approx(0.0, abs=0.01), name


# TANH STAND-IN
def test_stand_in_values_match_hand_calculation():
    text = (CASES / "tanh_core.sp").read_text()
    for name, value in TANH.items():
        line = next(row for row in text.splitlines() if row.startswith(f".param tanh_{name} "))
        number = line.split("=")[1].split("$")[0].strip()
        parsed = float(number[:-1]) * 1e-6 if number.endswith("u") else float(number)
        assert parsed == pytest.approx(value), name


def test_tanh_figures(tmp_path):
    printed = run_case(tmp_path)
    expected = expected_figures(TANH)
    assert expected["compression_quarter_db"] > expected["compression_full_db"] + 2
    for name in FIGURES:
        assert printed[name] == pytest.approx(expected[name], abs=0.02), name


def test_tanh_gain_does_not_set_compression(tmp_path):
    """Halving the load halves both gains and leaves the figures where they were."""
    printed = run_case(tmp_path, overrides={"rl": 250.0})
    expected = expected_figures(TANH)
    for name in FIGURES:
        assert printed[name] == pytest.approx(expected[name], abs=0.02), name


# LARGER OF THE TWO SETTINGS
@pytest.mark.parametrize(
    "changes, larger",
    [
        ({"vs": 0.3, "power": 0.5}, "compression_quarter_db"),
        ({"vs": 0.15, "power": -1.0}, "compression_full_db"),
    ],
    ids=["quarter_larger", "full_larger"],
)
def test_larger_setting_is_picked(tmp_path, changes, larger):
    values = dict(TANH, **changes)
    expected = expected_figures(values)
    smaller = ({"compression_full_db", "compression_quarter_db"} - {larger}).pop()
    assert expected[larger] > expected[smaller] + 1

    printed = run_case(tmp_path, overrides=changes)
    for name in FIGURES:
        assert printed[name] == pytest.approx(expected[name], abs=0.02), name
    assert printed["compression_db"] == pytest.approx(printed[larger], abs=1e-5)
    assert printed["compression_db"] > printed[smaller] + 1


# BROKEN RUNS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle_core|unknown subckt"):
        run_case(tmp_path, stand_in=None)


def test_flat_path_without_gain_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_case(tmp_path, overrides={"kf": 0.0})
    printed = output_of(tmp_path)
    assert not any(f"{name} =" in printed for name in FIGURES)


def test_folded_output_fails(tmp_path):
    """An output that changes sign before 200 mV gives a negative gain ratio, which has no dB figure."""
    with pytest.raises(SpiceError, match="opposite sign"):
        run_case(tmp_path, stand_in=CASES / "fold_core.sp")
    printed = output_of(tmp_path)
    assert not any(f"{name} =" in printed for name in FIGURES)
