import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lode_sizer import gmid
from lode_sizer.gmid import Bank, GridError, Lookup, Table, TableError
from tables import built_table

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "gmid_small.npz"
BETWEEN = math.log(1.5) / math.log(2)


def run_tool(*arguments, env=None):
    return subprocess.run(
        [sys.executable, "-m", "lode_sizer", *arguments],
        capture_output=True,
        text=True,
        env=env,
    )


@pytest.fixture(scope="module")
def small():
    return Table.load(SMALL)


@pytest.fixture
def nfet(small):
    return Lookup(small, "nfet_01v8", 1.0)


# SMALL TABLE
def test_small_table_matches_its_generator():
    sys.path.insert(0, str(CASES))
    try:
        import gmid_small
    finally:
        sys.path.remove(str(CASES))
    made = gmid_small.table()
    stored = Table.load(SMALL)
    assert stored.meta["devices"] == made.meta["devices"]
    for key, values in made.arrays.items():
        np.testing.assert_array_equal(stored.arrays[key], values)


# LOOK-UP, HAND VALUES
# nfet at 1 um: gm/ID = 20 - 10 VGS + 10 (L - 0.2) + 4 (VDS - 0.5) - 2 VSB,
# ID/W = 1e-6 (1 + 2 VGS)(1 + VDS)(1 - VSB)(0.2 / L), so each case below has a closed-form answer.
@pytest.mark.parametrize(
    "gm_id, length, vds, vsb, vgs, id_w",
    [
        (15, 0.2, 0.5, 0.0, 0.5, 3e-6),  # grid point
        (15, 0.4, 0.5, 0.0, 0.7, 1.8e-6),  # 22 - 10 VGS = 15, ID/W = 1e-6 * 2.4 * 1.5 * 0.5
        # L = 0.3 lies a fraction ln 1.5 / ln 2 of the way from 0.2 to 0.4 on a log scale
        (15, 0.3, 0.5, 0.0, 0.5 * 1.4**BETWEEN, 3e-6 * 0.6**BETWEEN),
        (15, 0.2, 0.75, 0.25, 0.55, 2.75625e-6),  # 20.5 - 10 VGS = 15, 1e-6 * 2.1 * 1.75 * 0.75
        (20, 0.2, 0.5, 0.0, 0.0, 1.5e-6),  # top of the gm/ID range
        (10, 0.2, 0.5, 0.0, 1.0, 4.5e-6),  # bottom of the gm/ID range
    ],
)
def test_lookup_at_gm_id_hand_values(nfet, gm_id, length, vds, vsb, vgs, id_w):
    assert nfet.at_gm_id("vgs", gm_id, length, vds, vsb) == pytest.approx(vgs, abs=1e-12)
    assert nfet.current_density(gm_id, length, vds, vsb) == pytest.approx(id_w, rel=1e-12)


def test_lookup_at_vgs_hand_values(nfet):
    assert nfet.at_vgs("id_w", 0.2, 0.5, 0.5) == pytest.approx(3e-6, rel=1e-12)
    # the factor 0.2 / L is a power of L, so the interpolation between lengths is exact
    assert nfet.at_vgs("id_w", 0.3, 0.25, 0.75, 0.25) == pytest.approx(1e-6 * 1.5 * 1.75 * 0.75 * 0.2 / 0.3, rel=1e-12)
    assert nfet.at_vgs("gm_id", 0.4, 1.0, 1.0, 0.5) == pytest.approx(20 - 10 + 2 + 2 - 1, rel=1e-12)
    assert nfet.at_vgs("vth", 0.25, 0.3, 0.6, 0.5) == pytest.approx(0.45, rel=1e-12)


def test_lookup_reads_the_named_finger_width(small):
    assert Lookup(small, "nfet_01v8", 2.0).current_density(15, 0.2, 0.5) == pytest.approx(9e-6, rel=1e-12)


# LOOK-UP, OUTSIDE THE GRID
@pytest.mark.parametrize(
    "length, vds, vsb, match",
    [
        (0.199, 0.5, 0.0, "L = 0.199"),
        (0.401, 0.5, 0.0, "L = 0.401"),
        (0.2, 1.001, 0.0, "VDS = 1.001"),
        (0.2, -0.001, 0.0, "VDS = -0.001"),
        (0.2, 0.5, 0.501, "VSB = 0.501"),
        (0.2, 0.5, -0.001, "VSB = -0.001"),
    ],
)
def test_lookup_refuses_a_point_just_outside_the_grid(nfet, length, vds, vsb, match):
    with pytest.raises(GridError, match=match):
        nfet.current_density(15, length, vds, vsb)
    with pytest.raises(GridError, match=match):
        nfet.at_vgs("id_w", length, 0.5, vds, vsb)


@pytest.mark.parametrize("vgs", [-0.001, 1.001])
def test_lookup_refuses_vgs_just_outside_the_grid(nfet, vgs):
    with pytest.raises(GridError, match="VGS"):
        nfet.at_vgs("id_w", 0.2, vgs, 0.5)


@pytest.mark.parametrize("gm_id", [20.001, 9.999])
def test_lookup_refuses_gm_id_just_outside_the_curve(nfet, gm_id):
    with pytest.raises(GridError, match="outside the 10.00 to 20.00 S/A over which"):
        nfet.current_density(gm_id, 0.2, 0.5)


def test_lookup_refuses_a_point_without_drain_current(nfet):
    with pytest.raises(GridError, match="no gm/ID at VDS 0.25"):
        nfet.current_density(15, 0.2, 0.25)
    with pytest.raises(GridError, match="no gm_id"):
        nfet.at_vgs("gm_id", 0.2, 0.5, 0.0)


def test_lookup_refuses_a_curve_that_rises_at_the_top(small):
    with pytest.raises(GridError, match="does not fall"):
        Lookup(small, "pfet_01v8").current_density(15, 0.2, 0.5)


def test_lookup_needs_a_width_the_table_holds(small):
    with pytest.raises(GridError, match="name one"):
        Lookup(small, "nfet_01v8")
    with pytest.raises(GridError, match="1.5 um is not in the table"):
        Lookup(small, "nfet_01v8", 1.5)
    with pytest.raises(GridError, match="no nfet_03v3"):
        Lookup(small, "nfet_03v3")
    with pytest.raises(TableError, match="no cgs_w"):
        Lookup(small, "nfet_01v8", 1.0).at_vgs("cgs_w", 0.2, 0.5, 0.5)


# LOOK-UP OVER ARRAYS
# The array look-ups must give the scalar ones to the last bit, at grid points, inside a
# cell, at both ends of every axis and a hair beyond them, and between two lengths.
POINTS = [  # VGS, VDS, VSB
    (0.5, 0.5, 0.0),
    (0.25, 0.75, 0.25),
    (0.7, 0.3, 0.5),
    (0.0, 0.0, 0.0),
    (1.0, 1.0, 0.5),
    (1.0 + 5e-10, 0.5, -5e-10),
    (0.1, 0.0, 0.4),
]


def columns(points):
    return [np.array(axis) for axis in zip(*points)]


@pytest.mark.parametrize("length", [0.2, 0.3, 0.4])
def test_lookup_over_arrays_matches_the_scalar_lookup(nfet, length):
    vgs, vds, vsb = columns(POINTS)
    assert nfet.current_points(length, vgs, vds, vsb).tolist() == [nfet.current(length, *point) for point in POINTS]
    for quantity in ("id_w", "vth", "vgs"):
        expected = [nfet.at_vgs(quantity, length, *point) for point in POINTS]
        assert nfet.at_vgs_points(quantity, length, vgs, vds, vsb).tolist() == expected, quantity
    # gm/ID has no value in the cells next to VDS = 0
    conducting = [point for point in POINTS if point[1] >= 0.5]
    expected = [nfet.at_vgs("gm_id", length, *point) for point in conducting]
    assert nfet.at_vgs_points("gm_id", length, *columns(conducting)).tolist() == expected


def test_lookup_over_arrays_counts_every_point(nfet):
    nfet.current_points(0.2, *columns(POINTS))
    nfet.at_vgs_points("id_w", 0.2, 0.5, 0.5, np.array([0.0, 0.25]))
    assert nfet.count == len(POINTS) + 2


def test_bank_reads_each_point_from_its_own_member(small):
    narrow, wide = Lookup(small, "nfet_01v8", 1.0), Lookup(small, "nfet_01v8", 2.0)
    bank = Bank([(narrow, 0.2), (wide, 0.3)])
    which = np.arange(len(POINTS)) % 2
    members = [(narrow, 0.2), (wide, 0.3)]
    currents = [members[member][0].current(members[member][1], *point) for member, point in zip(which, POINTS)]
    densities = [members[member][0].at_vgs("id_w", members[member][1], *point) for member, point in zip(which, POINTS)]
    before = narrow.count, wide.count
    assert bank.current_points(which, *columns(POINTS)).tolist() == currents
    assert bank.at_vgs_points("id_w", which, *columns(POINTS)).tolist() == densities
    assert (narrow.count - before[0], wide.count - before[1]) == (8, 6)


GATE_POINTS = [  # upper VGS index, VDS, VSB
    (1, 0.5, 0.0),
    (2, 0.75, 0.25),
    (1, 0.0, 0.5),
    (2, 1.0, 0.5),
    (1, 1.0 + 5e-10, -5e-10),
]


def test_bank_reads_both_grid_gates_as_the_scalar_lookup(small):
    lookup = Lookup(small, "nfet_01v8", 1.0)
    bank = Bank([(lookup, 0.2), (lookup, 0.3)])
    which = np.arange(len(GATE_POINTS)) % 2
    expected = [[lookup.at_vgs("id_w", (0.2, 0.3)[member], small.vgs[gate], vds, vsb) for gate in (upper - 1, upper)]
                for member, (upper, vds, vsb) in zip(which, GATE_POINTS)]
    upper, vds, vsb = columns(GATE_POINTS)
    before = lookup.count
    assert bank.at_grid_gates("id_w", which, upper.astype(int), vds, vsb).tolist() == expected
    assert lookup.count - before == 2 * len(GATE_POINTS)


def test_bank_refuses_grid_gates_off_the_grid(small):
    lookup = Lookup(small, "nfet_01v8", 1.0)
    with pytest.raises(GridError) as scalar:
        lookup.at_vgs("id_w", 0.2, 0.5, 0.5, 0.501)
    with pytest.raises(GridError, match=re.escape(str(scalar.value))):
        Bank([(lookup, 0.2)]).at_grid_gates("id_w", 0, np.array([1, 1]), 0.5, np.array([0.0, 0.501]))


def test_bank_refuses_tables_of_another_grid(small):
    other = Table(small.meta, small.lengths, small.vgs, small.vds * 1.5, small.vsb, small.arrays)
    with pytest.raises(GridError, match="VDS axes differ"):
        Bank([(Lookup(small, "nfet_01v8", 1.0), 0.2), (Lookup(other, "nfet_01v8", 1.0), 0.2)])


@pytest.mark.parametrize("length, point", [
    (0.2, (1.001, 0.5, 0.0)),
    (0.2, (0.5, -0.001, 0.0)),
    (0.2, (0.5, 0.5, 0.501)),
    (0.401, (0.5, 0.5, 0.0)),
])
def test_lookup_over_arrays_refuses_a_point_off_the_grid(nfet, length, point):
    # the point off the grid comes second, after one that the look-up can read
    vgs, vds, vsb = columns([(0.5, 0.5, 0.0), point])
    with pytest.raises(GridError) as scalar:
        nfet.current(length, *point)
    with pytest.raises(GridError, match=re.escape(str(scalar.value))):
        nfet.current_points(length, vgs, vds, vsb)
    with pytest.raises(GridError) as scalar:
        nfet.at_vgs("id_w", length, *point)
    with pytest.raises(GridError, match=re.escape(str(scalar.value))):
        nfet.at_vgs_points("id_w", length, vgs, vds, vsb)


def test_lookup_over_arrays_refuses_a_point_without_drain_current(nfet):
    with pytest.raises(GridError, match="no gm_id at VGS 0.5 V, VDS 0 V"):
        nfet.at_vgs_points("gm_id", 0.2, 0.5, np.array([0.5, 0.0]), 0.0)


def test_lookup_over_arrays_matches_the_scalar_lookup_on_a_built_table():
    table = built_table("ss_125")
    generator = np.random.default_rng(7)
    vgs = np.concatenate([table.vgs[::9], generator.uniform(0.0, 1.8, 300)])
    vds = np.concatenate([table.vds[::9], generator.uniform(0.0, 1.8, 300)])
    vsb = np.concatenate([np.resize(table.vsb, table.vgs[::9].size), generator.uniform(0.0, 0.6, 300)])
    for device, width, length in (("nfet_01v8", 3.6, 0.15), ("nfet_01v8", 4.0, 0.5), ("pfet_01v8", 3.0, 0.3)):
        lookup = Lookup(table, device, width)
        expected = [lookup.current(length, *point) for point in zip(vgs, vds, vsb)]
        assert lookup.current_points(length, vgs, vds, vsb).tolist() == expected, device
        expected = [lookup.at_vgs("cdd_w", length, *point) for point in zip(vgs, vds, vsb)]
        assert lookup.at_vgs_points("cdd_w", length, vgs, vds, vsb).tolist() == expected, device


# STORAGE
def test_table_round_trip(tmp_path, small):
    path = tmp_path / "copy.npz"
    small.save(path)
    again = Table.load(path)
    assert again.meta == small.meta
    for key in small.arrays:
        np.testing.assert_array_equal(again.arrays[key], small.arrays[key])
    assert [item.name for item in tmp_path.iterdir()] == ["copy.npz"]


def test_truncated_table_fails(tmp_path):
    data = SMALL.read_bytes()
    path = tmp_path / "cut.npz"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="garbled or cut short"):
        Table.load(path)


def test_garbled_table_fails(tmp_path):
    data = bytearray(SMALL.read_bytes())
    middle = len(data) // 2
    data[middle : middle + 64] = bytes(64)
    path = tmp_path / "garbled.npz"
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match="garbled or cut short"):
        Table.load(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.npz"
    path.write_text("nfet_01v8 gm_id 12\n")
    with pytest.raises(TableError, match="garbled or cut short"):
        Table.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="lode-sizer tables"):
        Table.load(tmp_path / "tt_27.npz")


def rewrite(path, small, drop=None, **replace):
    contents = dict(np.load(SMALL, allow_pickle=False))
    contents.update(replace)
    if drop:
        del contents[drop]
    np.savez(path, **contents)
    return path


@pytest.mark.parametrize(
    "drop, replace, match",
    [
        ("meta", {}, "metadata"),
        ("vds", {}, "vds axis"),
        ("nfet_01v8.cdd_w", {}, "lacks nfet_01v8.cdd_w"),
        (None, {"vgs": np.array([0.0, 1.0, 0.5])}, "vgs axis is not a rising list"),
        (None, {"nfet_01v8.ft": np.ones((1, 2, 3, 3, 2))}, "shape"),
        (None, {"meta": np.array('{"format": 99}')}, "format 1"),
        (None, {"meta": np.array('{"format": 1, "corner": "tt"}')}, "metadata lacks generator"),
        (None, {"meta": np.array("not json")}, "metadata"),
        (None, {"meta": np.array('{"format": 1, "generator": "g", "corner": "tt", "temperature": 27, "model_file": "m", "devices": ["nfet_01v8"]}')}, "lists of finger widths"),
        (None, {"meta": np.array('{"format": 1, "generator": "g", "corner": "tt", "temperature": 27, "model_file": "m", "devices": {"nfet_01v8": "3.6"}}')}, "lists of finger widths"),
    ],
)
def test_incomplete_table_fails(tmp_path, small, drop, replace, match):
    path = rewrite(tmp_path / "bad.npz", small, drop, **replace)
    with pytest.raises(TableError, match=match):
        Table.load(path)


def test_interrupted_write_leaves_the_old_table(tmp_path, small, monkeypatch):
    path = tmp_path / "tt_27.npz"
    small.save(path)
    before = path.read_bytes()

    def interrupted(handle, **arrays):
        handle.write(b"PK\x03\x04 half a table")
        raise KeyboardInterrupt

    monkeypatch.setattr(gmid.np, "savez_compressed", interrupted)
    with pytest.raises(KeyboardInterrupt):
        small.save(path)
    assert path.read_bytes() == before
    assert [item.name for item in tmp_path.iterdir()] == ["tt_27.npz"]


# CORNERS AND DECK
@pytest.mark.parametrize("text", ["tt_27", "ss_125", "ff_-40", "ss_-40"])
def test_parse_corner(text):
    assert gmid.parse_corner(text).name == text


@pytest.mark.parametrize("text", ["nokit_27", "tt", "tt_hot", "tt_151", "tt_-56", "TT_27", "tt_27_x"])
def test_parse_corner_refuses(text):
    with pytest.raises(ValueError, match="corner"):
        gmid.parse_corner(text)


def test_deck_holds_every_length_in_one_sweep(tmp_path):
    deck, table = gmid.write_deck(tmp_path, gmid.Corner("ss", 125), Path("/kit/combined/sky130.lib.spice"))
    text = deck.read_text()
    assert text.count(".lib ") == 1
    assert '.lib "/kit/combined/sky130.lib.spice" ss' in text
    assert ".temp 125" in text
    assert text.count("\ndc vds 0 1.8 0.025 vgs 0 1.8 0.025") == len(gmid.VSB_VALUES)
    assert "alter vbn dc = -0.6" in text and "alter vbp dc = 0.6" in text
    assert len(table) == len(gmid.LENGTHS) * sum(len(widths) for widths in gmid.FINGER_WIDTHS.values())
    assert "xn0 d g 0 bn sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.49 ps=1.49" in text
    pfet = [line for line in text.splitlines() if "pfet_01v8 w=3.0 l=4.0" in line]
    assert len(pfet) == 1 and pfet[0].split()[1:5] == ["dp", "gp", "0", "bp"]


def test_finger_geometry_matches_an_extracted_finger():
    # an inner finger of the extracted core, W = 4 um: ad=0.58 pd=4.29
    assert gmid.finger_geometry(4.0) == {"ad": 0.58, "as": 0.58, "pd": 4.29, "ps": 4.29}


# COMMAND
def test_unknown_kit_fails_clearly(tmp_path):
    result = run_tool("tables", "--pdk", "nokit", "--out", str(tmp_path / "gmid"))
    assert result.returncode == 1
    assert "kit 'nokit' not found" in result.stderr
    assert not (tmp_path / "gmid").exists()


def test_missing_pdk_root_fails_clearly(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_tool("tables", "--out", str(tmp_path / "gmid"), env=environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


def test_missing_ngspice_fails_clearly(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = run_tool("tables", "--corner", "tt_27", "--out", str(tmp_path / "gmid"), env=environment)
    assert result.returncode == 1
    assert "ngspice not found" in result.stderr
    assert not (tmp_path / "gmid").exists()


def test_bad_corner_fails_clearly(tmp_path):
    result = run_tool("tables", "--corner", "hot", "--out", str(tmp_path / "gmid"))
    assert result.returncode == 1
    assert "corner 'hot'" in result.stderr


def test_repeated_corner_fails_clearly(tmp_path):
    result = run_tool("tables", "--corner", "tt_27", "--corner", "ss_27", "--corner", "tt_27", "--out", str(tmp_path / "gmid"))
    assert result.returncode == 1
    assert "corner tt_27 named more than once" in result.stderr
    assert not (tmp_path / "gmid").exists()


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return script


@pytest.mark.parametrize(
    "body, match",
    [
        ("echo 'Error: no such vector'; exit 1\n", "no such vector"),
        ("exit 0\n", "ngspice failed"),
        ("for n in 0 1 2 3; do printf 'Flags: real\\nBinary:\\n' > vsb_$n.raw; done; echo sweep_done\n", "VSB 0.0 V"),
    ],
)
def test_failed_sweep_writes_no_table(tmp_path, body, match):
    out = tmp_path / "gmid"
    out.mkdir()
    (out / "tt_27.npz").write_bytes(SMALL.read_bytes())
    script = fake_ngspice(tmp_path, body)
    result = run_tool("tables", "--corner", "tt_27", "--out", str(out), "--ngspice", str(script))
    assert result.returncode == 1
    assert match in result.stderr
    assert (out / "tt_27.npz").read_bytes() == SMALL.read_bytes()


# COVERAGE OF THE DRAWN DESIGN
def test_tables_hold_every_finger_width_of_the_core():
    netlist = Path(__file__).parents[1] / "build" / "netlist" / "ctle_core.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make"
    fingers = set()
    for line in netlist.read_text().splitlines():
        fields = dict(item.split("=", 1) for item in line.split() if "=" in item and "'" not in item)
        device = next((word[len("sky130_fd_pr__"):] for word in line.split() if word.startswith("sky130_fd_pr__") and "fet" in word), None)
        if device and line.startswith("X"):
            fingers.add((device, round(float(fields["W"]) / int(fields["nf"]), 6), float(fields["L"])))
    assert {device for device, _, _ in fingers} == {"nfet_01v8", "pfet_01v8"}
    for device, width, length in sorted(fingers):
        assert width in gmid.FINGER_WIDTHS[device], f"{device} finger {width} um is not swept"
        assert gmid.LENGTHS[0] <= length <= gmid.LENGTHS[-1]


# TABLES THAT MAKE BUILDS
def test_missing_built_table_fails_and_names_make(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run `make`"):
        built_table("tt_27", tmp_path)


@pytest.mark.parametrize("content", [b"not a table", b"PK\x03\x04 cut short"])
def test_garbled_built_table_fails_and_names_make(tmp_path, content):
    (tmp_path / "tt_27.npz").write_bytes(content)
    with pytest.raises(pytest.fail.Exception, match="cannot be read.*run `make`"):
        built_table("tt_27", tmp_path)


def test_make_builds_the_default_corners():
    makefile = (Path(__file__).parents[1] / "Makefile").read_text()
    line = next(line for line in makefile.splitlines() if line.startswith("CORNERS :="))
    assert tuple(line.split(":=")[1].split()) == gmid.CORNERS
