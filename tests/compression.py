import math

# BENCH CONDITIONS, AS BOTH LARGE-SIGNAL WRAPPERS SET THEM
INPUT_PEAK = 0.2
LARGEST_STEP = 0.025


def sweep(vdd):
    """The control voltages of a sweep from 0 to VDD in equal steps of at most LARGEST_STEP."""
    steps = math.ceil(vdd / LARGEST_STEP - 1e-6)
    return [vdd * point / steps for point in range(steps + 1)]


def compression_db(limit):
    """Secant gain of a tanh stage with limit voltage `limit` at INPUT_PEAK, against its slope."""
    ratio = INPUT_PEAK / limit
    return 20 * math.log10(ratio / math.tanh(ratio))


def limit_voltage(values, control, point):
    """The tanh stand-in's limit voltage, least at the control voltage named control_least."""
    return values["vs"] * (1 + values["curve"] * (point - values[f"{control}_least"]) ** 2)


def expected_figures(values, control, vdd=1.8):
    points = sweep(vdd)
    compressions = [compression_db(limit_voltage(values, control, point)) for point in points]
    worst = max(range(len(points)), key=lambda point: compressions[point])
    return {
        "compression_db": compressions[worst],
        f"compression_{control}_v": points[worst],
        "compression_max_gain_db": compressions[-1],
        "compression_min_gain_db": compressions[0],
    }
