import bisect
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lode_sizer import __version__
from lode_sizer.files import temporary_beside
from lode_sizer.kit import KitError, add_arguments, check_models, model_file
from lode_sizer.raw import RawError, read_raw
from lode_sizer.spice import ERROR, SpiceError, finish, start, stopping_children, write_spiceinit

TABLE_FORMAT = 1

# GRID
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0, 4.0)
STEP = 0.025
SUPPLY = 1.8
VSB_VALUES = (0.0, 0.2, 0.4, 0.6)

# Finger widths drawn by layout/ctle_core.tcl. The kit models are binned in
# W/nf, so a device is looked up at its own finger width, never between two.
FINGER_WIDTHS = {
    "nfet_01v8": (1.2, 3.6, 4.0),
    "pfet_01v8": (3.0,),
}
POLARITY = {"nfet_01v8": 1.0, "pfet_01v8": -1.0}

# Source and drain strip width between two fingers, as the layout draws it.
# Every finger of the table owns half of each neighbouring strip.
STRIP = 0.29

CORNERS = ("tt_27", "ss_27", "ff_27", "ss_125", "ff_-40", "ss_-40")
SECTIONS = ("tt", "ss", "ff", "sf", "fs")

QUANTITIES = ("id_w", "gm_id", "gds_id", "ft", "vth", "vdsat", "cgg_w", "cgd_w", "cdd_w")
OPERATING_POINT = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd", "cdd", "cgso", "cgdo", "capbd")
UNITS = {
    "id_w": "A/um",
    "gm_id": "S/A",
    "gds_id": "S/A",
    "ft": "Hz",
    "vth": "V",
    "vdsat": "V",
    "cgg_w": "F/um",
    "cgd_w": "F/um",
    "cdd_w": "F/um",
}


class TableError(RuntimeError):
    pass


class GridError(ValueError):
    pass


def voltage_axis():
    return np.round(np.arange(round(SUPPLY / STEP) + 1) * STEP, 6)


def finger_geometry(width):
    """Drain and source area and perimeter of one finger between shared strips."""
    area = round(width * STRIP / 2, 6)
    perimeter = round(width + STRIP, 6)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


# CORNERS
@dataclass(frozen=True)
class Corner:
    section: str
    temperature: int

    @property
    def name(self):
        return f"{self.section}_{self.temperature}"

    @property
    def label(self):
        return f"{self.section} {self.temperature} C"


def parse_corner(text):
    match = re.fullmatch(r"([a-z]+)_(-?\d+)", text)
    if not match or match.group(1) not in SECTIONS:
        raise ValueError(
            f"corner {text!r} is not SECTION_TEMPERATURE with a section among {', '.join(SECTIONS)} (for example ss_125)"
        )
    temperature = int(match.group(2))
    if not -55 <= temperature <= 150:
        raise ValueError(f"corner {text!r}: {temperature} C is outside -55 to 150 C")
    return Corner(match.group(1), temperature)


# DECK
def instances(devices=FINGER_WIDTHS, lengths=LENGTHS):
    """Table instances as (name, device, width, length)."""
    result = []
    for device, widths in devices.items():
        prefix = "xn" if POLARITY[device] > 0 else "xp"
        for width in widths:
            for length in lengths:
                result.append((f"{prefix}{len(result)}", device, width, length))
    return result


def vector(name, device, quantity):
    return f"@m.{name}.msky130_fd_pr__{device}[{quantity}]"


def write_deck(folder, corner, models, devices=FINGER_WIDTHS, lengths=LENGTHS, vsb_values=VSB_VALUES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = instances(devices, lengths)

    lines = [
        f"* gm/ID table sweep at {corner.label}, written by lode-sizer {__version__}",
        f'.lib "{models}" {corner.section}',
        f".temp {corner.temperature}",
        "",
        "* nfet terminals are g, d and bn; pfet terminals mirror them below ground",
        "vgs g 0 0",
        "vds d 0 0",
        "vbn bn 0 0",
        "vbp bp 0 0",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "",
    ]
    for name, device, width, length in table:
        nodes = "d g 0 bn" if POLARITY[device] > 0 else "dp gp 0 bp"
        geometry = " ".join(f"{key}={value}" for key, value in finger_geometry(width).items())
        lines.append(f"{name} {nodes} sky130_fd_pr__{device} w={width} l={length} nf=1 {geometry}")

    lines.append("")
    lines.append(".save v(g) v(d)")
    for name, device, _, _ in table:
        lines.append(".save " + " ".join(vector(name, device, quantity) for quantity in OPERATING_POINT))

    vmax = f"{SUPPLY:g}"
    lines += ["", ".control", "set filetype=binary"]
    for index, vsb in enumerate(vsb_values):
        lines += [
            f"alter vbn dc = {-vsb:g}",
            f"alter vbp dc = {vsb:g}",
            f"dc vds 0 {vmax} {STEP:g} vgs 0 {vmax} {STEP:g}",
            f"write vsb_{index}.raw",
        ]
    lines += ["echo sweep_done", ".endc", ".end", ""]

    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines))
    return deck, table


# SWEEP
def convert(vectors, table, vgs, vds):
    """Table quantities at one VSB from the vectors of one rawfile."""
    shape = (len(vgs), len(vds))
    for node, axis, repeat in (("v(g)", vgs, "outer"), ("v(d)", vds, "inner")):
        if node not in vectors:
            raise TableError(f"rawfile lacks {node}")
        expected = np.repeat(axis, len(vds)) if repeat == "outer" else np.tile(axis, len(vgs))
        if vectors[node].shape != expected.shape or not np.allclose(vectors[node], expected, atol=1e-6):
            raise TableError(f"{node} in the rawfile does not follow the {len(vgs)} by {len(vds)} grid")

    result = {}
    for name, device, width, length in table:
        values = {}
        for quantity in OPERATING_POINT:
            key = vector(name, device, quantity).lower()
            if key not in vectors:
                raise TableError(f"rawfile lacks {key}")
            values[quantity] = vectors[key].reshape(shape)

        # BSIM4 in ngspice reports id, vth and vdsat of a pfet as magnitudes already.
        # Its cgd is dQg/dVd, the negative of the gate-drain capacitance, so it is subtracted.
        current = values["id"]
        cgg = values["cgg"] + values["cgso"] + values["cgdo"]
        with np.errstate(divide="ignore", invalid="ignore"):
            # at VDS = 0 the model leaves a current of 1e-50 A or so, whose ratios mean nothing
            conducting = (current > 0) & (vds > 0)[np.newaxis, :]
            gm_id = np.where(conducting, values["gm"] / current, np.nan)
            gds_id = np.where(conducting, values["gds"] / current, np.nan)
        result[(device, width, length)] = {
            "id_w": current / width,
            "gm_id": gm_id,
            "gds_id": gds_id,
            "ft": values["gm"] / (2 * np.pi * cgg),
            "vth": values["vth"],
            "vdsat": values["vdsat"],
            "cgg_w": cgg / width,
            "cgd_w": (values["cgdo"] - values["cgd"]) / width,
            "cdd_w": (values["cdd"] + values["cgdo"] + values["capbd"]) / width,
        }
    return result


def ngspice_version(ngspice):
    result = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    return "unknown"


def sweep_corner(corner, models, folder, ngspice, devices=FINGER_WIDTHS, lengths=LENGTHS, vsb_values=VSB_VALUES, report=None):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    deck, table = write_deck(folder, corner, models, devices, lengths, vsb_values)
    write_spiceinit(folder)

    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        process = start([ngspice, "-b", deck.name], cwd=folder, stdout=out, stderr=err)
        reported = 0
        try:
            while process.poll() is None:
                time.sleep(0.5)
                done = sum(1 for index in range(len(vsb_values)) if (folder / f"vsb_{index}.raw").exists())
                while report and reported < done:
                    report(corner, reported, len(vsb_values))
                    reported += 1
        finally:
            finish(process)

    output = (folder / "ngspice.out").read_text() + "\n" + (folder / "ngspice.err").read_text()
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if process.returncode != 0 or errors or "sweep_done" not in output:
        detail = "; ".join(errors[:3]) or f"exit status {process.returncode}"
        raise SpiceError(f"ngspice failed on the {corner.label} sweep: {detail} (see {folder})")

    vgs = voltage_axis()
    vds = voltage_axis()
    columns = []
    for index in range(len(vsb_values)):
        raw = folder / f"vsb_{index}.raw"
        try:
            columns.append(convert(read_raw(raw), table, vgs, vds))
        except (RawError, TableError) as error:
            raise TableError(f"{corner.label}, VSB {vsb_values[index]} V: {error}") from error
        if report and index >= reported:
            report(corner, index, len(vsb_values))
            reported = index + 1

    arrays = {}
    for device, widths in devices.items():
        for quantity in QUANTITIES:
            stack = np.empty((len(widths), len(lengths), len(vgs), len(vds), len(vsb_values)))
            for w_index, width in enumerate(widths):
                for l_index, length in enumerate(lengths):
                    for s_index, column in enumerate(columns):
                        stack[w_index, l_index, :, :, s_index] = column[(device, width, length)][quantity]
            arrays[f"{device}.{quantity}"] = stack

    for index in range(len(vsb_values)):
        (folder / f"vsb_{index}.raw").unlink()

    meta = {
        "format": TABLE_FORMAT,
        "generator": f"lode-sizer {__version__}",
        "corner": corner.section,
        "temperature": corner.temperature,
        "model_file": str(models),
        "ngspice": ngspice_version(ngspice),
        "devices": {device: list(widths) for device, widths in devices.items()},
        "finger": f"nf=1, ad=as={STRIP / 2:g}*W, pd=ps=W+{STRIP:g} (um)",
        "units": UNITS,
    }
    return Table(meta, np.array(lengths, dtype=float), vgs, vds, np.array(vsb_values, dtype=float), arrays)


def make_tables(corners, out, pdk_root, pdk="sky130A", ngspice="ngspice", jobs=None, log=None):
    """Sweep every corner and write one table each. Returns the table paths."""
    log = log or (lambda message: print(message, flush=True))
    models = model_file(pdk_root, pdk)
    executable = shutil.which(ngspice)
    if executable is None:
        raise TableError(f"ngspice not found ({ngspice!r} is not an executable on PATH)")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # cores this process may use, which taskset or a CI runner can make fewer than the machine has
    jobs = max(1, min(jobs or len(os.sched_getaffinity(0)), len(corners)))
    log(f"tables: {len(corners)} corners, {len(instances())} instances, {jobs} at a time, models {models}")

    def report(corner, index, count):
        log(f"tables: {corner.label}, VSB sweep {index + 1} of {count} done")

    def one(corner):
        start = time.monotonic()
        table = sweep_corner(corner, models, out / "run" / corner.name, executable, report=report)
        path = out / f"{corner.name}.npz"
        table.save(path)
        log(f"tables: {corner.label} written to {path} in {time.monotonic() - start:.0f} s")
        return path

    with ThreadPoolExecutor(max_workers=jobs) as pool, stopping_children():
        futures = [pool.submit(one, corner) for corner in corners]
        failures = []
        paths = []
        for corner, future in zip(corners, futures):
            try:
                paths.append(future.result())
            except (SpiceError, TableError, OSError) as error:
                failures.append(f"{corner.label}: {error}")
    if failures:
        raise TableError("; ".join(failures))
    return paths


# STORAGE
class Table:
    def __init__(self, meta, lengths, vgs, vds, vsb, arrays):
        self.meta = meta
        self.lengths = np.asarray(lengths, dtype=float)
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.arrays = arrays

    @property
    def devices(self):
        return {device: tuple(widths) for device, widths in self.meta["devices"].items()}

    def values(self, device, quantity):
        key = f"{device}.{quantity}"
        if key not in self.arrays:
            raise TableError(f"table holds no {quantity} of {device}")
        return self.arrays[key]

    def save(self, path):
        path = Path(path)
        handle = temporary_beside(path)
        try:
            with handle:
                np.savez_compressed(
                    handle,
                    meta=np.array(json.dumps(self.meta, sort_keys=True)),
                    lengths=self.lengths,
                    vgs=self.vgs,
                    vds=self.vds,
                    vsb=self.vsb,
                    **self.arrays,
                )
                handle.flush()
                os.fsync(handle.fileno())
            os.replace(handle.name, path)
        except BaseException:
            Path(handle.name).unlink(missing_ok=True)
            raise

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table at {path}; `lode-sizer tables` makes it")
        try:
            with np.load(path, allow_pickle=False) as archive:
                contents = {key: archive[key] for key in archive.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{path} is not a readable table, garbled or cut short ({error})") from error

        try:
            meta = json.loads(str(contents.pop("meta")))
        except (KeyError, json.JSONDecodeError) as error:
            raise TableError(f"{path} has no readable metadata") from error
        if not isinstance(meta, dict) or meta.get("format") != TABLE_FORMAT:
            raise TableError(f"{path} is not a table of format {TABLE_FORMAT}")
        for key in ("generator", "corner", "temperature", "model_file", "devices"):
            if key not in meta:
                raise TableError(f"{path}: metadata lacks {key}")
        devices = meta["devices"]
        if not isinstance(devices, dict) or not all(
            isinstance(widths, list) and widths and all(isinstance(width, (int, float)) for width in widths)
            for widths in devices.values()
        ):
            raise TableError(f"{path}: metadata names no devices with lists of finger widths")

        axes = {}
        for key in ("lengths", "vgs", "vds", "vsb"):
            if key not in contents:
                raise TableError(f"{path} lacks the {key} axis")
            axis = contents.pop(key)
            if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: the {key} axis is not a rising list")
            axes[key] = axis

        for device, widths in meta["devices"].items():
            shape = (len(widths), axes["lengths"].size, axes["vgs"].size, axes["vds"].size, axes["vsb"].size)
            for quantity in QUANTITIES:
                key = f"{device}.{quantity}"
                if key not in contents:
                    raise TableError(f"{path} lacks {key}")
                if contents[key].shape != shape:
                    raise TableError(f"{path}: {key} has shape {contents[key].shape}, expected {shape}")
        return cls(meta, axes["lengths"], axes["vgs"], axes["vds"], axes["vsb"], contents)


def check_table(table, path, models, pdk, named=True):
    """Refuse a table whose kit is not the one asked for, or whose corner is not the one its name gives.

    With named false, a file name that names no corner is let through.
    """
    path = Path(path)
    try:
        corner_named = parse_corner(path.stem)
    except ValueError as error:
        if named:
            raise TableError(f"{path}: the file name does not name a corner ({error})") from None
        corner_named = None
    corner, temperature = table.meta["corner"], table.meta["temperature"]
    if corner_named and (corner != corner_named.section or temperature != corner_named.temperature):
        raise TableError(f"{path} holds a table of {corner} at {temperature} C, not the {corner_named.label} "
                         "that its name says")
    try:
        check_models(table.meta["model_file"], models, pdk, f"{path}")
    except KitError as error:
        raise TableError(str(error)) from None
    return table


# LOOK-UP
class Axis:
    """One table axis, with its ends and spans worked out once for bracketing values on it."""

    def __init__(self, values, name):
        self.name = name
        self.points = [float(value) for value in values]
        self.spans = [0.0] + [high - low for low, high in zip(self.points, self.points[1:])]
        self.low = self.points[0] - 1e-9
        self.high = self.points[-1] + 1e-9
        self.last = len(self.points) - 1
        self.inner = np.array(self.points[1:-1])
        self.below = np.array([math.nan] + self.points[:-1])  # the point below each upper index
        self.span_array = np.array(self.spans)

    def bracket(self, value):
        """Indices and weight of the two grid points around value."""
        if not self.low <= value <= self.high:
            raise GridError(f"{self.name} = {value:g} is outside the table's {self.points[0]:g} to {self.points[-1]:g}")
        upper = bisect.bisect_left(self.points, value)
        if upper < 1:
            upper = 1
        elif upper > self.last:
            upper = self.last
        weight = (value - self.points[upper - 1]) / self.spans[upper]
        if weight < 0.0:
            weight = 0.0
        elif weight > 1.0:
            weight = 1.0
        return upper - 1, upper, float(weight)

    def ends(self, values):
        """The lowest and highest of values, or None where one lies off the axis as bracket() judges it."""
        if not values.size:
            return self.points[0], self.points[0]
        lowest, highest = values.min(), values.max()
        return (lowest, highest) if self.low <= lowest and highest <= self.high else None

    def outside(self, values):
        return ~((self.low <= values) & (values <= self.high))

    def brackets(self, values, ends):
        """bracket() of each of values, which ends() has passed: the upper index and the weight."""
        # one past the inner points below the value is bracket()'s upper index, kept within 1 to last
        upper = self.inner.searchsorted(values) + 1
        weight = (values - self.below[upper]) / self.span_array[upper]
        if ends[0] < self.points[0] or ends[1] > self.points[-1]:
            weight[weight < 0.0] = 0.0
            weight[weight > 1.0] = 1.0
        return upper, weight


def falling_side(gm_id):
    """First VGS index of the run at the top of the sweep over which gm/ID falls, or None."""
    start = gm_id.size - 1
    if not np.isfinite(gm_id[start]):
        return None
    while start > 0 and np.isfinite(gm_id[start - 1]) and gm_id[start - 1] > gm_id[start]:
        start -= 1
    return None if start == gm_id.size - 1 else start


def blend(terms, function=None):
    """Weighted sum that leaves out terms of zero weight, so a grid point never reads its neighbours."""
    total = 0.0
    for weight, value in terms:
        if weight != 0.0:
            total = total + weight * (function(value) if function else value)
    return total


class Lookup:
    """Interpolation in one device's table at one finger width.

    VGS, VDS and VSB are interpolated linearly between grid points, lengths
    on logarithms. At a given gm/ID the VGS is found where gm/ID falls with VGS.
    """

    def __init__(self, table, device, width=None):
        if not isinstance(table, Table):
            table = Table.load(table)
        if device not in table.devices:
            raise GridError(f"table holds no {device}; it holds {', '.join(table.devices)}")
        widths = table.devices[device]
        if width is None:
            if len(widths) != 1:
                raise GridError(f"{device} has finger widths {widths} in the table; name one")
            width = widths[0]
        matches = [index for index, drawn in enumerate(widths) if abs(drawn - width) < 1e-9]
        if not matches:
            raise GridError(f"{device} finger width {width:g} um is not in the table (it holds {widths})")
        self.table = table
        self.device = device
        self.width = widths[matches[0]]
        self.index = matches[0]
        self.count = 0  # bias points looked up, for the sizing benchmark
        self._gate = Axis(table.vgs, "VGS")
        self._drain = Axis(table.vds, "VDS")
        self._body = Axis(table.vsb, "VSB")
        self._length = Axis(table.lengths, "L")
        self._drain_stride = table.vsb.size
        self._gate_stride = table.vds.size * table.vsb.size
        self._spans = {}
        self._flat = {}
        self._banks = {}
        self._readers = {}

    def _plane(self, quantity, length_index, vds, vsb):
        """A quantity against VGS at one length, interpolated in VDS and VSB."""
        if quantity == "vgs":
            return self.table.vgs.copy()
        data = self.table.values(self.device, quantity)[self.index, length_index]
        d0, d1, dw = self._drain.bracket(vds)
        s0, s1, sw = self._body.bracket(vsb)
        return blend(
            [
                ((1 - dw) * (1 - sw), data[:, d0, s0]),
                (dw * (1 - sw), data[:, d1, s0]),
                ((1 - dw) * sw, data[:, d0, s1]),
                (dw * sw, data[:, d1, s1]),
            ]
        )

    # The look-ups below read one length's plane of a quantity flattened, at gate * gate
    # stride + drain * drain stride + bulk, as an array for many points and through a
    # memoryview for one, which is much quicker than indexing the array for a single value.
    def _flat_plane(self, quantity, length_index):
        key = (quantity, length_index)
        if key not in self._flat:
            plane = np.ascontiguousarray(self.table.values(self.device, quantity)[self.index, length_index], dtype=float)
            flat = plane.reshape(-1)
            self._flat[key] = (flat, memoryview(flat))
        return self._flat[key]

    def _length_span(self, length):
        span = self._spans.get(length)
        if span is None:
            l0, l1, _ = self._length.bracket(length)
            lengths = self.table.lengths
            weight = math.log(length / lengths[l0]) / math.log(lengths[l1] / lengths[l0])
            span = self._spans[length] = (l0, l1, min(max(weight, 0.0), 1.0))
        return span

    def _over_length(self, length, function, *arguments):
        # Between two lengths the figures follow powers of L (ID/W about 1/L, fT about
        # 1/L^2), which straight lines between 2 and 4 um overstate by 12 to 15 %, so
        # positive figures are interpolated on logarithms of both.
        l0, l1, weight = self._length_span(length)
        if weight == 0.0:
            return function(l0, *arguments)
        if weight == 1.0:
            return function(l1, *arguments)
        low, high = function(l0, *arguments), function(l1, *arguments)
        if low > 0 and high > 0:
            return float(np.exp((1 - weight) * np.log(low) + weight * np.log(high)))
        return (1 - weight) * low + weight * high

    def _blend(self, length_index, quantity, cells):
        _, data = self._flat_plane(quantity, length_index)
        total = 0.0
        for offset, weight in cells:
            total = total + weight * data[offset]
        return total

    def at_vgs(self, quantity, length, vgs, vds, vsb=0.0):
        """A quantity at a bias point."""
        self.count += 1
        g0, g1, gw = self._gate.bracket(vgs)
        d0, d1, dw = self._drain.bracket(vds)
        s0, s1, sw = self._body.bracket(vsb)
        if quantity == "vgs":
            value = self._over_length(length, lambda length_index: float(vgs))
        else:
            # points of zero weight are left out, so a grid point never reads its neighbours
            cells = []
            for gate, gate_weight in ((g0, 1 - gw), (g1, gw)):
                for drain, drain_weight in ((d0, 1 - dw), (d1, dw)):
                    pair = gate_weight * drain_weight
                    offset = gate * self._gate_stride + drain * self._drain_stride
                    for bulk, bulk_weight in ((s0, 1 - sw), (s1, sw)):
                        weight = pair * bulk_weight
                        if weight != 0.0:
                            cells.append((offset + bulk, weight))
            value = self._over_length(length, self._blend, quantity, cells)
        if not math.isfinite(value):
            raise GridError(f"{self.device} has no {quantity} at VGS {vgs:g} V, VDS {vds:g} V (no drain current)")
        return float(value)

    def _reader(self, length):
        """current() at one length, with the planes and axes that it reads bound once."""
        l0, l1, weight = self._length_span(length)
        ends = (l0,) if weight == 0.0 else (l1,) if weight == 1.0 else (l0, l1)
        planes = [(self._flat_plane("id_w", index)[1], self._flat_plane("gm_id", index)[1]) for index in ends]
        gate, drain, body = self._gate, self._drain, self._body
        gates, gate_spans, gate_last = gate.points, gate.spans, gate.last
        drains, drain_spans, drain_last = drain.points, drain.spans, drain.last
        bodies, body_spans, body_last = body.points, body.spans, body.last
        gate_stride, drain_stride = self._gate_stride, self._drain_stride
        offsets = (0, 1, drain_stride, drain_stride + 1)
        lookup, isfinite, left = self, math.isfinite, bisect.bisect_left

        def cubic(id_w, gm_id, low, cells, t, step):
            # Hermite cubic between the two VGS points, falling back to the straight line where
            # the sweep has no current and so no gm
            high = low + gate_stride
            i0 = m0 = i1 = m1 = 0.0
            for offset, cell in cells:
                value = id_w[low + offset]
                i0 += cell * value
                m0 += cell * value * gm_id[low + offset]
                value = id_w[high + offset]
                i1 += cell * value
                m1 += cell * value * gm_id[high + offset]
            if not (isfinite(m0) and isfinite(m1)):
                return (1 - t) * i0 + t * i1
            square, cube = t**2, t**3
            return ((2 * cube - 3 * square + 1) * i0 + (cube - 2 * square + t) * step * m0
                    + (-2 * cube + 3 * square) * i1 + (cube - square) * step * m1)

        # Axis.bracket() written out for each axis, which saves a third of the time
        def read(vgs, vds, vsb):
            lookup.count += 1
            vgs, vds, vsb = float(vgs), float(vds), float(vsb)
            if not (gate.low <= vgs <= gate.high and drain.low <= vds <= drain.high and body.low <= vsb <= body.high):
                gate.bracket(vgs)
                drain.bracket(vds)
                body.bracket(vsb)
            g = left(gates, vgs)
            g = 1 if g < 1 else gate_last if g > gate_last else g
            t = (vgs - gates[g - 1]) / gate_spans[g]
            t = 0.0 if t < 0.0 else 1.0 if t > 1.0 else t
            d = left(drains, vds)
            d = 1 if d < 1 else drain_last if d > drain_last else d
            dw = (vds - drains[d - 1]) / drain_spans[d]
            dw = 0.0 if dw < 0.0 else 1.0 if dw > 1.0 else dw
            s = left(bodies, vsb)
            s = 1 if s < 1 else body_last if s > body_last else s
            sw = (vsb - bodies[s - 1]) / body_spans[s]
            sw = 0.0 if sw < 0.0 else 1.0 if sw > 1.0 else sw
            weights = ((1 - dw) * (1 - sw), (1 - dw) * sw, dw * (1 - sw), dw * sw)
            cells = [(offset, cell) for offset, cell in zip(offsets, weights) if cell != 0.0]
            low = (g - 1) * gate_stride + (d - 1) * drain_stride + s - 1
            value = cubic(*planes[0], low, cells, t, gate_spans[g])
            if len(planes) == 2:
                high = cubic(*planes[1], low, cells, t, gate_spans[g])
                if value > 0 and high > 0:
                    value = float(np.exp((1 - weight) * np.log(value) + weight * np.log(high)))
                else:
                    value = (1 - weight) * value + weight * high
            if not isfinite(value):
                raise GridError(f"{lookup.device} has no current at VGS {vgs:g} V, VDS {vds:g} V")
            return max(value, 0.0)

        return read

    def current(self, length, vgs, vds, vsb=0.0):
        """ID/W at a bias point, smooth in VGS.

        Between two VGS points the current is the cubic that matches ID and gm at both,
        so that its slope, and a gain taken from it over a few mV, does not jump from one
        25 mV step to the next as a straight line's does. VDS and VSB stay linear.
        """
        read = self._readers.get(length)
        if read is None:
            # a bias point off the grid is refused ahead of a length off the table
            self._gate.bracket(vgs)
            self._drain.bracket(vds)
            self._body.bracket(vsb)
            read = self._readers[length] = self._reader(length)
        return read(vgs, vds, vsb)

    # MANY POINTS AT ONCE
    def _bank(self, length):
        if length not in self._banks:
            self._banks[length] = Bank([(self, length)])
        return self._banks[length]

    def at_vgs_points(self, quantity, length, vgs, vds, vsb=0.0):
        """at_vgs() at many bias points, given as arrays or numbers, as an array."""
        return self._bank(length).at_vgs_points(quantity, 0, vgs, vds, vsb)

    def current_points(self, length, vgs, vds, vsb=0.0):
        """current() at many bias points, given as arrays or numbers, as an array."""
        return self._bank(length).current_points(0, vgs, vds, vsb)

    def curve(self, quantity, length, vds, vsb=0.0):
        """A quantity over the table's whole VGS axis at one L, VDS and VSB."""
        self.count += 1
        l0, l1, _ = self._length.bracket(length)
        lengths = self.table.lengths
        weight = float(np.log(length / lengths[l0]) / np.log(lengths[l1] / lengths[l0]))
        weight = min(max(weight, 0.0), 1.0)
        low = self._plane(quantity, l0, vds, vsb)
        if weight == 0.0:
            return low
        high = self._plane(quantity, l1, vds, vsb)
        if weight == 1.0:
            return high
        with np.errstate(divide="ignore", invalid="ignore"):
            logs = np.exp((1 - weight) * np.log(low) + weight * np.log(high))
        return np.where((low > 0) & (high > 0), logs, (1 - weight) * low + weight * high)

    def at_gm_id(self, quantity, gm_id, length, vds, vsb=0.0):
        """A quantity (or vgs) at a given gm/ID, on the side where gm/ID falls with VGS."""
        self.count += 1

        def one(length_index):
            curve = self._plane("gm_id", length_index, vds, vsb)
            if not np.any(np.isfinite(curve)):
                raise GridError(f"{self.device} has no gm/ID at VDS {vds:g} V (no drain current)")
            start = falling_side(curve)
            if start is None:
                raise GridError(f"{self.device} gm/ID does not fall with VGS at L {self.table.lengths[length_index]:g} um")
            falling = curve[start:]
            vgs = self.table.vgs[start:]
            if not falling[-1] <= gm_id <= falling[0]:
                raise GridError(
                    f"gm/ID = {gm_id:g} S/A is outside the {falling[-1]:.2f} to {falling[0]:.2f} S/A over which {self.device} "
                    f"gm/ID falls steadily up to VGS {self.table.vgs[-1]:g} V, at L {self.table.lengths[length_index]:g} um, "
                    f"VDS {vds:g} V, VSB {vsb:g} V"
                )
            vgs_at = float(np.interp(gm_id, falling[::-1], vgs[::-1]))
            return float(np.interp(vgs_at, self.table.vgs, self._plane(quantity, length_index, vds, vsb)))

        value = self._over_length(length, one)
        if not np.isfinite(value):
            raise GridError(f"{self.device} has no {quantity} at gm/ID {gm_id:g} S/A")
        return float(value)

    def current_density(self, gm_id, length, vds, vsb=0.0):
        """ID/W in A/um at a given gm/ID, L, VDS and VSB."""
        return self.at_gm_id("id_w", gm_id, length, vds, vsb)


class Bank:
    """Look-ups on tables of one grid, each at its own length, read together over arrays.

    Every point names the member, a (Lookup, length) pair, that it is read from. Each
    element is computed with the same operations in the same order as Lookup.at_vgs()
    and Lookup.current() use, so that the two agree to the last bit. A point off the grid
    or without a value is handed to the scalar function, which raises its own error.
    """

    def __init__(self, members):
        self.members = list(members)
        first = self.members[0][0]
        for lookup, _ in self.members:
            for name in ("vgs", "vds", "vsb"):
                if not np.array_equal(getattr(lookup.table, name), getattr(first.table, name)):
                    raise GridError(f"a bank needs tables of one grid, and their {name.upper()} axes differ")
        self.axes = (first._gate, first._drain, first._body)
        self.strides = (first._gate_stride, first._drain_stride)
        gates, drains = first._gate_stride, first._drain_stride
        # the eight table points around a bias point, gate outermost, from the one at the
        # upper index on every axis
        self.pattern = np.array([0, 1, drains, drains + 1, gates, gates + 1, gates + drains, gates + drains + 1])
        self.pattern -= gates + drains + 1
        self.spans = [lookup._length_span(length) for lookup, length in self.members]
        self.weights = np.array([weight for _, _, weight in self.spans])
        self.blended = np.array([weight not in (0.0, 1.0) for _, _, weight in self.spans])
        self._data = {}

    def _planes(self, quantity):
        """All members' planes of a quantity end to end, with each member's offset at its two lengths."""
        if quantity not in self._data:
            planes, offsets, size = [], [], 0
            for (lookup, _), (l0, l1, weight) in zip(self.members, self.spans):
                ends = []
                for length_index in ((l1,) if weight == 1.0 else (l0,) if weight == 0.0 else (l0, l1)):
                    flat, _ = lookup._flat_plane(quantity, length_index)
                    planes.append(flat)
                    ends.append(size)
                    size += flat.size
                offsets.append((ends[0], ends[-1]))
            self._data[quantity] = (np.concatenate(planes), np.array(offsets))
        return self._data[quantity]

    def _points(self, scalar, which, values, fixed=(), reads=1):
        """The members and the values on the last len(values) axes as arrays of one shape, with
        the upper index and weight of each value on its axis, once the scalar function has
        refused any point off the grid. fixed holds arguments of the scalar function that
        come ahead of the values, one for each point, and reads the bias points read at each."""
        values = [np.asarray(value, dtype=float).ravel() for value in values]
        which = np.asarray(which, dtype=np.intp).ravel()
        if not all(which.size == value.size for value in values):
            which, *values = np.broadcast_arrays(which, *values)
        axes = self.axes[len(self.axes) - len(values):]
        ends = [axis.ends(value) for axis, value in zip(axes, values)]
        if None in ends:
            first = int(np.argmax(np.logical_or.reduce([axis.outside(value) for axis, value in zip(axes, values)])))
            scalar(which[first], *(argument[first] for argument in fixed), *(value[first] for value in values))
        if len(self.members) == 1:
            self.members[0][0].count += reads * which.size
        else:
            for member, count in enumerate(np.bincount(which, minlength=len(self.members)).tolist()):
                self.members[member][0].count += reads * count
        uppers, weights = zip(*(axis.brackets(value, bounds) for axis, value, bounds in zip(axes, values, ends)))
        return which, values, uppers, weights

    @staticmethod
    def _cells(*weights):
        """Weights of the cells around each point, (1 - w, w) of each axis multiplied out in
        the scalar look-ups' order, the first axis outermost, one row of cells for each point."""
        cells = np.array([1 - weights[0], weights[0]])
        for weight in weights[1:]:
            cells = cells[..., np.newaxis, :] * np.array([1 - weight, weight])
        return cells.reshape(-1, len(weights[0])).T

    def _over_length(self, which, read):
        """read() at each point's length, blended on logarithms where a length lies between two."""
        value = read(0, which)
        if self.blended.any():
            blended = self.blended[which]
            if blended.any():
                low, high = value[blended], read(1, which, blended)
                weight = self.weights[which[blended]].reshape((-1,) + (1,) * (value.ndim - 1))
                with np.errstate(divide="ignore", invalid="ignore"):
                    logs = np.exp((1 - weight) * np.log(low) + weight * np.log(high))
                value[blended] = np.where((low > 0) & (high > 0), logs, (1 - weight) * low + weight * high)
        return value

    def _finished(self, value, scalar, which, arguments):
        # a sum of finite values of table size is finite, so one sum stands for the whole check
        if not math.isfinite(np.add.reduce(value, axis=None)):
            finite = np.isfinite(value).reshape(len(value), -1).all(axis=1)
            if not finite.all():
                first = int(np.argmin(finite))
                scalar(which[first], *(argument[first] for argument in arguments))
        return value

    def at_vgs_points(self, quantity, which, vgs, vds, vsb=0.0):
        """Lookup.at_vgs() at many bias points, each read from member which."""
        def scalar(member, *point):
            lookup, length = self.members[member]
            return lookup.at_vgs(quantity, length, *point)

        which, points, uppers, weights = self._points(scalar, which, (vgs, vds, vsb))
        if quantity == "vgs":
            return self._over_length(which, lambda end, which, subset=slice(None): points[0][subset].copy())
        upper = uppers[0] * self.strides[0] + uppers[1] * self.strides[1] + uppers[2]
        weights = self._cells(*weights)
        data, offsets = self._planes(quantity)

        def read(end, which, subset=slice(None)):
            cells = weights[subset]
            index = (upper[subset] + offsets[which[subset], end])[:, np.newaxis] + self.pattern
            terms = np.where(cells == 0.0, 0.0, cells * data[index])
            total = 0.0 + terms[:, 0]
            for column in range(1, 8):
                total = total + terms[:, column]
            return total

        return self._finished(self._over_length(which, read), scalar, which, points)

    def at_grid_gates(self, quantity, which, upper, vds, vsb=0.0):
        """Lookup.at_vgs() of each point at the VGS grid points upper - 1 and upper, as two
        columns. On a grid point the gate weight is exactly one, so only that row is read."""
        gate = self.axes[0]

        def scalar(member, upper, *point):
            lookup, length = self.members[member]
            return [lookup.at_vgs(quantity, length, vgs, *point) for vgs in (gate.points[upper - 1], gate.points[upper])]

        upper = np.asarray(upper, dtype=np.intp).ravel()
        which, points, (drain_upper, body_upper), weights = self._points(scalar, which, (vds, vsb), (upper,), 2)
        lowest = upper * self.strides[0] + drain_upper * self.strides[1] + body_upper
        weights = self._cells(*weights)[:, np.newaxis, :]
        unused = weights == 0.0
        data, offsets = self._planes(quantity)

        def read(end, which, subset=slice(None)):
            index = ((lowest[subset] + offsets[which[subset], end])[:, np.newaxis] + self.pattern).reshape(-1, 2, 4)
            terms = np.where(unused[subset], 0.0, weights[subset] * data[index])
            return 0.0 + terms[:, :, 0] + terms[:, :, 1] + terms[:, :, 2] + terms[:, :, 3]

        return self._finished(self._over_length(which, read), scalar, which, (upper, *points))

    def current_points(self, which, vgs, vds, vsb=0.0):
        """Lookup.current() at many bias points, each read from member which."""
        def scalar(member, *point):
            lookup, length = self.members[member]
            return lookup.current(length, *point)

        which, points, uppers, (t, dw, sw) = self._points(scalar, which, (vgs, vds, vsb))
        upper = uppers[0] * self.strides[0] + uppers[1] * self.strides[1] + uppers[2]
        weights = self._cells(dw, sw)[:, np.newaxis, :]
        unused = weights == 0.0
        step = self.axes[0].span_array[uppers[0]]
        id_w, offsets = self._planes("id_w")
        gm_id, _ = self._planes("gm_id")

        # Python's own power, which numpy's does not always match in the last bit
        gate = t.tolist()
        square = np.array([value**2 for value in gate])
        cube = np.array([value**3 for value in gate])
        three_square = 3 * square
        hermite = (2 * cube - three_square + 1, (cube - 2 * square + t) * step, -2 * cube + three_square,
                   (cube - square) * step)

        def read(end, which, subset=slice(None)):
            index = ((upper[subset] + offsets[which[subset], end])[:, np.newaxis] + self.pattern).reshape(-1, 2, 4)
            skip = unused[subset]
            terms = weights[subset] * id_w[index]
            slopes = np.where(skip, 0.0, terms * gm_id[index])
            terms = np.where(skip, 0.0, terms)
            current = 0.0 + terms[:, :, 0] + terms[:, :, 1] + terms[:, :, 2] + terms[:, :, 3]
            slope = 0.0 + slopes[:, :, 0] + slopes[:, :, 1] + slopes[:, :, 2] + slopes[:, :, 3]
            i0, i1, m0, m1 = current[:, 0], current[:, 1], slope[:, 0], slope[:, 1]

            # Hermite cubic between the two VGS points, and the straight line where the sweep
            # has no current and so no gm
            a, b, c, d = (term[subset] for term in hermite)
            value = a * i0 + b * m0 + c * i1 + d * m1
            straight = ~(np.isfinite(m0) & np.isfinite(m1))
            if straight.any():
                value[straight] = ((1 - t[subset]) * i0 + t[subset] * i1)[straight]
            return value

        value = self._finished(self._over_length(which, read), scalar, which, points)
        value[value < 0.0] = 0.0
        return value


# COMMAND
def add_parser(subparsers):
    parser = subparsers.add_parser("tables", help="sweep the kit transistors into gm/ID tables")
    parser.add_argument("--out", default="build/gmid", help="folder for the tables (default build/gmid)")
    parser.add_argument(
        "--corner", action="append", dest="corners", metavar="SECTION_TEMP",
        help=f"a corner such as ss_125; may repeat (default {' '.join(CORNERS)})",
    )
    add_arguments(parser)
    parser.add_argument("--ngspice", default="ngspice", help="ngspice executable")
    parser.add_argument("--jobs", type=int, default=None, help="corners run at once (default: cores)")
    parser.set_defaults(handler=run_command)


def run_command(arguments):
    try:
        corners = [parse_corner(text) for text in (arguments.corners or CORNERS)]
        repeated = sorted({corner.name for corner in corners if corners.count(corner) > 1})
        if repeated:
            raise ValueError(f"corner {', '.join(repeated)} named more than once")
        make_tables(corners, arguments.out, arguments.pdk_root, arguments.pdk, arguments.ngspice, arguments.jobs)
    except (ValueError, KitError, TableError, SpiceError) as error:
        print(f"lode-sizer tables: error: {error}", file=sys.stderr)
        return 1
    return 0
