import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lode_sizer.measure import fit_zero_pole, high_pass_corner, low_pass_corner
from lode_sizer.spice import SpiceError, run_deck, stopping_children

CELL = "ctle_core"
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VSH", "IBF", "IBB", "IBD", "IBX")
BENCH_NETS = {port: port.lower() for port in PORTS} | {"VSS": "0"}
SHUNT = "XMSH"
MOSFET_MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)
QUANTITIES = ("id", "gm", "gds", "vgs", "vds", "vsb")
MODEL_QUANTITIES = ("id", "gm", "gds", "vgs", "vds")  # the model has no vsb, which comes from the nodes

ROOT = Path(__file__).resolve().parents[1]
LARGE_BENCH = ROOT / "benches" / "ctle_core_large.sp"

# BENCH CONDITIONS
VDD = 1.8
UNIT_CURRENT = 37.5e-6
SETTINGS = {  # boost and dummy tail currents in units
    "zero": (0.0, 1.0),
    "half": (0.5, 0.5),
    "full": (1.0, 0.0),
}
SWEEP = "dec 40 1k 100g"
BOOST_FREQUENCY = 625e6
FIT_BAND = (5e6, 400e6)
PARALLEL_DECKS = 2


# NETLIST
def read_core(netlist):
    """MOSFETs of the core as {instance: (model, polarity, (d, g, s, b))}, nets named as in the netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"netlist {netlist} not found (make netlist builds it)")

    lines = []
    for raw in netlist.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    body = None
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1] == CELL:
            ports = tuple(token.upper() for token in tokens[2:])
            if ports != PORTS:
                raise SpiceError(f"{netlist}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
            body = []
        elif keyword == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(tokens)
    if body is None:
        raise SpiceError(f"{netlist} holds no .subckt {CELL}")

    devices = {}
    for tokens in body:
        if not tokens[0].upper().startswith("X") or len(tokens) < 6:
            continue
        match = MOSFET_MODEL.fullmatch(tokens[5])
        if match:
            polarity = 1.0 if match.group(1).lower() == "n" else -1.0
            devices[tokens[0].upper()] = (tokens[5].lower(), polarity, tuple(tokens[1:5]))
    if SHUNT not in devices:
        raise SpiceError(f"{netlist}: {CELL} has no shunt {SHUNT}, so shunt_on cannot be measured")
    return devices


def bench_net(net):
    return BENCH_NETS.get(net.upper(), f"xdut.{net.lower()}")


def device_vector(instance, model, quantity):
    return f"@m.xdut.{instance.lower()}.m{model}[{quantity}]"


# DECKS
def header(title, models, netlist):
    return "\n".join([
        title,
        f'.lib "{models}" tt',
        ".temp 27",
        f".param vdd={VDD}",
        f'.include "{Path(netlist).resolve()}"',
        "",
    ])


def testbench():
    return f"""
.param iunit = {UNIT_CURRENT}

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm vsh ibf ibb ibd ibx {CELL}

* SUPPLY, COMMON MODE AND SHUNT GATE
VDD vdd 0 {{vdd}}
VCM vcm 0 {{vdd-0.4}}
VINCM incm 0 {{vdd-0.4}}
VSH vsh 0 {{vdd}}

* DIFFERENTIAL SOURCE, 100 OHM PER SIDE
VSIGP sigp incm dc 0 ac 0.5
VSIGN sign incm dc 0 ac 0.5 180
RSP sigp inp 100
RSN sign inn 100

* OUTPUT LOAD AND TEST CURRENT
* IZ is off until the output impedance run, and then drives OUTP against OUTN.
CLP outp 0 100f
CLN outn 0 100f
IZ outn outp dc 0 ac 0

* BIAS INPUTS
IBF 0 ibf {{iunit}}
IBX 0 ibx {{iunit}}
IBB 0 ibb 0
IBD 0 ibd {{iunit}}
"""


def setting_lines(setting, vsh):
    boost, dummy = SETTINGS[setting]
    return [
        f"alter ibb dc = {boost * UNIT_CURRENT:.6g}",
        f"alter ibd dc = {dummy * UNIT_CURRENT:.6g}",
        f"alter vsh dc = {vsh:g}",
    ]


def node_name(index):
    return f"node{index}"


def op_deck(models, netlist, devices):
    nets = sorted({net for _, _, terminals in devices.values() for net in terminals if bench_net(net) != "0"})
    lines = [header("ctle_core operating points at tt", models, netlist), testbench(), ".control"]
    for setting in ("zero", "full"):
        lines += [f"* {setting.upper()} BOOST-TAIL CURRENT, VSH = VDD", *setting_lines(setting, VDD), "op"]
        names = []
        for index, net in enumerate(nets):
            names.append(f"{setting}_{node_name(index)}")
            lines.append(f"let {names[-1]} = v({bench_net(net)})")
        lines.append("print " + " ".join(names))
        for instance, (model, _, _) in devices.items():
            names = []
            for quantity in MODEL_QUANTITIES:
                names.append(f"{setting}_{instance.lower()}_{quantity}")
                lines.append(f"let {names[-1]} = {device_vector(instance, model, quantity)}")
            lines.append("print " + " ".join(names))
        lines.append("")
    model = devices[SHUNT][0]
    lines += [
        "* SHUNT FULLY ON",
        *setting_lines("zero", 0.0),
        "op",
        f"let shunt_on_gds = {device_vector(SHUNT, model, 'gds')}",
        "print shunt_on_gds",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), nets


def ac_deck(models, netlist):
    gain = "(v(outp) - v(outn))/(v(sigp) - v(sign))"
    lines = [header("ctle_core small-signal response at tt", models, netlist), testbench(), ".control"]
    lines += ["set wr_singlescale", "set wr_vecnames", ""]
    for setting, vsh, label in (("zero", VDD, "zero_max"), ("zero", 0.0, "zero_min"),
                                ("half", VDD, "half_max"), ("full", VDD, "full_max")):
        lines += [f"* GAIN, {label.upper()}", *setting_lines(setting, vsh), f"ac {SWEEP}", f"let gain = {gain}"]
        if label == "full_max":
            lines.append("let gate = (v(xdut.gbp) - v(xdut.gbn))/(v(inp) - v(inn))")
            lines.append(f"wrdata {label}.txt gain gate")
        else:
            lines.append(f"wrdata {label}.txt gain")
        lines += [f"let rows_{label} = length(frequency)", f"print rows_{label}", ""]

    lines += [
        "* GAIN AT THE BOOST FREQUENCY, FULL_MAX",
        f"ac lin 1 {BOOST_FREQUENCY:g} {BOOST_FREQUENCY:g}",
        f"let gain_boost_db = db({gain})",
        "print gain_boost_db",
        "",
        "* OUTPUT IMPEDANCE, ZERO_MAX, INPUTS AT REST",
        "alter @vsigp[acmag] = 0",
        "alter @vsign[acmag] = 0",
        "alter @iz[acmag] = 1",
        *setting_lines("zero", VDD),
        f"ac {SWEEP}",
        "let impedance = v(outp) - v(outn)",
        "wrdata impedance.txt impedance",
        "let rows_impedance = length(frequency)",
        "print rows_impedance",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def large_deck(models, netlist):
    # Below our own title the bench's title line would be read as an element, so it is kept as a comment.
    title, body = LARGE_BENCH.read_text().split("\n", 1)
    return header("ctle_core large-signal compression at tt", models, netlist) + f"* {title}\n" + body


# RESULTS
def read_sweep(path, columns, rows):
    """Frequencies and complex columns written by wrdata with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    expected = ["frequency"] + [name for name in columns for _ in range(2)]
    if names != expected:
        raise SpiceError(f"{path.name}: columns {' '.join(names) or 'none'}, expected {' '.join(expected)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"{path.name}: unparsable line ({error})") from error
    if data.shape != (rows, len(expected)):
        found = " by ".join(str(size) for size in data.shape)
        raise SpiceError(f"{path.name}: {found} values, expected {rows} rows of {len(expected)}")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} holds values that are not finite")
    freqs = data[:, 0]
    return freqs, {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(columns)}


def operating_points(figures, devices, nets):
    result = {}
    for setting in ("zero", "full"):
        voltages = {net: figures[f"{setting}_{node_name(index)}"] for index, net in enumerate(nets)}
        voltages |= {net: 0.0 for _, _, terminals in devices.values() for net in terminals if bench_net(net) == "0"}
        points = {}
        for instance, (_, polarity, (_, _, source, body)) in devices.items():
            values = {quantity: figures[f"{setting}_{instance.lower()}_{quantity}"] for quantity in MODEL_QUANTITIES}
            values["vsb"] = voltages[source] - voltages[body]
            if polarity < 0:
                values = {quantity: abs(value) for quantity, value in values.items()}
            points[instance[1:]] = {quantity: values[quantity] for quantity in QUANTITIES}
        result[setting] = points
    result["shunt_on"] = abs(figures["shunt_on_gds"])
    return result


def small_signal(folder, figures):
    def sweep(label, columns=("gain",)):
        return read_sweep(folder / f"{label}.txt", columns, int(figures[f"rows_{label}"]))

    def measured(name, function, *arguments):
        try:
            return function(*arguments)
        except ValueError as error:
            raise SpiceError(f"{name}: {error}") from error

    freqs, zero_max = sweep("zero_max")
    others = {
        "zero_min": sweep("zero_min"),
        "half_max": sweep("half_max"),
        "full_max": sweep("full_max", ("gain", "gate")),
        "impedance": sweep("impedance", ("impedance",)),
    }
    for label, (other_freqs, _) in others.items():
        if not np.array_equal(other_freqs, freqs):
            raise SpiceError(f"{label} sweep has other frequencies than zero_max")
    zero_min, half_max, full_max, impedance = (columns for _, columns in others.values())

    # 1 kHz is the first point of every sweep
    def db(value):
        return 20 * math.log10(abs(value))

    result = {
        "dc_gain_max_db": db(zero_max["gain"][0]),
        "dc_gain_min_db": db(zero_min["gain"][0]),
    }
    result["gain_range_db"] = result["dc_gain_max_db"] - result["dc_gain_min_db"]
    result["bw_zero_max_hz"] = measured("bw_zero_max_hz", low_pass_corner, freqs, zero_max["gain"])

    # The differential impedance is both sides in series about the virtual ground between
    # them, so each side is half of it. Its pole is the pole of either side.
    result["output_pole_hz"] = measured("output_pole_hz", low_pass_corner, freqs, impedance["impedance"])
    result["output_resistance_ohm"] = impedance["impedance"][0].real / 2

    result["fp_hz"] = measured("fp_hz", high_pass_corner, freqs, full_max["gate"])

    band = (freqs >= FIT_BAND[0]) & (freqs <= FIT_BAND[1])
    for setting, response in (("half", half_max), ("full", full_max)):
        _, fz, fp = measured(f"fz_{setting}_hz and fp_{setting}_hz", fit_zero_pole,
                             freqs[band], response["gain"][band] / zero_max["gain"][band])
        result[f"fz_{setting}_hz"] = fz
        result[f"fp_{setting}_hz"] = fp

    result["boost_full_db"] = figures["gain_boost_db"] - db(full_max["gain"][0])
    return result


def missing_values(results, path=()):
    if isinstance(results, dict):
        return [name for key, value in results.items() for name in missing_values(value, path + (key,))]
    try:
        finite = math.isfinite(results)
    except TypeError:
        finite = False
    return [] if finite else [".".join(path)]


# RUN
def simulate_core(netlist, folder, models, ngspice="ngspice"):
    """Operating points, small-signal figures and compression of the core at tt, as {"op", "ac", "large"}.

    Currents are in A, conductances in S, voltages in V, frequencies in Hz, resistances in ohm
    and gains in dB. The pfet's operating point is given in magnitudes.
    """
    start = time.monotonic()
    devices = read_core(netlist)
    if not Path(models).is_file():
        raise SpiceError(f"model library {models} not found")
    if shutil.which(ngspice) is None:
        raise SpiceError(f"ngspice not found ({ngspice!r} is not an executable on PATH)")
    folder = Path(folder)

    def prepare(name, text):
        deck_folder = folder / name
        if deck_folder.exists():
            shutil.rmtree(deck_folder)
        deck_folder.mkdir(parents=True)
        deck = deck_folder / "deck.sp"
        deck.write_text(text)
        return deck, deck_folder

    op_text, nets = op_deck(models, netlist, devices)
    op_expected = [f"{setting}_{node_name(index)}" for setting in ("zero", "full") for index in range(len(nets))]
    op_expected += [f"{setting}_{instance.lower()}_{quantity}" for setting in ("zero", "full")
                    for instance in devices for quantity in MODEL_QUANTITIES]
    op_expected.append("shunt_on_gds")
    labels = ("zero_max", "zero_min", "half_max", "full_max", "impedance")
    decks = {
        "large": (large_deck(models, netlist), ("compression_db", "compression_vsh_v")),
        "op": (op_text, op_expected),
        "ac": (ac_deck(models, netlist), [f"rows_{label}" for label in labels] + ["gain_boost_db"]),
    }

    def run(name):
        text, expected = decks[name]
        deck, deck_folder = prepare(name, text)
        began = time.monotonic()
        figures = run_deck(deck, deck_folder, expected=expected, ngspice=ngspice)
        print(f"coresim: {name} deck done in {time.monotonic() - began:.1f} s ({deck_folder})", flush=True)
        return figures

    with ThreadPoolExecutor(max_workers=PARALLEL_DECKS) as pool, stopping_children():
        futures = {name: pool.submit(run, name) for name in decks}
        figures = {}
        failures = []
        for name, future in futures.items():
            try:
                figures[name] = future.result()
            except SpiceError as error:
                failures.append(f"{name} deck: {error}")
    if failures:
        raise SpiceError("; ".join(failures))

    results = {
        "op": operating_points(figures["op"], devices, nets),
        "ac": small_signal(folder / "ac", figures["ac"]),
        "large": {name: figures["large"][name] for name in ("compression_db", "compression_vsh_v")},
    }
    missing = missing_values(results)
    if missing:
        raise SpiceError(f"no finite value for {', '.join(missing)}")
    print(f"coresim: done in {time.monotonic() - start:.1f} s", flush=True)
    return results
