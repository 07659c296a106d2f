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
BENCH = ROOT / "benches" / "ctle_core_large.sp"
CASES = Path(__file__).resolve().parent / "cases"

FIGURES = ("compression_db", "compression_vsh_v", "compression_max_gain_db", "compression_min_gain_db")


# NOMINAL TANH STAND-IN, AS IN cases/tanh_core.sp
TANH = {"vs": 0.3, "vsh_least": 0.9, "curve": 0.0}

LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ctle.toml").read_text())["spec"]}


# HAND CALCULATION
def shunt_gates(vdd):
    return sweep(vdd)


def limit_voltage(values, vsh):
    return shared_limit(values, "vsh", vsh)


def expected_figures(values, vdd=1.8):
    return shared_figures(values, "vsh", vdd)


def test_hand_calculation_matches_series():
    # x / tanh(x) is 1 + x^2/3 to second order
    limit = 2.0
    ratio = INPUT_PEAK / limit
    assert compression_db(limit) == pytest.approx(20 * math.log10(1 + ratio**2 / 3), abs=1e-4)
    assert compression_db(0.3) == pytest.approx(1.168, abs=1e-3)


@pytest.mark.parametrize("vdd, steps", [(1.62, 65), (1.8, 72), (1.98, 80)])
def test_sweep_steps_are_at_most_25_mv(vdd, steps):
    gates = shunt_gates(vdd)
    assert len(gates) == steps + 1
    assert gates[0] == 0 and gates[-1] == pytest.approx(vdd)
    assert gates[1] <= LARGEST_STEP < vdd / (steps - 1)


# DECK ASSEMBLY
def run_case(folder, stand_in=CASES / "tanh_core.sp", prefix="tanh", overrides=None, vdd=1.8):
    deck = assemble(BENCH, folder, stand_in, prefix, overrides, vdd)
    return run_deck(deck, Path(folder) / "run", expected=FIGURES)


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


def check_figures(printed, values, vdd=1.8):
    expected = expected_figures(values, vdd)
    for name in FIGURES:
        if name.endswith("_db"):
            assert printed[name] == pytest.approx(expected[name], abs=0.005), name
        else:
            assert printed[name] == pytest.approx(expected[name], abs=1e-6), name


# LINEAR STAND-IN
def test_linear_stand_in_has_no_compression(tmp_path):
    """The shunt moves the gain by about 10 dB over the sweep, and the gain stays linear throughout."""
    printed = run_case(tmp_path, stand_in=CASES / "linear_core.sp")
    for name in ("compression_db", "compression_max_gain_db", "compression_min_gain_db"):
        assert printed[name] == pytest.approx(0.0, abs=1e-4), name


def test_resized_linear_stand_in_has_no_compression(tmp_path):
    changes = {"rl": 800.0, "kf": 120.0, "kx": 20.0, "ksh": 4e-3}
    printed = run_case(tmp_path, stand_in=CASES / "linear_core.sp", prefix="lin", overrides=changes)
    for name in ("compression_db", "compression_max_gain_db", "compression_min_gain_db"):
        assert printed[name] == pytest.approx(0.0, abs=1e-4), name


# TANH STAND-IN
def test_stand_in_values_match_hand_calculation():
    text = (CASES / "tanh_core.sp").read_text()
    for name, value in TANH.items():
        line = next(row for row in text.splitlines() if row.startswith(f".param tanh_{name} "))
        number = line.split("=")[1].split("$")[0].strip()
        assert float(number) == pytest.approx(value), name


def test_tanh_gain_does_not_set_compression(tmp_path):
    """Halving the load halves both gains and leaves the figures where they were."""
    changes = {"rl": 250.0, "curve": 2.0}
    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, dict(TANH, **changes))


# WORST OVER THE SWEEP
@pytest.mark.parametrize(
    "changes, worst",
    [
        ({"vsh_least": 0.61, "curve": 100.0}, 0.6),
        ({"vsh_least": -0.5, "curve": 1.0}, 0.0),
        ({"vsh_least": 2.3, "curve": 1.0}, 1.8),
    ],
    ids=["middle", "vsh_zero", "vsh_vdd"],
)
def test_worst_point_is_found(tmp_path, changes, worst):
    values = dict(TANH, **changes)
    expected = expected_figures(values)
    assert expected["compression_vsh_v"] == pytest.approx(worst)
    gates = shunt_gates(1.8)
    compressions = sorted(compression_db(limit_voltage(values, vsh)) for vsh in gates)
    assert compressions[-1] > compressions[-2] + 0.005

    printed = run_case(tmp_path, overrides=changes)
    check_figures(printed, values)
    assert printed["compression_vsh_v"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_sweep_follows_the_supply(tmp_path, vdd):
    """The least Vs sits on a point of the bench's grid and half a step from any coarser grid."""
    steps = math.ceil(vdd / LARGEST_STEP - 1e-6)
    least = vdd * round(0.55 * steps) / steps
    changes = {"vsh_least": least, "curve": 100.0}
    printed = run_case(tmp_path, overrides=changes, vdd=vdd)
    check_figures(printed, dict(TANH, **changes), vdd)
    coarser = [vdd * point / (steps - 1) for point in range(steps)]
    assert min(abs(printed["compression_vsh_v"] - vsh) for vsh in coarser) > 0.005


def test_compression_just_over_its_limit(tmp_path):
    target = LIMITS["input_compression"]["max"] + 0.1
    low, high = 0.1, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if compression_db(middle) > target else (low, middle)
    changes = {"vs": low, "vsh_least": 0.9, "curve": 2.0}
    values = dict(TANH, **changes)
    expected = expected_figures(values)
    assert expected["compression_db"] == pytest.approx(target, abs=1e-3)

    printed = run_case(tmp_path, overrides=changes)
    assert printed["compression_db"] > LIMITS["input_compression"]["max"]
    check_figures(printed, values)


# FLAT TAIL HEADROOM
# The tanh stand-in's source nodes follow their own gates, so at 200 mV each falls by
# follow x 0.1 V once, SFN sits skew above SFP and both rise by tilt per volt of VSH.
TAIL = {"vtail": 0.5, "follow": 0.5, "skew": 0.0, "tilt": 0.0}


def flat_tail_nodes(values, vdd=1.8):
    """Lowest SFP and SFN over the two 200 mV points, at each VSH of the sweep."""
    nodes = []
    for vsh in shunt_gates(vdd):
        base = values["vtail"] + values["tilt"] * vsh - values["follow"] * INPUT_PEAK / 2
        nodes.append((base, base + values["skew"]))
    return nodes


def flat_tail_min(values, vdd=1.8):
    return min(min(pair) for pair in flat_tail_nodes(values, vdd))


def test_flat_tail_headroom_nominal(tmp_path):
    printed = run_case(tmp_path)
    assert printed["flat_tail_min_v"] == pytest.approx(flat_tail_min(TAIL), abs=1e-6)
    assert printed["flat_tail_min_v"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize(
    "changes, where",
    [
        ({"skew": 0.03, "tilt": 0.05}, "SFP at VSH = 0"),
        ({"skew": -0.03, "tilt": -0.05}, "SFN at VSH = VDD"),
    ],
    ids=["sfp_low_at_zero", "sfn_low_at_vdd"],
)
def test_flat_tail_lowest_node_is_picked(tmp_path, changes, where):
    values = dict(TAIL, **changes)
    expected = flat_tail_min(values)
    # the other node at the same point, and the lower node at the other end of the sweep, lie well above
    nodes = flat_tail_nodes(values)
    assert expected < min(max(pair) for pair in nodes) - 0.02
    assert expected < max(min(pair) for pair in nodes) - 0.02

    printed = run_case(tmp_path, overrides=changes)
    assert printed["flat_tail_min_v"] == pytest.approx(expected, abs=1e-6), where


def test_flat_tail_without_source_nodes_fails(tmp_path):
    text = (CASES / "linear_core.sp").read_text()
    stand_in = tmp_path / "no_sources.sp"
    stand_in.write_text(text.replace("VSN SFN VSS 0.5\n", ""))
    assert stand_in.read_text() != text
    with pytest.raises(SpiceError):
        run_case(tmp_path, stand_in=stand_in, prefix="lin")
    assert "flat_tail_min_v =" not in output_of(tmp_path)


# BROKEN RUNS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle_core|unknown subckt"):
        run_case(tmp_path, stand_in=None)


def test_flat_path_without_gain_fails(tmp_path):
    with pytest.raises(SpiceError, match="zero or of opposite sign"):
        run_case(tmp_path, overrides={"kf": 0.0})
    printed = output_of(tmp_path)
    assert not any(f"{name} =" in printed for name in FIGURES)


def test_folded_output_fails(tmp_path):
    """An output that changes sign before 200 mV gives gains of opposite sign, which have no dB figure."""
    with pytest.raises(SpiceError, match="opposite sign"):
        run_case(tmp_path, stand_in=CASES / "fold_core.sp")
    printed = output_of(tmp_path)
    assert not any(f"{name} =" in printed for name in FIGURES)
