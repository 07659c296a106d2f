"""The top cell's cmrr bench, run on a linear stand-in for ctle with a known imbalance."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from decks import assemble, stand_in_values
from lode_sizer.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_cmrr.sp"
BODY = ROOT / "build" / "bench" / "tb_ctle_cmrr.spice"
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "cmrr_ctle.sp"

# THE SHORT FORM: VC AND VG AT 0, VDD/2 AND VDD
STEPS = 2
FRACTIONS = tuple(step / STEPS for step in range(STEPS + 1))
SETTINGS = tuple((i, j) for i in range(STEPS + 1) for j in range(STEPS + 1))
PARTS = ("add", "acd", "acc", "cmrr")
SUMMARY = ("cmrr_db", "add_db", "acd_db", "acc_db", "cmrr_vc_step", "cmrr_vg_step")

# THE BENCH'S OWN BOUNDS
FLOOR_DB = 120  # largest CMRR that counts as resolved
LEAST_ADD_DB = -60  # least differential gain of outputs that follow the input


def locked_row():
    rows = tomllib.loads((ROOT / "signoff" / "ctle.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "cmrr")


LIMIT = locked_row()["min"]


# STAND-IN PARAMETERS
NOMINAL = stand_in_values(STAND_IN, "cmrr")


# HAND CALCULATION
def delta(values, u, x):
    return values["delta0"] + values["delta_vc"] * u + values["delta_vg"] * x + values["delta_hump"] * 4 * u * (1 - u)


def gains(values, u, x):
    """Add, Acd and Acc of the stand-in at VC = u VDD and VG = x VDD, as magnitudes."""
    gm = values["gm0"] * (1 + values["gm_vg"] * x)
    gt = values["gt"]
    load = values["rl"]
    mismatch = delta(values, u, x)
    tail_share = gm * gt / (2 * gm + gt)
    return gm * load * (1 + mismatch / 2), abs(mismatch) * load * tail_share, load * (1 + mismatch / 2) * tail_share


def db(value):
    return 20 * math.log10(value)


def expected_figures(values):
    figures = {}
    least = None
    for i, j in SETTINGS:
        add, acd, acc = gains(values, FRACTIONS[i], FRACTIONS[j])
        tag = f"vc{i}_vg{j}"
        figures[f"add_{tag}_db"] = db(add)
        figures[f"acc_{tag}_db"] = db(acc)
        if acd > 0 and db(add / acd) <= FLOOR_DB:
            figures[f"acd_{tag}_db"] = db(acd)
            figures[f"cmrr_{tag}_db"] = db(add / acd)
            if least is None or db(add / acd) < figures["cmrr_db"]:
                least = (i, j)
                figures.update(cmrr_db=db(add / acd), add_db=db(add), acd_db=db(acd), acc_db=db(acc))
    if least is None:
        figures["cmrr_above_db"] = FLOOR_DB
    else:
        figures["cmrr_vc_step"], figures["cmrr_vg_step"] = least
    return figures


def delta_for(cmrr_db, values=NOMINAL):
    """The delta that gives this CMRR at gm0: (1 + delta/2) K/delta = C gives delta = K/(C - K/2)."""
    ratio = 1 + 2 * values["gm0"] / values["gt"]
    target = 10 ** (cmrr_db / 20)
    return ratio / (target - ratio / 2)


def test_hand_calculation():
    """gm 10 mS, gt 1 mS, RL 1 kohm, one load 1 % high: K = 21, CMRR = 1.005 x 21/0.01 = 2110.5."""
    add, acd, acc = gains(NOMINAL, 0, 0)
    assert add == pytest.approx(10.05)
    assert acd == pytest.approx(0.01 * 1000 * 10e-3 * 1e-3 / 21e-3)
    assert acc == pytest.approx(1.005 * 1000 * 10e-3 * 1e-3 / 21e-3)
    assert add / acd == pytest.approx(2110.5)
    assert db(add / acd) == pytest.approx(66.4877, abs=1e-4)
    assert delta_for(db(2110.5)) == pytest.approx(0.01)


def test_stand_in_values():
    assert NOMINAL == pytest.approx({"gm0": 10e-3, "gm_vg": 0, "gt": 1e-3, "rl": 1e3, "delta0": 0.01,
                                     "delta_vc": 0, "delta_vg": 0, "delta_hump": 0})


# BENCH FORM
def test_wrapper_is_thin():
    """A title, comments, the short form's .params and the include of the netlisted body."""
    lines = [line.strip() for line in BENCH.read_text().splitlines()[1:] if line.strip() and line[0] != "*"]
    assert lines == [
        f".param cmrr_vc_steps = {STEPS}",
        f".param cmrr_vg_steps = {STEPS}",
        ".include ../build/bench/tb_ctle_cmrr.spice",
        ".end",
    ]


def test_body_uses_only_parameter_names():
    body = BODY.read_text()
    assert not re.search(r"^\s*\.(end|title|lib|include|temp|model|subckt|param)\b", body, re.IGNORECASE | re.MULTILINE)
    circuit = body.split(".control")[0]
    used = {word for expression in re.findall(r"\{([^{}]*)\}", circuit) for word in re.findall(r"[A-Za-z_]\w*", expression)}
    assert used == {"vdd", "cmrr_vc_steps", "cmrr_vg_steps"}


def test_signoff_runs_the_wrapper():
    config = tomllib.loads((ROOT / "signoff" / "ctle.toml").read_text())
    decks = {bench["name"]: bench["deck"] for bench in config["bench"]}
    assert decks.get("cmrr") == "benches/ctle_cmrr.sp"
    row = locked_row()
    assert (row["figure"], row["min"], row["stretch"], row["samples"]) == ("cmrr.cmrr_db", 40, True, 20)


# DECK ASSEMBLY
def run_case(folder, changes=None, stand_in=STAND_IN, wrapper=BENCH):
    Path(folder).mkdir(exist_ok=True)
    deck = assemble(wrapper, folder, stand_in, "cmrr", changes)
    return run_deck(deck, Path(folder) / "run")


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


def check_figures(printed, values):
    expected = expected_figures(values)
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=1e-4), name


# ONE POINT AGAINST THE HAND CALCULATION
def test_known_imbalance(tmp_path):
    printed = run_case(tmp_path)
    check_figures(printed, NOMINAL)
    assert printed["cmrr_db"] == pytest.approx(66.4877, abs=1e-3)
    assert printed["acd_db"] - printed["acc_db"] == pytest.approx(db(0.01 / 1.005), abs=1e-3)


def test_other_load_high(tmp_path):
    """The OUTN side's load the higher one: the same CMRR, as Acd only changes its sign."""
    changes = {"delta0": -0.01}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))
    assert printed["cmrr_db"] == pytest.approx(db(0.995 * 21 / 0.01), abs=1e-3)


# LEAST OVER THE GRID
# gm rises by half from VG = 0 to VDD, so that the three gains at the least setting differ
# from those elsewhere, and the CMRR would be least at VG = 0 if delta did not move.
LEAST_CASES = {
    "rising_vc": ({"delta_vc": 0.02, "delta_vg": 0.004}, (2, 0)),
    "falling_vc": ({"delta0": 0.03, "delta_vc": -0.02, "delta_vg": 0.004}, (0, 0)),
    "rising_vg": ({"delta_vg": 0.03, "delta_vc": 0.01}, (2, 2)),
    "rising_vg_falling_vc": ({"delta0": 0.02, "delta_vg": 0.03, "delta_vc": -0.01}, (0, 2)),
    "falling_vg": ({"delta0": 0.03, "delta_vg": -0.02, "delta_vc": 0.005}, (2, 0)),
    "peak_at_mid_vc": ({"delta_hump": 0.03, "delta_vg": 0.004}, (1, 0)),
    "dip_at_mid_vc": ({"delta0": 0.04, "delta_hump": -0.03, "delta_vc": -0.005, "delta_vg": 0.004}, (0, 0)),
    "peak_at_mid_vc_top_vg": ({"delta_hump": 0.03, "delta_vg": 0.03}, (1, 2)),
}


@pytest.mark.parametrize("case", LEAST_CASES)
def test_least_over_the_grid(tmp_path, case):
    changes, least = LEAST_CASES[case]
    changes = dict(changes, gm_vg=0.5)
    values = dict(NOMINAL, **changes)
    expected = expected_figures(values)
    per_setting = {(i, j): expected[f"cmrr_vc{i}_vg{j}_db"] for i, j in SETTINGS}
    ranked = sorted(per_setting, key=per_setting.get)
    assert ranked[0] == least
    assert per_setting[ranked[1]] - per_setting[least] > 0.4

    printed = run_case(tmp_path, changes)
    check_figures(printed, values)
    assert (printed["cmrr_vc_step"], printed["cmrr_vg_step"]) == least
    assert printed["cmrr_db"] == pytest.approx(per_setting[least], abs=1e-4)
    i, j = least
    for part in ("add", "acd", "acc"):
        assert printed[f"{part}_db"] == pytest.approx(printed[f"{part}_vc{i}_vg{j}_db"], abs=1e-9), part


# JUST PAST THE LIMIT, ON EACH SIDE
@pytest.mark.parametrize("cmrr_db, holds", [(LIMIT - 0.01, False), (LIMIT + 0.01, True)], ids=["under", "over"])
def test_just_past_the_limit(tmp_path, cmrr_db, holds):
    changes = {"delta0": delta_for(cmrr_db)}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))
    assert printed["cmrr_db"] == pytest.approx(cmrr_db, abs=1e-3)
    assert (printed["cmrr_db"] >= LIMIT) == holds


# NO MISMATCH: THE RESOLUTION FLOOR
def check_unresolved(printed, folder, notes):
    text = output_of(folder)
    assert printed["cmrr_above_db"] == FLOOR_DB
    assert not any(name in printed for name in SUMMARY)
    assert text.count("reaches the differential output at under -120 dB") == notes
    assert "so cmrr_db is not printed" in text
    assert "Error" not in text


def test_symmetric_stand_in_prints_no_cmrr(tmp_path):
    """Acd is exactly zero: no log of zero, no figure of CMRR, and the bound instead."""
    changes = {"delta0": 0}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))
    check_unresolved(printed, tmp_path, notes=len(SETTINGS))
    assert not any(name.startswith(("acd_", "cmrr_vc")) for name in printed)


@pytest.mark.parametrize("cmrr_db, resolved", [(FLOOR_DB - 0.1, True), (FLOOR_DB + 0.1, False)], ids=["under", "over"])
def test_just_past_the_floor(tmp_path, cmrr_db, resolved):
    changes = {"delta0": delta_for(cmrr_db)}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))
    if resolved:
        assert printed["cmrr_db"] == pytest.approx(cmrr_db, abs=1e-3)
    else:
        check_unresolved(printed, tmp_path, notes=len(SETTINGS))


def test_floor_at_some_settings(tmp_path):
    """delta is zero at VC = 0 only: those three settings print notes, the rest a least of 60.5 dB."""
    changes = {"delta0": 0, "delta_vc": 0.02}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))
    assert printed["cmrr_db"] == pytest.approx(db(1.01 * 21 / 0.02), abs=1e-3)
    assert output_of(tmp_path).count("reaches the differential output at under -120 dB") == STEPS + 1
    assert "cmrr_above_db" not in printed


def test_zero_common_mode_gain(tmp_path):
    """An ideal tail passes no common mode: Acc and Acd are zero, so both print notes and no figure."""
    stand_in = tmp_path / "ideal_tail.sp"
    text = STAND_IN.read_text()
    pair = ("BP OUTN S I = v(G)*(v(INP) - v(S))\nBN OUTP S I = v(G)*(v(INN) - v(S))\n"
            "GT S VSS S VSS {cmrr_gt}\n")
    assert pair in text
    # The pair is made of G elements, because with no tail conductance ngspice finds S singular under the B-source pair.
    stand_in.write_text(text.replace(pair, "GP OUTN S INP S {cmrr_gm0}\nGN OUTP S INN S {cmrr_gm0}\n"))
    printed = run_case(tmp_path / "case", {"delta0": 0.01}, stand_in=stand_in)
    assert printed["add_vc0_vg0_db"] == pytest.approx(db(10.05), abs=1e-4)
    assert not any(name.startswith(("acc_", "acd_")) for name in printed)
    text = output_of(tmp_path / "case")
    assert text.count("the common-mode gain is zero") == len(SETTINGS)
    check_unresolved(printed, tmp_path / "case", notes=len(SETTINGS))


# MISSING OR GARBLED RESULTS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle|unknown subckt"):
        run_case(tmp_path, stand_in=None)
    assert "cmrr_db =" not in output_of(tmp_path)


def test_output_that_does_not_follow_the_input_fails(tmp_path):
    with pytest.raises(SpiceError, match="do not follow the differential input"):
        run_case(tmp_path, {"gm0": 0})
    text = output_of(tmp_path)
    assert text.count("do not follow") == len(SETTINGS)
    assert "cmrr_db =" not in text and "cmrr_above_db =" not in text


@pytest.mark.parametrize("add_db, follows", [(LEAST_ADD_DB - 0.1, False), (LEAST_ADD_DB + 0.1, True)],
                         ids=["under", "over"])
def test_just_past_the_least_gain(tmp_path, add_db, follows):
    changes = {"gm0": 10 ** (add_db / 20) / (NOMINAL["rl"] * 1.005)}
    if follows:
        printed = run_case(tmp_path, changes)
        check_figures(printed, dict(NOMINAL, **changes))
        assert printed["add_db"] == pytest.approx(add_db, abs=1e-4)
    else:
        with pytest.raises(SpiceError, match="do not follow"):
            run_case(tmp_path, changes)
        assert "cmrr_db =" not in output_of(tmp_path)


@pytest.mark.parametrize("steps", ["0", "1.5", "-2"])
def test_garbled_steps_fail(tmp_path, steps):
    wrapper = tmp_path / "garbled.sp"
    text = BENCH.read_text().replace(f"cmrr_vg_steps = {STEPS}", f"cmrr_vg_steps = {steps}")
    wrapper.write_text(text.replace("../build/bench/", f"{BODY.parent}/"))
    assert f"cmrr_vg_steps = {steps}" in wrapper.read_text()
    with pytest.raises(SpiceError, match="whole numbers"):
        run_case(tmp_path / "case", wrapper=wrapper)


def test_missing_step_setting_fails(tmp_path):
    wrapper = tmp_path / "missing.sp"
    text = BENCH.read_text().replace(f".param cmrr_vc_steps = {STEPS}\n", "")
    wrapper.write_text(text.replace("../build/bench/", f"{BODY.parent}/"))
    assert "cmrr_vc_steps =" not in wrapper.read_text()
    with pytest.raises(SpiceError):
        run_case(tmp_path / "case", wrapper=wrapper)
    assert "cmrr_db =" not in output_of(tmp_path / "case")


def test_printed_figures_parse(tmp_path):
    printed = run_case(tmp_path)
    assert all(math.isfinite(value) for value in printed.values())
    assert len(printed) == len(SETTINGS) * len(PARTS) + len(SUMMARY)
