import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lode_sizer.spice import ERROR, parse_figures

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "ctle_core.spice"
CONTROL = Path(__file__).resolve().parent / "cases" / "min_gain_point.sp"
CORNER = "ff_cold_highv"


@pytest.fixture(scope="module")
def bench_run():
    """The large bench on the schematic at the corner, as sign-off builds and runs it."""
    assert NETLIST.is_file(), "run 'make netlist' first"
    result = subprocess.run(
        ["signoff", "sim", "signoff/ctle.toml", "large", "--corner", CORNER, "--schematic"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=900,
    )
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    found = re.search(r"runs in (\S+)", result.stdout)
    assert found, result.stdout[-2000:]
    runs = ROOT / found.group(1)
    folder = runs / "large" / CORNER
    start_up = runs.parent / "spice" / ".spiceinit"
    assert (folder / "run.sp").is_file() and start_up.is_file()
    return folder, start_up, parse_figures((folder / "run.log").read_text())


def test_minimum_gain_point_repeats(bench_run, tmp_path):
    folder, start_up, bench = bench_run

    # the bench's circuit and sign-off's models and start-up file, with the test's own control block
    circuit = (folder / "run.sp").read_text().split("\n.control")[0]
    (tmp_path / "deck.sp").write_text(circuit + "\n\n" + CONTROL.read_text())
    shutil.copy(folder / "cells.spice", tmp_path)
    shutil.copy(start_up, tmp_path / ".spiceinit")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600
    )
    (tmp_path / "ngspice.out").write_text(result.stdout)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not [line for line in output.splitlines() if ERROR.search(line)], output[-2000:]
    assert "Compatibility modes selected: hs a" in output
    point = parse_figures(result.stdout)

    # The point has the lowest gain, where a 1 mV step moves the output by about 0.1 mV. With
    # the default reltol and vntol this schematic gave the same compression and the same 1 mV
    # secant here to eight digits.
    assert point["gain_ac_db"] < -12
    assert point["compression_tight_db"] == pytest.approx(bench["compression_min_gain_db"], abs=0.02)
    assert point["secant_to_ac_db"] == pytest.approx(0.0, abs=0.02)
