import subprocess

import numpy as np
import pytest

from lode_sizer.raw import RawError, read_raw
from lode_sizer.spice import write_spiceinit


def raw_bytes(names, rows, flags="real", points=None, count=None):
    header = [
        "Title: made-up plot",
        "Plotname: DC transfer characteristic",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + data


def test_reads_vectors_and_unwraps_device_parameters(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "i(@m.x1.m1[id])", "@m.x1.m1[gm]", "V(G)"], [[0, 1, 2, 3], [1, 4, 5, 6]]))
    vectors = read_raw(path)
    assert set(vectors) == {"v(v-sweep)", "@m.x1.m1[id]", "@m.x1.m1[gm]", "v(g)"}
    np.testing.assert_array_equal(vectors["@m.x1.m1[id]"], [1, 4])
    np.testing.assert_array_equal(vectors["v(g)"], [3, 6])


@pytest.mark.parametrize(
    "change, match",
    [
        ({"flags": "complex"}, "only real"),
        ({"points": 3}, "cut short"),
        ({"points": 1}, "cut short or padded"),
        ({"count": 3}, "header names 2 variables"),
    ],
)
def test_refuses_a_wrong_header(tmp_path, change, match):
    path = tmp_path / "plot.raw"
    path.write_bytes(raw_bytes(["a", "b"], [[0, 1], [1, 2]], **change))
    with pytest.raises(RawError, match=match):
        read_raw(path)


def test_refuses_a_cut_file(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_bytes(raw_bytes(["a", "b"], [[0, 1], [1, 2]])[:-4])
    with pytest.raises(RawError, match="cut short"):
        read_raw(path)


def test_refuses_an_ascii_or_missing_file(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_text("Title: x\nValues:\n 0 1.0\n")
    with pytest.raises(RawError, match="not a binary rawfile"):
        read_raw(path)
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_refuses_a_repeated_name_and_a_value_that_is_not_finite(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_bytes(raw_bytes(["a", "a"], [[0, 1]]))
    with pytest.raises(RawError, match="repeats"):
        read_raw(path)
    path.write_bytes(raw_bytes(["a", "b"], [[0, float("nan")]]))
    with pytest.raises(RawError, match="not finite"):
        read_raw(path)


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "divider\nv1 in 0 0\nr1 in out 3k\nr2 out 0 1k\n.save v(out) @r2[i]\n"
        ".control\nset filetype=binary\ndc v1 0 2 0.5\nwrite plot.raw\n.endc\n.end\n"
    )
    write_spiceinit(tmp_path)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(tmp_path / "plot.raw")
    np.testing.assert_allclose(vectors["v(out)"], [0, 0.125, 0.25, 0.375, 0.5])
    np.testing.assert_allclose(vectors["@r2[i]"], np.array([0, 0.125, 0.25, 0.375, 0.5]) / 1e3, rtol=1e-9)
