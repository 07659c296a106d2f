import math
from pathlib import Path

import pytest

from decks import assemble
from lode_sizer.spice import SpiceError, parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_core_ac.sp"
CASES = Path(__file__).resolve().parent / "cases"

FIGURES = (
    "dc_gain_zero_db",
    "dc_gain_full_db",
    "bw_zero_mhz",
    "bw_full_mhz",
    "boost_zero_db",
    "boost_full_db",
    "boost_range_db",
    "vocm_v",
    "idd_ma",
)

# BENCH CONDITIONS
VDD = 1.8
UNIT_CURRENT = 37.5e-6
SOURCE_RESISTANCE = 100.0
LOAD_CAPACITANCE = 100e-15
SWEEP_STEP = 10 ** (1 / 40)
SWEEP_END = 1e6 * SWEEP_STEP**172  # last point of 40 per decade from 1 MHz below 20 GHz

# NOMINAL STAND-IN, AS IN cases/linear_core.sp
NOMINAL = {
    "rl": 500.0,
    "cout": 60e-15,
    "cin": 100e-15,
    "cb": 40e-15,
    "rb": 20e3,
    "kf": 64.0,
    "kb": 192.0,
    "kx": 8.0,
    "kdc": 6.0,
    "kdb": 6.0,
}


# HAND CALCULATION
def gain(frequency, values, boost_current):
    """Differential gain of the stand-in from the ideal source, as a complex number."""
    s = 2j * math.pi * frequency
    coupling = 1 / (s * values["cb"]) + values["rb"]
    input_admittance = s * values["cin"] + 1 / coupling
    v_input = 1 / (1 + SOURCE_RESISTANCE * input_admittance)
    v_gate = v_input * values["rb"] / coupling

    gm_flat = values["kf"] * UNIT_CURRENT
    gm_boost = values["kb"] * boost_current
    gm_cross = values["kx"] * UNIT_CURRENT
    output_admittance = 1 / values["rl"] + s * (values["cout"] + LOAD_CAPACITANCE) - gm_cross
    return (gm_flat * v_input + gm_boost * v_gate) / output_admittance


def gain_db(frequency, values, boost_current):
    return 20 * math.log10(abs(gain(frequency, values, boost_current)))


def bandwidth(values, boost_current, points=20000):
    """Last falling -3 dB crossing up to the sweep end, or None when the gain there is still above it."""
    level = gain_db(1e6, values, boost_current) - 3

    def above(frequency):
        return gain_db(frequency, values, boost_current) >= level

    if above(SWEEP_END):
        return None
    grid = [1e6 * (SWEEP_END / 1e6) ** (n / points) for n in range(points + 1)]
    low = max(f for f in grid if above(f))
    high = low * (SWEEP_END / 1e6) ** (1 / points)
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if above(middle) else (low, middle)
    return low


def expected_figures(values):
    zero, full = 0.0, UNIT_CURRENT
    figures = {
        "dc_gain_zero_db": gain_db(1e6, values, zero),
        "dc_gain_full_db": gain_db(1e6, values, full),
        "boost_zero_db": gain_db(625e6, values, zero) - gain_db(1e6, values, zero),
        "boost_full_db": gain_db(625e6, values, full) - gain_db(1e6, values, full),
        "bw_zero_mhz": bandwidth(values, zero) / 1e6,
        "bw_full_mhz": bandwidth(values, full) / 1e6,
    }
    figures["boost_range_db"] = figures["boost_full_db"] - figures["boost_zero_db"]

    # every bias input adds to the load current, and IBF, IBX and one of IBB and IBD carry a unit;
    # vocm is printed at zero boost-tail current and idd is the larger of the two settings
    load_zero = values["kdc"] * 3 * UNIT_CURRENT
    load_full = (values["kdc"] * 2 + values["kdb"]) * UNIT_CURRENT
    figures["vocm_v"] = VDD - values["rl"] * load_zero
    figures["idd_ma"] = 2 * max(load_zero, load_full) * 1e3
    return figures


def test_hand_calculation_matches_closed_forms():
    values = NOMINAL
    gm_flat = values["kf"] * UNIT_CURRENT
    gm_cross = values["kx"] * UNIT_CURRENT
    flat_gain = gm_flat * values["rl"] / (1 - gm_cross * values["rl"])
    assert gain_db(1e6, values, 0) == pytest.approx(20 * math.log10(flat_gain), abs=0.01)

    # with the input network left out, the zero-boost response is a single pole, and the bench's
    # level of exactly 3 dB under the DC gain sits slightly below the pole
    single_pole = dict(values, cin=0.0, cb=1e-30)
    pole = (1 / values["rl"] - gm_cross) / (2 * math.pi * (values["cout"] + LOAD_CAPACITANCE))
    assert abs(gain(pole, single_pole, 0)) == pytest.approx(flat_gain / math.sqrt(2), rel=1e-3)
    assert bandwidth(single_pole, 0) == pytest.approx(pole * math.sqrt(10**0.3 - 1), rel=1e-4)


# DECK ASSEMBLY
def build_deck(folder, stand_in=CASES / "linear_core.sp", overrides=None):
    return assemble(BENCH, folder, stand_in, "lin", overrides)


def run_case(folder, overrides=None, stand_in=CASES / "linear_core.sp"):
    deck = build_deck(folder, stand_in, overrides)
    return run_deck(deck, Path(folder) / "run", expected=FIGURES)


def check_figures(printed, values):
    expected = expected_figures(values)
    for name in FIGURES:
        if name.endswith("_db"):
            assert printed[name] == pytest.approx(expected[name], abs=0.1), name
        elif name.endswith("_mhz"):
            assert printed[name] == pytest.approx(expected[name], rel=0.02), name
        elif name == "vocm_v":
            assert printed[name] == pytest.approx(expected[name], abs=1e-3), name
        else:
            assert printed[name] == pytest.approx(expected[name], rel=0.005), name


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    printed = run_case(folder)
    return printed, (folder / "run" / "ngspice.out").read_text()


# NOMINAL STAND-IN
def test_nominal_figures(nominal_run):
    printed, _ = nominal_run
    check_figures(printed, NOMINAL)


def test_nominal_boost_path_is_high_pass(nominal_run):
    printed, _ = nominal_run
    assert printed["boost_full_db"] > printed["boost_zero_db"] + 6
    assert printed["bw_full_mhz"] > 2 * printed["bw_zero_mhz"]


def test_stand_in_values_match_hand_calculation():
    text = (CASES / "linear_core.sp").read_text()
    scale = {"k": 1e3, "f": 1e-15}
    for name, value in NOMINAL.items():
        line = next(row for row in text.splitlines() if row.startswith(f".param lin_{name} "))
        number = line.split("=")[1].split("$")[0].strip()
        parsed = float(number[:-1]) * scale[number[-1]] if number[-1] in scale else float(number)
        assert parsed == pytest.approx(value), name


def test_resized_stand_in(tmp_path):
    """A large input capacitance puts a pole near 1.8 GHz on the 100 ohm source resistance."""
    changes = {"rl": 400.0, "cout": 20e-15, "cin": 600e-15, "kb": 96.0, "rb": 10e3}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))


# LARGER SUPPLY CURRENT OF THE TWO SETTINGS
@pytest.mark.parametrize("kdb", [9.0, 3.0], ids=["full_draws_more", "zero_draws_more"])
def test_supply_current_is_the_larger_setting(tmp_path, kdb):
    printed = run_case(tmp_path, {"kdb": kdb})
    values = dict(NOMINAL, kdb=kdb)
    check_figures(printed, values)
    zero = 2 * 3 * NOMINAL["kdc"] * UNIT_CURRENT * 1e3
    full = 2 * (2 * NOMINAL["kdc"] + kdb) * UNIT_CURRENT * 1e3
    assert printed["idd_ma"] == pytest.approx(max(zero, full), rel=0.005)
    assert abs(zero - full) > 0.05 * max(zero, full)


# BANDWIDTH AT THE END OF THE SWEEP
EDGE = {"rl": 50.0, "cin": 0.0, "kb": 0.0}


def edge_changes(pole_frequency):
    """Changes that put the output pole of a stand-in without boost path at the given frequency."""
    resistance = 1 / (1 / EDGE["rl"] - NOMINAL["kx"] * UNIT_CURRENT)
    capacitance = 1 / (2 * math.pi * pole_frequency * resistance) - LOAD_CAPACITANCE
    return dict(EDGE, cout=capacitance)


def test_bandwidth_one_step_inside_sweep_end(tmp_path):
    changes = edge_changes(19.4e9)
    values = dict(NOMINAL, **changes)
    assert SWEEP_END / SWEEP_STEP < bandwidth(values, 0) < SWEEP_END
    check_figures(run_case(tmp_path, changes), values)


def test_bandwidth_one_step_past_sweep_end_fails(tmp_path):
    changes = edge_changes(21.2e9)
    values = dict(NOMINAL, **changes)
    assert bandwidth(values, 0) is None
    assert gain_db(SWEEP_END * SWEEP_STEP, values, 0) < gain_db(1e6, values, 0) - 3
    with pytest.raises(SpiceError, match="bw_zero"):
        run_case(tmp_path, changes)


def test_bandwidth_far_beyond_sweep_fails(tmp_path):
    changes = {"rl": 20.0, "cin": 0.0, "cout": 0.0}
    assert bandwidth(dict(NOMINAL, **changes), 0) is None
    with pytest.raises(SpiceError):
        run_case(tmp_path, changes)
    printed = (tmp_path / "run" / "ngspice.out").read_text()
    assert "bw_zero_mhz" not in printed and "bw_full_mhz" not in printed


def test_recovering_gain_fails_despite_early_crossing(tmp_path):
    """A trap pulls the gain under -3 dB near 1 GHz and the gain is back above it at the sweep end."""
    with pytest.raises(SpiceError, match="end of the sweep"):
        run_case(tmp_path, stand_in=CASES / "trap_core.sp")
    printed = (tmp_path / "run" / "ngspice.out").read_text()
    assert "bw_zero_hz" in printed
    assert "bw_zero_mhz" not in printed


# BROKEN RUNS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle_core|unknown subckt"):
        run_case(tmp_path, stand_in=None)


@pytest.mark.parametrize(
    "garbled",
    [
        "bw_zero_mhz = 1.954764e+03x",
        "bw_zero_mhz = nan",
        "bw_zero_mhz = ",
        "bw_zero_mhz = 1.954764e+03,2.0e+00",
    ],
)
def test_garbled_output_line_fails(nominal_run, garbled):
    _, output = nominal_run
    assert set(FIGURES) <= set(parse_figures(output))
    lines = [garbled if line.startswith("bw_zero_mhz") else line for line in output.splitlines()]
    assert lines != output.splitlines()
    with pytest.raises(SpiceError, match="unparsable"):
        parse_figures("\n".join(lines))
