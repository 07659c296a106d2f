import numpy as np

CORNER_DROP_DB = 3.0

# A zero or pole whose term f/fz stays under a millionth at the top of the band changes
# the ratio less than the fit can resolve, so the fit takes it as absent (at infinity).
ABSENT_TERM = 1e-6


def _sweep(freqs, values, name):
    freqs = np.asarray(freqs)
    values = np.asarray(values)
    if freqs.ndim != 1 or values.ndim != 1:
        raise ValueError(f"frequencies and {name} must be one-dimensional")
    if freqs.size == 0 or values.size == 0:
        raise ValueError(f"frequencies or {name} are empty")
    if freqs.size != values.size:
        raise ValueError(f"{freqs.size} frequencies against {values.size} values of {name}")
    if freqs.size < 2:
        raise ValueError("one frequency is not a sweep")
    if np.iscomplexobj(freqs) or not np.issubdtype(freqs.dtype, np.number):
        raise ValueError("frequencies must be real numbers")
    if not np.issubdtype(values.dtype, np.number):
        raise ValueError(f"{name} must be numbers")
    freqs = freqs.astype(float)
    if not np.all(np.isfinite(freqs)) or not np.all(np.isfinite(values)):
        raise ValueError(f"frequencies or {name} hold values that are not finite")
    if freqs[0] <= 0:
        raise ValueError(f"frequencies must be positive, the first is {freqs[0]:g}")
    if np.any(np.diff(freqs) <= 0):
        index = int(np.argmax(np.diff(freqs) <= 0))
        raise ValueError(f"frequencies do not increase at {freqs[index]:g} Hz, followed by {freqs[index + 1]:g} Hz")
    return freqs, values


def _magnitude_db(values, name):
    magnitude = np.abs(values).astype(float)
    if np.any(magnitude == 0):
        raise ValueError(f"{name} is zero at some frequency, so it has no level in dB")
    return 20 * np.log10(magnitude)


def _crossing(freqs, level_db, lower, upper):
    """Frequency between two points where the dB curve meets level_db, on log frequency."""
    f_lower, f_upper = np.log10(freqs[lower[0]]), np.log10(freqs[upper[0]])
    fraction = (level_db - lower[1]) / (upper[1] - lower[1])
    return float(10 ** (f_lower + fraction * (f_upper - f_lower)))


def low_pass_corner(freqs, gain):
    """Frequency where |gain| first falls 3 dB under its level at the lowest frequency (Hz)."""
    freqs, gain = _sweep(freqs, gain, "gain")
    level_db = _magnitude_db(gain, "gain")
    target = level_db[0] - CORNER_DROP_DB

    below = np.nonzero(level_db <= target)[0]
    if below.size == 0:
        raise ValueError(
            f"gain stays within {CORNER_DROP_DB:g} dB of its level at {freqs[0]:g} Hz up to {freqs[-1]:g} Hz"
        )
    index = int(below[0])
    return _crossing(freqs, target, (index - 1, level_db[index - 1]), (index, level_db[index]))


def high_pass_corner(freqs, gain):
    """Frequency where |gain| rises to 3 dB under its level at the highest frequency (Hz).

    The search runs down from the top, so the corner is the highest such crossing.
    """
    freqs, gain = _sweep(freqs, gain, "gain")
    level_db = _magnitude_db(gain, "gain")
    target = level_db[-1] - CORNER_DROP_DB

    below = np.nonzero(level_db <= target)[0]
    if below.size == 0:
        raise ValueError(
            f"gain stays within {CORNER_DROP_DB:g} dB of its level at {freqs[-1]:g} Hz down to {freqs[0]:g} Hz"
        )
    index = int(below[-1])
    return _crossing(freqs, target, (index, level_db[index]), (index + 1, level_db[index + 1]))


def fit_zero_pole(freqs, ratio):
    """Least-squares k, fz and fp of ratio(f) = k (1 + j f/fz) / (1 + j f/fp), frequencies in Hz.

    ratio (1 + j f/fp) = k + j f k/fz is linear in k, k/fz and 1/fp. Its real and
    imaginary parts are solved together as one real system.
    """
    freqs, ratio = _sweep(freqs, ratio, "ratio")
    ratio = ratio.astype(complex)
    ones = np.ones_like(freqs)
    zeros = np.zeros_like(freqs)

    # UNKNOWNS k, k/fz, 1/fp
    real_rows = np.column_stack([ones, zeros, freqs * ratio.imag])
    imaginary_rows = np.column_stack([zeros, freqs, -freqs * ratio.real])
    matrix = np.vstack([real_rows, imaginary_rows])
    target = np.concatenate([ratio.real, ratio.imag])

    # Scaling each column to unit size keeps the Hz-sized columns from swamping k.
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise ValueError("ratio is zero at every frequency")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < 3:
        raise ValueError("ratio fits a zero equal to its pole at any frequency, so neither is determined")
    k, k_over_fz, inverse_fp = solution / scale

    top = freqs[-1]
    if k == 0:
        raise ValueError("fit gives k = 0, so the ratio has no zero to place")
    fz = _fitted_frequency(k_over_fz / k, top, "zero")
    fp = _fitted_frequency(inverse_fp, top, "pole")
    return float(k), fz, fp


def _fitted_frequency(inverse, top, name):
    if not np.isfinite(inverse):
        raise ValueError(f"fit gives a {name} frequency that is not finite")
    if abs(inverse) * top < ABSENT_TERM:
        raise ValueError(f"fit puts the {name} at infinity (beyond {top / ABSENT_TERM:g} Hz)")
    if inverse < 0:
        raise ValueError(f"fit gives a negative {name} frequency, {1 / inverse:g} Hz")
    return float(1 / inverse)
