import os

import numpy as np
import pytest

from lode_sizer.cli import main
from lode_sizer.gmid import QUANTITIES, Table, falling_side
from lode_sizer.kit import model_file
from lode_sizer.plots import FILES, ID_W_FLOOR, curves, limits

PNG = b"\x89PNG\r\n\x1a\n"


def smooth_table(devices=None):
    """A small table of made-up EKV-like curves, for drawing only."""
    devices = devices or {"nfet_01v8": [1.2, 3.6], "pfet_01v8": [3.0]}
    lengths = np.array([0.15, 0.5, 1.0])
    vgs = np.round(np.arange(37) * 0.05, 6)
    vds = np.array([0.0, 0.9, 1.8])
    vsb = np.array([0.0, 0.2])

    length = lengths[:, None, None, None]
    gate = vgs[None, :, None, None]
    drain = vds[None, None, :, None]
    body = vsb[None, None, None, :]
    slope = 1.3 * 0.0259
    inversion = np.log1p(np.exp((gate - 0.45 - 0.1 * body) / (2 * slope))) ** 2
    id_w = 2e-7 * inversion / length * (1 + 0.1 * drain)
    gm_id = np.where(drain > 0, 2 / (slope * (1 + np.sqrt(1 + 4 * inversion))), np.nan)
    gds_id = gm_id * 0.02 * 0.15 / length
    curves = {
        "id_w": id_w,
        "gm_id": gm_id,
        "gds_id": gds_id,
        "ft": np.nan_to_num(gm_id) * id_w / (2 * np.pi * 1e-15 * length),
        "vth": 0.45 + 0.1 * body,
        "vdsat": 0.1,
        "cgg_w": 1e-15 * length,
        "cgd_w": 3e-16,
        "cdd_w": 6e-16,
    }
    shape = (lengths.size, vgs.size, vds.size, vsb.size)

    arrays = {}
    for device, widths in devices.items():
        for quantity in QUANTITIES:
            arrays[f"{device}.{quantity}"] = np.stack([np.broadcast_to(curves[quantity], shape)] * len(widths))
    meta = {
        "format": 1,
        "generator": "tests/test_plots.py",
        "corner": "tt",
        "temperature": 27,
        "model_file": str(model_file(os.environ.get("PDK_ROOT"), "sky130A")),  # made-up curves
        "devices": devices,
    }
    return Table(meta, lengths, vgs, vds, vsb, arrays)


@pytest.fixture
def table_path(tmp_path):
    path = tmp_path / "tt_27.npz"
    smooth_table().save(path)
    return path


def draw(table_path, out, *options):
    return main(["plots", "--table", str(table_path), "--out", str(out), *options])


def test_three_figures_are_written(table_path, tmp_path):
    assert draw(table_path, tmp_path / "figures") == 0
    assert sorted(path.name for path in (tmp_path / "figures").iterdir()) == sorted(FILES.values())
    for name in FILES.values():
        assert (tmp_path / "figures" / name).read_bytes().startswith(PNG)


def test_redraw_gives_identical_bytes(table_path, tmp_path):
    assert draw(table_path, tmp_path / "first") == 0
    assert draw(table_path, tmp_path / "second") == 0
    for name in FILES.values():
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def test_garbled_table_fails_and_keeps_old_figure(tmp_path, capsys):
    table = tmp_path / "tt_27.npz"
    table.write_bytes(b"PK\x03\x04 cut short")
    out = tmp_path / "figures"
    out.mkdir()
    (out / "gmid_ft.png").write_bytes(b"old figure")

    assert draw(table, out) == 1
    assert "not a readable table" in capsys.readouterr().err
    assert [path.name for path in out.iterdir()] == ["gmid_ft.png"]
    assert (out / "gmid_ft.png").read_bytes() == b"old figure"


def test_missing_table_fails(tmp_path, capsys):
    assert draw(tmp_path / "absent.npz", tmp_path / "figures") == 1
    assert "no table at" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()


def test_table_without_pfet_fails(tmp_path, capsys):
    path = tmp_path / "nfet_only.npz"
    smooth_table({"nfet_01v8": [3.6]}).save(path)
    assert draw(path, tmp_path / "figures") == 1
    assert "holds no pfet_01v8" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()


def test_finger_width_not_in_table_fails(table_path, tmp_path, capsys):
    assert draw(table_path, tmp_path / "figures", "--nfet-width", "2.0") == 1
    assert "finger width 2 um is not in the table" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()


def test_vds_off_the_grid_fails(table_path, tmp_path, capsys):
    assert draw(table_path, tmp_path / "figures", "--vds", "0.5") == 1
    assert "VDS = 0.5 V is not a point" in capsys.readouterr().err


def test_falling_side_starts_after_a_hump():
    assert falling_side(np.array([np.nan, 20.0, 22.0, 21.0, 23.0, 10.0, 5.0])) == 4
    assert falling_side(np.array([25.0, 24.0, 10.0])) == 0
    assert falling_side(np.array([1.0, 2.0, 3.0])) is None
    assert falling_side(np.array([5.0, 4.0, np.nan])) is None


def test_limits_follow_the_larger_panel_in_either_order():
    small = [(0.15, {"id_w": np.array([1e-9, 1e-5]), "gm_id": np.array([20.0, 2.0]),
                     "ft": np.array([1e8, 2e10]), "gain": np.array([30.0, 5.0])})]
    large = [(0.15, {"id_w": np.array([1e-11, 3e-4]), "gm_id": np.array([28.0, 1.0]),
                     "ft": np.array([1e7, 6e10]), "gain": np.array([300.0, 8.0])})]
    expected = {"gm_id": (0.0, 30.0), "id_w": (1e-11, 1e-3), "ft": (1e7, 1e11), "gain": (1.0, 1e3)}
    for panels in ([small, large], [large, small]):
        found = limits(panels)
        assert sorted(found) == sorted(expected)
        for key, bounds in expected.items():
            assert found[key] == pytest.approx(bounds)


def test_points_below_the_current_floor_are_left_out():
    table = smooth_table()
    below = table.values("nfet_01v8", "id_w")[1, :, :, 1, 0] < ID_W_FLOOR
    assert below.any() and not below.all()
    for length, curve in curves(table, "nfet_01v8", 3.6):
        assert curve["id_w"].min() >= ID_W_FLOOR
        assert curve["id_w"].size == np.count_nonzero(~below[list(table.lengths).index(length)])
