import math

import numpy as np
import pytest

from lode_sizer.measure import fit_zero_pole, high_pass_corner, low_pass_corner

FREQS = np.logspace(3, 11, 321)  # 40 points a decade, 1 kHz to 100 GHz
DROP = 10 ** (3 / 10)  # 3 dB as a power ratio
BAND = FREQS[(FREQS >= 5e6) & (FREQS <= 400e6)]


def low_pass(freqs, corner):
    return 1 / (1 + 1j * freqs / corner)


def high_pass(freqs, corner):
    return (1j * freqs / corner) / (1 + 1j * freqs / corner)


def zero_pole(freqs, k, fz, fp):
    return k * (1 + 1j * freqs / fz) / (1 + 1j * freqs / fp)


# HAND CALCULATIONS
def low_pass_crossing(corner, first):
    # |H|^2 = 1/(1 + x^2) falls by DROP from its value at the first frequency
    return corner * math.sqrt((1 + (first / corner) ** 2) * DROP - 1)


def high_pass_crossing(corner, last):
    # |H|^2 = x^2/(1 + x^2) falls by DROP from its value a at the last frequency, so x^2 = b/(1 - b), b = a/DROP
    level = (last / corner) ** 2 / (1 + (last / corner) ** 2) / DROP
    return corner * math.sqrt(level / (1 - level))


# LOW PASS
def test_low_pass_corner_of_first_order_response():
    corner = 1e9
    expected = low_pass_crossing(corner, FREQS[0])
    assert expected == pytest.approx(0.99763 * corner, rel=1e-5)
    assert low_pass_corner(FREQS, low_pass(FREQS, corner)) == pytest.approx(expected, rel=1e-3)


def test_low_pass_corner_takes_first_crossing():
    # -3 dB lies 2/3 of the way from -1 dB at 10 Hz to -4 dB at 100 Hz on log frequency
    freqs = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    levels_db = np.array([0.0, -1.0, -4.0, -1.0, -5.0])
    assert low_pass_corner(freqs, 10 ** (levels_db / 20)) == pytest.approx(10 ** (5 / 3), rel=1e-12)


def test_low_pass_corner_just_inside_band():
    corner = FREQS[-1] / 1.01 / math.sqrt(DROP - 1)
    assert low_pass_corner(FREQS, low_pass(FREQS, corner)) == pytest.approx(
        low_pass_crossing(corner, FREQS[0]), rel=1e-3
    )


def test_low_pass_corner_just_past_band_fails():
    corner = FREQS[-1] * 1.01 / math.sqrt(DROP - 1)
    with pytest.raises(ValueError, match="stays within 3 dB"):
        low_pass_corner(FREQS, low_pass(FREQS, corner))


def test_low_pass_corner_of_rising_gain_fails():
    with pytest.raises(ValueError, match="stays within 3 dB"):
        low_pass_corner(FREQS, high_pass(FREQS, 1e6))


# HIGH PASS
def test_high_pass_corner_of_first_order_response():
    corner = 200e6
    expected = high_pass_crossing(corner, FREQS[-1])
    assert expected == pytest.approx(1.00238 * corner, rel=1e-5)
    assert high_pass_corner(FREQS, high_pass(FREQS, corner)) == pytest.approx(expected, rel=1e-3)


def test_high_pass_corner_takes_highest_crossing():
    # From the top, -3 dB lies halfway from -5 dB at 100 Hz to -1 dB at 1 kHz on log frequency
    freqs = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    levels_db = np.array([-10.0, -1.0, -5.0, -1.0, 0.0])
    assert high_pass_corner(freqs, 10 ** (levels_db / 20)) == pytest.approx(10**2.5, rel=1e-12)


def test_high_pass_corner_just_inside_band():
    corner = FREQS[0] * 1.01 * math.sqrt(DROP - 1)
    assert high_pass_corner(FREQS, high_pass(FREQS, corner)) == pytest.approx(
        high_pass_crossing(corner, FREQS[-1]), rel=1e-3
    )


def test_high_pass_corner_just_past_band_fails():
    corner = FREQS[0] / 1.01 * math.sqrt(DROP - 1)
    with pytest.raises(ValueError, match="stays within 3 dB"):
        high_pass_corner(FREQS, high_pass(FREQS, corner))


# ZERO AND POLE
def test_fit_zero_below_pole():
    k, fz, fp = fit_zero_pole(BAND, zero_pole(BAND, 0.9, 50e6, 200e6))
    assert (k, fz, fp) == pytest.approx((0.9, 50e6, 200e6), rel=1e-9)


def test_fit_zero_above_pole():
    k, fz, fp = fit_zero_pole(BAND, zero_pole(BAND, 0.9, 200e6, 50e6))
    assert (k, fz, fp) == pytest.approx((0.9, 200e6, 50e6), rel=1e-9)


@pytest.mark.parametrize(
    "ratio, message",
    [
        (lambda f: 0.9 * (1 - 1j * f / 50e6) / (1 + 1j * f / 200e6), "negative zero"),
        (lambda f: 0.9 * (1 + 1j * f / 50e6) / (1 - 1j * f / 200e6), "negative pole"),
        (lambda f: 0.9 / (1 + 1j * f / 200e6), "zero at infinity"),
        (lambda f: 0.9 * (1 + 1j * f / 50e6), "pole at infinity"),
        (lambda f: np.full(f.shape, 0.9 + 0j), "neither is determined"),
        (lambda f: np.zeros(f.shape, dtype=complex), "zero at every frequency"),
    ],
    ids=["negative zero", "negative pole", "no zero", "no pole", "flat", "zero ratio"],
)
def test_fit_without_zero_and_pole_fails(ratio, message):
    with pytest.raises(ValueError, match=message):
        fit_zero_pole(BAND, ratio(BAND))


# BAD INPUT
GOOD = np.array([1e6, 2e6, 4e6, 8e6])
VALUES = zero_pole(GOOD, 0.9, 50e6, 200e6)
BAD_INPUTS = {
    "empty": ([], [], "empty"),
    "mismatched": (GOOD, VALUES[:3], "against"),
    "one point": (GOOD[:1], VALUES[:1], "not a sweep"),
    "two-dimensional": (GOOD.reshape(2, 2), VALUES.reshape(2, 2), "one-dimensional"),
    "nan frequency": (np.array([1e6, np.nan, 4e6, 8e6]), VALUES, "not finite"),
    "infinite value": (GOOD, np.array([VALUES[0], np.inf, VALUES[2], VALUES[3]]), "not finite"),
    "nan value": (GOOD, np.array([VALUES[0], VALUES[1], complex(np.nan, 0), VALUES[3]]), "not finite"),
    "repeated frequency": (np.array([1e6, 2e6, 2e6, 8e6]), VALUES, "do not increase"),
    "falling frequency": (GOOD[::-1], VALUES, "do not increase"),
    "zero frequency": (np.array([0.0, 2e6, 4e6, 8e6]), VALUES, "positive"),
    "complex frequency": (GOOD.astype(complex), VALUES, "real numbers"),
    "text value": (GOOD, np.array(["1", "2", "3", "4"]), "numbers"),
}


@pytest.mark.parametrize("function", [low_pass_corner, high_pass_corner, fit_zero_pole])
@pytest.mark.parametrize("case", BAD_INPUTS, ids=list(BAD_INPUTS))
def test_bad_input_fails(function, case):
    freqs, values, message = BAD_INPUTS[case]
    with pytest.raises(ValueError, match=message):
        function(freqs, values)


@pytest.mark.parametrize("function", [low_pass_corner, high_pass_corner])
def test_corner_of_gain_that_reaches_zero_fails(function):
    with pytest.raises(ValueError, match="zero at some frequency"):
        function(GOOD, np.array([1.0, 0.5, 0.0, 0.1]))
