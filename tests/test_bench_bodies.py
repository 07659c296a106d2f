"""Every bench body that make builds from a testbench schematic, against a fresh netlist."""

import re
import tomllib
from pathlib import Path

import pytest

from decks import netlist_bench

ROOT = Path(__file__).resolve().parents[1]
BENCHES = re.search(r"^BENCHES := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE).group(1).split()
SIGNOFF_NAMES = {"large": "large_top"}  # the bench's name in signoff/ctle.toml where it differs


def without_path(text):
    return [line for line in text.splitlines() if not line.startswith("** sch_path:")]


def test_every_bench_schematic_is_built():
    drawn = sorted(path.stem.removeprefix("tb_ctle_") for path in (ROOT / "xschem").glob("tb_ctle_*.sch"))
    assert drawn == sorted(BENCHES)


@pytest.mark.parametrize("name", BENCHES)
def test_body_is_the_schematic_as_netlisted_now(tmp_path, name):
    """The tests and sign-off run the built body, so it must be what the drawing gives today."""
    body = ROOT / "build" / "bench" / f"tb_ctle_{name}.spice"
    assert body.is_file(), f"{body} is missing: run make bodies"
    fresh = netlist_bench(ROOT / "xschem" / f"tb_ctle_{name}.sch", tmp_path)
    assert without_path(body.read_text()) == without_path(fresh)
    assert not re.search(r"^\.(subckt|end|lib|include)( |$)", fresh, re.IGNORECASE | re.MULTILINE)
    assert re.search(r"^XDUT vdd 0 inp inn outp outn vc vg pd ctle$", fresh, re.MULTILINE)


@pytest.mark.parametrize("name", BENCHES)
def test_wrapper_includes_the_body_and_sign_off_runs_it(name):
    wrapper = ROOT / "benches" / f"ctle_{name}.sp"
    includes = re.findall(r"^\.include (\S+)$", wrapper.read_text(), re.MULTILINE)
    assert includes == [f"../build/bench/tb_ctle_{name}.spice"]
    benches = tomllib.loads((ROOT / "signoff" / "ctle.toml").read_text())["bench"]
    decks = {bench["name"]: bench["deck"] for bench in benches}
    assert decks.get(SIGNOFF_NAMES.get(name, name)) == f"benches/ctle_{name}.sp"
