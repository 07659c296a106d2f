import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from lode_sizer.gmid import Table
from lode_sizer.passives import Passives
from lode_sizer.sizing import (
    COMPRESSION_INPUT, CORNERS, HEADROOM_CORNER, SMALL_INPUT, VSH_STEP, Core, SizingError, Solver, load_design,
    rest_start)

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "sizing_small.toml"
FOLDER = CASES / "sizing_small"

sys.path.insert(0, str(CASES))
try:
    import sizing_small as made
finally:
    sys.path.remove(str(CASES))

# HAND FIGURES
# 40 units of 25 uA per side put RL at 0.4 V / 1 mA = 400 ohm, the top of rl_min to rl_max.
# The shares split them into 20 units in each flat tail, 39 in the boost tail and 1 in the
# cross-coupled tail.
UNITS = 40
FLAT_CURRENT = 20 * 25e-6
BOOST_CURRENT = 39 * 25e-6 / 2  # each device at full boost
FINGER = 3.6
K = made.K[0.15]  # flat and boost devices, L = 0.15 um


def overdrive(current, width):
    return math.sqrt(current / (K * width))


def bisect(function, low, high):
    """Root of a function that rises from low to high."""
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def hand_compression(rdeg, width, current=FLAT_CURRENT):
    """Compression in dB of the split-tail degenerated square-law pair at 200 mV input."""
    gm = 2 * math.sqrt(K * width * current)
    small_gain = 1 / (2 / gm + rdeg)  # differential current per volt; 2 RL of the output cancels

    def input_voltage(through):
        return (overdrive(current + through, width) - overdrive(current - through, width)
                + through * rdeg - COMPRESSION_INPUT)

    through = bisect(input_voltage, 0.0, current)
    return 20 * math.log10(small_gain / (through / COMPRESSION_INPUT))


def hand_rdeg(target, width):
    return bisect(lambda rdeg: target - hand_compression(rdeg, width), 1.0, 5000.0)


# SIZING RUN
@pytest.fixture(scope="module")
def design():
    return load_design(DESIGN)


@pytest.fixture(scope="module")
def sized(design):
    """start, pick_flat, iterate and round of size_candidate on the first candidate.

    The final five-corner compression check of size_candidate is left out to keep the run short.
    """
    tables = {corner.table: Table.load(FOLDER / f"{corner.table}.npz") for corner in CORNERS.values()}
    solver = Solver(Core(design, tables, Passives(FOLDER / "passives.json")), lambda line: None)
    start = solver.start(UNITS)
    solver.drop_shares(start)
    flat_nf, flat_node = solver.pick_flat(start)
    start.flat_nf = flat_nf
    settled, _ = solver.iterate(start.copy())
    response = solver.core.response(settled, CORNERS["tt"], 1.0, CORNERS["tt"].vdd, wiring=True)
    return {
        "solver": solver, "start": start, "flat_node": flat_node, "settled": settled,
        "rounded": solver.round(settled), "response": response,
    }


# CASE FILES
def test_tables_and_passives_match_their_generator():
    for corner in made.VTH:
        stored = Table.load(FOLDER / f"{corner}.npz")
        fresh = made.table(corner)
        assert stored.meta == fresh.meta
        assert "sizing_small.py" in stored.meta["generator"]
        for key, values in fresh.arrays.items():
            np.testing.assert_array_equal(stored.arrays[key], values)
    passives = json.loads((FOLDER / "passives.json").read_text())
    assert passives == made.passives()
    assert "sizing_small.py" in passives["generator"]


def test_first_candidate_split(sized):
    start = sized["start"]
    assert (start.flat_units, start.boost_units, start.cross_units) == (20, 39, 1)
    assert start.rl_length == pytest.approx(2 * 400 / made.OHM_PER_UM)


# FLAT PAIR
def test_flat_fingers_leave_the_tail_headroom(design, sized):
    corner = CORNERS[HEADROOM_CORNER]
    role = design.roles["flat"]
    vcm = corner.vdd - design.drop
    threshold = made.VTH[corner.table]
    headroom = design.targets["tail_headroom"]
    nodes = {nf: vcm - threshold - overdrive(FLAT_CURRENT, nf * role.finger)
             for nf in range(role.nf_min, role.nf_max + 1, role.nf_step)}
    expected = min(nf for nf, node in nodes.items() if node >= headroom)

    # The table's VGS lies at most (25 mV)^2 / (8 Vov), 0.4 mV, below the square law's, far
    # inside each pair's distance from the headroom.
    assert min(abs(node - headroom) for node in nodes.values()) > 0.005
    assert expected == 8
    assert sized["start"].flat_nf == expected
    assert sized["flat_node"] == pytest.approx(nodes[expected], abs=0.001)


# DEGENERATION
# The solver stops up to 0.005 dB under the target or one 1 % step past it, so up to 1.8 %
# long at 0.0017 dB per ohm. The cross-coupled pair, left out of the hand figure, adds
# about 0.004 dB of compression, 1.5 % more, and rounding up to 0.01 um adds under 0.7 %.
# All three only lengthen Rdeg. At the hand Rdeg the flat devices sit on table points at
# 200 mV input and midway between points at rest, where the table reads the square law
# without interpolation error.
RDEG_BELOW = 0.01
RDEG_ABOVE = 0.05


def test_rdeg_against_hand_calculation(design, sized):
    width = sized["start"].flat_nf * FINGER
    target = design.targets["compression_db"]
    expected = hand_rdeg(target, width)
    assert hand_compression(expected, width) == pytest.approx(target, abs=1e-6)
    assert expected == pytest.approx(162.68, abs=0.01)

    # flat devices at 200 mV input on table points, 5.75 and 11.75 steps above threshold
    through = FLAT_CURRENT - (5.75 * made.STEP) ** 2 * K * width
    assert overdrive(FLAT_CURRENT + through, width) / made.STEP == pytest.approx(11.75, abs=0.01)
    assert hand_compression(0.05 / through, width) == pytest.approx(target, abs=0.001)

    for sizes in (sized["settled"], sized["rounded"]):
        rdeg = sizes.rdeg_length * made.OHM_PER_UM
        assert expected * (1 - RDEG_BELOW) <= rdeg <= expected * (1 + RDEG_ABOVE), (rdeg, expected)


# BOOST PAIR
# The boost device's terminal gm is r Gm_flat / D, and in square law W = gm^2 / (4 k I).
# Between table points gm/ID and ID/W are each off the square law by under
# (12.5 mV / Vov)^2, 0.45 % at the boost device's 187 mV and 0.3 % at the flat device's
# 231 mV, which moves W by under 2 %. An Rdeg up to 5 % long (above) lowers Gm_flat by
# 1.3 % and W by 2.6 %.
WIDTH_TOLERANCE = 0.05


def hand_boost_width(design, flat_width):
    targets = design.targets
    rdeg = hand_rdeg(targets["compression_db"], flat_width)
    gm_flat = 2 * math.sqrt(K * flat_width * FLAT_CURRENT)
    degenerated = gm_flat / (1 + gm_flat * rdeg / 2)
    divider = targets["cb_over_cin"] / (targets["cb_over_cin"] + 1)  # no wiring
    gm_boost = targets["boost_ratio"] * degenerated / divider
    return gm_boost**2 / (4 * K * BOOST_CURRENT)


def test_boost_width_against_hand_calculation(design, sized):
    expected = hand_boost_width(design, sized["start"].flat_nf * FINGER)
    assert expected == pytest.approx(43.06, abs=0.01)  # gm_boost 5.22 mS at 487.5 uA, from Gm_flat 3.20 mS
    assert sized["settled"].boost_width == pytest.approx(expected, rel=WIDTH_TOLERANCE)

    # the operating point the width was found at
    boost = sized["response"]["point"]["devices"]["boost"]
    assert boost["id"] == pytest.approx(BOOST_CURRENT, rel=1e-9)
    assert sized["response"]["divider"] == pytest.approx(15 / 16, rel=0.002)


def test_boost_fingers_against_hand_calculation(design, sized):
    role = design.roles["boost"]
    width = hand_boost_width(design, sized["start"].flat_nf * FINGER)
    steps = width / (role.finger * role.nf_step)

    # the hand width is further from a rounding edge than the tolerance
    assert abs(steps - math.floor(steps) - 0.5) > WIDTH_TOLERANCE * steps
    expected = round(steps) * role.nf_step
    assert expected == 12
    assert sized["rounded"].boost_width == pytest.approx(expected * role.finger)


# TARGETS
# The made-up corners differ only in threshold and supply, which leave a square-law pair's
# transfer unchanged, so the compression is taken at tt alone to keep the run short.
def test_rounded_core_meets_the_targets(design, sized):
    solver, rounded = sized["solver"], sized["rounded"]
    compression = {"tt": solver.core.compression(rounded, CORNERS["tt"], VSH_STEP, 4 * VSH_STEP)}
    assert compression["tt"]["compression_db"] <= design.targets["compression_db"]
    figures = solver.predict(rounded, compression)
    assert solver.check_targets(figures) == []


# SIDE-BY-SIDE SOLVES
# Solved side by side, every point must take its own steps and so give the answer that it
# gives alone, to the last bit.
def test_side_by_side_solves_match_the_solves_in_turn(sized):
    core, rounded = sized["solver"].core, sized["rounded"]
    corners = [CORNERS["tt"], CORNERS["ss_hot_lowv"]]
    points = [core.bias(rounded, corner, 0.0) for corner in corners]
    which, vsh, starts = [], [], []
    for index, (corner, point) in enumerate(zip(corners, points)):
        start = rest_start(point)
        for value in (0.0, 0.6, 1.2, corner.vdd):
            start = core.transfer(rounded, corner, 0.0, value, start, point)
            which.append(index)
            vsh.append(value)
            starts.append(start)
    for vid in (SMALL_INPUT, COMPRESSION_INPUT):
        together = core.transfers(rounded, corners, which, vid, vsh, starts, points)
        alone = [core.transfer(rounded, corners[index], vid, value, start, points[index])
                 for index, value, start in zip(which, vsh, starts)]
        assert together.tolist() == np.array(alone).tolist()


def test_side_by_side_scans_match_the_scans_in_turn(sized):
    core, rounded = sized["solver"].core, sized["rounded"]
    corners = [CORNERS["tt"], CORNERS["ss_hot_lowv"]]
    together = core.compressions(rounded, corners, VSH_STEP, 4 * VSH_STEP)
    for corner in corners:
        alone = core.scan_in_turn(rounded, corner, VSH_STEP, 4 * VSH_STEP, core.bias(rounded, corner, 0.0))
        assert together[corner.name] == alone


# DROP BUDGET
def shares_design(tmp_path, boost):
    text = DESIGN.read_text().replace("boost = 0.195", f"boost = {boost}")
    path = tmp_path / "shares.toml"
    path.write_text(text)
    return path


def test_drop_shares_over_the_load_drop_are_rejected(tmp_path):
    with pytest.raises(SizingError) as error:
        load_design(shares_design(tmp_path, 0.196))
    message = str(error.value)
    assert "add to 0.401 V" in message
    assert "0.40 V load drop" in message


@pytest.mark.parametrize("boost, total", [(0.194, 0.399), (0.195, 0.400)])
def test_drop_shares_within_the_load_drop_pass(tmp_path, boost, total):
    design = load_design(shares_design(tmp_path, boost))
    assert sum(design.shares.values()) == pytest.approx(total)
