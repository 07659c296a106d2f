import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lode_sizer import files, xschem
from lode_sizer.xschem import SchematicError, number_text, read_instances, write_sizes

from decks import netlist_schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# the core with its hand sizes, kept as a case so that a new sizing leaves these tests alone
CORE = ROOT / "tests" / "cases" / "ctle_core_hand.sch"

CORE_SIZES = {
    "M1P": {"W": 17.6, "L": 0.18, "nf": 4},
    "MTX": {"W": 12},
    "RLP1": {"L": 3.125},
    "CBP": {"W": 20.5, "L": 20.5},
}


def copy(source, folder):
    target = folder / source.name
    shutil.copyfile(source, target)
    return target


def snapshot(path):
    """Bytes, timestamp and neighbours of a file, to show that nothing was written."""
    return path.read_bytes(), path.stat().st_mtime_ns, sorted(os.listdir(path.parent))


def attribute_line(lines, instance, attribute):
    """Index of the line that sets attribute in the record of instance, found without the module."""
    opening = next(index for index, line in enumerate(lines)
                   if line.startswith("C {") and f"{{name={instance}\n" in line + "\n")
    for index in range(opening + 1, len(lines)):
        if lines[index].startswith(f"{attribute}="):
            return index
        assert not lines[index].startswith("C {"), f"{instance} has no line for {attribute}"


# NUMBER FORMAT
@pytest.mark.parametrize("value, whole, text", [
    (14.4, False, "14.4"),
    (0.15, False, "0.15"),
    (0.15000000000000002, False, "0.15"),
    (2.96, False, "2.96"),
    (24, False, "24"),
    (24.0, False, "24"),
    (1.23456, False, "1.2346"),
    (0.00005, False, "0.0001"),
    (1234567.5, False, "1234567.5"),
    (1e21, False, "1000000000000000000000"),
    (np.float64(28.8), False, "28.8"),
    (4, True, "4"),
    (4.0, True, "4"),
    (np.int64(20), True, "20"),
])
def test_number_text(value, whole, text):
    assert number_text(value, whole) == text


@pytest.mark.parametrize("value, whole", [
    (0.00004, False),
    (0, False),
    (-1.2, False),
    (float("nan"), False),
    (float("inf"), False),
    ("14.4", False),
    (None, False),
    (True, False),
    (4.5, True),
    (4.000001, True),
    (0, True),
    (-2, True),
    (True, True),
])
def test_number_text_refuses(value, whole):
    assert number_text(value, whole) is None


# READING
def test_read_core():
    instances = read_instances(CORE)
    records = [line for line in CORE.read_text().splitlines() if line.startswith("C {")]
    assert len(instances) == len(records) == 90
    assert instances["M1P"]["W"] == "14.4"
    assert instances["M1P"]["nf"] == "4"
    assert instances["M1P"]["ad"] == "\"'int((nf+1)/2) * W/nf * 0.29'\""
    assert instances["M1P"]["nrd"] == instances["M1P"]["nrs"] == "\"'0.29 / W'\""
    assert instances["MSH"]["model"] == "pfet_01v8"
    assert instances["CBP"] == {"name": "CBP", "model": "cap_mim_m3_1", "W": "24", "L": "24",
                                "MF": "1", "spiceprefix": "X"}
    assert instances["p12"] == {"name": "p12", "lab": "VSH"}


def test_read_quoted_case():
    instances = read_instances(CASES / "xschem_quoted.sch")
    assert set(instances) == {"M1", "M2", "M3", "R1", "R2", "C1", "l1", "l2"}
    assert instances["M1"]["note"] == '"W=99 nf=99"'
    assert instances["M1"]["W"] == "2"
    assert instances["M1"]["L"] == "0.15"
    assert instances["M1"]["nf"] == "2"
    assert instances["M2"]["W"] == "\"'2 * 1.2'\""
    # xschem netlists the first of two values, and so does the reader
    assert instances["M3"]["W"] == "1.2"
    assert instances["R2"]["value"] == "10k"


def test_embedded_symbol_skipped(tmp_path):
    path = copy(CASES / "xschem_embedded.sch", tmp_path)
    instances = read_instances(path)
    assert set(instances) == {"M1", "M2", "x1"}
    assert instances["M1"]["W"] == "2"

    before = path.read_text()
    assert write_sizes(path, {"M1": {"W": 3}, "M2": {"W": 5}}) == [("M1", "W", "2", "3"), ("M2", "W", "4", "5")]
    assert path.read_text() == before.replace("{name=M1\nW=2\n", "{name=M1\nW=3\n", 1).replace(
        "{name=M2\nW=4\n", "{name=M2\nW=5\n", 1)
    assert "{name=M1\nW=9\n" in path.read_text()


def test_embedded_symbol_unclosed(tmp_path):
    path = tmp_path / "open_embedded.sch"
    path.write_text((CASES / "xschem_embedded.sch").read_text().replace("\n]\n", "\n"))
    before = snapshot(path)
    with pytest.raises(SchematicError, match=r"open_embedded.sch:17: embedded symbol has no closing"):
        write_sizes(path, {"M1": {"W": 3}})
    assert snapshot(path) == before


# WRITING
def test_core_round_trip(tmp_path):
    path = copy(CORE, tmp_path)
    before = CORE.read_text()
    changes = write_sizes(path, CORE_SIZES)

    lines = before.splitlines(keepends=True)
    expected = list(lines)
    for instance, values in CORE_SIZES.items():
        for attribute, value in values.items():
            index = attribute_line(lines, instance, attribute)
            expected[index] = f"{attribute}={value}\n"
    assert path.read_text() == "".join(expected)
    assert [line for line in path.read_text().splitlines(keepends=True) if line not in lines] == [
        "L=3.125\n", "W=17.6\n", "L=0.18\n", "W=20.5\n", "L=20.5\n", "W=12\n"]

    assert changes == [
        ("RLP1", "L", "2.96", "3.125"),
        ("M1P", "W", "14.4", "17.6"),
        ("M1P", "L", "0.15", "0.18"),
        ("CBP", "W", "24", "20.5"),
        ("CBP", "L", "24", "20.5"),
        ("MTX", "W", "8", "12"),
    ]
    assert CORE.read_text() == before


def test_core_read_back(tmp_path):
    path = copy(CORE, tmp_path)
    old = read_instances(path)
    write_sizes(path, CORE_SIZES)
    new = read_instances(path)
    for instance, values in CORE_SIZES.items():
        for attribute, value in values.items():
            assert new[instance][attribute] == number_text(value, attribute == "nf")
            new[instance][attribute] = old[instance][attribute]
    assert new == old


def test_second_write_gives_same_bytes(tmp_path):
    path = copy(CORE, tmp_path)
    write_sizes(path, CORE_SIZES)
    first = snapshot(path)
    assert write_sizes(path, CORE_SIZES) == []
    assert snapshot(path) == first


def test_unchanged_values_are_not_listed(tmp_path):
    path = copy(CORE, tmp_path)
    before = snapshot(path)
    assert write_sizes(path, {"M1P": {"W": 14.4, "L": 0.15, "nf": 4.0}, "RLP1": {"L": 2.96}}) == []
    assert snapshot(path) == before
    assert write_sizes(path, {"M1P": {"W": 14.4, "nf": 6}}) == [("M1P", "nf", "4", "6")]


def test_quoted_attributes_left_alone(tmp_path):
    path = copy(CASES / "xschem_quoted.sch", tmp_path)
    before = path.read_text()
    changes = write_sizes(path, {"M1": {"W": 3.6, "nf": 3}, "R2": {"value": 1500}, "C1": {"W": 12.25}})
    assert changes == [("M1", "W", "2", "3.6"), ("M1", "nf", "2", "3"),
                       ("R2", "value", "10k", "1500"), ("C1", "W", "24", "12.25")]

    expected = (before
                .replace("W=2\nL=0.15 nf=2\n", "W=3.6\nL=0.15 nf=3\n", 1)
                .replace("value=10k\n", "value=1500\n", 1)
                .replace("model=cap_mim_m3_1\nW=24\n", "model=cap_mim_m3_1\nW=12.25\n", 1))
    assert path.read_text() == expected
    assert 'note="W=99 nf=99"' in expected
    assert "T {W=99 in a text \\{braced\\} is not an attribute}" in expected

    instances = read_instances(path)
    assert instances["M1"]["ad"] == "\"'int((nf+1)/2) * W/nf * 0.29'\""
    assert instances["M1"]["note"] == '"W=99 nf=99"'


def test_mode_kept(tmp_path):
    path = copy(CORE, tmp_path)
    path.chmod(0o640)
    write_sizes(path, CORE_SIZES)
    assert path.stat().st_mode & 0o777 == 0o640


def test_failed_rename_leaves_old_file(tmp_path, monkeypatch):
    path = copy(CORE, tmp_path)
    before = snapshot(path)

    def refuse(source, target):
        raise OSError("rename refused")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(OSError, match="rename refused"):
        write_sizes(path, CORE_SIZES)
    assert snapshot(path) == before


# REFUSED SIZES
@pytest.mark.parametrize("sizes, message", [
    ({"M9": {"W": 2}}, r"no instance M9"),
    ({"M1": {"W": 2}, "M9": {"W": 2}}, r"no instance M9"),
    ({"R1": {"W": 2}}, r"R1 has no attribute W"),
    ({"M1": {"w": 2}}, r"M1 has no attribute w"),
    ({"M1": {"value": 2}}, r"M1 has no attribute value"),
    ({"M2": {"W": 2.4}}, r"M2 has W=\"'2 \* 1.2'\", which is not a plain number"),
    ({"M3": {"W": 2.4}}, r"M3 gives W 2 times"),
    ({"M1": {"W": 0}}, r"M1: W=0 is not a finite positive number"),
    ({"M1": {"W": -3.6}}, r"M1: W=-3.6 is not a finite positive number"),
    ({"M1": {"W": float("nan")}}, r"M1: W=nan is not"),
    ({"M1": {"W": float("inf")}}, r"M1: W=inf is not"),
    ({"M1": {"W": 0.00004}}, r"M1: W=4e-05 is not a finite positive number \(4 decimals at most\)"),
    ({"M1": {"W": "3.6"}}, r"M1: W='3.6' is not"),
    ({"M1": {"nf": 2.5}}, r"M1: nf=2.5 is not a whole positive number"),
    ({"M1": {"nf": 0}}, r"M1: nf=0 is not a whole positive number"),
])
def test_refused_sizes(tmp_path, sizes, message):
    path = copy(CASES / "xschem_quoted.sch", tmp_path)
    before = snapshot(path)
    with pytest.raises(SchematicError, match=message) as error:
        write_sizes(path, sizes)
    assert str(path) in str(error.value)
    assert snapshot(path) == before


def test_named_twice(tmp_path):
    path = copy(CASES / "xschem_named_twice.sch", tmp_path)
    before = snapshot(path)
    with pytest.raises(SchematicError, match=r"xschem_named_twice.sch:\d+: instance M1 is named twice"):
        write_sizes(path, {"M1": {"W": 3}})
    assert snapshot(path) == before
    with pytest.raises(SchematicError, match=r"instance M1 is named twice"):
        read_instances(path)


# GARBLED SCHEMATICS
@pytest.mark.parametrize("case, message", [
    ("xschem_no_version.sch", r"not an xschem file"),
    ("xschem_unclosed_brace.sch", r":16: brace never closes"),
    ("xschem_nested_brace.sch", r":15: unescaped '\{' inside a braced field opened on line 9"),
    ("xschem_stray_brace.sch", r":15: '\}' closes no brace"),
    ("xschem_open_quote.sch", r":9: value of ad has an unbalanced quote"),
    ("xschem_short_instance.sch", r":9: instance record is not"),
    ("xschem_bad_coordinate.sch", r":9: instance record is not"),
    ("xschem_stray_line.sch", r":15: unknown record 'W=2"),
])
def test_garbled(tmp_path, case, message):
    path = copy(CASES / case, tmp_path)
    before = snapshot(path)
    with pytest.raises(SchematicError, match=re.escape(case) + ".*" + message):
        read_instances(path)
    with pytest.raises(SchematicError, match=re.escape(case) + ".*" + message):
        write_sizes(path, {"M1": {"W": 3}})
    assert snapshot(path) == before


def test_missing_file(tmp_path):
    with pytest.raises(SchematicError, match=r"absent.sch: no such file"):
        write_sizes(tmp_path / "absent.sch", {"M1": {"W": 3}})
    assert os.listdir(tmp_path) == []


def test_not_utf8(tmp_path):
    path = tmp_path / "latin.sch"
    path.write_bytes(CORE.read_bytes().replace(b"{loads}", b"{loads \xb5}"))
    before = snapshot(path)
    with pytest.raises(SchematicError, match=r"latin.sch: not UTF-8"):
        write_sizes(path, {"M1P": {"W": 3}})
    assert snapshot(path) == before


# NETLIST
def test_xschem_netlists_new_sizes(tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH, so the rewritten schematic cannot be netlisted"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit symbols cannot be found"

    schematic = copy(CORE, tmp_path)
    write_sizes(schematic, CORE_SIZES)
    text = netlist_schematic(schematic, tmp_path / "run").read_text()
    assert re.search(r"^\.subckt ctle_core ", text, re.MULTILINE)

    def device(name):
        return re.search(rf"^X{name} .*$", text, re.MULTILINE).group(0)

    assert re.search(r" W=17\.6 ", device("M1P")) and re.search(r" L=0\.18 ", device("M1P"))
    assert re.search(r" W=14\.4 ", device("M1N")) and re.search(r" L=0\.15 ", device("M1N"))
    assert re.search(r" W=12 ", device("MTX"))
    assert re.search(r" L=3\.125 ", device("RLP1"))
    assert re.search(r" W=20\.5 L=20\.5 ", device("CBP"))
