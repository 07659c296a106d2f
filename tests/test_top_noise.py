"""The noise bench of the top cell ctle, on a linear stand-in and on the schematic at tt."""

import importlib.util
import json
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from decks import assemble
from lode_sizer.kit import model_file
from lode_sizer.raw import read_raw
from lode_sizer.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ctle_noise.sp"
BODY = ROOT / "build" / "bench" / "tb_ctle_noise.spice"
NETLIST = ROOT / "build" / "netlist" / "ctle.spice"
RECORD = ROOT / "sizing" / "ctle.json"
CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "noise_ctle.sp"

FIGURES = ("vn_in_uvrms", "vn_in_check_uvrms", "vn_out_uvrms", "vn_source_uvrms",
           "gain_1mhz_db", "gain_625mhz_db", "gain_1250mhz_db")
LIMIT = 500.0  # uV, row input_noise

# BAND
# 62 points a decade from 1 MHz put the last point 0.03 % under 1.25 GHz.
POINTS = 62
F_LOW = 1e6
F_HIGH = 1e6 * 10 ** (192 / POINTS)

BOLTZMANN = 1.380649e-23
KELVIN = 27 + 273.15
SOURCE_OHM = 200.0

NOMINAL = {"g": 2.0, "fg": 1e9, "r": 10e3, "fc": 200e6, "h": 1.0}


def load_calculation():
    spec = importlib.util.spec_from_file_location("noise_calc", ROOT / "doc" / "calc" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CALC = load_calculation()


# CLOSED FORM OF THE STAND-IN
def arc(corner, low=F_LOW, high=F_HIGH):
    return corner * (math.atan(high / corner) - math.atan(low / corner))


def expected_figures(values):
    four_ktr = 4 * BOLTZMANN * KELVIN * values["r"]
    ratio = (values["fc"] / values["fg"]) ** 2
    input_power = four_ktr * values["h"] ** 2 / values["g"] ** 2 * (
        ratio * (F_HIGH - F_LOW) + (1 - ratio) * arc(values["fc"]))

    def gain_db(frequency):
        return 20 * math.log10(values["g"] / abs(1 + 1j * frequency / values["fg"]))

    return {
        "vn_in_uvrms": 1e6 * math.sqrt(input_power),
        "vn_in_check_uvrms": 1e6 * math.sqrt(input_power),
        "vn_out_uvrms": 1e6 * values["h"] * math.sqrt(four_ktr * arc(values["fc"])),
        "vn_source_uvrms": 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * SOURCE_OHM * (F_HIGH - F_LOW)),
        "gain_1mhz_db": gain_db(F_LOW),
        "gain_625mhz_db": gain_db(625e6),
        "gain_1250mhz_db": gain_db(F_HIGH),
    }


def resistor_for(target_uvrms, values=NOMINAL):
    """The noise resistor that puts vn_in_uvrms at target, the density scaling as R."""
    return values["r"] * (target_uvrms / expected_figures(values)["vn_in_uvrms"]) ** 2


def test_closed_form_of_the_nominal_stand_in():
    """4kT 10 kohm over g^2 = 4 is 4.14e-17 V^2/Hz; the pole and corner leave 320 MHz of it."""
    figures = expected_figures(NOMINAL)
    assert figures["vn_in_uvrms"] == pytest.approx(1e6 * math.sqrt(4.1436e-17 * 3.2012e8), rel=1e-3)
    assert figures["vn_source_uvrms"] == pytest.approx(64.34, abs=0.01)


# RUNS
def wrapper_with(folder, points=POINTS, write=0, body=BODY):
    text = BENCH.read_text()
    for name, old, new in (("points", POINTS, points), ("write", 0, write)):
        line = f".param noise_{name} = {old}"
        assert line in text
        text = text.replace(line, f".param noise_{name} = {new}")
    text = text.replace(f".include ../build/bench/{BODY.name}", f".include {body}")
    assert str(body) in text
    wrapper = Path(folder) / "ctle_noise.sp"
    wrapper.write_text(text)
    return wrapper


def run_case(folder, changes=None, stand_in=STAND_IN, expected=FIGURES, wrapper=BENCH):
    deck = assemble(wrapper, folder, stand_in, "stand", changes)
    return run_deck(deck, Path(folder) / "run", expected=expected)


def output_of(folder):
    return (Path(folder) / "run" / "ngspice.out").read_text()


def check_figures(printed, values):
    expected = expected_figures(values)
    assert set(printed) == set(expected)
    for name, value in expected.items():
        if name.endswith("_db"):
            assert printed[name] == pytest.approx(value, abs=0.02), name
        else:
            assert printed[name] == pytest.approx(value, rel=0.02), name


# BENCH FORM
def test_wrapper_is_thin():
    lines = [line.strip() for line in BENCH.read_text().splitlines()[1:] if line.strip() and line[0] != "*"]
    assert lines[-1] == ".end"
    assert [line for line in lines if line.lower().startswith(".include")] == [f".include ../build/bench/{BODY.name}"]
    for line in lines[:-1]:
        assert line.startswith(".param ") or line.startswith(".include "), line


def test_body_uses_only_parameter_names():
    assert BODY.is_file(), f"{BODY} is missing: run make bodies"
    body = BODY.read_text()
    assert not re.search(r"^\s*\.(end|title|lib|include|temp|model|subckt)\b", body, re.IGNORECASE | re.MULTILINE)
    given = set(re.findall(r"^\.param (\w+)", BENCH.read_text(), re.MULTILINE))
    used = {word for expression in re.findall(r"\{([^{}$]*)\}", body.split(".control")[0])
            for word in re.findall(r"\b([A-Za-z_]\w*)\b", expression)}
    assert used <= given | {"vdd"}, used - given
    assert given <= used


def test_bench_is_listed_for_make_and_sign_off():
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^BENCHES := .*\bnoise\b", makefile, re.MULTILINE)
    benches = tomllib.loads((ROOT / "signoff" / "ctle.toml").read_text())["bench"]
    decks = {bench["name"]: bench["deck"] for bench in benches}
    assert decks.get("noise") == "benches/ctle_noise.sp"


# ONE POINT AGAINST THE CLOSED FORM
def test_nominal_stand_in(tmp_path):
    printed = run_case(tmp_path)
    check_figures(printed, NOMINAL)


def test_flat_noise_and_flat_gain(tmp_path):
    """With the pole and the corner far above the band the input noise is 4kT R Bw h^2/g^2."""
    changes = {"fg": 1e13, "fc": 1e13, "g": 4.0, "h": 0.5}
    printed = run_case(tmp_path, changes)
    values = dict(NOMINAL, **changes)
    check_figures(printed, values)
    flat = 1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * NOMINAL["r"] * (F_HIGH - F_LOW)) * 0.5 / 4.0
    assert printed["vn_in_uvrms"] == pytest.approx(flat, rel=0.005)
    assert printed["gain_625mhz_db"] == pytest.approx(20 * math.log10(4.0), abs=1e-3)


def test_source_resistors_are_not_counted(tmp_path):
    """Their 64 uV would add 14 % to the stand-in's 115 uV, well past the 2 % tolerance."""
    printed = run_case(tmp_path)
    own = expected_figures(NOMINAL)["vn_in_uvrms"]
    with_source = math.hypot(own, printed["vn_source_uvrms"])
    assert with_source / own > 1.1
    assert printed["vn_in_uvrms"] == pytest.approx(own, rel=0.02)


def test_source_share_against_noisy_resistors(tmp_path):
    """vn_source_uvrms is computed, so it is held to a run with the resistors noisy and the guard off."""
    text = BODY.read_text()
    guard = "if (@rsp[noisy] ne 0) | (@rsn[noisy] ne 0)"
    assert text.count(guard) == 1 and text.count(" 100 noisy=0 ") == 2
    body = tmp_path / "noisy_body.spice"
    body.write_text(text.replace(" 100 noisy=0 ", " 100 ").replace(guard, "if 0"))
    printed = run_case(tmp_path, wrapper=wrapper_with(tmp_path, body=body))
    own = expected_figures(NOMINAL)["vn_in_uvrms"]
    assert printed["vn_in_uvrms"] == pytest.approx(math.hypot(own, printed["vn_source_uvrms"]), rel=0.005)


# JUST PAST EACH LIMIT
@pytest.mark.parametrize("target, holds", [(LIMIT * 0.99, True), (LIMIT * 1.01, False)], ids=["under", "over"])
def test_row_limit(tmp_path, target, holds):
    changes = {"r": resistor_for(target)}
    printed = run_case(tmp_path, changes)
    check_figures(printed, dict(NOMINAL, **changes))
    assert (printed["vn_in_uvrms"] <= LIMIT) == holds


@pytest.mark.parametrize("gain, holds", [(1.02e-3, True), (0.98e-3, False)], ids=["over_60_db_down", "under"])
def test_output_must_follow_the_input(tmp_path, gain, holds):
    """Input referral needs a gain of at least -60 dB at every point."""
    changes = {"g": gain, "fg": 1e13}
    if holds:
        printed = run_case(tmp_path, changes)
        check_figures(printed, dict(NOMINAL, **changes))
    else:
        with pytest.raises(SpiceError, match="60 dB under the input"):
            run_case(tmp_path, changes)
        assert "vn_in_uvrms =" not in output_of(tmp_path)


@pytest.mark.parametrize("points, holds", [(114, True), (83, False), (50, False)], ids=["0.096", "0.121", "3.8"])
def test_sweep_must_reach_the_band_edge(tmp_path, points, holds):
    """The last point lies 0.096, 0.121 and 3.8 % under 1.25 GHz; 0.1 % is allowed."""
    wrapper = wrapper_with(tmp_path, points=points)
    last = F_LOW * 10 ** (math.floor(points * math.log10(1250)) / points)
    assert (last >= 1.25e9 * 0.999) == holds
    if holds:
        printed = run_case(tmp_path, wrapper=wrapper)
        assert printed["vn_source_uvrms"] == pytest.approx(
            1e6 * math.sqrt(4 * BOLTZMANN * KELVIN * SOURCE_OHM * (last - F_LOW)), rel=1e-4)
    else:
        with pytest.raises(SpiceError, match="does not span 1 MHz to 1.25 GHz"):
            run_case(tmp_path, wrapper=wrapper)
        assert "vn_in_uvrms =" not in output_of(tmp_path)


# MISSING OR GARBLED RESULTS
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="ctle|unknown subckt"):
        run_case(tmp_path, stand_in=None)
    assert "vn_in_uvrms =" not in output_of(tmp_path)


def test_output_without_gain_fails(tmp_path):
    """An output that does not follow the input gives no input referral."""
    with pytest.raises(SpiceError, match="60 dB under the input"):
        run_case(tmp_path, {"g": 0})
    assert "vn_in_uvrms =" not in output_of(tmp_path)


def test_negative_noise_fails(tmp_path):
    """A negative resistor stands for the kit's fully-on 5 V nfet: its thermal noise is negative."""
    with pytest.raises(SpiceError, match="not finite and positive"):
        run_case(tmp_path, {"r": -10e3})
    assert "vn_in_uvrms =" not in output_of(tmp_path)


def test_noisy_source_resistors_fail(tmp_path):
    body = tmp_path / "noisy_body.spice"
    text = BODY.read_text()
    body.write_text(text.replace(" 100 noisy=0 ", " 100 "))
    assert text.count(" 100 noisy=0 ") == 2 and body.read_text().count(" 100 noisy=0 ") == 0
    with pytest.raises(SpiceError, match="noiseless"):
        run_case(tmp_path, wrapper=wrapper_with(tmp_path, body=body))
    assert "vn_in_uvrms =" not in output_of(tmp_path)


# HAND CALCULATION
def flat_record(ratio=1e-9):
    return {
        "choices": {"rl_ohm": 500.0, "rdeg_ohm": 600.0, "rb_ohm": 800.0},
        "devices": {"M1P": {"gm": 4e-3}, "MTFP": {"gm": 3e-3}, "M2P": {"gm": 5e-3}, "M3P": {"gm": 0.4e-3}},
        "figures": {"dc_gain_max_db": 20 * math.log10(0.75), "output_resistance_ohm": 500.0,
                    "ratio_full": ratio, "fp_hz": 200e6, "output_pole_tt_hz": 2e9},
    }


def test_hand_calculation_of_the_loads():
    """With no boost the loads give 2 4kT/RL Bw over Gm_f^2, Gm_f = 0.75/500 ohm = 1.5 mS."""
    result = CALC.hand_noise(flat_record())
    bandwidth = CALC.BAND[1] - CALC.BAND[0]
    loads = 1e6 * math.sqrt(2 * 4 * BOLTZMANN * KELVIN / 500.0 * bandwidth) / 1.5e-3
    assert result["terms"]["loads"] == pytest.approx(loads, rel=1e-4)
    # the flat pair refers to the input as 4kT gamma/gm a device, whatever its degeneration
    flat = 1e6 * math.sqrt(2 * 4 * BOLTZMANN * KELVIN * CALC.GAMMA / 4e-3 * bandwidth)
    assert result["terms"]["flat pair"] == pytest.approx(flat, rel=1e-4)


def test_hand_calculation_of_rb_falls_at_the_zero():
    """Rb's gate noise falls at fp and the gain rises at fp, so its input density is flat to fz = fp/(1 + r)."""
    ratio = 3.0
    result = CALC.hand_noise(flat_record(ratio))
    fz = 200e6 / (1 + ratio)
    rb = 1e6 * 5e-3 / 1.5e-3 * math.sqrt(2 * 4 * BOLTZMANN * KELVIN * 800.0 * arc(fz, *CALC.BAND))
    assert result["terms"]["Rb"] == pytest.approx(rb, rel=1e-3)


@pytest.mark.parametrize("path", [("choices", "rl_ohm"), ("devices", "M1P", "gm"), ("figures", "ratio_full")])
def test_hand_calculation_needs_its_inputs(path):
    record = flat_record()
    parent = record
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(CALC.RecordError, match=".".join(path)):
        CALC.hand_noise(record)
    parent[path[-1]] = "garbled"
    with pytest.raises(CALC.RecordError, match="not a positive number"):
        CALC.hand_noise(record)


# THE SCHEMATIC AT TT AGAINST THE HAND CALCULATION
# Each noise generator's integrated input share is read from the run's noise_shares.raw and
# sorted into channel and resistor thermal noise, flicker noise and the rest.
TERMS = {
    "loads": ("xrlp1", "xrlp2", "xrln1", "xrln2"),
    "flat pair": ("xm1p", "xm1n"),
    "Rdeg": ("xrdeg",),
    "flat tails": ("xmtfp", "xmtfn"),
    "boost pair": ("xm2p", "xm2n"),
    "Rb": ("xrbp", "xrbn"),
    "cross pair": ("xm3p", "xm3n"),
}
SHARE = re.compile(r"v\(inoise_total[._](m|r)\.xdut\.(\w+)\.(\w+)\.(.+)\)")


def kind_of(device, rest):
    if device == "m":
        part = rest.rsplit(".", 1)[-1] if "." in rest else ""
        return {"id": "thermal", "1overf": "flicker", "": None}.get(part, "other")
    last = rest.rsplit(".", 1)[-1]
    if last.endswith("_thermal"):
        return "thermal"
    if last.endswith("_1overf"):
        return "flicker"
    return None  # the sum of a resistor's own parts


def read_shares(path):
    """{(instance, kind): power in V^2} over every generator of the cell, and ngspice's total."""
    vectors = read_raw(path)
    shares = {}
    for name, values in vectors.items():
        match = SHARE.fullmatch(name)
        if not match:
            continue
        device, _, instance, rest = match.groups()
        kind = kind_of(device, rest)
        if kind is None:
            continue
        key = (instance, kind)
        shares[key] = shares.get(key, 0.0) + float(values[0]) ** 2
    total = vectors.get("v(inoise_total)")
    if total is None or not shares:
        raise AssertionError(f"{path} holds no noise shares")
    return shares, float(total[0])


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """One noise run of the netlisted schematic at tt, 27 C and 1.8 V, with the shares written."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"
    models = model_file(os.environ.get("PDK_ROOT"), "sky130A")
    folder = tmp_path_factory.mktemp("noise_tt")
    cell = folder / "cell.sp"
    cell.write_text(f'.lib "{models}" tt\n.temp 27\n.include {NETLIST}\n')
    deck = assemble(wrapper_with(folder, write=1), folder, cell, "noise")
    printed = run_deck(deck, folder / "run", expected=FIGURES)
    shares, total = read_shares(folder / "run" / "noise_shares.raw")
    hand = CALC.hand_noise(json.loads(RECORD.read_text()))
    return {"printed": printed, "shares": shares, "total": total, "hand": hand}


def simulated(shares, kind, instances=None):
    return 1e6 * math.sqrt(sum(power for (instance, part), power in shares.items()
                               if part == kind and (instances is None or instance in instances)))


def test_shares_add_up_to_the_total(schematic):
    """Thermal, flicker and the rest (terminal resistances, gate current) make up inoise_total."""
    shares = schematic["shares"]
    summed = 1e6 * math.sqrt(sum(shares.values()))
    assert summed == pytest.approx(1e6 * schematic["total"], rel=0.01)
    assert summed == pytest.approx(schematic["printed"]["vn_in_uvrms"], rel=0.01)


def test_schematic_has_no_nan_and_meets_the_row(schematic):
    printed = schematic["printed"]
    assert all(math.isfinite(value) for value in printed.values())
    assert 0 < printed["vn_in_uvrms"] <= LIMIT


@pytest.mark.xfail(strict=True, reason=(
    "the hand calculation counts thermal noise only, and flicker noise is 57 % of the simulated power "
    "at tt (the boost pair's alone 45 %): simulated 340.6 uV, hand 199.0 uV, 42 % under"))
def test_schematic_noise_against_hand_calculation(schematic):
    hand = schematic["hand"]["total"]
    assert schematic["printed"]["vn_in_uvrms"] == pytest.approx(hand, rel=0.3)


def test_thermal_noise_against_hand_calculation(schematic):
    """The thermal part of the simulated noise, every channel and resistor, against the hand total."""
    thermal = simulated(schematic["shares"], "thermal")
    assert thermal == pytest.approx(schematic["hand"]["total"], rel=0.3)


# The kit's thermal noise model (BSIM4, tnoimod 1) gives the flat tails (L = 0.5 um) and the
# cross-coupled pair (L = 0.25 um) a channel noise factor well above the 1 taken in the hand calculation.
GAMMA_MISSES = {
    "flat tails": ("simulated 80.8 uV, hand 57.3 uV, 41 % over; the power ratio is 1.99 against the loads' 1.10, "
                   "so the kit's channel noise factor is near 1.8 here"),
    "cross pair": ("simulated 38.6 uV, hand 28.6 uV, 35 % over; the power ratio is 1.82 against the loads' 1.10, "
                   "so the kit's channel noise factor is near 1.7 here"),
}


@pytest.mark.parametrize("term", [
    pytest.param(term, marks=pytest.mark.xfail(strict=True, reason=GAMMA_MISSES[term])) if term in GAMMA_MISSES
    else term for term in TERMS])
def test_each_thermal_term_against_hand_calculation(schematic, term):
    share = simulated(schematic["shares"], "thermal", TERMS[term])
    assert share > 0, term
    assert share == pytest.approx(schematic["hand"]["terms"][term], rel=0.3), term


@pytest.mark.parametrize("name, frequency", [("gain_1mhz_db", 1e6), ("gain_625mhz_db", 625e6),
                                             ("gain_1250mhz_db", F_HIGH)])
def test_gain_model_against_bench(schematic, name, frequency):
    """The hand calculation's gain, without the input network, within 1.5 dB of the bench's."""
    predicted = 20 * math.log10(abs(CALC.gain(schematic["hand"]["quantities"], frequency)))
    assert schematic["printed"][name] == pytest.approx(predicted, abs=1.5), name


# INTEGRAL CHECK: 2 % BETWEEN INOISE_TOTAL AND THE TRAPEZOID RULE
# A tank across the noise resistor puts a peak at 307 MHz between the sweep's points, where
# ngspice's power-law integration and the trapezoid rule part. Q = 14.4 parts them by 1.98 %
# and Q = 14.5 by just over 2 %.
def tank_stand_in(folder, quality, centre=307e6, resistance=1e4):
    inductance = resistance / (2 * math.pi * centre * quality)
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
    text = STAND_IN.read_text()
    old = "RN NR VSS {stand_r}\nCN NR VSS {1/(2*3.141592653589793*stand_r*stand_fc)}\n"
    assert old in text
    stand_in = Path(folder) / "tank.sp"
    stand_in.write_text(text.replace(
        old, f"RN NR VSS {resistance}\nLN NR VSS {inductance:.6e}\nCN NR VSS {capacitance:.6e}\n"))
    return stand_in


@pytest.mark.parametrize("quality, inside", [(14.4, True), (14.5, False)], ids=["under_2_percent", "over_2_percent"])
def test_integral_check_just_past_its_bound(tmp_path, quality, inside):
    stand_in = tank_stand_in(tmp_path, quality)
    if inside:
        printed = run_case(tmp_path, stand_in=stand_in)
        assert 0.019 < printed["vn_in_check_uvrms"] / printed["vn_in_uvrms"] - 1 < 0.02
        return
    with pytest.raises(SpiceError, match="differ by more than 2 %"):
        run_case(tmp_path, stand_in=stand_in)
    text = output_of(tmp_path)
    assert "vn_in_uvrms =" not in text and "vn_out_uvrms =" not in text
    assert "gain_625mhz_db =" in text
