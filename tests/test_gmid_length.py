import numpy as np
import pytest

from lode_sizer.gmid import Lookup
from lode_sizer.raw import read_raw
from lode_sizer.spice import SpiceError, run_deck
from tables import built_table

DEVICES = {"nfet_01v8": 3.6, "pfet_01v8": 3.0}
LENGTHS = (0.2, 0.3, 0.6, 1.5, 3.0)  # none on the table's grid
GM_ID = (6, 10, 14)
VDS = 0.9
STEP = 0.005

# TOLERANCES
DENSITY = 0.05
VGS = 0.020
GAIN = 0.10

# gds follows the kit's length bins less smoothly than the current does
GAIN_MISSES = {
    ("nfet_01v8", 0.2): "gm/gds between L 0.18 and 0.25 um reads 16 to 25 % high",
    ("nfet_01v8", 0.6): "gm/gds between L 0.5 and 0.75 um reads 7 to 14 % low",
    ("pfet_01v8", 0.2): "gm/gds between L 0.18 and 0.25 um reads 12 to 16 % low",
}


def deck_text(model_file):
    lines = [
        "single devices between the table's lengths",
        f'.lib "{model_file}" tt',
        ".temp 27",
        "vgate g 0 0",
        f"vdrain d 0 {VDS}",
        "egate gp 0 g 0 -1",
        "edrain dp 0 d 0 -1",
    ]
    saves = ["v(g)"]
    for index, length in enumerate(LENGTHS):
        for device, width in DEVICES.items():
            name = f"x{device[0]}{index}"
            nodes = "d g 0 0" if device == "nfet_01v8" else "dp gp 0 0"
            area, perimeter = 0.145 * width, width + 0.29
            lines.append(
                f"{name} {nodes} sky130_fd_pr__{device} w={width} l={length} nf=1 "
                f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
            )
            saves += [f"@m.{name}.msky130_fd_pr__{device}[{quantity}]" for quantity in ("id", "gm", "gds")]
    lines.append(".save " + " ".join(saves))
    lines += [".control", "set filetype=binary", f"dc vgate 0 1.8 {STEP}", "write sweep.raw", "echo sweep_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def falling_side(gm_id):
    start = gm_id.size - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return start


def direct_figures(vectors, device, index, width):
    """VGS, ID/W and gm/gds at each gm/ID of GM_ID, read off the simulated sweep."""
    name = f"x{device[0]}{index}"
    current, gm, gds = (vectors[f"@m.{name}.msky130_fd_pr__{device}[{quantity}]"] for quantity in ("id", "gm", "gds"))
    gm_id = gm / current
    start = falling_side(gm_id)
    curve = gm_id[start:][::-1]
    figures = {}
    for target in GM_ID:
        if not curve[0] <= target <= curve[-1]:
            raise AssertionError(f"{device} L {LENGTHS[index]}: simulated gm/ID never falls through {target}")
        figures[target] = {
            "vgs": float(np.interp(target, curve, vectors["v(g)"][start:][::-1])),
            "id_w": float(np.interp(target, curve, (current / width)[start:][::-1])),
            "gain": float(np.interp(target, curve, (gm / gds)[start:][::-1])),
        }
    return figures


def relative(found, expected):
    if not (np.isfinite(found) and np.isfinite(expected)) or expected == 0:
        return np.inf
    return abs(found - expected) / abs(expected)


@pytest.fixture(scope="module")
def table():
    return built_table()


@pytest.fixture(scope="module")
def direct(table, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lengths")
    deck = folder / "deck.sp"
    deck.write_text(deck_text(table.meta["model_file"]))
    run_deck(deck, folder, expected=["sweep_done"])
    vectors = read_raw(folder / "sweep.raw")
    return {
        (device, length): direct_figures(vectors, device, index, width)
        for index, length in enumerate(LENGTHS)
        for device, width in DEVICES.items()
    }


def cases(misses=None):
    for device in DEVICES:
        for length in LENGTHS:
            reason = (misses or {}).get((device, length))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
            yield pytest.param(device, length, marks=marks, id=f"{device}-L{length}")


# AGREEMENT BETWEEN LENGTHS
@pytest.mark.parametrize("device, length", list(cases()))
def test_current_density_between_lengths(table, direct, device, length):
    lookup = Lookup(table, device, DEVICES[device])
    densities, voltages = [], []
    for gm_id, figures in direct[(device, length)].items():
        densities.append((lookup.current_density(gm_id, length, VDS), figures["id_w"], gm_id))
        voltages.append((lookup.at_gm_id("vgs", gm_id, length, VDS), figures["vgs"], gm_id))
    print(
        f"\n{device} L {length}: ID/W worst {100 * max(relative(*pair[:2]) for pair in densities):.1f} %, "
        f"VGS worst {1000 * max(abs(found - expected) for found, expected, _ in voltages):.1f} mV",
        end="",
    )
    for found, expected, gm_id in densities:
        assert relative(found, expected) <= DENSITY, f"gm/ID {gm_id}: {found:.4e} against {expected:.4e} A/um"
    for found, expected, gm_id in voltages:
        assert abs(found - expected) <= VGS, f"gm/ID {gm_id}: VGS {found:.4f} against {expected:.4f} V"


@pytest.mark.parametrize("device, length", list(cases(GAIN_MISSES)))
def test_intrinsic_gain_between_lengths(table, direct, device, length):
    lookup = Lookup(table, device, DEVICES[device])
    gains = [(gm_id / lookup.at_gm_id("gds_id", gm_id, length, VDS), figures["gain"], gm_id) for gm_id, figures in direct[(device, length)].items()]
    print(f"\n{device} L {length}: gm/gds worst {100 * max(relative(*pair[:2]) for pair in gains):.1f} %", end="")
    for found, expected, gm_id in gains:
        assert relative(found, expected) <= GAIN, f"gm/ID {gm_id}: gm/gds {found:.1f} against {expected:.1f}"


# COMPARISON
@pytest.mark.parametrize("found, expected", [(1.0501, 1.0), (0.9499, 1.0), (1.0, float("nan")), (float("inf"), 1.0), (1.0, 0.0)])
def test_just_past_the_density_limit_fails(found, expected):
    assert relative(found, expected) > DENSITY


@pytest.mark.parametrize("found, expected", [(1.0499, 1.0), (1.0, 1.0499)])
def test_just_inside_the_density_limit_passes(found, expected):
    assert relative(found, expected) <= DENSITY


def test_curve_without_the_target_fails():
    vectors = {"v(g)": np.linspace(0, 1.8, 5)}
    current = np.array([1e-9, 1e-7, 1e-5, 1e-4, 2e-4])
    # gm/ID falls from 5 to 1 S/A, below every target
    for quantity, values in (("id", current), ("gm", current * [5, 4, 3, 2, 1]), ("gds", [1e-9] * 5)):
        vectors[f"@m.xn0.msky130_fd_pr__nfet_01v8[{quantity}]"] = np.array(values)
    with pytest.raises(AssertionError, match="never falls through 6"):
        direct_figures(vectors, "nfet_01v8", 0, 3.6)


def test_failed_deck_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text("/nokit/combined/sky130.lib.spice"))
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path, expected=["sweep_done"])
