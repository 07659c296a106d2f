"""The top cell's large-signal bench, swept over VG, on a behavioural tanh stand-in for ctle."""

import math
import tomllib
from pathlib import Path

import pytest

from compression import INPUT_PEAK, LARGEST_STEP, compression_db, sweep
from compression import expected_figures as shared_figures
from compression import limit_voltage as shared_limit
from decks import assemble
from lode_sizer.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_large.sp"
BODY = ROOT / "build" / "bench" / "tb_ctle_large.spice"
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "tanh_ctle.sp"

FIGURES = ("compression_db", "compression_vg_v", "compression_max_gain_db", "compression_min_gain_db")


# NOMINAL TANH STAND-IN, AS IN cases/tanh_ctle.sp
TANH = {"a0": 0.4, "a_vg": 1.0, "vs": 0.3, "vg_least": 0.9, "curve": 0.0, "vc_tilt": 0.0, "fold": 0.0}

LIMIT = next(row for row in tomllib.loads((ROOT / "signoff" / "ctle.toml").read_text())["spec"]
             if row["name"] == "input_compression")["max"]


# HAND CALCULATION
def gain_controls(vdd):
    return sweep(vdd)


def limit_voltage(values, vg):
    return shared_limit(values, "vg", vg)


def expected_figures(values, vdd=1.8):
    return shared_figures(values, "vg", vdd)


def test_hand_calculation_matches_series():
    # x / tanh(x) is 1 + x^2/3 to second order
    ratio = INPUT_PEAK / 2.0
    assert compression_db(2.0) == pytest.approx(20 * math.log10(1 + ratio**2 / 3), abs=1e-4)
    assert compression_db(0.3) == pytest.approx(1.168, abs=1e-3)


@pytest.mark.parametrize("vdd, steps", [(1.62, 65), (1.8, 72), (1.98, 80)])
def test_sweep_steps_are_at_most_25_mv(vdd, steps):
    gates = gain_controls(vdd)
    assert len(gates) == steps + 1
    assert gates[0] == 0 and gates[-1] == pytest.approx(vdd)
    assert gates[1] <= LARGEST_STEP < vdd / (steps - 1)


def test_stand_in_values_match_hand_calculation():
    text = STAND_IN.read_text()
    for name, value in TANH.items():
        line = next(row for row in text.splitlines() if row.startswith(f".param tanh_{name} "))
        number = line.split("=")[1].split("$")[0].strip()
        assert float(number) == pytest.approx(value), name


def test_wrapper_sets_the_short_form_and_includes_the_body():
    """One body on .param names (design review R6), netlisted from xschem/tb_ctle_large.sch, at VC = 0."""
    lines = [line.split() for line in BENCH.read_text().splitlines() if line.startswith(".")]
    for name, value in (("large_vc", "0"), ("large_step", "25m"), ("large_peak", "0.2")):
        assert [".param", name, "=", value] in lines, name
        assert f".param {name}" not in BODY.read_text(), name
    assert [".include", "../build/bench/tb_ctle_large.spice"] in lines
    assert not any(word[0].lower() in (".control", ".subckt") for word in lines)


def test_tight_tolerances_come_before_the_first_analysis():
    """Design review S4. The stand-ins are solved exactly at any tolerance, so this is read from the text."""
    control = BODY.read_text().split(".control", 1)[1].splitlines()
    commands = [line.split()[0] for line in control if line.strip() and not line.startswith("*")]
    assert "option reltol=1e-6 vntol=1e-9" in control
    first_analysis = min(commands.index(name) for name in ("op", "ac", "dc") if name in commands)
    assert commands.index("option") < first_analysis


# DECK ASSEMBLY
def run_case(folder, overrides=None, stand_in=STAND_IN, vdd=1.8):
    deck = assemble(BENCH, folder, stand_in, "tanh", overrides, vdd)
    return run_deck(deck, Path(folder) / "run", expected=FIGURES)


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


def check_figures(printed, values, vdd=1.8):
    expected = expected_figures(values, vdd)
    assert set(printed) == set(FIGURES)
    for name in FIGURES:
        if name.endswith("_db"):
            assert printed[name] == pytest.approx(expected[name], abs=0.005), name
        else:
            assert printed[name] == pytest.approx(expected[name], abs=1e-6), name


# TANH STAND-IN
def test_gain_law_does_not_set_compression(tmp_path):
    """A gain that rises fivefold over VG leaves the figures where the limit voltage puts them."""
    changes = {"a_vg": 2.5, "curve": 2.0}
    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, dict(TANH, **changes))


def test_bench_runs_at_vc_zero(tmp_path):
    """A limit voltage that VC would double gives the figures of VC = 0."""
    changes = {"vc_tilt": 1.0, "curve": 2.0}
    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, dict(TANH, **changes))


# WORST OVER THE SWEEP, AT EITHER END AND IN THE MIDDLE
@pytest.mark.parametrize(
    "changes, worst",
    [
        ({"vg_least": 0.61, "curve": 100.0}, 0.6),
        ({"vg_least": -0.5, "curve": 1.0}, 0.0),
        ({"vg_least": 2.3, "curve": 1.0}, 1.8),
    ],
    ids=["middle", "vg_zero", "vg_vdd"],
)
def test_worst_point_is_found(tmp_path, changes, worst):
    values = dict(TANH, **changes)
    expected = expected_figures(values)
    assert expected["compression_vg_v"] == pytest.approx(worst)
    compressions = sorted(compression_db(limit_voltage(values, vg)) for vg in gain_controls(1.8))
    assert compressions[-1] > compressions[-2] + 0.005

    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, values)
    assert printed["compression_vg_v"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_sweep_follows_the_supply(tmp_path, vdd):
    """The least Vs sits on a point of the bench's grid and half a step from any coarser grid."""
    steps = math.ceil(vdd / LARGEST_STEP - 1e-6)
    least = vdd * round(0.55 * steps) / steps
    changes = {"vg_least": least, "curve": 100.0}
    printed = run_case(tmp_path, overrides=changes, vdd=vdd)
    check_figures(printed, dict(TANH, **changes), vdd)
    coarser = [vdd * point / (steps - 1) for point in range(steps)]
    assert min(abs(printed["compression_vg_v"] - vg) for vg in coarser) > 0.005


def test_compression_just_over_its_limit(tmp_path):
    target = LIMIT + 0.1
    low, high = 0.1, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if compression_db(middle) > target else (low, middle)
    changes = {"vs": low, "vg_least": 0.9, "curve": 2.0}
    values = dict(TANH, **changes)
    assert expected_figures(values)["compression_db"] == pytest.approx(target, abs=1e-3)

    printed = run_case(tmp_path, overrides=changes)
    assert printed["compression_db"] > LIMIT
    check_figures(printed, values)


# BROKEN RUNS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle|unknown subckt"):
        run_case(tmp_path, stand_in=None)
    assert not any(f"{name} =" in output_of(tmp_path) for name in FIGURES)


def test_output_without_gain_fails(tmp_path):
    with pytest.raises(SpiceError, match="zero or of opposite sign"):
        run_case(tmp_path, overrides={"a0": 0.0})
    assert not any(f"{name} =" in output_of(tmp_path) for name in FIGURES)


def test_folded_output_fails(tmp_path):
    """An output that changes sign before the peak gives gains of opposite sign, which have no dB figure."""
    values = dict(TANH, fold=100.0)
    limit = limit_voltage(values, 0)
    assert limit * math.tanh(INPUT_PEAK / limit) - values["fold"] * INPUT_PEAK**3 < 0
    with pytest.raises(SpiceError, match="opposite sign"):
        run_case(tmp_path, overrides={"fold": 100.0})
    assert not any(f"{name} =" in output_of(tmp_path) for name in FIGURES)
