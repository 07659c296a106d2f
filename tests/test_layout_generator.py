import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "layout" / "ctle_core.tcl"
READER = ROOT / "layout" / "sizing.tcl"
NETLIST = ROOT / "build" / "netlist" / "ctle_core.spice"
RECORD = ROOT / "sizing" / "ctle.json"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def generate(netlist, folder, record=RECORD):
    environment = dict(os.environ, CTLE_NETLIST=str(netlist), CTLE_SIZING=str(record),
                       CTLE_OUT=str(folder / "out"))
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


def record_variant(folder, edit):
    record = json.loads(RECORD.read_text())
    edit(record)
    path = folder / "variant.json"
    path.write_text(json.dumps(record, indent=2))
    return path


def failed(result, folder, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr[-2000:]
    assert not (folder / "out" / "ctle_core.gds").exists()


def test_schematic_netlist_builds_clean(netlist_text, tmp_path):
    result = generate(NETLIST, tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "ctle_core: Magic DRC count 0" in result.stdout
    assert (tmp_path / "out" / "ctle_core.gds").stat().st_size > 0


def set_field(name, key, value):
    def edit(record):
        record["instances"][name][key] = value
    return edit


# BAD NETLISTS
# A netlist change that the generator must refuse for its own sake goes into
# the record too, so that the two still agree.
@pytest.mark.parametrize(
    "pattern, replacement, message, edit",
    [
        (r"^XM2N .*\n(\+.*\n)*", "", "netlist has no instance XM2N", None),
        (r"^(XM1P .*) nf=4", r"\1 nf=3", "cannot be split", set_field("M1P", "nf", 3)),
        (r"^(XRBP .*)res_high_po_1p41", r"\1res_high_po_0p69", "generator draws", None),
        (r"^(XCBN .*) W=24", r"\1 Q=24", "has no parameter w", None),
        (r"^(\.subckt ctle_core) VDD VSS", r"\1 VSS VDD", "ports are", None),
        (r"^\.ends.*$", "", "no complete .subckt", None),
        (r"^(XMTB .*\n\+.*) m=1$", r"\1 m=2", "the generator draws one", None),
        (r"^(XMSH .*)pfet_01v8", r"\1nfet_01v8",
         "instance XMSH is sky130_fd_pr__nfet_01v8, the generator draws sky130_fd_pr__pfet_01v8", None),
        (r"^XRDEG .*\n", "", "netlist has no instance XRDEG", None),
        (r"^(\.subckt ctle_core .* VCM) VSH", r"\1", "ports are", None),
        (r"^(XMTFN .*) nf=11", r"\1 nf=10", "XMTFP and XMTFN differ in size", set_field("MTFN", "nf", 10)),
        (r"^(XM3N .*) W=2.4", r"\1 W=foo", "instance M3N: W = foo in the netlist is not a number", None),
    ],
    ids=["missing_instance", "odd_fingers", "wrong_model", "missing_width", "port_order", "cut_off", "multiplier",
         "shunt_model", "no_rdeg", "no_vsh_port", "split_tails_differ", "width_not_a_number"],
)
def test_bad_netlist_fails(netlist_text, tmp_path, pattern, replacement, message, edit):
    record = RECORD if edit is None else record_variant(tmp_path, edit)
    result = generate(variant(netlist_text, tmp_path, pattern, replacement), tmp_path, record)
    failed(result, tmp_path, message)


def test_missing_netlist_fails(tmp_path):
    result = generate(tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "ctle_core.gds").exists()


# SIZING RECORD
def grow(name, key, step):
    def edit(record):
        fields = record["instances"][name]
        fields[key] = round(fields[key] + step, 9)
    return edit


def scale_pair(names, key, step):
    def edit(record):
        for name in names:
            grow(name, key, step)(record)
    return edit


def drop(name, key=None):
    def edit(record):
        if key is None:
            del record["instances"][name]
        else:
            del record["instances"][name][key]
    return edit


def add_instance(name, fields):
    def edit(record):
        record["instances"][name] = fields
    return edit


def set_top(key, value):
    def edit(record):
        if value is None:
            del record[key]
        else:
            record[key] = value
    return edit


# Sizes that differ from the netlist's name the instance and both values.
@pytest.mark.parametrize(
    "name, key, step, unit",
    [
        ("M2N", "W", 3.6, " um"),
        ("M1P", "W", -2e-6, " um"),
        ("M1N", "W", 2e-6, " um"),
        ("M1P", "nf", 2, ""),
        ("MTX", "L", 0.05, " um"),
        ("RLN2", "L", 0.1, " um"),
        ("RDEG", "L", -0.1, " um"),
        ("CBP", "W", 1.0, " um"),
        ("CBN", "L", 1.0, " um"),
    ],
    ids=["boost_width", "width_just_under", "width_just_over", "fingers", "tail_length", "load_length",
         "rdeg_length", "cap_width", "cap_length"],
)
def test_record_size_differs_fails(netlist_text, tmp_path, name, key, step, unit):
    listed = json.loads(RECORD.read_text())["instances"][name][key]
    record = record_variant(tmp_path, grow(name, key, step))
    changed = json.loads(record.read_text())["instances"][name][key]
    result = generate(NETLIST, tmp_path, record)
    failed(result, tmp_path, f"instance {name}: {key} is ")
    assert f"{unit} in the netlist and {changed}{unit} in {record}" in result.stderr
    assert f"{key} is {listed:g}{unit}" in result.stderr


@pytest.mark.parametrize(
    "edit, message",
    [
        (drop("RBN"), "has no instance RBN"),
        (drop("MDX"), "has no instance MDX"),
        (drop("M3P", "L"), "instance M3P has no L"),
        (drop("CBN", "W"), "instance CBN has no W"),
        (drop("MSH", "model"), "instance MSH has no model"),
        (set_field("MSH", "W", "24"), "W of instance MSH is a JSON string, not a number"),
        (set_field("M4P", "nf", 8.0), "nf of instance M4P is 8.0, not a whole number"),
        (set_field("RDEG", "model", "res_high_po_0p69"), "instance RDEG is res_high_po_0p69 in"),
        (set_field("MSH", "model", "nfet_01v8"), "instance MSH is nfet_01v8 in"),
        (add_instance("M9", {"model": "nfet_01v8", "W": 1.0, "L": 0.15, "nf": 1}),
         "has instance M9, which the netlist lacks"),
        (set_top("format", 2), "is format 2, the generator reads format 1"),
        (set_top("format", 0), "is format 0, the generator reads format 1"),
        (set_top("format", "1"), '"format" is a JSON string, not a number'),
        (set_top("format", 1.5), "is format 1.5, the generator reads format 1"),
        (set_top("format", None), 'has no "format"'),
        (set_top("cell", "ctle"), "is the record of ctle, not of ctle_core"),
        (set_top("cell", None), 'has no "cell"'),
        (set_top("cell", ["ctle_core"]), '"cell" is a JSON array, not a string'),
        (set_top("instances", None), 'has no "instances"'),
        (set_top("instances", []), '"instances" is a JSON array, not an object'),
    ],
    ids=["no_rbn", "no_diode", "no_length", "no_cap_width", "no_model", "width_as_string", "fingers_not_whole",
         "resistor_model", "shunt_model", "extra_instance", "format_2", "format_0", "format_as_string",
         "format_1_5", "no_format", "wrong_cell", "no_cell", "cell_as_list", "no_instances", "instances_as_list"],
)
def test_bad_record_fails(netlist_text, tmp_path, edit, message):
    record = record_variant(tmp_path, edit)
    failed(generate(NETLIST, tmp_path, record), tmp_path, message)


# A size within 1e-6 um of the netlist's is taken, and sections other than
# the instances are left alone.
def test_record_within_tolerance_builds(netlist_text, tmp_path):
    def edit(record):
        scale_pair(["M2P", "M2N"], "W", 9e-7)(record)
        grow("CBP", "L", -9e-7)(record)
        record["devices"] = {"nfet_01v8": {"gm_id": [5, 10]}}
        record["figures"] = [1, 2.5, None, True]
    record = record_variant(tmp_path, edit)
    result = generate(NETLIST, tmp_path, record)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "ctle_core: Magic DRC count 0" in result.stdout


def test_missing_record_fails(netlist_text, tmp_path):
    record = tmp_path / "absent.json"
    failed(generate(NETLIST, tmp_path, record), tmp_path, f"sizing record {record} does not exist")


def test_unset_record_fails(netlist_text, tmp_path):
    environment = dict(os.environ, CTLE_NETLIST=str(NETLIST), CTLE_OUT=str(tmp_path / "out"))
    environment.pop("CTLE_SIZING", None)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(GENERATOR)],
        cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
    )
    failed(result, tmp_path, "CTLE_SIZING is not set")


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text[: len(text) // 2],
        lambda text: text + "}",
        lambda text: text + " x",
        lambda text: re.sub(r'("L": [0-9.]+)', r"\1,", text, count=1),
        lambda text: re.sub(r'("L": [0-9.]+)', r"\1e", text, count=1),
        lambda text: re.sub(r'"L": [0-9.]+', '"L": NaN', text, count=1),
        lambda text: "",
    ],
    ids=["truncated", "extra_brace", "trailing_text", "trailing_comma", "bad_number", "nan", "empty"],
)
def test_garbled_record_fails(netlist_text, tmp_path, garble):
    text = RECORD.read_text()
    garbled = garble(text)
    assert garbled != text
    record = tmp_path / "garbled.json"
    record.write_text(garbled)
    failed(generate(NETLIST, tmp_path, record), tmp_path, f"{record} is not valid JSON")


# SIZE RANGE
# The generator must draw any sizing within the ranges that the sizing tool
# uses. These cases take each end of the ranges and the mixes that once broke
# the drawing: a short flat pair, four cross-coupled fingers, tails much
# longer than their pairs, a small Cb beside a long boost row, flat-pair jogs
# exactly 0.9 um from the INN jumper, and a one-drain cross tail under its pair.
FETS = {
    "flat": (["M1P", "M1N"], 3.6, 0.15),
    "boost": (["M2P", "M2N"], 3.6, 0.15),
    "dummy": (["M4P", "M4N"], 3.6, 0.15),
    "cross": (["M3P", "M3N"], 1.2, 0.25),
    "flat_tails": (["MTFP", "MTFN"], 4.0, 0.5),
    "boost_tail": (["MTB"], 4.0, 0.5),
    "dummy_tail": (["MTD"], 4.0, 0.5),
    "cross_tail": (["MTX"], 4.0, 0.5),
    "shunt": (["MSH"], 3.0, 0.15),
}
PASSIVES = {
    "load": (["RLP1", "RLP2", "RLN1", "RLN2"], ["L"]),
    "rdeg": (["RDEG"], ["L"]),
    "rb": (["RBP", "RBN"], ["L"]),
    "cb": (["CBP", "CBN"], ["W", "L"]),
}
SIZINGS = {
    "smallest": dict(flat=2, boost=4, dummy=4, cross=2, flat_tails=8, boost_tail=16, dummy_tail=16, cross_tail=2,
                     shunt=4, load=2.4, rdeg=0.8, rb=0.8, cb=18),
    "largest": dict(flat=8, boost=12, dummy=12, cross=4, flat_tails=14, boost_tail=24, dummy_tail=24, cross_tail=4,
                    shunt=12, load=3.4, rdeg=2.5, rb=2.5, cb=30),
    "long_tails": dict(flat=2, boost=4, dummy=4, cross=2, flat_tails=14, boost_tail=24, dummy_tail=24, cross_tail=4,
                       shunt=4, load=3.4, rdeg=2.5, rb=2.5, cb=18),
    "small_cb": dict(flat=2, boost=12, dummy=4, cross=4, flat_tails=14, boost_tail=16, dummy_tail=24, cross_tail=2,
                     shunt=12, load=3.4, rdeg=0.8, rb=2.5, cb=18),
    "flat_jogs_at_limit": dict(flat=4, boost=4, dummy=10, cross=2, flat_tails=14, boost_tail=16, dummy_tail=18,
                               cross_tail=2, shunt=12, load=3.4, rdeg=2.5, rb=1.85, cb=18),
    "cross_tail_under_pair": dict(flat=8, boost=12, dummy=12, cross=4, flat_tails=8, boost_tail=20, dummy_tail=16,
                                  cross_tail=2, shunt=12, load=3.28, rdeg=0.94, rb=2.5, cb=29.1),
}


def resize(netlist_text, sizing):
    sizes = {}
    for group, (names, finger, length) in FETS.items():
        for name in names:
            sizes[name] = {"W": round(finger * sizing[group], 6), "L": length, "nf": sizing[group]}
    for group, (names, keys) in PASSIVES.items():
        for name in names:
            sizes[name] = {key: sizing[group] for key in keys}
    record = json.loads(RECORD.read_text())
    lines = netlist_text.split("\n")
    for name, fields in sizes.items():
        record["instances"][name].update(fields)
        index = next(i for i, line in enumerate(lines) if line.startswith(f"X{name} "))
        for key, value in fields.items():
            lines[index], count = re.subn(rf"\b{key}=\S+", f"{key}={value:g}", lines[index])
            assert count == 1, (name, key)
    return "\n".join(lines), record


@pytest.mark.parametrize("sizing", SIZINGS.values(), ids=SIZINGS.keys())
def test_size_range_builds_clean(netlist_text, tmp_path, sizing):
    text, record = resize(netlist_text, sizing)
    netlist = tmp_path / "resized.spice"
    netlist.write_text(text)
    record_path = tmp_path / "resized.json"
    record_path.write_text(json.dumps(record, indent=2))
    result = generate(netlist, tmp_path, record_path)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "ctle_core: Magic DRC count 0" in result.stdout


# JSON PARSER
def parse(text, folder):
    source = folder / "input.json"
    source.write_bytes(text.encode())
    script = folder / "parse.tcl"
    script.write_text(f"source {{{READER}}}\nset handle [open {{{source}}}]\nputs [sizing::parse_json [read $handle]]\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def test_parser_reads_every_kind(tmp_path):
    result = parse('{"a": [1, -2.5e+3, "x\\u0041\\/", true, null, {}],\n "b": {"c": []}}\n', tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ("object {a {array {{number 1} {number -2.5e+3} {string xA/} {literal true} "
                             "{literal null} {object {}}}} b {object {c {array {}}}}}\n")


@pytest.mark.parametrize(
    "text, message",
    [
        ('{"a": 1} x', "line 1: text after the end of the JSON value"),
        ('{"a": 1}}', "line 1: text after the end of the JSON value"),
        ('{"a": 1,}', "line 1: a member name is expected"),
        ('{\n"a": 1,\n}', "line 3: a member name is expected"),
        ('{"a": 1, "a": 2}', 'line 1: member "a" appears twice'),
        ('{"a": 01}', "line 1: ',' or '}' is expected"),
        ('{"a": 1.}', "line 1: ',' or '}' is expected"),
        ('{"a": .5}', "line 1: a value is expected at '.'"),
        ('{"a": tru}', "line 1: a value is expected at 't'"),
        ('{"a": "x\\q"}', "line 1: malformed string"),
        ('{"a": "x\ty"}', "line 1: malformed string"),
        ('{"a" 1}', "line 1: ':' is expected after \"a\""),
        ("{'a': 1}", "line 1: a member name is expected"),
        ('[1, 2', "line 1: the text ends inside an array"),
        ('{"a": 1', "line 1: the text ends inside an object"),
        ('{"a": ', "line 1: the text ends where a value is expected"),
    ],
    ids=["trailing_text", "extra_brace", "trailing_comma", "line_number", "duplicate", "leading_zero",
         "bare_point", "point_first", "bad_literal", "bad_escape", "raw_tab", "no_colon", "single_quotes",
         "open_array", "open_object", "no_value"],
)
def test_parser_refuses(tmp_path, text, message):
    result = parse(text, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
