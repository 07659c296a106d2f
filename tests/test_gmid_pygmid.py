import math
import pickle
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lode_sizer.gmid import Lookup, TableError
from tables import built_table

WIDTHS = {"nfet_01v8": 3.6, "pfet_01v8": 3.0}

# TOLERANCES
# At a bias point both tools interpolate linearly in VGS, VDS and VSB on the same grid.
BIAS_POINT = 1e-9
# At a given gm/ID pygmid fits a pchip curve of ID/W against gm/ID through the grid points,
# where we interpolate linearly in VGS. Both stay inside the same 25 mV cell of VGS.
GM_ID_ON_GRID_L = 0.05
# Between grid lengths pygmid interpolates at a fixed VGS and we interpolate at a fixed gm/ID
# on logarithms, so most cases there are listed misses below.
GM_ID_OFF_GRID_L = 0.10

QUANTITIES = {
    "id_w": ("ID_W", 1.0),
    "gm_id": ("GM_ID", 1.0),
    "gds_id": ("GDS_ID", 1.0),
    "ft": ("GM_CGG", 1 / (2 * math.pi)),
}


# TABLE AND CONVERSION
def pygmid_data(table, device, width):
    """One finger width of our table as the dictionary that pygmid's Lookup reads from a .pkl file."""
    widths = table.devices[device]
    matches = [index for index, drawn in enumerate(widths) if abs(drawn - width) < 1e-9]
    if not matches:
        raise TableError(f"{device} has no finger width {width:g} um in the table (it holds {widths})")

    def values(quantity):
        return table.values(device, quantity)[matches[0]]

    current = values("id_w") * width

    # Our table keeps no gm or gds where no current flows (VDS = 0). The pickle holds
    # zero there, which is what pygmid makes of a NaN ratio itself.
    return {
        "INFO": f"{table.meta['generator']}, {device} finger of {width:g} um",
        "CORNER": table.meta["corner"],
        "TEMP": table.meta["temperature"] + 273.15,
        "NFING": 1,
        "W": width,
        "L": table.lengths.copy(),
        "VGS": table.vgs.copy(),
        "VDS": table.vds.copy(),
        "VSB": table.vsb.copy(),
        "ID": current,
        "GM": np.nan_to_num(values("gm_id") * current, nan=0.0),
        "GDS": np.nan_to_num(values("gds_id") * current, nan=0.0),
        "VT": values("vth"),
        "CGG": values("cgg_w") * width,
        "CGD": values("cgd_w") * width,
        "CDD": values("cdd_w") * width,
    }


def pygmid_lookup(data, folder, name):
    module = pytest.importorskip("pygmid")
    path = Path(folder) / f"{name}.pkl"
    with open(path, "wb") as handle:
        pickle.dump(data, handle)
    return module.Lookup(str(path))


def relative_difference(ours, theirs):
    """|ours - theirs| over the smaller magnitude. Anything but two finite numbers is infinitely apart."""
    values = []
    for value in (ours, theirs):
        array = np.asarray(value, dtype=float)
        if array.size != 1 or not np.isfinite(array).all():
            return math.inf
        values.append(float(array.reshape(())))
    difference = abs(values[0] - values[1])
    scale = min(abs(values[0]), abs(values[1]))
    if difference == 0.0:
        return 0.0
    return difference / scale if scale > 0.0 else math.inf


@pytest.fixture(scope="module")
def table():
    return built_table()


@pytest.fixture(scope="module")
def lookups(table, tmp_path_factory):
    """Our Lookup and pygmid's for each device, both on the same sweep."""
    folder = tmp_path_factory.mktemp("pygmid")
    return {
        device: (Lookup(table, device, width), pygmid_lookup(pygmid_data(table, device, width), folder, device))
        for device, width in WIDTHS.items()
    }


# BIAS POINTS
# (L, VGS, VDS, VSB), first on grid points, then off the grid in VGS and VDS, then also in L and VSB
POINTS = [
    (0.15, 0.7, 0.9, 0.0),
    (0.5, 0.9, 0.5, 0.2),
    (1.0, 1.2, 1.2, 0.4),
    (0.15, 0.8125, 0.3125, 0.0),
    (1.0, 0.6375, 1.2125, 0.2),
    (0.5, 1.0125, 0.0875, 0.6),
    (0.3, 0.7125, 0.9, 0.3),
    (3.0, 0.8, 0.6625, 0.1),
]


def pygmid_at_bias(lookup, quantity, length, vgs, vds, vsb):
    expression, scale = QUANTITIES[quantity]
    return scale * lookup.look_up(expression, VGS=vgs, L=length, VDS=vds, VSB=vsb)


# Our look-up interpolates between lengths on logarithms of L and of the figure, pygmid's
# on straight lines in L. A direct sweep at L 3 um (tests/test_gmid_length.py) puts ID/W
# at a given gm/ID within 2 % on logarithms and 13 to 15 % high on straight lines.
LOG_LENGTH = "ours interpolates between lengths on logarithms, pygmid on straight lines in L"
BIAS_MISSES = {POINTS[6]: LOG_LENGTH, POINTS[7]: LOG_LENGTH}


def bias_cases():
    for point in POINTS:
        marks = [pytest.mark.xfail(strict=True, reason=BIAS_MISSES[point])] if point in BIAS_MISSES else []
        yield pytest.param(point, marks=marks, id="L{}-vgs{}-vds{}-vsb{}".format(*point))


@pytest.mark.parametrize("device", WIDTHS)
@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("point", list(bias_cases()))
def test_bias_point_matches_pygmid(lookups, device, quantity, point):
    ours, theirs = lookups[device]
    expected = ours.at_vgs(quantity, *point)
    found = pygmid_at_bias(theirs, quantity, *point)
    assert relative_difference(expected, found) <= BIAS_POINT, f"ours {expected:.6e}, pygmid {found}"


# CURRENT DENSITY AT A GIVEN GM/ID
# pygmid fits ID/W against gm/ID over the whole curve right of its peak. The pfet curve
# dips and rises again on its way down (near 14 to 15 S/A at L 0.15 um), so there the
# fit sees several VGS for one gm/ID, where we take the last falling stretch.
GM_ID_VALUES = {"nfet_01v8": (5, 10, 15, 20, 24), "pfet_01v8": (5, 8, 12, 15)}
GRID_LENGTHS = (0.15, 0.5, 1.0)
OFF_GRID_LENGTHS = (0.3, 3.0)
BIAS = [(0.9, 0.0), (0.9, 0.2), (0.3125, 0.0), (0.3125, 0.2)]

NOT_MONOTONIC = "the pfet gm/ID curve is not monotonic near 15 S/A at L 0.15 um, so pygmid's pchip fit over the whole curve reads the wrong branch"
PFET_OFF_GRID = "pygmid interpolates the pfet between L 0.25 and 0.35 um at fixed VGS and lands 10 to 14 % above our answer at fixed gm/ID"
MISSES = {
    ("pfet_01v8", 0.15, 0.9, 0.0, 15): NOT_MONOTONIC,
    ("pfet_01v8", 0.15, 0.9, 0.2, 15): NOT_MONOTONIC,
    ("pfet_01v8", 0.15, 0.3125, 0.2, 15): NOT_MONOTONIC,
    ("pfet_01v8", 0.3, 0.9, 0.0, 12): PFET_OFF_GRID,
    ("pfet_01v8", 0.3, 0.9, 0.0, 15): PFET_OFF_GRID,
    ("pfet_01v8", 0.3, 0.9, 0.2, 12): PFET_OFF_GRID,
    ("pfet_01v8", 0.3, 0.9, 0.2, 15): PFET_OFF_GRID,
    ("pfet_01v8", 0.3, 0.3125, 0.0, 15): PFET_OFF_GRID,
    ("pfet_01v8", 0.3, 0.3125, 0.2, 15): PFET_OFF_GRID,
    ("nfet_01v8", 3.0, 0.3125, 0.0, 5): LOG_LENGTH,
    ("nfet_01v8", 3.0, 0.3125, 0.2, 5): LOG_LENGTH,
    ("nfet_01v8", 3.0, 0.9, 0.0, 10): LOG_LENGTH,
    ("nfet_01v8", 3.0, 0.9, 0.0, 5): LOG_LENGTH,
    ("nfet_01v8", 3.0, 0.9, 0.2, 10): LOG_LENGTH,
    ("nfet_01v8", 3.0, 0.9, 0.2, 5): LOG_LENGTH,
    ("pfet_01v8", 0.3, 0.3125, 0.0, 12): LOG_LENGTH,
    ("pfet_01v8", 0.3, 0.3125, 0.2, 12): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.0, 12): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.0, 15): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.0, 5): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.0, 8): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.2, 12): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.2, 15): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.2, 5): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.3125, 0.2, 8): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.0, 12): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.0, 15): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.0, 5): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.0, 8): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.2, 12): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.2, 15): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.2, 5): LOG_LENGTH,
    ("pfet_01v8", 3.0, 0.9, 0.2, 8): LOG_LENGTH,
}


def density_cases():
    cases = []
    for device, values in GM_ID_VALUES.items():
        for length in GRID_LENGTHS + OFF_GRID_LENGTHS:
            for vds, vsb in BIAS:
                for gm_id in values:
                    case = (device, length, vds, vsb, gm_id)
                    marks = [pytest.mark.xfail(strict=True, reason=MISSES[case])] if case in MISSES else []
                    cases.append(pytest.param(*case, marks=marks, id="{}-L{}-vds{}-vsb{}-gmid{}".format(*case)))
    return cases


def density_tolerance(length):
    return GM_ID_ON_GRID_L if length in GRID_LENGTHS else GM_ID_OFF_GRID_L


def pygmid_density(lookup, gm_id, length, vds, vsb):
    return lookup.look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds, VSB=vsb)


@pytest.mark.parametrize("device, length, vds, vsb, gm_id", density_cases())
def test_current_density_matches_pygmid(lookups, device, length, vds, vsb, gm_id):
    ours, theirs = lookups[device]
    expected = ours.current_density(gm_id, length, vds, vsb)
    found = pygmid_density(theirs, gm_id, length, vds, vsb)
    difference = relative_difference(expected, found)
    assert difference <= density_tolerance(length), f"ours {expected:.4e} A/um, pygmid {found} A/um, {difference:.1%} apart"


def test_every_listed_miss_is_a_case():
    ids = {tuple(case.values) for case in density_cases()}
    assert set(MISSES) <= ids


# THE COMPARISON CATCHES GROSS ERRORS
def test_doubled_current_is_caught(table, tmp_path):
    device = "nfet_01v8"
    data = pygmid_data(table, device, WIDTHS[device])
    for key in ("ID", "GM", "GDS"):
        data[key] = 2 * data[key]
    theirs = pygmid_lookup(data, tmp_path, "doubled")
    ours = Lookup(table, device, WIDTHS[device])
    for length in GRID_LENGTHS + OFF_GRID_LENGTHS:
        for gm_id in GM_ID_VALUES[device]:
            found = pygmid_density(theirs, gm_id, length, 0.9, 0.0)
            assert relative_difference(ours.current_density(gm_id, length, 0.9), found) > GM_ID_OFF_GRID_L
        found = pygmid_at_bias(theirs, "id_w", *POINTS[0])
        assert relative_difference(ours.at_vgs("id_w", *POINTS[0]), found) > BIAS_POINT


@pytest.mark.parametrize("ours_device, their_device", [("nfet_01v8", "pfet_01v8"), ("pfet_01v8", "nfet_01v8")])
def test_swapped_devices_are_caught(lookups, ours_device, their_device):
    ours = lookups[ours_device][0]
    theirs = lookups[their_device][1]
    for length in GRID_LENGTHS + OFF_GRID_LENGTHS:
        for gm_id in (5, 8, 12):
            found = pygmid_density(theirs, gm_id, length, 0.9, 0.0)
            assert relative_difference(ours.current_density(gm_id, length, 0.9), found) > GM_ID_OFF_GRID_L
    for point in POINTS:
        found = pygmid_at_bias(theirs, "id_w", *point)
        assert relative_difference(ours.at_vgs("id_w", *point), found) > BIAS_POINT


# HELPERS
@pytest.mark.parametrize("ours, theirs", [(1.0, 1.0501), (1.0501, 1.0), (-1.0, -1.0501), (-1.0501, -1.0)])
def test_difference_just_past_the_limit(ours, theirs):
    assert relative_difference(ours, theirs) > GM_ID_ON_GRID_L


@pytest.mark.parametrize("ours, theirs", [(1.0, 1.0499), (1.0499, 1.0)])
def test_difference_just_inside_the_limit(ours, theirs):
    assert relative_difference(ours, theirs) <= GM_ID_ON_GRID_L


@pytest.mark.parametrize(
    "ours, theirs",
    [(1.0, float("nan")), (float("nan"), 1.0), (1.0, []), (1.0, [1.0, 1.0]), (1.0, float("inf")), (0.0, 1e-30), (1.0, -1.0)],
)
def test_difference_of_garbled_or_opposite_values_fails(ours, theirs):
    assert relative_difference(ours, theirs) > GM_ID_OFF_GRID_L


def test_difference_of_equal_values_is_zero():
    assert relative_difference(2.5e-6, np.array(2.5e-6)) == 0.0


def test_missing_width_is_refused(table):
    with pytest.raises(TableError, match="3.7"):
        pygmid_data(table, "nfet_01v8", 3.7)


def test_tool_does_not_import_pygmid():
    code = "import sys, lode_sizer.cli, lode_sizer.gmid; sys.exit('pygmid' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], timeout=60).returncode == 0
