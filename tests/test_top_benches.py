"""The op, pd and wake benches of the top cell ctle, run on a behavioural stand-in.

Each bench is a testbench schematic, xschem/tb_ctle_NAME.sch, that holds the circuit and the
measurement and is netlisted by make into build/bench, and a thin wrapper that sets the
short-form grid and includes that body. The tests run the wrappers as sign-off would, with the
stand-in tests/cases/top_behaviour.sp in place of the cell, and hold every printed figure to a
hand calculation from the stand-in's parameters.
"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from decks import assemble, stand_in_values
from lode_sizer.spice import SpiceError, parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "top_behaviour.sp"

WRAPPERS = {name: BENCHES / f"ctle_{name}.sp" for name in ("op", "pd", "wake")}
BODIES = {name: ROOT / "build" / "bench" / f"tb_ctle_{name}.spice" for name in ("op", "pd", "wake")}

# BENCH CONDITIONS
VDD = 1.8
GRID = (0.0, 0.5, 1.0)  # VC and VG over VDD in the short form
TAGS = {(x, y): f"vc{round(100 * x)}_vg{round(100 * y)}" for x in GRID for y in GRID}
PERIOD = 1.6e-9  # 1010 pattern at 1.25 Gb/s
SPAN = 400e-9  # observed after PD falls, as the wake wrapper sets it
ONE_DB = 10 ** (-1 / 20)


def spec_rows():
    rows = {}
    for name in ("ctle.limits.toml", "ctle.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


LIMITS = spec_rows()


def limit(row):
    return LIMITS[row]["max"]


# STAND-IN PARAMETERS
NOMINAL = stand_in_values(STAND_IN, "top")


# HAND CALCULATION
def shape(values, quantity, x, y):
    """The stand-in's factor on a quantity at VC = x VDD and VG = y VDD."""
    return (
        1
        + values[f"{quantity}_c"] * x
        + values[f"{quantity}_g"] * y
        + values[f"{quantity}_hc"] * 4 * x * (1 - x)
        + values[f"{quantity}_hg"] * 4 * y * (1 - y)
    )


def idd(values, x, y):
    return values["idd"] * shape(values, "idd", x, y)


def ipd(values, x, y):
    return values["ipd"] * shape(values, "ipd", x, y)


def vocm(values, x, y):
    return values["vocm"] * shape(values, "vocm", x, y)


FINAL_PERIODS = 16  # the bench's final values are means over the last 16 periods


def final_mean(tau):
    """Mean of exp(-t/tau) over the last periods of the span, where the bench reads final values."""
    start = SPAN - FINAL_PERIODS * PERIOD
    return tau / (FINAL_PERIODS * PERIOD) * (math.exp(-start / tau) - math.exp(-SPAN / tau))


def t_wake(values, x, y):
    """The 1 % crossing of an RC settling from the power-down level.

    With the final value taken as the asymptote this is tau ln(100 step/final). The bench's
    final value is the mean over the last periods, a small part of the step short of it, and
    the crossing moves by that part of the band.
    """
    final = vocm(values, x, y)
    step = abs(VDD - values["vpd_drop"] - final)
    tau = values["tau"] * shape(values, "tau", x, y)
    rest = final_mean(tau)
    band = 0.01 * abs(final + (VDD - values["vpd_drop"] - final) * rest)
    return max(0.0, -tau * math.log(rest + band / step))


def envelope_final(values, x, y):
    tau = values["taua"] * shape(values, "taua", x, y)
    return 1 - final_mean(tau)


def t_equalized(values, x, y):
    """The envelope 1 - exp(-t/tau) reaches 1 dB under its final value at tau ln(1/(1 - 10^(-1/20))).

    The final value is again the mean over the last periods.
    """
    tau = values["taua"] * shape(values, "taua", x, y)
    return -tau * math.log(1 - ONE_DB * envelope_final(values, x, y))


def over_grid(function, values):
    return {TAGS[point]: function(values, *point) for point in TAGS}


# RUNS
def run_bench(name, folder, changes=None, stand_in=STAND_IN, expected=()):
    deck = assemble(WRAPPERS[name], folder, stand_in, "top", changes)
    return run_deck(deck, Path(folder) / "run", expected=expected)


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


OP_FIGURES = ("vdd_v", "idd_ma", "vocm_v", "vocm_min_v", "vocm_max_v") + tuple(
    f"{kind}_{tag}_{unit}" for tag in TAGS.values() for kind, unit in (("idd", "ma"), ("vocm", "v"))
)
PD_FIGURES = ("ipd_ua",) + tuple(f"ipd_{tag}_ua" for tag in TAGS.values())
WAKE_FIGURES = ("t_wake_ns", "t_equalized_ns") + tuple(
    f"{kind}_{tag}_{unit}"
    for tag in TAGS.values()
    for kind, unit in (("t_wake", "ns"), ("t_equalized", "ns"), ("amp", "mv"))
)


def worst(per_setting, margin):
    """The setting with the largest value, which must stand clear of every other by margin."""
    tag = max(per_setting, key=per_setting.get)
    for other, value in per_setting.items():
        if other != tag:
            assert value < per_setting[tag] - margin, (tag, other)
    return tag


# BENCH FORM (DESIGN REVIEW R6)
PARAMETER = re.compile(r"\{([^{}]*)\}")
NAME = re.compile(r"\b([A-Za-z_]\w*)\b")


@pytest.mark.parametrize("name", WRAPPERS)
def test_wrapper_is_thin(name):
    """A title, comments, .param lines and the include of the body; nothing else."""
    lines = [
        line.strip() for line in WRAPPERS[name].read_text().splitlines()[1:] if line.strip() and line[0] != "*"
    ]
    assert lines[-1] == ".end"
    assert [line for line in lines if line.lower().startswith(".include")] == [
        f".include ../build/bench/tb_ctle_{name}.spice"
    ]
    for line in lines[:-1]:
        assert line.startswith(".param ") or line.startswith(".include "), line


@pytest.mark.parametrize("name", WRAPPERS)
def test_body_uses_only_parameter_names(name):
    """The body's braces name only vdd, its own .params and the ones the wrapper sets."""
    body = BODIES[name].read_text()
    assert not re.search(r"^\s*\.(end|title|lib|temp|model)\b", body, re.IGNORECASE | re.MULTILINE)
    assert body.splitlines()[0].startswith("*")  # an include has no title line
    own = set(re.findall(r"^\.param (\w+)", body, re.MULTILINE))
    given = set(re.findall(r"^\.param (\w+)", WRAPPERS[name].read_text(), re.MULTILINE))
    assert not own & given
    circuit = body.split(".control")[0]
    used = {word for expression in PARAMETER.findall(circuit) for word in NAME.findall(expression)}
    assert used <= own | given | {"vdd"}, used - own - given
    assert given <= used


@pytest.mark.parametrize("name", WRAPPERS)
def test_supply_feeds_only_the_cell(name):
    """Every source but VDD returns through ground, so -i(VDD) is the cell's own current."""
    circuit = BODIES[name].read_text().split(".control")[0]
    on_vdd = [
        line.split()[0]
        for line in circuit.splitlines()
        if line and line[0] not in "*.+" and "vdd" in [word.lower() for word in line.split()[1:-1]]
    ]
    assert sorted(on_vdd) == ["VDD", "XDUT"]


# OP
def check_op(printed, values):
    for point, tag in TAGS.items():
        assert printed[f"idd_{tag}_ma"] == pytest.approx(1e3 * idd(values, *point), rel=1e-5), tag
        assert printed[f"vocm_{tag}_v"] == pytest.approx(vocm(values, *point), abs=1e-5), tag
    assert printed["vdd_v"] == pytest.approx(VDD, abs=1e-9)
    assert printed["idd_ma"] == pytest.approx(1e3 * max(over_grid(idd, values).values()), rel=1e-5)
    assert printed["vocm_v"] == pytest.approx(vocm(values, 0.0, 1.0), abs=1e-5)
    assert printed["vocm_min_v"] == pytest.approx(min(over_grid(vocm, values).values()), abs=1e-5)
    assert printed["vocm_max_v"] == pytest.approx(max(over_grid(vocm, values).values()), abs=1e-5)


# Each case makes another setting the largest current, and moves the least and greatest
# output common mode about.
OP_CASES = {
    "rising": ({"idd_c": 0.3, "idd_g": 0.1, "vocm_c": 0.05, "vocm_g": -0.02}, "vc100_vg100", "vc100_vg0", "vc0_vg100"),
    "falling": ({"idd_c": -0.3, "idd_g": -0.1, "vocm_c": -0.05, "vocm_g": 0.02}, "vc0_vg0", "vc0_vg100", "vc100_vg0"),
    "hump": ({"idd_hc": 0.3, "idd_hg": 0.2, "vocm_hc": -0.04, "vocm_g": 0.01, "vocm_c": 0.005}, "vc50_vg50", "vc100_vg100", "vc50_vg0"),
    "crossed": (
        {"idd_c": 0.2, "idd_g": -0.1, "vocm_hg": 0.03, "vocm_c": 0.01, "vocm_g": 0.005},
        "vc100_vg0",
        "vc100_vg50",
        "vc0_vg0",
    ),
}


@pytest.mark.parametrize("case", OP_CASES, ids=list(OP_CASES))
def test_op_largest_current_and_common_mode_range(tmp_path, case):
    changes, largest, greatest_cm, least_cm = OP_CASES[case]
    values = dict(NOMINAL, **changes)
    currents = over_grid(idd, values)
    assert worst(currents, 0.02 * values["idd"]) == largest
    modes = over_grid(vocm, values)
    assert worst(modes, 1e-3) == greatest_cm
    assert worst({tag: -value for tag, value in modes.items()}, 1e-3) == least_cm

    printed = run_bench("op", tmp_path, changes, expected=OP_FIGURES)
    check_op(printed, values)
    assert printed["idd_ma"] == pytest.approx(printed[f"idd_{largest}_ma"])


def test_op_nominal_and_vocm_setting(tmp_path):
    """vocm_v is read at VC = 0 and VG = VDD, and not at any other setting."""
    changes = {"vocm_c": 0.02, "vocm_g": 0.05}
    values = dict(NOMINAL, **changes)
    printed = run_bench("op", tmp_path, changes, expected=OP_FIGURES)
    check_op(printed, values)
    others = [vocm(values, *point) for point, tag in TAGS.items() if tag != "vc0_vg100"]
    assert min(abs(printed["vocm_v"] - value) for value in others) > 5e-3
    assert set(parse_figures(output_of(tmp_path))) == set(OP_FIGURES)


@pytest.mark.parametrize("side", (-1, 1), ids=("under", "over"))
def test_supply_current_just_past_its_limit(tmp_path, side):
    bound = limit("supply_current")
    changes = {"idd_c": 0.2, "idd_hg": 0.1}
    largest = max(shape(dict(NOMINAL, **changes), "idd", *point) for point in TAGS)
    changes["idd"] = (bound + side * 0.01) * 1e-3 / largest
    printed = run_bench("op", tmp_path, changes, expected=OP_FIGURES)
    assert printed["idd_ma"] == pytest.approx(bound + side * 0.01, abs=1e-4)
    assert (printed["idd_ma"] > bound) == (side > 0)


# PD
PD_CASES = {
    "rising": ({"ipd_c": 0.4, "ipd_g": 0.2}, "vc100_vg100"),
    "falling": ({"ipd_c": -0.4, "ipd_g": -0.2}, "vc0_vg0"),
    "hump": ({"ipd_hc": 0.5, "ipd_g": -0.2}, "vc50_vg0"),
}


@pytest.mark.parametrize("case", PD_CASES, ids=list(PD_CASES))
def test_pd_largest_current(tmp_path, case):
    changes, largest = PD_CASES[case]
    values = dict(NOMINAL, **changes)
    currents = over_grid(ipd, values)
    assert worst(currents, 0.02 * values["ipd"]) == largest

    printed = run_bench("pd", tmp_path, changes, expected=PD_FIGURES)
    for tag, current in currents.items():
        assert printed[f"ipd_{tag}_ua"] == pytest.approx(1e6 * current, rel=1e-4), tag
    assert printed["ipd_ua"] == pytest.approx(1e6 * currents[largest], rel=1e-4)
    assert set(parse_figures(output_of(tmp_path))) == set(PD_FIGURES)


def test_pd_reads_the_power_down_current(tmp_path):
    """The awake current is three orders larger, so a bench that left PD low would read it."""
    printed = run_bench("pd", tmp_path, expected=PD_FIGURES)
    assert printed["ipd_ua"] == pytest.approx(1e6 * NOMINAL["ipd"], rel=1e-4)
    assert NOMINAL["idd"] > 1000 * NOMINAL["ipd"]


@pytest.mark.parametrize("side", (-1, 1), ids=("under", "over"))
def test_pd_current_just_past_its_limit(tmp_path, side):
    bound = limit("pd_current")
    changes = {"ipd_g": 0.3, "ipd": (bound + side * 0.01) * 1e-6 / 1.3}
    printed = run_bench("pd", tmp_path, changes, expected=PD_FIGURES)
    assert printed["ipd_ua"] == pytest.approx(bound + side * 0.01, abs=1e-5)
    assert (printed["ipd_ua"] > bound) == (side > 0)


# WAKE
# The common-mode crossing is interpolated between 25 ps points; the equalized time is the
# start of a pattern period, and so lies within one period of the envelope's crossing.
WAKE_TOLERANCE = 0.05e-9


def check_wake(printed, values):
    for point, tag in TAGS.items():
        assert printed[f"t_wake_{tag}_ns"] == pytest.approx(1e9 * t_wake(values, *point), abs=1e9 * WAKE_TOLERANCE), tag
        assert abs(printed[f"t_equalized_{tag}_ns"] - 1e9 * t_equalized(values, *point)) < 1e9 * PERIOD, tag
        # 20 mV peak-to-peak at the source is 10 mV peak, times the gain
        expected_amp = 10 * values["gain"] * envelope_final(values, *point)
        assert printed[f"amp_{tag}_mv"] == pytest.approx(expected_amp, rel=1e-3), tag
    assert printed["t_wake_ns"] == pytest.approx(max(printed[f"t_wake_{tag}_ns"] for tag in TAGS.values()))
    assert printed["t_equalized_ns"] == pytest.approx(max(printed[f"t_equalized_{tag}_ns"] for tag in TAGS.values()))


def test_hand_calculations():
    # the 1 % crossing of 0.5 V settling to 1.3 V with tau = 20 ns, where the final value
    # over the last periods is the asymptote
    assert final_mean(20e-9) < 1e-8
    assert t_wake(NOMINAL, 0, 0) == pytest.approx(20e-9 * math.log(100 * 0.5 / 1.3))
    assert 0.5 * math.exp(-t_wake(NOMINAL, 0, 0) / 20e-9) == pytest.approx(0.01 * 1.3)
    # 1 - exp(-t/tau) at 1 dB under 1
    assert 1 - math.exp(-t_equalized(NOMINAL, 0, 0) / 30e-9) == pytest.approx(10 ** (-1 / 20), rel=1e-5)
    assert t_equalized(NOMINAL, 0, 0) == pytest.approx(30e-9 * 2.2187, rel=1e-4)


# Each case makes one setting the slowest of each figure, with the order reversed between
# cases; the slowest must stand clear of the others by more than the measurement's resolution.
WAKE_CASES = {
    "vc_up_vg_down": ({"tau_c": 0.5, "tau_g": -0.1, "taua_g": -0.3, "taua_c": 0.2}, "vc100", "vg0"),
    "vc_down_vg_up": ({"tau_c": -0.3, "tau_g": 0.1, "taua_g": 0.5, "taua_c": -0.2}, "vc0", "vg100"),
    "humps": ({"tau_hg": 0.4, "tau_c": 0.1, "taua_hc": 0.5, "taua_g": 0.15}, "vg50", "vc50"),
}


@pytest.mark.parametrize("case", WAKE_CASES, ids=list(WAKE_CASES))
def test_wake_slowest_setting(tmp_path, case):
    changes, wake_part, equalized_part = WAKE_CASES[case]
    values = dict(NOMINAL, **changes)
    wake_tag = worst(over_grid(t_wake, values), 1e-9)
    equalized_tag = worst(over_grid(t_equalized, values), 2 * PERIOD)
    assert wake_part in wake_tag.split("_") and equalized_part in equalized_tag.split("_")

    printed = run_bench("wake", tmp_path, changes, expected=WAKE_FIGURES)
    check_wake(printed, values)
    assert printed["t_wake_ns"] == printed[f"t_wake_{wake_tag}_ns"]
    assert printed["t_equalized_ns"] == printed[f"t_equalized_{equalized_tag}_ns"]
    output = output_of(tmp_path)
    assert set(parse_figures(output)) == set(WAKE_FIGURES)
    assert "Warning" not in output


def solve(function, target, low=1e-9, high=1e-6):
    """The time constant at which a rising hand calculation meets the target, by bisection."""
    assert function(low) < target < function(high)
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return low


@pytest.mark.parametrize("side", (-1, 1), ids=("wake_under", "wake_over"))
def test_wake_just_past_its_limits(tmp_path, side):
    """Common mode 1 ns and equalized 2.5 ns past 200 ns, on opposite sides in one run."""
    wake_limit, equalized_limit = limit("wake"), limit("wake_equalized")
    assert wake_limit == equalized_limit == 200
    # the slowest setting is VC = VDD for both
    changes = {"tau_c": 0.2, "taua_c": 0.2}
    wake_target = (wake_limit + side * 1.0) * 1e-9
    equalized_target = (equalized_limit - side * 2.5) * 1e-9
    changes["tau"] = solve(lambda tau: max(over_grid(t_wake, dict(NOMINAL, **changes, tau=tau)).values()), wake_target)
    changes["taua"] = solve(
        lambda tau: max(over_grid(t_equalized, dict(NOMINAL, **changes, taua=tau)).values()), equalized_target
    )
    values = dict(NOMINAL, **changes)
    assert 1e9 * max(over_grid(t_wake, values).values()) == pytest.approx(wake_limit + side * 1.0)
    assert 1e9 * max(over_grid(t_equalized, values).values()) == pytest.approx(equalized_limit - side * 2.5)

    printed = run_bench("wake", tmp_path, changes, expected=WAKE_FIGURES)
    check_wake(printed, values)
    assert (printed["t_wake_ns"] > wake_limit) == (side > 0)
    assert (printed["t_equalized_ns"] > equalized_limit) == (side < 0)


# OUTPUTS THAT NEVER SETTLE
# Each figure that has not settled is the whole span observed, 400 ns, and a warning names
# the setting. Each case gives the common-mode and the amplitude failure, and whether the
# cell ends at its awake operating point.
UNSETTLED = {
    # the common mode keeps drifting at 0.1 V/us and the gain keeps growing by its own value per us
    "drift": ({"cm_drift": 0.1, "amp_drift": 1.0}, True, True, False),
    # the common mode rings for ever, while the gain settles; a whole number of rings in the
    # last 16 periods keeps the final common mode at the awake one
    "ring": ({"ring": 0.05, "fring": 1 / (16 * PERIOD)}, True, False, True),
    # no signal comes through, while the common mode settles
    "dead": ({"gain": 0.0}, False, True, True),
    # both time constants are so long that nothing has settled by the end
    "slow": ({"tau": 300e-9, "taua": 400e-9}, True, True, False),
}


@pytest.mark.parametrize("case", UNSETTLED, ids=list(UNSETTLED))
def test_output_that_never_settles_fails(tmp_path, case):
    changes, cm_fails, amp_fails, woken = UNSETTLED[case]
    printed = run_bench("wake", tmp_path, changes, expected=WAKE_FIGURES)
    output = output_of(tmp_path)
    assert ("has not woken" in output) == (not woken)
    for tag in TAGS.values():
        if cm_fails:
            assert printed[f"t_wake_{tag}_ns"] == pytest.approx(1e9 * SPAN), tag
            assert f"Warning: {tag} output common mode has not settled" in output
        else:
            assert printed[f"t_wake_{tag}_ns"] == pytest.approx(1e9 * t_wake(NOMINAL, 0, 0), abs=0.05)
        if amp_fails:
            assert printed[f"t_equalized_{tag}_ns"] == pytest.approx(1e9 * SPAN), tag
            assert f"Warning: {tag} differential amplitude is dead or has not settled" in output
        else:
            assert printed[f"t_equalized_{tag}_ns"] < 1e9 * (t_equalized(NOMINAL, 0, 0) + PERIOD)
    assert (printed["t_wake_ns"] > limit("wake")) == cm_fails
    assert (printed["t_equalized_ns"] > limit("wake_equalized")) == amp_fails


@pytest.mark.parametrize(
    "changes",
    [{"tran_awake": 0, "ipd": NOMINAL["idd"]}, {"tran_awake": 0, "vpd_drop": VDD - NOMINAL["vocm"]}],
    ids=["by_common_mode", "by_supply_current"],
)
def test_cell_that_does_not_wake_fails(tmp_path, changes):
    """A failed start-up leaves the outputs settled where power-down left them.

    Both figures fail against the awake operating point: by the common mode, where power-down
    draws the awake current, and by the supply current, where power-down holds the outputs at
    the awake common mode.
    """
    printed = run_bench("wake", tmp_path, changes, expected=WAKE_FIGURES)
    output = output_of(tmp_path)
    for tag in TAGS.values():
        assert printed[f"t_wake_{tag}_ns"] == pytest.approx(1e9 * SPAN), tag
        assert printed[f"t_equalized_{tag}_ns"] == pytest.approx(1e9 * SPAN), tag
        assert f"Warning: {tag} has not woken" in output
    assert printed["t_wake_ns"] > limit("wake")
    assert printed["t_equalized_ns"] > limit("wake_equalized")


def test_one_unsettled_setting_decides(tmp_path):
    """Only VC = VDD/2 is too slow to settle, and the slowest figure is that setting's."""
    changes = {"tau_hc": 14.0, "taua_hc": 12.0}
    printed = run_bench("wake", tmp_path, changes, expected=WAKE_FIGURES)
    output = output_of(tmp_path)
    for (x, y), tag in TAGS.items():
        if x == 0.5:
            assert printed[f"t_wake_{tag}_ns"] == pytest.approx(1e9 * SPAN)
            assert printed[f"t_equalized_{tag}_ns"] == pytest.approx(1e9 * SPAN)
            assert f"Warning: {tag} output" in output
        else:
            assert printed[f"t_wake_{tag}_ns"] < limit("wake")
            assert f"Warning: {tag} output" not in output
    assert printed["t_wake_ns"] == pytest.approx(1e9 * SPAN)
    assert printed["t_equalized_ns"] == pytest.approx(1e9 * SPAN)


# BROKEN RUNS
@pytest.mark.parametrize("name", WRAPPERS)
def test_missing_cell_fails(tmp_path, name):
    with pytest.raises(SpiceError, match="ctle|unknown subckt"):
        run_bench(name, tmp_path, stand_in=None)


@pytest.fixture(scope="module")
def nominal_wake(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    printed = run_bench("wake", folder, expected=WAKE_FIGURES)
    return printed, output_of(folder)


def test_nominal_wake(nominal_wake):
    printed, _ = nominal_wake
    check_wake(printed, NOMINAL)


@pytest.mark.parametrize(
    "garbled",
    ["t_wake_ns = 4.0e+01x", "t_wake_ns = nan", "t_wake_ns = ", "t_wake_ns = 4.0e+01,2.0e+00"],
)
def test_garbled_wake_figure_fails(nominal_wake, garbled):
    _, output = nominal_wake
    lines = [garbled if line.startswith("t_wake_ns") else line for line in output.splitlines()]
    assert lines != output.splitlines()
    with pytest.raises(SpiceError, match="unparsable"):
        parse_figures("\n".join(lines))


def short_wrapper(folder, name, parameters):
    wrapper = Path(folder) / f"ctle_{name}.sp"
    lines = [f"ctle {name} with other settings"] + [f".param {key} = {value}" for key, value in parameters.items()]
    wrapper.write_text("\n".join(lines + [f".include {BODIES[name]}", ".end", ""]))
    return wrapper


@pytest.mark.parametrize(
    "name, parameters, message",
    [
        ("op", {"op_vc_steps": 0, "op_vg_steps": 2}, "op_vc_steps and op_vg_steps"),
        ("pd", {"pd_vc_steps": 2, "pd_vg_steps": 1.5}, "pd_vc_steps and pd_vg_steps"),
        ("wake", {"wake_vc_steps": 2, "wake_vg_steps": 2, "wake_span": "300n", "wake_cycle_points": 64},
         "wake_span must be at least 400 ns"),
    ],
)
def test_body_refuses_a_bad_grid(tmp_path, name, parameters, message):
    deck = assemble(short_wrapper(tmp_path, name, parameters), tmp_path, STAND_IN, "top")
    with pytest.raises(SpiceError, match=message):
        run_deck(deck, tmp_path / "run")


def test_body_serves_another_grid(tmp_path):
    """A wrapper with one step each way runs the four corners of the control range."""
    wrapper = short_wrapper(tmp_path, "op", {"op_vc_steps": 1, "op_vg_steps": 1})
    changes = {"idd_c": 0.2, "idd_g": -0.1}
    deck = assemble(wrapper, tmp_path, STAND_IN, "top", changes)
    printed = run_deck(deck, tmp_path / "run")
    values = dict(NOMINAL, **changes)
    assert sorted(name for name in printed if name.startswith("idd_vc")) == sorted(
        f"idd_vc{x}_vg{y}_ma" for x in (0, 100) for y in (0, 100)
    )
    assert printed["idd_ma"] == pytest.approx(1e3 * idd(values, 1, 0), rel=1e-5)
