import copy
import json
import os

import pytest

from lode_sizer import ctle
from lode_sizer.ctle import AGREEMENT, CheckError, compare_devices, compare_figures, load_record, worst_row
from lode_sizer.kit import model_file

ROOT = ctle.Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT")
MODELS = model_file(PDK_ROOT, "sky130A")
RECORD = ROOT / "sizing" / "ctle.json"


def record():
    return json.loads(RECORD.read_text())


def simulated_from(predictions):
    """A simulation that equals the predictions exactly."""
    devices = predictions["devices"]
    operating = {"zero": {}, "full": {}}
    for name, device in devices.items():
        if device["role"] == "shunt":
            continue
        for setting in ("zero", "full"):
            operating[setting][name] = {"id": device["id"], "gm": device["gm"]}
    figures = predictions["figures"]
    return {
        "op": operating | {"shunt_on": devices["MSH"]["gds"]},
        "ac": {
            "dc_gain_max_db": figures["dc_gain_max_db"],
            "dc_gain_min_db": figures["dc_gain_min_db"],
            "gain_range_db": figures["gain_range_db"],
            "fp_full_hz": figures["fp_hz"],
            "fz_half_hz": figures["fz_half_hz"],
            "fz_full_hz": figures["fz_full_hz"],
            "output_pole_hz": figures["output_pole_tt_hz"],
            "bw_zero_max_hz": figures["bandwidth_tt_hz"],
        },
        "large": {"compression_db": figures["compression_tt_db"]},
    }


# DEVICE AGREEMENT
def test_exact_simulation_has_no_error():
    predictions = record()
    rows = compare_devices(predictions, simulated_from(predictions))
    assert rows and all(abs(row[4]) < 1e-12 for row in rows)
    assert {row[0] for row in rows} == set(predictions["devices"])


@pytest.mark.parametrize("scale, inside", [(1 / 1.149, True), (1 / 1.151, False), (1 / 0.851, True), (1 / 0.849, False)])
def test_gm_error_just_inside_and_past_the_bound(scale, inside):
    predictions = record()
    simulated = simulated_from(predictions)
    simulated["op"]["zero"]["M1P"]["gm"] *= scale
    worst = worst_row(compare_devices(predictions, simulated))
    assert worst[:2] == ("M1P", "gm")
    assert (abs(worst[4]) <= AGREEMENT) is inside


def test_worst_device_in_both_orders():
    rows = [("A", "gm", 1.0, 1.0, 0.05), ("B", "id", 1.0, 1.0, -0.12)]
    assert worst_row(rows)[0] == "B"
    assert worst_row(list(reversed(rows)))[0] == "B"
    rows = [("A", "gm", 1.0, 1.0, 0.20), ("B", "id", 1.0, 1.0, -0.12)]
    assert worst_row(rows)[0] == "A"
    assert worst_row(list(reversed(rows)))[0] == "A"


def test_no_rows_fails():
    with pytest.raises(CheckError):
        worst_row([])


def test_device_missing_from_the_simulation_fails():
    predictions = record()
    simulated = simulated_from(predictions)
    del simulated["op"]["full"]["M2P"]
    with pytest.raises(CheckError, match="M2P"):
        compare_devices(predictions, simulated)


# FIGURES
def test_swapped_pole_and_zero_is_caught():
    predictions = record()
    simulated = simulated_from(predictions)
    simulated["ac"]["fp_full_hz"], simulated["ac"]["fz_full_hz"] = (
        predictions["figures"]["fz_full_hz"], predictions["figures"]["fp_hz"])
    rows = {row[0]: row for row in compare_figures(predictions, simulated)}
    for key in ("fp_hz", "fz_full_hz"):
        assert abs(rows[key][4]) > rows[key][5]


@pytest.mark.parametrize("key, sim_key", [("output_pole_tt_hz", "output_pole_hz"), ("bandwidth_tt_hz", "bw_zero_max_hz"),
                                          ("fz_half_hz", "fz_half_hz")])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_a_frequency_is_caught(key, sim_key, factor):
    predictions = record()
    simulated = simulated_from(predictions)
    simulated["ac"][sim_key] *= factor
    rows = {row[0]: row for row in compare_figures(predictions, simulated)}
    assert abs(rows[key][4]) > rows[key][5]


@pytest.mark.parametrize("offset, inside", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_dc_gain_just_inside_and_past_its_bound(offset, inside):
    predictions = record()
    simulated = simulated_from(predictions)
    simulated["ac"]["dc_gain_max_db"] -= offset
    rows = {row[0]: row for row in compare_figures(predictions, simulated)}
    assert (abs(rows["dc_gain_max_db"][4]) <= rows["dc_gain_max_db"][5]) is inside


def test_compression_halved_or_doubled_is_caught():
    predictions = record()
    for factor in (0.5, 2.0):
        simulated = simulated_from(predictions)
        simulated["large"]["compression_db"] *= factor
        rows = {row[0]: row for row in compare_figures(predictions, simulated)}
        assert abs(rows["compression_tt_db"][4]) > rows["compression_tt_db"][5]


def test_figure_missing_from_the_simulation_fails():
    predictions = record()
    simulated = simulated_from(predictions)
    del simulated["ac"]["fz_half_hz"]
    with pytest.raises(CheckError, match="fz_half_hz"):
        compare_figures(predictions, simulated)


# RECORD
def test_missing_record_fails(tmp_path):
    with pytest.raises(CheckError, match="no sizing record"):
        load_record(tmp_path / "ctle.json")


@pytest.mark.parametrize("text", ["{", "[]", '{"format": 2}', '{"format": 1, "instances": {}}', ""])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "ctle.json"
    path.write_text(text)
    with pytest.raises(CheckError):
        load_record(path)


# WHOLE CHECK ON A STAND-IN SIMULATION
def test_check_passes_on_agreement_and_lists_a_miss(tmp_path):
    report = tmp_path / "ctle.md"
    report.write_text("# Sizing\n\n" + ctle.AGREEMENT_HEADING + "\n\nNot checked yet.\n")
    fresh = ctle.repredict(record(), ROOT / "designs" / "ctle.toml", ROOT / "build" / "gmid",
                           ROOT / "build" / "gmid" / "passives.json", MODELS, "sky130A")

    def simulate(netlist, folder, models=None):
        return simulated_from(fresh)

    arguments = (ROOT / "sizing" / "ctle.json", report, "netlist.spice", tmp_path,
                 ROOT / "designs" / "ctle.toml", ROOT / "build" / "gmid", ROOT / "build" / "gmid" / "passives.json",
                 PDK_ROOT, "sky130A")
    assert ctle.check(*arguments, simulate=simulate, log=lambda line: None) == []
    assert "Misses: none." in report.read_text()

    shifted = copy.deepcopy(fresh)
    shifted["devices"]["M3N"]["id"] *= 1.2

    def simulate_off(netlist, folder, models=None):
        return simulated_from(shifted)

    misses = ctle.check(*arguments, simulate=simulate_off, log=lambda line: None)
    assert len(misses) == 1 and misses[0].startswith("M3N id")
    assert "M3N id" in report.read_text().split("Misses:")[1]


def test_stale_record_is_a_miss(tmp_path):
    stale_record = record()
    stale_record["devices"]["M1P"]["gm"] *= 1.01
    path = tmp_path / "ctle.json"
    path.write_text(json.dumps(stale_record))
    fresh = ctle.repredict(stale_record, ROOT / "designs" / "ctle.toml", ROOT / "build" / "gmid",
                           ROOT / "build" / "gmid" / "passives.json", MODELS, "sky130A")
    misses = ctle.check(path, tmp_path / "none.md", "netlist.spice", tmp_path, ROOT / "designs" / "ctle.toml",
                        ROOT / "build" / "gmid", ROOT / "build" / "gmid" / "passives.json", PDK_ROOT, "sky130A",
                        simulate=lambda *args, **kwargs: simulated_from(fresh), log=lambda line: None)
    assert misses and misses[0].startswith("record differs")
