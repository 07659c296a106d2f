import math
import os
from pathlib import Path

import numpy as np
import pytest

from lode_sizer.coresim import missing_values, read_core, read_sweep, simulate_core
from lode_sizer.kit import model_file
from lode_sizer.spice import SpiceError

from decks import netlist_schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
MODELS = model_file(os.environ.get("PDK_ROOT"), "sky130A")

# FIGURES OF doc/ctle_core.md AT TT, FOR THE HAND SIZING
# Hand figures are from its hand calculation, bench figures from its schematic simulation.
# Each tolerance is well under a factor of 2 and keeps fz and fp apart.
OPERATING_POINTS = [
    # setting, device, quantity, expected, relative tolerance
    ("zero", "M1P", "id", 397.7e-6, 0.03),  # flat tail at its tail node, mirror.sp
    ("zero", "M1N", "id", 397.7e-6, 0.03),
    ("zero", "M1P", "gm", 4.04e-3, 0.05),  # hand, at the design current of 412.5 uA
    ("zero", "M1P", "gds", 0.242e-3, 0.1),
    ("zero", "M1P", "vgs", 0.909, 0.02),
    ("zero", "M1P", "vsb", 0.491, 0.02),
    ("zero", "M4P", "id", 729.0e-6 / 2, 0.03),  # dummy tail at its tail node
    ("zero", "M4P", "gm", 5.00e-3, 0.05),
    ("zero", "M4P", "vgs", 0.850, 0.02),
    ("full", "M2P", "id", 729.0e-6 / 2, 0.03),
    ("full", "M2N", "gm", 5.00e-3, 0.05),
    ("zero", "M3P", "id", 71.9e-6 / 2, 0.03),
    ("zero", "M3P", "gm", 0.377e-3, 0.05),
    ("zero", "M3P", "vgs", 0.945, 0.02),
    ("zero", "MTFP", "id", 397.7e-6, 0.03),
    ("full", "MTB", "id", 729.0e-6, 0.03),
    ("zero", "MTD", "id", 729.0e-6, 0.03),
    ("zero", "MTX", "id", 71.9e-6, 0.03),
    ("full", "MDB", "id", 37.5e-6, 0.01),
]
OFF_DEVICES = [("zero", "M2P"), ("zero", "M2N"), ("full", "M4P"), ("full", "M4N")]

# The operating-point gds of the fully-on shunt reads about 18 % over the 4.00 mS of a 1 mV offset.
SHUNT_ON = 4.00e-3 * 1.18

SMALL_SIGNAL = [
    # figure, expected, absolute tolerance in dB or relative tolerance
    ("dc_gain_max_db", -2.84, 0.05, None),  # bench
    ("dc_gain_min_db", -16.71, 0.05, None),  # bench
    ("gain_range_db", 13.87, 0.05, None),  # bench
    ("boost_full_db", 10.21, 0.05, None),  # bench, boost_full_max_db
    ("bw_zero_max_hz", 1563.5e6, None, 0.01),  # bench
    ("output_resistance_ohm", 476.4, None, 0.03),  # hand
    ("output_pole_hz", 2.21e9, None, 0.1),  # hand
    ("fz_full_hz", 51.4e6, None, 0.1),  # hand
    ("fp_full_hz", 208e6, None, 0.1),  # hand
    # The hand fp takes the Miller load of the boost pair's gain, which has fallen by
    # the top of the sweep where the corner's reference is read, so this corner lies higher.
    ("fp_hz", 208e6, None, 0.1),  # hand
]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    # The figures above belong to the hand sizing, which tests/cases keeps as a schematic.
    return netlist_schematic(CASES / "ctle_core_hand.sch", tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="module")
def results(netlist, tmp_path_factory):
    return simulate_core(netlist, tmp_path_factory.mktemp("coresim"), MODELS)


# FULL RUN
@pytest.mark.parametrize("setting, device, quantity, expected, tolerance", OPERATING_POINTS)
def test_operating_point(results, setting, device, quantity, expected, tolerance):
    assert results["op"][setting][device][quantity] == pytest.approx(expected, rel=tolerance)


@pytest.mark.parametrize("setting, device", OFF_DEVICES)
def test_pair_without_tail_current_is_off(results, setting, device):
    assert abs(results["op"][setting][device]["id"]) < 1e-9


def test_every_mosfet_reported(results, netlist):
    names = {instance[1:] for instance in read_core(netlist)}
    assert len(names) == 18
    for setting in ("zero", "full"):
        assert set(results["op"][setting]) == names
        for device, values in results["op"][setting].items():
            assert set(values) == {"id", "gm", "gds", "vgs", "vds", "vsb"}, device


def test_shunt_magnitudes(results):
    shunt = results["op"]["zero"]["MSH"]
    assert shunt["gds"] < 1e-9
    assert shunt["vsb"] == pytest.approx(1.8 - 1.417, abs=0.01)  # body on VDD, source on OUTP
    assert results["op"]["shunt_on"] == pytest.approx(SHUNT_ON, rel=0.1)


@pytest.mark.parametrize("figure, expected, absolute, relative", SMALL_SIGNAL)
def test_small_signal(results, figure, expected, absolute, relative):
    assert results["ac"][figure] == pytest.approx(expected, abs=absolute, rel=relative)


def test_half_setting_between_zero_and_full(results):
    # A smaller boost ratio moves the zero up towards the pole.
    ac = results["ac"]
    assert ac["fz_full_hz"] < ac["fz_half_hz"] < ac["fp_half_hz"]
    assert ac["fp_half_hz"] == pytest.approx(ac["fp_full_hz"], rel=0.1)


def test_compression(results):
    assert results["large"]["compression_db"] == pytest.approx(0.50, abs=0.02)
    assert results["large"]["compression_vsh_v"] == pytest.approx(0.500, abs=0.001)


def test_every_value_finite(results):
    assert missing_values(results) == []
    assert set(results) == {"op", "ac", "large"}
    assert set(results["ac"]) == {
        "dc_gain_max_db", "dc_gain_min_db", "gain_range_db", "bw_zero_max_hz", "output_pole_hz",
        "output_resistance_ohm", "fp_hz", "fz_half_hz", "fp_half_hz", "fz_full_hz", "fp_full_hz",
        "boost_full_db",
    }


# NETLISTS THAT MUST FAIL
def edited(netlist, folder, edit):
    text = edit(netlist.read_text())
    path = folder / "ctle_core.spice"
    path.write_text(text)
    return path


def without_shunt(text):
    lines = text.splitlines()
    kept = []
    dropping = False
    for line in lines:
        if line.startswith("XMSH "):
            dropping = True
            continue
        if dropping and line.startswith("+"):
            continue
        dropping = False
        kept.append(line)
    return "\n".join(kept) + "\n"


def test_netlist_without_shunt_fails(netlist, tmp_path):
    path = edited(netlist, tmp_path, without_shunt)
    assert "XMSH" not in path.read_text()
    with pytest.raises(SpiceError, match="no shunt XMSH"):
        simulate_core(path, tmp_path / "run", MODELS)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        simulate_core(tmp_path / "ctle_core.spice", tmp_path / "run", MODELS)


def test_ports_out_of_order_fail(netlist, tmp_path):
    path = edited(netlist, tmp_path, lambda text: text.replace("VSS INP INN OUTP", "VSS INN INP OUTP", 1))
    with pytest.raises(SpiceError, match="expected VDD VSS INP INN"):
        simulate_core(path, tmp_path / "run", MODELS)


def test_netlist_without_cell_fails(netlist, tmp_path):
    path = edited(netlist, tmp_path, lambda text: text.replace(".subckt ctle_core ", ".subckt other_core ", 1))
    with pytest.raises(SpiceError, match="no .subckt ctle_core"):
        simulate_core(path, tmp_path / "run", MODELS)


def test_missing_models_fail(netlist, tmp_path):
    with pytest.raises(SpiceError, match="model library .* not found"):
        simulate_core(netlist, tmp_path / "run", tmp_path / "sky130.lib.spice")


def test_missing_ngspice_fails(netlist, tmp_path):
    with pytest.raises(SpiceError, match="ngspice not found"):
        simulate_core(netlist, tmp_path / "run", MODELS, ngspice=str(tmp_path / "ngspice"))


def test_missing_boost_gates_fail(netlist, tmp_path):
    # The core still simulates, but the gate nodes that fp is read from are gone.
    renamed = edited(netlist, tmp_path, lambda text: text.replace(" GBP ", " GATEP ").replace(" GBN ", " GATEN "))
    with pytest.raises(SpiceError, match="ac deck.*xdut.gbp"):
        simulate_core(renamed, tmp_path / "run", MODELS)


# SWEEP FILES
def test_sweep_file_read():
    freqs, columns = read_sweep(CASES / "sweep_gain.txt", ("gain",), 3)
    assert freqs == pytest.approx([1e3, 1.05925373e3, 1.12201845e3])
    assert columns["gain"][1] == pytest.approx(0.72135004 + 1.0102972e-5j)


@pytest.mark.parametrize(
    "case, message",
    [
        ("sweep_gain_short.txt", "2 by 3 values, expected 3 rows of 3"),
        ("sweep_gain_garbled.txt", "unparsable"),
        ("sweep_gain_nan.txt", "not finite"),
        ("sweep_gain_real.txt", "columns frequency gain, expected"),
        ("sweep_gain_absent.txt", "was not written"),
    ],
)
def test_bad_sweep_file_fails(case, message):
    with pytest.raises(SpiceError, match=message):
        read_sweep(CASES / case, ("gain",), 3)


def test_missing_values_named():
    results = {"ac": {"fp_hz": math.nan, "fz_full_hz": 5e7}, "large": {"compression_db": None}}
    assert missing_values(results) == ["ac.fp_hz", "large.compression_db"]
    assert missing_values({"op": {"zero": {"M1P": {"gm": np.inf}}}}) == ["op.zero.M1P.gm"]
