import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "layout" / "ctle_core.tcl"
NETLIST = ROOT / "build" / "netlist" / "ctle_core.spice"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def generate(netlist, folder):
    environment = dict(os.environ, CTLE_NETLIST=str(netlist), CTLE_OUT=str(folder / "out"))
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(GENERATOR)],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=600,
    )


def test_kit_is_present():
    assert MAGICRC.is_file(), "PDK_ROOT must name the folder that holds sky130A"


@pytest.fixture(scope="module")
def netlist_text():
    assert NETLIST.is_file(), "run 'make netlist' first"
    return NETLIST.read_text()


def variant(text, folder, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count > 0, pattern
    path = folder / "variant.spice"
    path.write_text(changed)
    return path


def test_schematic_netlist_builds_clean(netlist_text, tmp_path):
    result = generate(NETLIST, tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "ctle_core: Magic DRC count 0" in result.stdout
    assert (tmp_path / "out" / "ctle_core.gds").stat().st_size > 0


# BAD NETLISTS
@pytest.mark.parametrize(
    "pattern, replacement, message",
    [
        (r"^XM2N .*\n(\+.*\n)*", "", "netlist has no instance XM2N"),
        (r"^(XM1P .*) nf=4", r"\1 nf=3", "cannot be split"),
        (r"^(XRBP .*)res_high_po_1p41", r"\1res_high_po_0p69", "generator draws"),
        (r"^(XCBN .*) W=24", r"\1 Q=24", "has no parameter w"),
        (r"^(\.subckt ctle_core) VDD VSS", r"\1 VSS VDD", "ports are"),
        (r"^\.ends.*$", "", "no complete .subckt"),
        (r"^(XMTB .*\n\+.*) m=1$", r"\1 m=2", "the generator draws one"),
        (r"^(XMSH .*)pfet_01v8", r"\1nfet_01v8",
         "instance XMSH is sky130_fd_pr__nfet_01v8, the generator draws sky130_fd_pr__pfet_01v8"),
        (r"^XRDEG .*\n", "", "netlist has no instance XRDEG"),
        (r"^(\.subckt ctle_core .* VCM) VSH", r"\1", "ports are"),
        (r"^(XMTFN .*) nf=11", r"\1 nf=10", "XMTFP and XMTFN differ in size"),
    ],
    ids=["missing_instance", "odd_fingers", "wrong_model", "missing_width", "port_order", "cut_off", "multiplier",
         "shunt_model", "no_rdeg", "no_vsh_port", "split_tails_differ"],
)
def test_bad_netlist_fails(netlist_text, tmp_path, pattern, replacement, message):
    result = generate(variant(netlist_text, tmp_path, pattern, replacement), tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out" / "ctle_core.gds").exists()


def test_missing_netlist_fails(tmp_path):
    result = generate(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "ctle_core.gds").exists()
