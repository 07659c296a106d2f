import math
import os
import sys
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib import style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from lode_sizer.files import temporary_beside
from lode_sizer.gmid import GridError, Lookup, Table, TableError, check_table, falling_side
from lode_sizer.kit import KitError, add_arguments, model_file

DEVICES = ("nfet_01v8", "pfet_01v8")
WIDTHS = {"nfet_01v8": 3.6, "pfet_01v8": 3.0}
VDS = 0.9
VSB = 0.0
FILES = {"id_w": "gmid_id_w.png", "ft": "gmid_ft.png", "gain": "gmid_gain.png"}

# Below 1 pA/um gm/ID only carries on along its weak-inversion plateau, and some
# bins reach 1e-19 A/um at VGS = 0, which would stretch the current axis to no use.
ID_W_FLOOR = 1e-12

# Decades of fT and of gm/gds shown below the highest value
FT_DECADES = 4
GAIN_DECADES = 4


class PlotError(RuntimeError):
    pass


# CURVES
def grid_index(axis, value, name):
    matches = np.flatnonzero(np.abs(axis - value) < 1e-9)
    if matches.size == 0:
        raise GridError(f"{name} = {value:g} V is not a point of the table's grid ({axis[0]:g} to {axis[-1]:g} V)")
    return int(matches[0])


def curves(table, device, width, vds=VDS, vsb=VSB):
    """Per length, id_w, gm_id, ft and gain over the falling side of gm/ID."""
    lookup = Lookup(table, device, width)
    drain = grid_index(table.vds, vds, "VDS")
    body = grid_index(table.vsb, vsb, "VSB")

    def plane(quantity):
        return table.values(device, quantity)[lookup.index, :, :, drain, body]

    id_w, gm_id, gds_id, ft = (plane(quantity) for quantity in ("id_w", "gm_id", "gds_id", "ft"))
    result = []
    for index, length in enumerate(table.lengths):
        start = falling_side(gm_id[index])
        if start is None:
            raise PlotError(f"{device} gm/ID does not fall with VGS at L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V")
        kept = slice(start, None)
        with np.errstate(divide="ignore", invalid="ignore"):
            gain = gm_id[index, kept] / gds_id[index, kept]
        curve = {
            "id_w": id_w[index, kept],
            "gm_id": gm_id[index, kept],
            "ft": ft[index, kept],
            "gain": gain,
        }
        if not all(np.all(np.isfinite(values)) for values in curve.values()):
            raise PlotError(f"{device} at L {length:g} um has values that are not finite where gm/ID falls with VGS")

        above = curve["id_w"] >= ID_W_FLOOR
        if np.count_nonzero(above) < 2:
            raise PlotError(f"{device} at L {length:g} um has fewer than two points above {ID_W_FLOOR:g} A/um")
        curve = {key: values[above] for key, values in curve.items()}
        result.append((float(length), curve))
    return result


# AXIS LIMITS
def decade_below(value):
    return 10.0 ** math.floor(math.log10(value))


def decade_above(value):
    return 10.0 ** math.ceil(math.log10(value))


def limits(panels):
    every = {
        key: np.concatenate([curve[key] for panel in panels for _, curve in panel])
        for key in ("id_w", "gm_id", "ft", "gain")
    }
    for key in ("id_w", "ft", "gain"):
        if not np.any(every[key] > 0):
            raise PlotError(f"no positive {key} to draw on a log axis")

    ft_top = decade_above(every["ft"].max())
    gain_top = decade_above(every["gain"].max())
    return {
        "gm_id": (0.0, 5.0 * math.ceil(1.05 * every["gm_id"].max() / 5.0)),
        "id_w": (decade_below(every["id_w"][every["id_w"] > 0].min()), decade_above(every["id_w"].max())),
        "ft": (ft_top / 10.0**FT_DECADES, ft_top),
        "gain": (max(1.0, gain_top / 10.0**GAIN_DECADES), gain_top),
    }


# DRAWING
LABELS = {
    "id_w": "$I_D/W$ (A/um)",
    "gm_id": "$g_m/I_D$ (S/A)",
    "ft": "$f_T$ (Hz)",
    "gain": "$g_m/g_{ds}$",
}
TITLES = {
    "id_w": "gm/ID against current density",
    "ft": "transit frequency against gm/ID",
    "gain": "intrinsic gain against gm/ID",
}


def footer(table_path, table, widths, vds, vsb):
    meta = table.meta
    source = f"{meta['corner']} {meta['temperature']} C"
    if "ngspice" in meta:
        source += f", {meta['ngspice']}"
    fingers = ", ".join(f"{device} {widths[device]:g} um" for device in DEVICES)
    return (
        f"lode-sizer plots, table {Path(table_path).name} ({source}), finger {fingers}, nf=1, "
        f"VDS {vds:g} V, VSB {vsb:g} V, ID/W from {ID_W_FLOOR:g} A/um where gm/ID falls with VGS"
    )


def draw(kind, panels, bounds, note, lengths):
    figure = Figure(figsize=(10.0, 4.4), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2, sharex=True, sharey=True)
    colours = matplotlib.colormaps["viridis"](np.linspace(0.0, 0.9, len(lengths)))

    if kind == "id_w":
        x_key, y_key = "id_w", "gm_id"
    else:
        x_key, y_key = "gm_id", kind

    for axis, device, panel in zip(axes, DEVICES, panels):
        for colour, (length, curve) in zip(colours, panel):
            axis.plot(curve[x_key], curve[y_key], color=colour, linewidth=1.3, label=f"L = {length:g} um")
        axis.set_title(device, fontsize=11)
        axis.set_xlabel(LABELS[x_key])
        axis.grid(True, which="major", linewidth=0.5, alpha=0.5)
        axis.grid(True, which="minor", linewidth=0.3, alpha=0.25)

    first = axes[0]
    if x_key == "id_w":
        first.set_xscale("log")
    else:
        first.set_yscale("log")
    first.set_xlim(*bounds[x_key])
    first.set_ylim(*bounds[y_key])
    first.set_ylabel(LABELS[y_key])
    axes[1].legend(loc="center left", bbox_to_anchor=(1.02, 0.5), fontsize=8, frameon=False)

    figure.suptitle(TITLES[kind], fontsize=12)
    figure.text(0.01, 0.015, note, fontsize=7, color="0.35")
    figure.subplots_adjust(left=0.07, right=0.86, bottom=0.2, top=0.86, wspace=0.08)
    return figure


def stage(figure, path, staged):
    """Write a figure beside its final path and list the pair in staged."""
    handle = temporary_beside(path)
    staged.append((Path(handle.name), path))
    with handle:
        # without the Software entry the PNG holds nothing but the pixels, so a redraw is byte-identical
        figure.savefig(handle, format="png", metadata={"Software": None})


def make_plots(table_path, out, widths=None, vds=VDS, vsb=VSB, kit=None):
    """Draw the three gm/ID figures from one table. Returns their paths.

    kit is (model library, kit name), which the table must have been swept with. A table
    named after a corner must hold that corner.
    """
    widths = {**WIDTHS, **(widths or {})}
    table = Table.load(table_path)
    if kit:
        check_table(table, table_path, *kit, named=False)
    for device in DEVICES:
        if device not in table.devices:
            raise TableError(f"{table_path} holds no {device} (it holds {', '.join(table.devices) or 'nothing'})")
    panels = [curves(table, device, widths[device], vds, vsb) for device in DEVICES]
    bounds = limits(panels)
    note = footer(table_path, table, widths, vds, vsb)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        # every figure is drawn before any is renamed into place
        with style.context("default"):
            for kind, name in FILES.items():
                stage(draw(kind, panels, bounds, note, table.lengths), out / name, staged)
        for temporary, path in staged:
            os.replace(temporary, path)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
    return [path for _, path in staged]


# COMMAND
def add_parser(subparsers):
    parser = subparsers.add_parser("plots", help="draw gm/ID, fT and gain figures from one table")
    parser.add_argument("--table", default="build/gmid/tt_27.npz", help="table to draw (default build/gmid/tt_27.npz)")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNG files (default doc/figures)")
    parser.add_argument("--nfet-width", type=float, default=WIDTHS["nfet_01v8"], help="nfet finger width in um (default 3.6)")
    parser.add_argument("--pfet-width", type=float, default=WIDTHS["pfet_01v8"], help="pfet finger width in um (default 3.0)")
    parser.add_argument("--vds", type=float, default=VDS, help="drain-source voltage magnitude in V (default 0.9)")
    parser.add_argument("--vsb", type=float, default=VSB, help="source-body voltage magnitude in V (default 0)")
    add_arguments(parser)
    parser.set_defaults(handler=run_command)


def run_command(arguments):
    widths = {"nfet_01v8": arguments.nfet_width, "pfet_01v8": arguments.pfet_width}
    try:
        kit = (model_file(arguments.pdk_root, arguments.pdk), arguments.pdk)
        paths = make_plots(arguments.table, arguments.out, widths, arguments.vds, arguments.vsb, kit)
    except (KitError, TableError, GridError, PlotError, OSError) as error:
        print(f"lode-sizer plots: error: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"plots: {path}")
    return 0
