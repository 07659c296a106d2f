import os
from pathlib import Path

import pytest

from lode_sizer.passives import PassiveError, Passives, characterise, fit, figure, TEMPERATURES

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gmid" / "passives.json"


def test_kit_values_at_tt():
    # doc/ctle_core.md, section Passives: 277.9 ohm + 230.3 ohm/um x L per unit, and
    # 2 fF/um^2 over a side widened by 0.15 um, from passives.sp
    passives = Passives(BUILT)
    assert passives.resistance(2.96) == pytest.approx(277.9 + 230.3 * 2.96, rel=2e-3)
    assert passives.resistance(1.83) == pytest.approx(699.4, rel=2e-3)
    assert passives.capacitance(24) == pytest.approx(2 * 24.15**2 * 1e-15, rel=2e-3)


def test_corners_move_the_right_way():
    passives = Passives(BUILT)
    typical = passives.resistance(3.0)
    assert passives.resistance(3.0, "high", 125) > typical > passives.resistance(3.0, "low", -40)
    assert passives.capacitance(20, "high", 27) > passives.capacitance(20) > passives.capacitance(20, "low", 27)


def test_inverses():
    passives = Passives(BUILT)
    assert passives.resistor_length(passives.resistance(1.7)) == pytest.approx(1.7, rel=1e-9)
    assert passives.capacitor_side(passives.capacitance(21.5, "high", 125), "high", 125) == pytest.approx(21.5, rel=1e-9)


def test_fit_by_hand():
    # 100 ohm end and 200 ohm/um; 2 fF/um^2 over a side widened by 0.1 um
    figures = {}
    for temperature in TEMPERATURES:
        for index, length in enumerate((1.0, 3.0)):
            figures[figure("r", temperature, index)] = 100 + 200 * length
        for index, side in enumerate((10.0, 20.0, 30.0)):
            figures[figure("c", temperature, index)] = 2e-15 * (side + 0.1) ** 2
    result = fit(figures, "typical")["27"]
    assert result["resistor"]["end"] == pytest.approx(100)
    assert result["resistor"]["per_um"] == pytest.approx(200)
    assert result["capacitor"]["area"] == pytest.approx(2e-15)
    assert result["capacitor"]["side"] == pytest.approx(0.4e-15)


def test_negative_value_fails():
    figures = {figure(kind, temperature, index): 1.0
               for temperature in TEMPERATURES for kind, count in (("r", 2), ("c", 3)) for index in range(count)}
    figures[figure("r", 27, 1)] = -5.0
    with pytest.raises(PassiveError, match="not positive"):
        fit(figures, "typical")


def test_missing_file_fails(tmp_path):
    with pytest.raises(PassiveError, match="no passives file"):
        Passives(tmp_path / "passives.json")


@pytest.mark.parametrize("text", ["{", '{"format": 2}', '{"format": 1, "corners": {"typical": {"27": {}}}}', "[]"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "passives.json"
    path.write_text(text)
    with pytest.raises(PassiveError):
        Passives(path)


def test_corner_not_held_fails():
    with pytest.raises(PassiveError, match="at 85 C"):
        Passives(BUILT).resistance(1.0, "typical", 85)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(PassiveError, match="nokit"):
        characterise(tmp_path / "passives.json", os.environ["PDK_ROOT"], "nokit")
    assert not (tmp_path / "passives.json").exists()
