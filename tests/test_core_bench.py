import math
import tomllib
from pathlib import Path

import pytest

from decks import assemble
from lode_sizer.spice import SpiceError, parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_core_ac.sp"
CASES = Path(__file__).resolve().parent / "cases"

SETTINGS = ("zero_max", "zero_mid", "zero_min", "full_max", "full_mid", "full_min")
POSITIONS = ("max", "mid", "min")  # VSH at VDD, mid-range and 0
PER_SETTING = tuple(
    f"{kind}_{setting}_{unit}"
    for setting in SETTINGS
    for kind, unit in (("dc_gain", "db"), ("boost", "db"), ("bw", "mhz"))
)
FIGURES = PER_SETTING + (
    "vocm_v",
    "vsh_mid_v",
    "gain_range_db",
    "bw_zero_mhz",
    "bw_full_mhz",
    "boost_range_db",
    "boost_shift_vsh_db",
    "dc_gain_shift_db",
    "idd_ma",
)
MID_FIGURES = tuple(name for name in PER_SETTING if "_mid_" in name) + (
    "vsh_mid_v",
    "bw_zero_mhz",
    "bw_full_mhz",
    "boost_range_db",
    "boost_shift_vsh_db",
    "dc_gain_shift_db",
    "idd_ma",
)

# BENCH CONDITIONS
VDD = 1.8
UNIT_CURRENT = 37.5e-6
SOURCE_RESISTANCE = 100.0
LOAD_CAPACITANCE = 100e-15
SWEEP_STEP = 10 ** (1 / 40)
SWEEP_END = 1e6 * SWEEP_STEP**200  # last point of 40 per decade from 1 MHz, 100 GHz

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
    "von": 1.2,
    "ksh": 1.5e-3,
    "ksb": 0.0,
    "csh": 0.0,
    "kob": 0.0,
    "chump": 0.0,
    "ghump": 0.0,
    "isv": 0.0,
    "ihump": 0.0,
}

LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ctle.toml").read_text())["spec"]}


# HAND CALCULATION
def drive(values, vsh):
    return max(0.0, values["von"] - vsh)


def hump(vsh):
    x = vsh / VDD
    return 4 * x * (1 - x)


def gain(frequency, values, boost_current, vsh):
    """Differential gain of the stand-in from the ideal source, as a complex number."""
    s = 2j * math.pi * frequency
    coupling = 1 / (s * values["cb"]) + values["rb"]
    input_admittance = s * values["cin"] + 1 / coupling
    v_input = 1 / (1 + SOURCE_RESISTANCE * input_admittance)
    v_gate = v_input * values["rb"] / coupling

    gm_flat = values["kf"] * UNIT_CURRENT
    gm_boost = values["kb"] * boost_current
    gm_cross = values["kx"] * UNIT_CURRENT

    # an element across the outputs loads each side with twice its admittance
    across = (
        values["ksh"] * drive(values, vsh) * (1 + values["ksb"] * boost_current)
        + (values["kob"] + values["ghump"] * hump(vsh)) * boost_current
        + s * (values["csh"] * drive(values, vsh) + values["chump"] * hump(vsh))
    )
    output_admittance = 1 / values["rl"] + s * (values["cout"] + LOAD_CAPACITANCE) - gm_cross + 2 * across
    return (gm_flat * v_input + gm_boost * v_gate) / output_admittance


def gain_db(frequency, values, boost_current, vsh):
    return 20 * math.log10(abs(gain(frequency, values, boost_current, vsh)))


def bandwidth(values, boost_current, vsh, points=4000):
    """Last falling -3 dB crossing up to the sweep end, or None when the gain there is still above it."""
    level = gain_db(1e6, values, boost_current, vsh) - 3

    def above(frequency):
        return gain_db(frequency, values, boost_current, vsh) >= level

    if above(SWEEP_END):
        return None
    grid = [1e6 * (SWEEP_END / 1e6) ** (n / points) for n in range(points + 1)]
    low = max(f for f in grid if above(f))
    high = low * (SWEEP_END / 1e6) ** (1 / points)
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if above(middle) else (low, middle)
    return low


def mid_range_vsh(values):
    """VSH at which the zero-boost DC conductance is the geometric mean of its two ends."""
    base = 1 / values["rl"] - values["kx"] * UNIT_CURRENT
    highest = base + 2 * values["ksh"] * drive(values, VDD)
    lowest = base + 2 * values["ksh"] * drive(values, 0.0)
    return values["von"] - (math.sqrt(highest * lowest) - base) / (2 * values["ksh"])


def setting_conditions(values):
    mid = mid_range_vsh(values)
    positions = {"max": VDD, "mid": mid, "min": 0.0}
    currents = {"zero": 0.0, "full": UNIT_CURRENT}
    return {
        setting: (currents[setting.split("_")[0]], positions[setting.split("_")[1]])
        for setting in SETTINGS
    }


def supply_current(values, boost_current, vsh):
    """Both loads, plus the stand-in's own VSH-dependent draw."""
    units = 3 * values["kdc"] if boost_current == 0 else 2 * values["kdc"] + values["kdb"]
    return 2 * units * UNIT_CURRENT + values["isv"] * vsh / VDD + values["ihump"] * hump(vsh)


def expected_figures(values):
    figures = {"vsh_mid_v": mid_range_vsh(values)}
    per = {}
    for setting, (current, vsh) in setting_conditions(values).items():
        dc = gain_db(1e6, values, current, vsh)
        width = bandwidth(values, current, vsh)
        per[setting] = {
            "dc_gain": dc,
            "boost": gain_db(625e6, values, current, vsh) - dc,
            "bw": None if width is None else width / 1e6,
            "idd": supply_current(values, current, vsh),
        }
        figures[f"dc_gain_{setting}_db"] = per[setting]["dc_gain"]
        figures[f"boost_{setting}_db"] = per[setting]["boost"]
        figures[f"bw_{setting}_mhz"] = per[setting]["bw"]

    def over(boost, field):
        return [per[f"{boost}_{position}"][field] for position in POSITIONS]

    boosts = ("zero", "full")
    figures["gain_range_db"] = min(over(boost, "dc_gain")[0] - over(boost, "dc_gain")[2] for boost in boosts)
    for boost in boosts:
        widths = over(boost, "bw")
        figures[f"bw_{boost}_mhz"] = None if None in widths else min(widths)
    figures["boost_range_db"] = min(
        full - zero for zero, full in zip(over("zero", "boost"), over("full", "boost"))
    )
    figures["boost_shift_vsh_db"] = max(max(over(boost, "boost")) - min(over(boost, "boost")) for boost in boosts)
    figures["dc_gain_shift_db"] = max(
        abs(full - zero) for zero, full in zip(over("zero", "dc_gain"), over("full", "dc_gain"))
    )
    figures["idd_ma"] = 1e3 * max(setting["idd"] for setting in per.values())

    # every bias input adds to the load current, and IBF, IBX and one of IBB and IBD carry a unit;
    # vocm is printed at zero boost-tail current with VSH at VDD
    figures["vocm_v"] = VDD - values["rl"] * values["kdc"] * 3 * UNIT_CURRENT
    return figures


def test_hand_calculation_matches_closed_forms():
    values = NOMINAL
    gm_flat = values["kf"] * UNIT_CURRENT
    gm_cross = values["kx"] * UNIT_CURRENT
    flat_gain = gm_flat * values["rl"] / (1 - gm_cross * values["rl"])
    assert gain_db(1e6, values, 0, VDD) == pytest.approx(20 * math.log10(flat_gain), abs=0.01)

    # the shunt fully on adds twice its conductance to each side
    shunt = 2 * values["ksh"] * values["von"]
    low_gain = gm_flat / (1 / values["rl"] - gm_cross + shunt)
    assert gain_db(1e6, values, 0, 0.0) == pytest.approx(20 * math.log10(low_gain), abs=0.01)

    # with the input network left out, the zero-boost response is a single pole, and the bench's
    # level of exactly 3 dB under the DC gain sits slightly below the pole
    single_pole = dict(values, cin=0.0, cb=1e-30)
    pole = (1 / values["rl"] - gm_cross) / (2 * math.pi * (values["cout"] + LOAD_CAPACITANCE))
    assert abs(gain(pole, single_pole, 0, VDD)) == pytest.approx(flat_gain / math.sqrt(2), rel=1e-3)
    assert bandwidth(single_pole, 0, VDD) == pytest.approx(pole * math.sqrt(10**0.3 - 1), rel=1e-4)


def test_mid_range_closed_form_matches_bisection():
    values = NOMINAL
    target = (gain_db(1e6, values, 0, VDD) + gain_db(1e6, values, 0, 0.0)) / 2
    low, high = 0.0, VDD
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if gain_db(1e6, values, 0, middle) < target else (low, middle)
    assert mid_range_vsh(values) == pytest.approx(low, abs=1e-5)
    assert 0.1 < low < values["von"] - 0.1


# DECK ASSEMBLY
def build_deck(folder, stand_in=CASES / "linear_core.sp", overrides=None):
    return assemble(BENCH, folder, stand_in, "lin", overrides)


def run_case(folder, overrides=None, stand_in=CASES / "linear_core.sp"):
    deck = build_deck(folder, stand_in, overrides)
    return run_deck(deck, Path(folder) / "run", expected=FIGURES)


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


def check_figures(printed, values):
    expected = expected_figures(values)
    for name in FIGURES:
        if name.endswith("_db"):
            assert printed[name] == pytest.approx(expected[name], abs=0.02), name
        elif name.endswith("_mhz"):
            assert printed[name] == pytest.approx(expected[name], rel=0.02), name
        elif name in ("vocm_v", "vsh_mid_v"):
            assert printed[name] == pytest.approx(expected[name], abs=1e-3), name
        else:
            assert printed[name] == pytest.approx(expected[name], rel=0.005), name


@pytest.fixture(scope="module")
def nominal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    printed = run_case(folder)
    return printed, output_of(folder)


# NOMINAL STAND-IN
def test_nominal_figures(nominal_run):
    printed, _ = nominal_run
    check_figures(printed, NOMINAL)


def test_nominal_new_figures_held_tightly(nominal_run):
    printed, _ = nominal_run
    expected = expected_figures(NOMINAL)
    assert printed["gain_range_db"] == pytest.approx(expected["gain_range_db"], abs=0.01)
    assert printed["boost_shift_vsh_db"] == pytest.approx(expected["boost_shift_vsh_db"], abs=0.01)
    assert printed["vsh_mid_v"] == pytest.approx(expected["vsh_mid_v"], abs=1e-3)

    # the figures are large enough that a factor of 2 or a swapped sign falls outside
    assert expected["gain_range_db"] > 5
    assert expected["boost_shift_vsh_db"] > 0.2
    assert expected["vsh_mid_v"] > 0.3


def test_nominal_boost_path_is_high_pass(nominal_run):
    printed, _ = nominal_run
    for position in POSITIONS:
        assert printed[f"boost_full_{position}_db"] > printed[f"boost_zero_{position}_db"] + 6
        assert printed[f"bw_full_{position}_mhz"] > 2 * printed[f"bw_zero_{position}_mhz"]


def test_nominal_shunt_sets_gain_and_pole(nominal_run):
    """The shunt lowers the DC gain towards VSH = 0, and the output pole rises as it conducts."""
    printed, _ = nominal_run
    for boost in ("zero", "full"):
        gains = [printed[f"dc_gain_{boost}_{position}_db"] for position in POSITIONS]
        assert gains[0] > gains[1] > gains[2]
    widths = [printed[f"bw_zero_{position}_mhz"] for position in POSITIONS]
    assert widths[0] < widths[1] < widths[2]


def test_stand_in_values_match_hand_calculation():
    text = (CASES / "linear_core.sp").read_text()
    scale = {"k": 1e3, "m": 1e-3, "f": 1e-15}
    for name, value in NOMINAL.items():
        line = next(row for row in text.splitlines() if row.startswith(f".param lin_{name} "))
        number = line.split("=")[1].split("$")[0].strip()
        parsed = float(number[:-1]) * scale[number[-1]] if number[-1] in scale else float(number)
        assert parsed == pytest.approx(value), name


def test_resized_stand_in(tmp_path):
    """A large input capacitance puts a pole near 1.8 GHz on the 100 ohm source resistance."""
    changes = {"rl": 400.0, "cout": 20e-15, "cin": 600e-15, "kb": 96.0, "rb": 10e3, "von": 1.5, "ksh": 3e-3}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))


# WORST, LEAST AND GREATEST OVER THE SETTINGS
# Each case makes one setting the worst of several figures at once. Positions are the VSH
# settings (max, mid, min); boosts are the boost-tail settings (zero, full).
ORDER_CASES = {
    "vsh_max": (
        {"kob": -10.0, "ksb": 7600.0, "ghump": 16.0, "isv": 100e-6, "kdb": 3.0},
        {
            "bw": "max",
            "boost_range": "max",
            "dc_gain_shift": "max",
            "gain_range": "zero",
            "boost_shift": "full",
            "idd": "zero_max",
        },
    ),
    "vsh_mid": (
        {"ksb": -1500.0, "ghump": -18.0, "csh": 220e-15, "chump": 250e-15, "ihump": 50e-6, "kdb": 9.0},
        {
            "bw": "mid",
            "boost_range": "mid",
            "dc_gain_shift": "mid",
            "gain_range": "full",
            "boost_shift": "full",
            "idd": "full_mid",
        },
    ),
    "vsh_min": (
        {"ksb": -7000.0, "csh": 440e-15, "isv": -100e-6, "kdb": 3.0},
        {
            "bw": "min",
            "boost_range": "min",
            "dc_gain_shift": "min",
            "gain_range": "full",
            "boost_shift": "full",
            "idd": "zero_min",
        },
    ),
    # the largest shift is a fall in gain and the shift at VSH = 0 is a rise
    "shift_signs": (
        {"kob": 8.0, "ksb": -6000.0, "isv": 100e-6, "kdb": 9.0},
        {"bw": "max", "dc_gain_shift": "max", "gain_range": "full", "boost_shift": "zero", "idd": "full_max"},
    ),
    "idd_zero_mid": (
        {"kob": 8.0, "chump": 150e-15, "ihump": 50e-6, "kdb": 3.0},
        {"bw": "mid", "boost_shift": "zero", "idd": "zero_mid"},
    ),
    "idd_full_min": (
        {"kob": 8.0, "chump": -40e-15, "isv": -100e-6, "kdb": 9.0},
        {"bw": "max", "boost_shift": "zero", "idd": "full_min"},
    ),
    "shift_zero_falls": ({"kob": 14.0, "ksb": 5000.0, "csh": 400e-15}, {"bw": "min", "boost_shift": "zero"}),
}


def by_position(figures, template):
    return {position: figures[template.format(position)] for position in POSITIONS}


def order_view(figures):
    """Per-setting values behind each picked figure, from printed or expected figures."""
    dc_zero = by_position(figures, "dc_gain_zero_{}_db")
    dc_full = by_position(figures, "dc_gain_full_{}_db")
    boost_zero = by_position(figures, "boost_zero_{}_db")
    boost_full = by_position(figures, "boost_full_{}_db")
    return {
        "bw_zero": by_position(figures, "bw_zero_{}_mhz"),
        "bw_full": by_position(figures, "bw_full_{}_mhz"),
        "boost_range": {p: boost_full[p] - boost_zero[p] for p in POSITIONS},
        "dc_gain_shift": {p: dc_full[p] - dc_zero[p] for p in POSITIONS},
        "gain_range": {
            "zero": dc_zero["max"] - dc_zero["min"],
            "full": dc_full["max"] - dc_full["min"],
        },
        "boost_shift": {
            "zero": max(boost_zero.values()) - min(boost_zero.values()),
            "full": max(boost_full.values()) - min(boost_full.values()),
        },
    }


def check_order(figures, order, db_margin, bw_ratio):
    """The picked figure is the intended setting's value, and every other setting is clear of it."""
    view = order_view(figures)
    checks = []
    if "bw" in order:
        for boost in ("zero", "full"):
            checks.append((f"bw_{boost}_mhz", view[f"bw_{boost}"], order["bw"], "least", None))
    if "boost_range" in order:
        checks.append(("boost_range_db", view["boost_range"], order["boost_range"], "least", None))
    if "dc_gain_shift" in order:
        checks.append(("dc_gain_shift_db", view["dc_gain_shift"], order["dc_gain_shift"], "greatest", abs))
    if "gain_range" in order:
        checks.append(("gain_range_db", view["gain_range"], order["gain_range"], "least", None))
    if "boost_shift" in order:
        checks.append(("boost_shift_vsh_db", view["boost_shift"], order["boost_shift"], "greatest", None))

    for name, values, setting, kind, transform in checks:
        if transform is not None:
            values = {key: transform(value) for key, value in values.items()}
        picked = values[setting]
        assert figures[name] == pytest.approx(picked, abs=1e-4, rel=1e-5), name
        for other, value in values.items():
            if other == setting:
                continue
            if name.endswith("_mhz"):
                assert value > picked * bw_ratio, (name, other)
            elif kind == "least":
                assert value > picked + db_margin, (name, other)
            else:
                assert value < picked - db_margin, (name, other)


@pytest.mark.parametrize("case", ORDER_CASES, ids=list(ORDER_CASES))
def test_each_setting_is_the_worst_once(tmp_path, case):
    changes, order = ORDER_CASES[case]
    values = dict(NOMINAL, **changes)
    expected = expected_figures(values)
    check_order(expected, order, db_margin=0.1, bw_ratio=1.1)
    currents = {
        setting: supply_current(values, current, vsh)
        for setting, (current, vsh) in setting_conditions(values).items()
    }
    worst = order.get("idd")
    if worst is not None:
        assert all(currents[worst] > 1.02 * current for setting, current in currents.items() if setting != worst)

    printed = run_case(tmp_path, changes)
    check_figures(printed, values)
    check_order(printed, order, db_margin=0.05, bw_ratio=1.05)
    if worst is not None:
        assert printed["idd_ma"] == pytest.approx(1e3 * currents[worst], rel=0.005)


def test_order_cases_cover_every_setting():
    covered = {}
    for _, order in ORDER_CASES.values():
        for figure, setting in order.items():
            covered.setdefault(figure, set()).add(setting)
    for figure in ("bw", "boost_range", "dc_gain_shift"):
        assert covered[figure] == set(POSITIONS), figure
    for figure in ("gain_range", "boost_shift"):
        assert covered[figure] == {"zero", "full"}, figure
    assert covered["idd"] == set(SETTINGS)

    # within the spread that sets the boost shift, every position is the greatest once and the least once
    greatest, least = set(), set()
    for changes, order in ORDER_CASES.values():
        if "boost_shift" in order:
            expected = expected_figures(dict(NOMINAL, **changes))
            boosts = by_position(expected, "boost_" + order["boost_shift"] + "_{}_db")
            greatest.add(max(boosts, key=boosts.get))
            least.add(min(boosts, key=boosts.get))
    assert greatest == least == set(POSITIONS)

    # a signed largest would pick the rise at VSH = 0 in the shift_signs case
    changes, _ = ORDER_CASES["shift_signs"]
    shift = order_view(expected_figures(dict(NOMINAL, **changes)))["dc_gain_shift"]
    assert shift["max"] < -1 and 0 < shift["min"] < -shift["max"]


# JUST PAST THE LIMITS
def limit(row, bound):
    return LIMITS[row][bound]


def gain_range_changes(range_db):
    """A shunt that sets the nominal stand-in's gain range, which is the same at both boost settings."""
    base = 1 / NOMINAL["rl"] - NOMINAL["kx"] * UNIT_CURRENT
    return {"ksh": base * (10 ** (range_db / 20) - 1) / (2 * NOMINAL["von"])}


def test_gain_range_just_under_its_limit(tmp_path):
    target = limit("core_gain_range", "min") - 0.1
    changes = gain_range_changes(target)
    values = dict(NOMINAL, **changes)
    expected = expected_figures(values)
    assert expected["gain_range_db"] == pytest.approx(target, abs=0.005)

    printed = run_case(tmp_path, changes)
    assert printed["gain_range_db"] < limit("core_gain_range", "min")
    assert printed["gain_range_db"] == pytest.approx(expected["gain_range_db"], abs=0.02)
    check_figures(printed, values)


def boost_shift(values):
    conditions = setting_conditions(values)
    spreads = []
    for boost in ("zero", "full"):
        settings = [conditions[f"{boost}_{position}"] for position in POSITIONS]
        boosts = [gain_db(625e6, values, *setting) - gain_db(1e6, values, *setting) for setting in settings]
        spreads.append(max(boosts) - min(boosts))
    return max(spreads)


def test_boost_shift_just_over_its_limit(tmp_path):
    """The shift grows with the output capacitance, as the pole moves closer to 625 MHz."""
    target = limit("core_boost_shift_vg", "max") + 0.1
    low, high = NOMINAL["cout"], 1e-12
    assert boost_shift(dict(NOMINAL, cout=low)) < target < boost_shift(dict(NOMINAL, cout=high))
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if boost_shift(dict(NOMINAL, cout=middle)) < target else (low, middle)
    changes = {"cout": low}
    values = dict(NOMINAL, **changes)
    expected = expected_figures(values)
    assert expected["boost_shift_vsh_db"] == pytest.approx(target, abs=0.005)

    printed = run_case(tmp_path, changes)
    assert printed["boost_shift_vsh_db"] > limit("core_boost_shift_vg", "max")
    assert printed["boost_shift_vsh_db"] == pytest.approx(expected["boost_shift_vsh_db"], abs=0.02)
    check_figures(printed, values)


# MID-RANGE SEARCH
def test_small_gain_range_still_finds_mid_range(tmp_path):
    changes = gain_range_changes(1.1)
    values = dict(NOMINAL, **changes)
    printed = run_case(tmp_path, changes)
    check_figures(printed, values)
    assert printed["gain_range_db"] == pytest.approx(1.1, abs=0.01)


@pytest.mark.parametrize(
    "changes",
    [gain_range_changes(0.9), {"ksh": 0.0}, {"ksh": -0.3e-3}],
    ids=["range_under_margin", "no_shunt", "gain_rises_towards_zero"],
)
def test_gain_out_of_order_fails_without_mid_range_figures(tmp_path, changes):
    with pytest.raises(SpiceError, match="not above VSH = 0"):
        run_case(tmp_path, changes)
    printed = parse_figures(output_of(tmp_path))
    assert not set(MID_FIGURES) & set(printed)
    assert "gain_range_db" in printed


# BANDWIDTH AT THE END OF THE SWEEP
# A shunt capacitance in proportion to the shunt conductance keeps the output pole where it
# is at every VSH, so all three settings sit at the same distance from the sweep end.
EDGE = {"rl": 10.0, "cin": 0.0, "kb": 0.0, "ksh": 20e-3}


def edge_changes(pole_frequency):
    """Changes that put the output pole of a stand-in without boost path at the given frequency."""
    conductance = 1 / EDGE["rl"] - NOMINAL["kx"] * UNIT_CURRENT
    capacitance = conductance / (2 * math.pi * pole_frequency) - LOAD_CAPACITANCE
    return dict(EDGE, cout=capacitance, csh=EDGE["ksh"] / (2 * math.pi * pole_frequency))


def test_bandwidth_one_step_inside_sweep_end(tmp_path):
    changes = edge_changes(97e9)
    values = dict(NOMINAL, **changes)
    for position in (VDD, mid_range_vsh(values), 0.0):
        assert SWEEP_END / SWEEP_STEP < bandwidth(values, 0, position) < SWEEP_END
    check_figures(run_case(tmp_path, changes), values)


def test_bandwidth_one_step_past_sweep_end_fails(tmp_path):
    changes = edge_changes(106e9)
    values = dict(NOMINAL, **changes)
    assert bandwidth(values, 0, VDD) is None
    assert gain_db(SWEEP_END * SWEEP_STEP, values, 0, VDD) < gain_db(1e6, values, 0, VDD) - 3
    with pytest.raises(SpiceError, match="zero_max gain is above"):
        run_case(tmp_path, changes)
    printed = parse_figures(output_of(tmp_path))
    assert "bw_zero_max_mhz" not in printed and "bw_zero_mhz" not in printed


def test_bandwidth_far_beyond_sweep_fails(tmp_path):
    changes = {"rl": 5.0, "cin": 0.0, "cout": 0.0, "ksh": 50e-3}
    assert bandwidth(dict(NOMINAL, **changes), 0, VDD) is None
    with pytest.raises(SpiceError):
        run_case(tmp_path, changes)
    printed = output_of(tmp_path)
    assert "bw_zero_mhz" not in printed and "bw_full_mhz" not in printed


def test_recovering_gain_fails_despite_early_crossing(tmp_path):
    """A trap pulls the gain under -3 dB near 1 GHz and the gain is back above it at the sweep end."""
    with pytest.raises(SpiceError, match="end of the sweep"):
        run_case(tmp_path, stand_in=CASES / "trap_core.sp")
    printed = output_of(tmp_path)
    assert "bw_zero_max_hz" in printed
    assert "bw_zero_max_mhz" not in printed and "bw_zero_mhz" not in printed
    assert "not above VSH = 0" not in printed


# BROKEN RUNS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle_core|unknown subckt"):
        run_case(tmp_path, stand_in=None)


@pytest.mark.parametrize(
    "garbled",
    [
        "bw_zero_mhz = 1.652198e+03x",
        "bw_zero_mhz = nan",
        "bw_zero_mhz = ",
        "bw_zero_mhz = 1.652198e+03,2.0e+00",
    ],
)
def test_garbled_output_line_fails(nominal_run, garbled):
    _, output = nominal_run
    assert set(FIGURES) <= set(parse_figures(output))
    lines = [garbled if line.startswith("bw_zero_mhz") else line for line in output.splitlines()]
    assert lines != output.splitlines()
    with pytest.raises(SpiceError, match="unparsable"):
        parse_figures("\n".join(lines))
