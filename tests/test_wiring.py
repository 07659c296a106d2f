import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wiring.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("wiring", SCRIPT)
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def femto(value):
    return pytest.approx(value * 1e-15, rel=1e-9)


def measure(case, pair):
    return wiring.measure(*wiring.read_netlist(CASES / case), pair)


# HAND-COMPUTED CASE
@pytest.mark.parametrize(
    "pair, others, between, larger, figure, left_out",
    [
        (("OUTP", "OUTN"), (12.5, 11.2), 2.0, "OUTP", 16.5, (0.0, 0.0)),
        (("INP", "INN"), (4.0, 4.5), 1.0, "INN", 6.5, (50.0, 0.0)),
        (("GBP", "GBN"), (3.0, 2.0), 0.25, "GBP", 3.5, (50.0, 0.0)),
        (("SFP", "SFN"), (5.2, 6.0), 1.0, "SFN", 8.0, (0.0, 0.0)),
    ],
)
def test_hand_case(pair, others, between, larger, figure, left_out):
    result = measure("wiring_hand.spice", pair)
    first, second = pair
    assert result["others"][first] == femto(others[0])
    assert result["others"][second] == femto(others[1])
    assert result["between"] == femto(between)
    assert result["larger"] == larger
    assert result["figure"] == femto(figure)
    assert result["left_out"][first] == femto(left_out[0])
    assert result["left_out"][second] == femto(left_out[1])


def test_hand_case_report():
    result = run(CASES / "wiring_hand.spice")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = [line.split() for line in lines if line.split()[:1] == ["figure"]]
    assert figures == [["figure", "16.50", "(OUTP)"], ["figure", "6.50", "(INN)"],
                       ["figure", "3.50", "(GBP)"], ["figure", "8.00", "(SFN)"]]


# WORST SIDE
@pytest.mark.parametrize("case, larger, smaller", [
    ("wiring_outp_larger.spice", "OUTP", "OUTN"),
    ("wiring_outn_larger.spice", "OUTN", "OUTP"),
])
def test_larger_side_is_the_figure(case, larger, smaller):
    result = measure(case, ("OUTP", "OUTN"))
    assert result["larger"] == larger
    assert result["figure"] == femto(9.0)
    assert result["differential"][smaller] == femto(7.0)


# BAD INPUTS
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice: no such file" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", "wiring_garbled.spice:5: cannot read capacitor value 'ten'"),
    ("wiring_short_line.spice", "wiring_short_line.spice:4: cannot read capacitor line"),
    ("wiring_no_sfn.spice", "net SFN is not in the netlist"),
    ("wiring_sfn_uncoupled.spice", "net SFN has no capacitance in the netlist"),
    ("wiring_schematic.spice", "no C elements"),
    ("wiring_unknown_element.spice", "wiring_unknown_element.spice:5: cannot read line"),
])
def test_bad_netlist_fails(case, message):
    result = run(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
