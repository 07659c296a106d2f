import os
import re
import shutil
from pathlib import Path

import pytest

from decks import netlist_schematic

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "ctle_bias_reference.spice"
BIAS_PORTS = ["VDD", "VSS", "VC", "VG", "PD", "VCM", "VSH", "IBF", "IBB", "IBD", "IBX"]
TOP_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VC", "VG", "PD"]
# the top cell of the design simulations
TOP_CALLS = {
    "XCORE": (["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VSH", "IBF", "IBB", "IBD", "IBX"], "ctle_core"),
    "XBIAS": (["VDD", "VSS", "VC", "VG", "PD", "VCM", "VSH", "IBF", "IBB", "IBD", "IBX"], "ctle_bias"),
}


def needs_xschem():
    assert shutil.which("xschem"), "xschem is not on PATH, so the schematics cannot be netlisted"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit symbols cannot be found"


def subcircuits(text):
    """{name: (ports, element lines)} of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(line)
    return cells


def devices(lines):
    """{instance: {"nets", "model", parameters}} of kit devices called as subcircuits."""
    found = {}
    for line in lines:
        head, model, rest = re.match(r"^(.*?)\s(sky130_fd_pr__\S+)(.*)$", line).groups()
        name, *nets = head.split()
        assert name not in found, f"{name} is named twice"
        found[name] = {"nets": nets, "model": model, **dict(re.findall(r"(\w+)=('[^']*'|\S+)", rest))}
        assert re.sub(r"(\w+)=('[^']*'|\S+)", "", rest).strip() == "", f"{name} has a stray word"
    return found


def same_value(a, b):
    try:
        return float(a) == float(b)
    except (TypeError, ValueError):
        return a == b


def differences(reference, drawn):
    """What the drawn devices have other than the reference devices, a line each."""
    lines = [f"{name} is missing" for name in reference if name not in drawn]
    lines += [f"{name} is extra" for name in drawn if name not in reference]
    for name in reference.keys() & drawn.keys():
        want, have = reference[name], drawn[name]
        for key in sorted(want.keys() | have.keys()):
            if not same_value(want.get(key), have.get(key)):
                lines.append(f"{name} {key}: {have.get(key)} where the reference has {want.get(key)}")
    return sorted(lines)


def reference_devices(text=None):
    ports, lines = subcircuits(text or REFERENCE.read_text())["ctle_bias"]
    assert ports == BIAS_PORTS
    return devices(lines)


# THE COMPARISON ITSELF
def edited(old, new, count=1):
    text = REFERENCE.read_text()
    assert text.count(old) == count, old
    return reference_devices(text.replace(old, new))


def test_reference_read():
    reference = reference_devices()
    assert len(reference) == 93
    assert reference["XMPA"]["nets"] == ["NG", "PG", "VDD", "VDD"]
    assert reference["XMPA"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert (reference["XMPA"]["W"], reference["XMPA"]["L"], reference["XMPA"]["nf"]) == ("20", "0.5", "5")
    assert reference["XRS"] == {"nets": ["NS", "VSS", "VSS"], "model": "sky130_fd_pr__res_high_po_1p41",
                                "L": "9.1", "mult": "1", "m": "1"}
    assert differences(reference, reference_devices()) == []


def test_comparison_finds_missing_instance():
    line = next(line for line in REFERENCE.read_text().splitlines() if line.startswith("XMCT "))
    assert differences(reference_devices(), edited(line + "\n", "")) == ["XMCT is missing"]


def test_comparison_finds_extra_instance():
    line = next(line for line in REFERENCE.read_text().splitlines() if line.startswith("XMCT "))
    extra = line.replace("XMCT ", "XMCT2 ", 1)
    assert differences(reference_devices(), edited(line + "\n", f"{line}\n{extra}\n")) == ["XMCT2 is extra"]


def test_comparison_finds_changed_width():
    assert differences(reference_devices(), edited("XMCT TC NG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 ",
                                                   "XMCT TC NG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4.2 ")) == [
        "XMCT W: 4.2 where the reference has 4"]


@pytest.mark.parametrize("old, new, message", [
    ("XMCT TC NG VSS", "XMCT NG TC VSS", "XMCT nets: ['NG', 'TC', 'VSS', 'VSS'] where the reference has "
                                         "['TC', 'NG', 'VSS', 'VSS']"),
    ("XMCT TC NG VSS VSS sky130_fd_pr__nfet_01v8 ", "XMCT TC NG VSS VSS sky130_fd_pr__nfet_01v8_lvt ",
     "XMCT model: sky130_fd_pr__nfet_01v8_lvt where the reference has sky130_fd_pr__nfet_01v8"),
    ("XMCT TC NG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 ", "XMCT TC NG VSS VSS sky130_fd_pr__nfet_01v8 L=0.6 ",
     "XMCT L: 0.6 where the reference has 0.5"),
    ("XMCA CPB VC SCA VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ",
     "XMCA CPB VC SCA VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=4 ", "XMCA nf: 4 where the reference has 2"),
    ("XRS NS VSS VSS sky130_fd_pr__res_high_po_1p41 L=9.1 ", "XRS NS VSS VSS sky130_fd_pr__res_high_po_1p41 L=9 ",
     "XRS L: 9 where the reference has 9.1"),
])
def test_comparison_finds_changed_device(old, new, message):
    assert differences(reference_devices(), edited(old, new)) == [message]


def test_comparison_reads_equal_numbers_as_equal():
    # the reference writes W=2.0 for the shunt-gate mirror, the schematic W=2
    assert differences(reference_devices(), edited("L=0.5 W=2.0 nf=1", "L=0.5 W=2 nf=1", count=1)) == []


# THE SCHEMATICS
def test_bias_schematic_matches_reference(tmp_path):
    needs_xschem()
    text = netlist_schematic(ROOT / "xschem" / "ctle_bias.sch", tmp_path, cell="ctle_bias").read_text()
    cells = subcircuits(text)
    assert list(cells) == ["ctle_bias"]
    ports, lines = cells["ctle_bias"]
    assert ports == BIAS_PORTS
    assert differences(reference_devices(), devices(lines)) == []


def test_top_schematic(tmp_path):
    needs_xschem()
    text = netlist_schematic(ROOT / "xschem" / "ctle.sch", tmp_path, cell="ctle",
                             uses=("ctle_core", "ctle_bias")).read_text()
    heads = re.findall(r"^\.subckt (\S+)(.*)$", text, re.MULTILINE)
    assert heads[0] == ("ctle", " " + " ".join(TOP_PORTS))
    assert sorted(name for name, _ in heads[1:]) == ["ctle_bias", "ctle_core"]
    ports, lines = subcircuits(text)["ctle"]
    assert ports == TOP_PORTS
    calls = {words[0]: (words[1:-1], words[-1]) for words in map(str.split, lines)}
    assert calls == TOP_CALLS
    # the bias below the top is the drawn bias, device by device
    assert differences(reference_devices(), devices(subcircuits(text)["ctle_bias"][1])) == []
