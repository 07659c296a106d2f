import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ac_curves", ROOT / "doc" / "calc" / "ac_curves.py")
ac_curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ac_curves)

FREQUENCIES = [1e3 * 10 ** (index / 4) for index in range(30)]  # 1 kHz to about 18 GHz


def write_grid(folder, vc_steps=2, vg_steps=1, skip=()):
    for vc in range(vc_steps + 1):
        for vg in range(vg_steps + 1):
            if (vc, vg) in skip:
                continue
            lines = [f" {frequency:.10e} {-3.0 * vc + vg:.10e} " for frequency in FREQUENCIES]
            (folder / f"ac_vc{vc}_vg{vg}.txt").write_text("\n".join(lines) + "\n")


def test_whole_grid_draws_both_figures(tmp_path):
    write_grid(tmp_path)
    out = tmp_path / "figures"
    assert ac_curves.main([str(tmp_path), str(out)]) == 0
    assert (out / "ctle_boost_curves.png").stat().st_size > 1000
    assert (out / "ctle_gain_curves.png").stat().st_size > 1000


def test_curve_is_read_as_written(tmp_path):
    write_grid(tmp_path)
    curves, vc_steps, vg_steps = ac_curves.read_grid(tmp_path)
    assert (vc_steps, vg_steps) == (2, 1)
    frequencies, gains = curves[2, 1]
    assert frequencies == pytest.approx(FREQUENCIES)
    assert set(gains) == {-5.0}


def test_missing_setting_fails(tmp_path, capsys):
    write_grid(tmp_path, skip={(1, 0)})
    assert ac_curves.main([str(tmp_path), str(tmp_path / "figures")]) == 1
    assert "ac_vc1_vg0.txt" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ac_curves.CurveError, match="no ac_vcI_vgJ.txt"):
        ac_curves.read_grid(tmp_path)


@pytest.mark.parametrize(
    "text, message",
    [
        (" 1e3 -3.0 \n 2e3 nan-ish \n", "expected a frequency and a gain"),
        (" 1e3 -3.0 \n 1e3 -3.0 \n 1e10 -3.0 \n", "does not rise"),
        (" 1e3 -3.0 \n 1e8 -3.0 \n", "does not span 625 MHz"),
        (" 1e3 -3.0 2.0 \n", "expected a frequency and a gain"),
        ("", "fewer than two points"),
        (" 1e3 -3.0 \n 1e6 nan \n 1e10 -3.0 \n", "not a finite point"),
    ],
    ids=["garbled_gain", "repeated_frequency", "short_sweep", "extra_column", "empty", "not_a_number"],
)
def test_garbled_curve_fails(tmp_path, text, message):
    write_grid(tmp_path)
    (tmp_path / "ac_vc0_vg1.txt").write_text(text)
    with pytest.raises(ac_curves.CurveError, match=message):
        ac_curves.read_grid(tmp_path)
