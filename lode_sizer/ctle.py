import io
import json
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import __version__
from .files import read_record, replace_files, write_atomically
from .gmid import Table, TableError, check_table
from .kit import KitError, add_arguments, model_file
from .passives import PassiveError, Passives
from .sizing import CORNERS, Core, Sizes, SizingError, Solver, decibels, load_design
from .spice import SpiceError
from .xschem import SchematicError, edit_sizes, read_instances

RECORD_FORMAT = 1
AGREEMENT = 0.15  # gm and ID of every device
AGREEMENT_HEADING = "## Agreement with ngspice at tt"

# Figures held to the tt simulation: (record key, simulated key, kind, tolerance).
# A figure in dB is held in dB, a frequency as a ratio.
FIGURE_CHECKS = (
    ("dc_gain_max_db", "dc_gain_max_db", "db", 1.0),
    ("dc_gain_min_db", "dc_gain_min_db", "db", 1.0),
    ("gain_range_db", "gain_range_db", "db", 1.0),
    ("fp_hz", "fp_full_hz", "ratio", 0.2),
    ("fz_half_hz", "fz_half_hz", "ratio", 0.2),
    ("fz_full_hz", "fz_full_hz", "ratio", 0.2),
    ("output_pole_tt_hz", "output_pole_hz", "ratio", 0.2),
    ("bandwidth_tt_hz", "bw_zero_max_hz", "ratio", 0.2),
    ("compression_tt_db", "compression_db", "ratio", 0.25),
)


class CheckError(RuntimeError):
    pass


# RECORD
def instances(design, sizes):
    """W, L and nf of every sized instance, as the schematic holds them."""
    roles = design.roles
    flat, boost, cross, tail, shunt = (roles[name] for name in ("flat", "boost", "cross", "tail", "shunt"))

    def fet(role, nf):
        return {"model": role.device, "W": round(nf * role.finger, 4), "L": role.length, "nf": int(nf)}

    boost_nf = round(sizes.boost_width / boost.finger)
    cross_nf = round(sizes.cross_width / cross.finger)
    shunt_nf = round(sizes.shunt_width / shunt.finger)
    result = {}
    for name in flat.instances:
        result[name] = fet(flat, sizes.flat_nf)
    for name in boost.instances:
        result[name] = fet(boost, boost_nf)
    for name in cross.instances:
        result[name] = fet(cross, cross_nf)
    tails = {"MTFP": sizes.flat_units, "MTFN": sizes.flat_units, "MTB": sizes.boost_units,
             "MTD": sizes.boost_units, "MTX": sizes.cross_units}
    for name in tail.instances:
        result[name] = fet(tail, tails.get(name, 1))
    for name in shunt.instances:
        result[name] = fet(shunt, shunt_nf)
    passives = design.passives
    for name in passives["load"]:
        result[name] = {"model": "res_high_po_1p41", "L": round(sizes.rl_length, 2)}
    result[passives["degeneration"]] = {"model": "res_high_po_1p41", "L": round(sizes.rdeg_length, 2)}
    for name in passives["gate_bias"]:
        result[name] = {"model": "res_high_po_1p41", "L": round(float(sizes.rb_length), 2)}
    for name in passives["coupling"]:
        result[name] = {"model": "cap_mim_m3_1", "W": sizes.cb_side, "L": sizes.cb_side}
    return result


# role and setting of each instance's prediction: the state in which it conducts
PREDICTED = {
    "M1P": ("flat", "zero"), "M1N": ("flat", "zero"),
    "M2P": ("boost", "full"), "M2N": ("boost", "full"),
    "M4P": ("dummy", "zero"), "M4N": ("dummy", "zero"),
    "M3P": ("cross", "zero"), "M3N": ("cross", "zero"),
    "MTFP": ("flat_tail", "zero"), "MTFN": ("flat_tail", "zero"),
    "MTB": ("boost_tail", "full"), "MTD": ("dummy_tail", "zero"), "MTX": ("cross_tail", "zero"),
    "MDF": ("diode", "zero"), "MDX": ("diode", "zero"), "MDD": ("diode", "zero"), "MDB": ("diode", "full"),
}


def rounded(value, digits=6):
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, float) or hasattr(value, "dtype"):
        value = float(value)
        return float(f"{value:.{digits}g}")
    return value


def device_predictions(solver, sizes):
    core = solver.core
    tt = CORNERS["tt"]
    points = {"zero": core.bias(sizes, tt, 0.0), "full": core.bias(sizes, tt, 1.0)}
    result = {}
    for name, (role, setting) in PREDICTED.items():
        device = points[setting]["devices"][role]
        result[name] = {"role": role, "setting": setting} | {
            key: rounded(device[key]) for key in ("id", "gm", "gm_id", "gds", "vgs", "vds", "vsb")}
    conductance = core.channel(tt, sizes.shunt_width, points["zero"]["vout"], 0.0)
    result["MSH"] = {"role": "shunt", "setting": "zero, VSH = 0", "id": 0.0, "gds": rounded(conductance),
                     "vgs": rounded(points["zero"]["vout"]), "vds": 0.0,
                     "vsb": rounded(tt.vdd - points["zero"]["vout"])}
    return result


def build_record(design, solver, sizes, figures, iterations, tables):
    core = solver.core
    tt = CORNERS["tt"]
    record = {
        "format": RECORD_FORMAT,
        "cell": design.cell,
        "generator": f"lode-sizer {__version__} size ctle",
        "design": str(design.path),
        "tables": {name: {"corner": table.meta["corner"], "ngspice": table.meta["ngspice"]}
                   for name, table in sorted(tables.items())},
        "instances": instances(design, sizes),
        "sizes": {key: (float(value) if isinstance(value, float) or hasattr(value, "dtype") else value)
                  for key, value in asdict(sizes).items()},
        "choices": rounded({
            "bias_units_per_side": sizes.units,
            "flat_tail_units": sizes.flat_units,
            "boost_tail_units": sizes.boost_units,
            "cross_tail_units": sizes.cross_units,
            "rl_ohm": core.resistance(tt, sizes.rl_length) / 2,
            "rdeg_ohm": core.resistance(tt, sizes.rdeg_length),
            "rb_ohm": core.resistance(tt, sizes.rb_length),
            "cb_farad": core.capacitance(tt, sizes.cb_side),
            "iterations": iterations,
        }),
        "devices": device_predictions(solver, sizes),
        "figures": rounded(figures),
        "targets": design.targets,
    }
    return record


def write_text(path, text):
    write_atomically(path, text.encode())


def load_record(path):
    record = read_record(path, RECORD_FORMAT, "sizing record", "`lode-sizer size ctle` writes it", CheckError)
    for key in ("instances", "devices", "figures"):
        if not isinstance(record.get(key), dict):
            raise CheckError(f"{path}: the record has no {key}")
    return record


# REPORT
def beyond_line(beyond):
    if not beyond:
        return "No bias point lies beyond the tables' VSB axis."
    parts = ", ".join(f"{name} up to {value:.3f} V" for name, value in sorted(beyond.items()))
    return (f"Some tail nodes, at rest or at the largest input, sit above the tables' highest VSB of 0.6 V "
            f"and are read there ({parts}), which leaves out that part of their body effect.")


def si(value, unit):
    prefixes = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))
    if value == 0:
        return f"0 {unit}"
    for scale, prefix in prefixes:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def report(record, command, agreement=None):
    figures = record["figures"]
    choices = record["choices"]
    lines = [
        "# Sizing of the equalizer core",
        "",
        f"Written by `{command}` ({record['generator']}) from {record['design']} and the gm/ID tables "
        f"{', '.join(sorted(record['tables']))}. Every figure below is a prediction of the tool. "
        "The devices are predicted at tt with ideal bias currents, as the core bench drives them.",
        "",
        "## Sizes",
        "",
        "| Instance | Model | W (um) | L (um) | nf |",
        "|---|---|---|---|---|",
    ]
    for name, entry in record["instances"].items():
        lines.append(f"| {name} | {entry['model']} | {entry.get('W', '')} | {entry['L']} | {entry.get('nf', '')} |")
    lines += [
        "",
        f"RL is {choices['rl_ohm']:.1f} ohm per side, Rdeg {choices['rdeg_ohm']:.1f} ohm, Rb {choices['rb_ohm']:.1f} ohm "
        f"and Cb {choices['cb_farad'] * 1e15:.1f} fF at tt. Each side carries {choices['bias_units_per_side']} bias units "
        f"({choices['flat_tail_units']} in each flat tail, {choices['boost_tail_units']} in the boost or dummy tail and "
        f"{choices['cross_tail_units']} in the cross-coupled tail). The widths settled to 1 % in {choices['iterations']} iterations.",
        "",
        "## Predicted operating points at tt",
        "",
        "| Instance | Role | Setting | ID | gm | gm/ID | VGS | VDS | VSB |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, device in record["devices"].items():
        if device["role"] == "shunt":
            lines.append(f"| {name} | shunt | {device['setting']} | 0 | conductance {si(device['gds'], 'S')} | | "
                         f"{device['vgs']:.3f} V | 0 | {device['vsb']:.3f} V |")
            continue
        lines.append(f"| {name} | {device['role']} | {device['setting']} | {si(device['id'], 'A')} | {si(device['gm'], 'S')} | "
                     f"{device['gm_id']:.2f} | {device['vgs']:.3f} V | {device['vds']:.3f} V | {device['vsb']:.3f} V |")
    shares = figures["drop_shares_v"]
    lines += [
        "",
        "## Predicted figures",
        "",
        "| Figure | tt | ss_hot_lowv |",
        "|---|---|---|",
        f"| DC gain, VSH = VDD and VSH = 0 | {figures['dc_gain_max_db']:.2f} dB, {figures['dc_gain_min_db']:.2f} dB | |",
        f"| output pole, without and with the last layout's wiring | {si(figures['output_pole_tt_hz'], 'Hz')}, "
        f"{si(figures['output_pole_tt_wired_hz'], 'Hz')} | {si(figures['output_pole_ss_hot_lowv_hz'], 'Hz')}, "
        f"{si(figures['output_pole_ss_hot_lowv_wired_hz'], 'Hz')} |",
        f"| bandwidth at zero boost, without and with wiring | {si(figures['bandwidth_tt_hz'], 'Hz')}, "
        f"{si(figures['bandwidth_tt_wired_hz'], 'Hz')} | {si(figures['bandwidth_ss_hot_lowv_hz'], 'Hz')}, "
        f"{si(figures['bandwidth_ss_hot_lowv_wired_hz'], 'Hz')} |",
        f"| boost at 625 MHz, zero and full boost-tail current | {figures['boost_zero_tt_db']:.2f} dB, "
        f"{figures['boost_full_tt_db']:.2f} dB | {figures['boost_zero_ss_hot_lowv_db']:.2f} dB, {figures['boost_full_ss_hot_lowv_db']:.2f} dB |",
        f"| boost range, with wiring | {figures['boost_range_tt_wired_db']:.2f} dB | {figures['boost_range_ss_hot_lowv_wired_db']:.2f} dB |",
        f"| fp, without and with wiring | {si(figures['fp_hz'], 'Hz')}, {si(figures['fp_wired_hz'], 'Hz')} | |",
        f"| fz at half and full boost-tail current | {si(figures['fz_half_hz'], 'Hz')}, {si(figures['fz_full_hz'], 'Hz')} | |",
        f"| gain range | {figures['gain_range_db']:.2f} dB | {figures['gain_range_ss_hot_lowv_db']:.2f} dB |",
        "",
        f"- The boost ratio r at full boost-tail current is {figures['ratio_full']:.2f}, Cb is {figures['cb_over_cin_wired']:.1f} "
        f"times the boost gate node with its wiring, and gm3 RL is {figures['gm3_rl']:.3f}.",
        f"- The load drop of {figures['drop_v']:.4f} V is shared as {shares['flat']:.4f} V flat, {shares['boost']:.4f} V boost or "
        f"dummy and {shares['cross']:.4f} V cross-coupled. The output common mode is {figures['vout_v']:.3f} V and the "
        f"core draws {si(figures['supply_current_a'], 'A')} at tt.",
        f"- The flat tail node sits at {figures['tail_headroom_v']:.3f} V at rest at ss, -40 C and 1.62 V.",
        "- " + beyond_line(figures.get("vsb_read_at_table_top_v", {})),
        f"- The gain range at ss, -40 C, 1.62 V with high R is {figures['gain_range_ss_cold_lowv_db']:.2f} dB, "
        f"and {figures['gain_range_ff_cold_highv_db']:.2f} dB at ff_cold_highv.",
        "",
        "The compression at 400 mV peak-to-peak, worst over VSH in 25 mV steps, is solved on the tables' ID(VGS) curves:",
        "",
        "| Corner | Compression | At VSH |",
        "|---|---|---|",
    ]
    for name in ("tt", "ss_hot_lowv", "ff_cold_highv", "ss_cold_lowv", "ff_cold_highv_high_r"):
        lines.append(f"| {name} | {figures[f'compression_{name}_db']:.3f} dB | {figures[f'compression_{name}_vsh_v']:.3f} V |")
    lines += [
        "",
        "ss_cold_lowv is ss at -40 C and 1.62 V with high R and C, and ff_cold_highv_high_r is ff at -40 C and 1.98 V with high R and C.",
        "",
        f"![Predicted compression over VSH]({COMPRESSION_PLOT})",
        "",
        "",
    ]
    agreement = agreement or f"{AGREEMENT_HEADING}\n\nNot checked yet. `lode-sizer check ctle` writes this section.\n"
    return "\n".join(lines) + agreement


# COMPRESSION PLOT
COMPRESSION_PLOT = "ctle_compression.png"
CORNER_LABELS = {
    "tt": "tt",
    "ss_hot_lowv": "ss_hot_lowv",
    "ff_cold_highv": "ff_cold_highv",
    "ss_cold_lowv": "ss, -40 C, 1.62 V, high R",
    "ff_cold_highv_high_r": "ff, -40 C, 1.98 V, high R",
}


def draw_compression(curves, target):
    """Predicted compression against the shunt gate voltage, one curve per corner."""
    import matplotlib
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9.0, 4.2), dpi=100)
    FigureCanvasAgg(figure)
    axis = figure.subplots()
    colours = matplotlib.colormaps["viridis"](np.linspace(0.0, 0.9, len(curves)))
    for colour, (name, curve) in zip(colours, curves.items()):
        vsh, value = zip(*curve)
        axis.plot(vsh, value, color=colour, linewidth=1.3, marker=".", markersize=3, label=CORNER_LABELS.get(name, name))
        worst = max(range(len(value)), key=value.__getitem__)
        axis.plot([vsh[worst]], [value[worst]], color=colour, marker="o", markersize=6, linestyle="none")
    axis.axhline(target, color="0.3", linewidth=0.8, linestyle="--", label=f"target {target:g} dB")
    axis.set_xlabel("VSH (V)")
    axis.set_ylabel("compression at 400 mV peak-to-peak (dB)")
    axis.set_xlim(0, 2.0)
    axis.set_ylim(bottom=0)
    axis.grid(True, linewidth=0.5, alpha=0.5)
    axis.legend(fontsize=8, frameon=False, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.suptitle("ctle_core: predicted DC gain compression over the shunt gate voltage", fontsize=11)
    figure.text(0.01, 0.015, "lode-sizer size ctle, large-signal solve on the gm/ID tables, worst point of each corner ringed",
                fontsize=7, color="0.35")
    figure.subplots_adjust(left=0.08, right=0.72, bottom=0.16, top=0.9)
    image = io.BytesIO()
    # without the Software entry the PNG holds only the pixels, so a redraw is byte-identical
    figure.savefig(image, format="png", metadata={"Software": None})
    return image.getvalue()


# SIZE COMMAND
def load_tables(folder, models, pdk):
    """The tables that the corners read, each refused if it is not what its name and the kit say."""
    tables = {}
    for corner in CORNERS.values():
        if corner.table not in tables:
            path = Path(folder) / f"{corner.table}.npz"
            tables[corner.table] = check_table(Table.load(path), path, models, pdk)
    return tables


def kit_inputs(tables_folder, passives_path, models, pdk):
    """The tables and passives of the kit asked for, each refused if it is not."""
    return load_tables(tables_folder, models, pdk), Passives(passives_path).check_kit(models, pdk)


def agreement_of(report_path, record_text, old_record_text):
    """The old report's agreement section while the record is the one it was written for."""
    report_path = Path(report_path)
    if old_record_text != record_text or not report_path.is_file():
        return None
    old = report_path.read_text()
    if AGREEMENT_HEADING not in old:
        return None
    return AGREEMENT_HEADING + old.split(AGREEMENT_HEADING, 1)[1]


def read_text(path):
    path = Path(path)
    return path.read_text() if path.is_file() else None


def size(design_path, tables_folder, passives_path, record_path, report_path, schematic=None,
         pdk_root=None, pdk=None, log=print):
    """Size the core and write the schematic's sizes, the record, the report and the plot.

    Only files whose bytes change are written, all of them or none. Returns the record and
    the schematic's changes as (instance, attribute, old, new).
    """
    started = time.perf_counter()
    models = model_file(pdk_root, pdk)
    design = load_design(design_path)
    schematic = Path(schematic or design.schematic)
    read_instances(schematic)
    tables, passives = kit_inputs(tables_folder, passives_path, models, pdk)
    core = Core(design, tables, passives)
    solver = Solver(core, log)
    sizes, figures, iterations, curves = solver.solve()
    record = build_record(design, solver, sizes, figures, iterations, tables)
    command = "lode-sizer size ctle"

    # WRITE
    schematic_data, changes = edit_sizes(schematic, {name: {key: entry[key] for key in ("W", "L", "nf") if key in entry}
                                                     for name, entry in record["instances"].items()})
    record_text = json.dumps(record, indent=2) + "\n"
    agreement = agreement_of(report_path, record_text, read_text(record_path))
    plot_path = Path(report_path).with_name(COMPRESSION_PLOT)
    contents = {
        schematic: schematic_data,
        Path(record_path): record_text.encode(),
        Path(report_path): report(record, command, agreement).encode(),
        plot_path: draw_compression(curves, design.targets["compression_db"]),
    }
    changed = {path: data for path, data in contents.items() if not path.is_file() or path.read_bytes() != data}
    replace_files(changed)

    for instance, attribute, old, new in changes:
        log(f"size: {instance} {attribute} {old} -> {new}")
    if changed:
        log(f"size: wrote {', '.join(str(path) for path in changed)}")
    else:
        log("size: no size or prediction changed, every file left as it was")
    log(f"size: {time.perf_counter() - started:.1f} s, {core.count} table look-ups")
    return record, changes


# CHECK
def relative_error(predicted, simulated):
    if simulated == 0:
        return math.inf if predicted != 0 else 0.0
    return (predicted - simulated) / abs(simulated)


def compare_devices(record, simulated):
    """Rows of (instance, quantity, predicted, simulated, error) for gm and ID, or the shunt's conductance."""
    rows = []
    for name, device in record["devices"].items():
        if device["role"] == "shunt":
            rows.append((name, "gds", device["gds"], simulated["op"]["shunt_on"],
                         relative_error(device["gds"], simulated["op"]["shunt_on"])))
            continue
        setting = "full" if device["setting"] == "full" else "zero"
        if name not in simulated["op"][setting]:
            raise CheckError(f"the simulation holds no {name}")
        measured = simulated["op"][setting][name]
        for quantity in ("id", "gm"):
            rows.append((name, quantity, device[quantity], measured[quantity],
                         relative_error(device[quantity], measured[quantity])))
    return rows


def worst_row(rows):
    """The row with the largest error magnitude; the first such on a tie."""
    if not rows:
        raise CheckError("nothing to compare")
    return max(rows, key=lambda row: abs(row[4]))


def compare_figures(record, simulated):
    rows = []
    figures = record["figures"]
    measured = simulated["ac"] | simulated["large"]
    for key, sim_key, kind, tolerance in FIGURE_CHECKS:
        if key not in figures:
            raise CheckError(f"the record has no predicted {key}")
        if sim_key not in measured:
            raise CheckError(f"the simulation gave no {sim_key}")
        predicted, value = figures[key], measured[sim_key]
        error = predicted - value if kind == "db" else relative_error(predicted, value)
        rows.append((key, kind, predicted, value, error, tolerance))
    return rows


def agreement_section(device_rows, figure_rows, misses, command, netlist):
    lines = [
        AGREEMENT_HEADING,
        "",
        f"From `{command}`, which simulates {netlist} with ngspice at tt. gm and ID must agree within "
        f"{AGREEMENT * 100:.0f} %. The shunt carries no current, so its conductance at VSH = 0 stands for its gm.",
        "",
        "| Instance | Quantity | Predicted | Simulated | Error |",
        "|---|---|---|---|---|",
    ]
    for name, quantity, predicted, simulated, error in device_rows:
        unit = "A" if quantity == "id" else "S"
        lines.append(f"| {name} | {quantity} | {si(predicted, unit)} | {si(simulated, unit)} | {error * 100:+.1f} % |")
    lines += ["", "| Figure | Predicted | Simulated | Error | Bound |", "|---|---|---|---|---|"]
    for key, kind, predicted, simulated, error, tolerance in figure_rows:
        if kind == "db":
            lines.append(f"| {key} | {predicted:.3f} | {simulated:.3f} | {error:+.2f} dB | {tolerance:g} dB |")
        else:
            lines.append(f"| {key} | {predicted:.4g} | {simulated:.4g} | {error * 100:+.1f} % | {tolerance * 100:.0f} % |")
    lines += ["", "Misses: " + ("; ".join(misses) if misses else "none") + ".", ""]
    return "\n".join(lines)


def repredict(record, design_path, tables_folder, passives_path, models, pdk):
    """The record's device and tt figures predicted again from the tables for the recorded sizes."""
    try:
        sizes = Sizes(**record["sizes"])
    except (KeyError, TypeError) as error:
        raise CheckError(f"the record's sizes are incomplete ({error})") from None
    design = load_design(design_path)
    core = Core(design, *kit_inputs(tables_folder, passives_path, models, pdk))
    solver = Solver(core, log=lambda message: None)
    devices = device_predictions(solver, sizes)
    tt = CORNERS["tt"]
    zero, half, full = (core.response(sizes, tt, fraction, tt.vdd) for fraction in (0.0, 0.5, 1.0))
    low = core.response(sizes, tt, 0.0, 0.0)
    figures = {
        "dc_gain_max_db": decibels(zero["dc_gain"]),
        "dc_gain_min_db": decibels(low["dc_gain"]),
        "fp_hz": full["fp"],
        "fz_half_hz": half["fz"],
        "fz_full_hz": full["fz"],
        "output_pole_tt_hz": zero["f_out"],
        "bandwidth_tt_hz": core.bandwidth(zero),
        "compression_tt_db": core.compression(sizes, tt)["compression_db"],
    }
    figures["gain_range_db"] = figures["dc_gain_max_db"] - figures["dc_gain_min_db"]
    return {"devices": devices, "figures": figures}


def stale(record, fresh):
    """Recorded predictions that the tables no longer give, to 0.1 %."""
    found = []
    for name, device in fresh["devices"].items():
        recorded = record["devices"].get(name, {})
        for quantity in ("id", "gm", "gds"):
            if quantity in device and quantity in recorded:
                if abs(relative_error(recorded[quantity], device[quantity])) > 1e-3:
                    found.append(f"{name} {quantity}")
    for key, value in fresh["figures"].items():
        if key in record["figures"] and abs(relative_error(record["figures"][key], value)) > 1e-3:
            found.append(key)
    return found


def check(record_path, report_path, netlist, folder, design_path, tables_folder, passives_path,
          pdk_root=None, pdk=None, simulate=None, log=print):
    from .coresim import simulate_core

    try:
        models = model_file(pdk_root, pdk)
    except KitError as error:
        raise CheckError(str(error)) from None
    record = load_record(record_path)
    try:
        fresh = repredict(record, design_path, tables_folder, passives_path, models, pdk)
    except (SizingError, TableError, PassiveError) as error:
        raise CheckError(f"the tables give no prediction for the recorded sizes ({error})") from None
    changed = stale(record, fresh)
    simulate = simulate or simulate_core
    simulated = simulate(netlist, folder, models=models)
    device_rows = compare_devices(fresh, simulated)
    figure_rows = compare_figures(fresh, simulated)

    misses = []
    if changed:
        log(f"check: the record differs from the tables' predictions in {', '.join(changed)}  MISS")
        misses.append(f"record differs from the tables in {len(changed)} figure(s)")
    for name, quantity, predicted, value, error in device_rows:
        flag = "" if abs(error) <= AGREEMENT else "  MISS"
        log(f"check: {name:5s} {quantity:3s} predicted {predicted:.4g} simulated {value:.4g} error {error * 100:+6.1f} %{flag}")
        if flag:
            misses.append(f"{name} {quantity} {error * 100:+.1f} %")
    for key, kind, predicted, value, error, tolerance in figure_rows:
        bad = abs(error) > tolerance
        shown = f"{error:+.2f} dB" if kind == "db" else f"{error * 100:+.1f} %"
        log(f"check: {key:18s} predicted {predicted:.4g} simulated {value:.4g} error {shown}{'  MISS' if bad else ''}")
        if bad:
            misses.append(f"{key} {shown}")
    worst = worst_row(device_rows)
    log(f"check: worst device error {worst[0]} {worst[1]} {worst[4] * 100:+.1f} %")

    section = agreement_section(device_rows, figure_rows, misses, "lode-sizer check ctle", netlist)
    report_path = Path(report_path)
    if report_path.is_file():
        text = report_path.read_text()
        head = text.split(AGREEMENT_HEADING)[0]
        write_text(report_path, head + section)
    return misses


# COMMANDS
def add_parsers(subparsers):
    parser = subparsers.add_parser("size", help="size a cell from its design targets and the gm/ID tables")
    parser.add_argument("cell", choices=["ctle"], help="the cell to size")
    parser.add_argument("--design", default="designs/ctle.toml")
    parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    parser.add_argument("--passives", default="build/gmid/passives.json")
    parser.add_argument("--record", default="sizing/ctle.json")
    parser.add_argument("--report", default="sizing/ctle.md")
    parser.add_argument("--schematic", help="schematic to rewrite (default: the design file's)")
    add_arguments(parser)
    parser.set_defaults(handler=run_size)

    parser = subparsers.add_parser("check", help="hold a sizing's predictions to ngspice at tt")
    parser.add_argument("cell", choices=["ctle"])
    parser.add_argument("--record", default="sizing/ctle.json")
    parser.add_argument("--report", default="sizing/ctle.md")
    parser.add_argument("--netlist", default="build/netlist/ctle_core.spice")
    parser.add_argument("--folder", default="build/check/ctle", help="run folder")
    parser.add_argument("--design", default="designs/ctle.toml")
    parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    parser.add_argument("--passives", default="build/gmid/passives.json")
    add_arguments(parser)
    parser.set_defaults(handler=run_check)

    parser = subparsers.add_parser("passives", help="characterise the kit's resistor and MIM capacitor")
    parser.add_argument("--out", default="build/gmid/passives.json")
    add_arguments(parser)
    parser.set_defaults(handler=run_passives)


def run_size(arguments):
    try:
        size(arguments.design, arguments.tables, arguments.passives, arguments.record, arguments.report,
             arguments.schematic, arguments.pdk_root, arguments.pdk, log=lambda line: print(line, flush=True))
    except (KitError, SizingError, TableError, PassiveError, SchematicError) as error:
        print(f"lode-sizer size: error: {error}", file=sys.stderr, flush=True)
        print("lode-sizer size: nothing was written", file=sys.stderr, flush=True)
        return 1
    return 0


def run_check(arguments):
    try:
        misses = check(arguments.record, arguments.report, arguments.netlist, arguments.folder, arguments.design,
                       arguments.tables, arguments.passives, arguments.pdk_root, arguments.pdk)
    except (CheckError, SpiceError) as error:
        print(f"lode-sizer check ctle: FAIL, cannot check: {error}", file=sys.stderr, flush=True)
        return 1
    if misses:
        print(f"lode-sizer check ctle: FAIL, predictions and ngspice disagree: {'; '.join(misses)}", flush=True)
        return 1
    print("lode-sizer check ctle: pass", flush=True)
    return 0


def run_passives(arguments):
    from .passives import characterise

    try:
        characterise(arguments.out, arguments.pdk_root, arguments.pdk)
    except PassiveError as error:
        print(f"lode-sizer passives: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
