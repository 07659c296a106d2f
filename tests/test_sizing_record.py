import json
from pathlib import Path

import pytest

from lode_sizer.sizing import SizingError, load_design
from lode_sizer.xschem import read_instances

ROOT = Path(__file__).resolve().parents[1]
RECORD = json.loads((ROOT / "sizing" / "ctle.json").read_text())


def number(text):
    return float(text.strip("\"'"))


def test_schematic_holds_the_recorded_sizes():
    schematic = read_instances(ROOT / "xschem" / "ctle_core.sch")
    for name, entry in RECORD["instances"].items():
        for key in ("W", "L", "nf"):
            if key in entry:
                assert number(schematic[name][key]) == pytest.approx(entry[key], abs=1e-9), (name, key)


def test_every_device_of_the_schematic_is_sized():
    schematic = read_instances(ROOT / "xschem" / "ctle_core.sch")
    drawn = {name for name, attributes in schematic.items() if attributes.get("model", "").startswith(("nfet", "pfet", "res", "cap"))}
    assert drawn == set(RECORD["instances"])


DESIGN = (ROOT / "designs" / "ctle.toml").read_text()


@pytest.mark.parametrize("text, message", [
    (DESIGN.replace("cross = 0.02", "cross = 0.021"), "0.401 V, over the 0.40 V load drop"),
    (DESIGN.replace("boost_ratio = 3.0", ""), "boost_ratio"),
    ("[supply\nvdd = ", "not a readable TOML"),
])
def test_bad_design_is_refused(tmp_path, text, message):
    path = tmp_path / "ctle.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        load_design(path)
