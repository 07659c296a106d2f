import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .gmid import Axis, Bank, GridError, Lookup

TWO_PI = 2 * math.pi


class SizingError(RuntimeError):
    pass


# CORNERS
# name: table, supply, R and C corner, temperature
@dataclass(frozen=True)
class Corner:
    name: str
    table: str
    vdd: float
    rescap: str
    temperature: int


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt", "tt_27", 1.8, "typical", 27),
        Corner("ss_hot_lowv", "ss_125", 1.62, "high", 125),
        Corner("ff_cold_highv", "ff_-40", 1.98, "low", -40),
        Corner("ss_cold_lowv", "ss_-40", 1.62, "high", -40),
        Corner("ff_cold_highv_high_r", "ff_-40", 1.98, "high", -40),
    )
}
COMPRESSION_CORNERS = ("tt", "ss_hot_lowv", "ff_cold_highv", "ss_cold_lowv", "ff_cold_highv_high_r")
WEAKEST_SHUNT = "ss_cold_lowv"
HEADROOM_CORNER = "ss_cold_lowv"
VSH_STEP = 0.025
COMPRESSION_INPUT = 0.2  # peak of each polarity, V differential
SMALL_INPUT = 0.002
BOOST_FREQUENCY = 625e6


# DESIGN FILE
@dataclass
class Role:
    name: str
    device: str
    instances: list
    finger: float
    length: float
    nf_min: int = 1
    nf_max: int = 1
    nf_step: int = 1


@dataclass
class Design:
    path: Path
    cell: str
    schematic: str
    supply: dict
    shares: dict
    targets: dict
    wiring: dict
    roles: dict
    passives: dict
    diffusion: dict

    @property
    def vdd(self):
        return self.supply["vdd"]

    @property
    def drop(self):
        return self.supply["load_drop"]


# RANGES OF THE DESIGN FILE
# (low, high, unit); a low of 0 is left out of the range, so the figure must be positive.
# Figures that may be zero have a low of None and start at 0.
SUPPLY_RANGES = {
    "vdd": (1.62, 1.98, "V"),  # the 1.8 V devices' supply with 10 %
    "load_drop": (0, 0.9, "V"),
    "unit_current": (0, 1e-3, "A"),
    "load_capacitance": (None, 10e-12, "F"),
    "source_resistance": (None, 1e4, "ohm"),
}
TARGET_RANGES = {
    "boost_ratio": (0, 20, ""),
    "gm3_rl": (0, 1, ""),  # at 1 the cross-coupled pair latches
    "gm3_rl_max": (0, 1, ""),
    "fp": (0, 10e9, "Hz"),
    "fp_min": (0, 10e9, "Hz"),
    "fp_max": (0, 10e9, "Hz"),
    "cb_over_cin": (0, 1000, ""),
    "cb_over_cin_min": (0, 1000, ""),
    "tail_headroom": (0, 1.8, "V"),
    "compression_db": (0, 6, "dB"),
    "gain_range_db": (None, 40, "dB"),
    # a resistively loaded stage of the 1.8 V devices into 100 fF stays well under 10 GHz
    "bandwidth": (0, 10e9, "Hz"),
    "output_pole_tt": (0, 10e9, "Hz"),
    "output_pole_ss_hot_lowv": (0, 10e9, "Hz"),
    "rl_min": (0, 1e5, "ohm"),
    "rl_max": (0, 1e5, "ohm"),
}
WIRING_RANGES = {key: (None, 1e-12, "F") for key in ("output", "input", "gate", "source", "across_cb")}
# in pairs that must not cross: (section, lower key, higher key)
ORDER = (
    ("targets", "fp_min", "fp"), ("targets", "fp", "fp_max"), ("targets", "cb_over_cin_min", "cb_over_cin"),
    ("targets", "gm3_rl", "gm3_rl_max"), ("targets", "rl_min", "rl_max"),
    ("passives", "resistor_length_min", "resistor_length_max"),
    ("passives", "capacitor_side_min", "capacitor_side_max"),
)


def need(table, key, where, kind=float):
    """A value of a design file's section; where names the file and the section."""
    if key not in table:
        raise SizingError(f"{where} lacks {key}")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{where} {key} = {value!r} is not a number")
        return float(value)
    if not isinstance(value, kind):
        raise SizingError(f"{where} {key} = {value!r} is not a {kind.__name__}")
    return value


def ranged(table, key, where, low, high, unit=""):
    """A number within its range: above low (or from 0 if low is None) up to high."""
    value = need(table, key, where)
    shown = f"{value:g}" + (f" {unit}" if unit else "")
    if low is None and value < 0:
        raise SizingError(f"{where} {key} = {shown} is negative; it runs from 0 to {high:g} {unit}".rstrip())
    if low == 0 and value <= 0:
        raise SizingError(f"{where} {key} = {shown} must be positive, at most {high:g} {unit}".rstrip())
    if low is not None and value < low or value > high:
        bottom = 0 if low is None else low
        raise SizingError(f"{where} {key} = {shown} is outside {bottom:g} to {high:g} {unit}".rstrip())
    return value


def whole(table, key, where, low, high):
    value = need(table, key, where)
    if value != int(value) or not low <= value <= high:
        raise SizingError(f"{where} {key} = {value:g} is not a whole number from {low} to {high}")
    return int(value)


def load_design(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such design file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: not a readable TOML design file ({error})") from None

    sections = {}
    for section in ("supply", "shares", "targets", "wiring", "roles", "passives", "diffusion"):
        if not isinstance(data.get(section), dict):
            raise SizingError(f"{path}: no [{section}] section")
        sections[section] = data[section]

    def where(section):
        return f"{path}: [{section}]"

    supply = {key: ranged(sections["supply"], key, where("supply"), *limits) for key, limits in SUPPLY_RANGES.items()}
    shares = {key: ranged(sections["shares"], key, where("shares"), 0, supply["load_drop"], "V")
              for key in ("flat", "boost", "cross")}
    targets = {key: ranged(sections["targets"], key, where("targets"), *limits) for key, limits in TARGET_RANGES.items()}
    wiring = {key: ranged(sections["wiring"], key, where("wiring"), *limits) for key, limits in WIRING_RANGES.items()}
    roles = {}
    for name in ("flat", "boost", "cross", "tail", "shunt"):
        entry = sections["roles"].get(name)
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: no [roles.{name}] section")
        place = where(f"roles.{name}")
        role = Role(
            name=name,
            device=need(entry, "device", place, str),
            instances=need(entry, "instances", place, list),
            finger=ranged(entry, "finger", place, 0, 100, "um"),
            length=ranged(entry, "length", place, 0.15, 4.0, "um"),  # the tables' lengths
        )
        if name != "tail":
            role.nf_min = whole(entry, "nf_min", place, 1, 100)
            role.nf_max = whole(entry, "nf_max", place, 1, 100)
            role.nf_step = whole(entry, "nf_step", place, 1, 100)
            if role.nf_min > role.nf_max:
                raise SizingError(f"{place} nf_min = {role.nf_min} is over nf_max = {role.nf_max}")
        roles[name] = role
    passive_keys = sections["passives"]
    place = where("passives")
    passives = {
        "load": need(passive_keys, "load", place, list),
        "degeneration": need(passive_keys, "degeneration", place, str),
        "gate_bias": need(passive_keys, "gate_bias", place, list),
        "coupling": need(passive_keys, "coupling", place, list),
        "resistor_length_min": ranged(passive_keys, "resistor_length_min", place, 0, 1000, "um"),
        "resistor_length_max": ranged(passive_keys, "resistor_length_max", place, 0, 1000, "um"),
        "capacitor_side_min": ranged(passive_keys, "capacitor_side_min", place, 0, 1000, "um"),
        "capacitor_side_max": ranged(passive_keys, "capacitor_side_max", place, 0, 1000, "um"),
        "capacitor_side_step": ranged(passive_keys, "capacitor_side_step", place, 0, 10, "um"),
    }
    values = {"targets": targets, "passives": passives}
    for section, lower, higher in ORDER:
        if values[section][lower] > values[section][higher]:
            raise SizingError(f"{where(section)} {lower} = {values[section][lower]:g} is over "
                              f"{higher} = {values[section][higher]:g}")
    if targets["tail_headroom"] >= supply["vdd"] - supply["load_drop"]:
        raise SizingError(f"{where('targets')} tail_headroom = {targets['tail_headroom']:g} V does not fit under "
                          f"the input common mode of {supply['vdd'] - supply['load_drop']:g} V")

    place = where("diffusion")
    diffusion = {"squares_width": ranged(sections["diffusion"], "squares_width", place, None, 10)}
    diffusion["table_squares_width"] = ranged(sections["diffusion"], "table_squares_width", place, None,
                                              diffusion["squares_width"])
    for role in roles.values():
        sheet = sections["diffusion"].get(role.device)
        if not (isinstance(sheet, list) and len(sheet) == 2
                and all(isinstance(value, (int, float)) and not isinstance(value, bool) and 0 <= value < 1e5
                        for value in sheet)):
            raise SizingError(f"{place} {role.device} must be two numbers from 0 to 1e5, "
                              "a and b of a nf/W + b ohm per square")
        diffusion[role.device] = (float(sheet[0]), float(sheet[1]))
    design = Design(path, need(data, "cell", f"{path}:", str), need(data, "schematic", f"{path}:", str),
                    supply, shares, targets, wiring, roles, passives, diffusion)
    check_drop(design)
    return design


def check_drop(design):
    total = sum(design.shares.values())
    if total > design.drop + 1e-12:
        parts = ", ".join(f"{name} {value:.3f} V" for name, value in design.shares.items())
        raise SizingError(
            f"{design.path}: [shares] {parts} add to {total:.3f} V, over the {design.drop:.2f} V load drop; "
            "the input pair and tail would lose their headroom")


# SIZES
@dataclass
class Sizes:
    units: int            # bias units per side through each load
    flat_units: int       # per flat tail
    boost_units: int      # boost tail, shared by both sides; the dummy tail matches it
    cross_units: int
    flat_nf: int
    boost_width: float    # continuous until rounded
    cross_width: float
    shunt_width: float
    rl_length: float      # each of the two units per side
    rdeg_length: float
    rb_length: float
    cb_side: float
    rounded: bool = False

    def copy(self, **changes):
        return replace(self, **changes)


# DEVICE MODELS
class Core:
    """The core's operating point and small-signal figures from the tables."""

    def __init__(self, design, tables, passives):
        self.design = design
        self.tables = tables
        self.passives = passives
        self.lookups = {}
        self.diodes = {}
        self.beyond = {}  # corner: the highest VSB read at the table's top
        self.axes = {}
        self.tops = {}
        self.banks = {}
        self.devices = {}
        self.points = {}  # bias() results, with the source nodes they noted

    def lookup(self, corner, role):
        key = (corner.table, role)
        if key not in self.lookups:
            spec = self.design.roles[role]
            if corner.table not in self.tables:
                raise SizingError(f"no gm/ID table for {corner.table}, needed at {corner.name}")
            try:
                self.lookups[key] = Lookup(self.tables[corner.table], spec.device, spec.finger)
            except GridError as error:
                raise SizingError(f"{role} devices at {corner.name}: {error}") from None
        return self.lookups[key]

    @property
    def count(self):
        return sum(lookup.count for lookup in self.lookups.values())

    def series(self, role, width, part="whole"):
        """Diffusion resistance in series with one terminal of a device of this total width.

        "whole" is all of it, for figures built on the operating point's gm. "extra" is the
        part that the tables' currents leave out, for figures built on those currents, and
        "table" the part that they hold.
        """
        spec = self.design.roles[role]
        slope, base = self.design.diffusion[spec.device]
        sheet = slope / spec.finger + base
        squares = {
            "whole": self.design.diffusion["squares_width"],
            "extra": self.design.diffusion["squares_width"] - self.design.diffusion["table_squares_width"],
            "table": self.design.diffusion["table_squares_width"],
        }[part]
        return sheet * squares / width

    def axis(self, corner, name):
        key = (corner.table, name)
        if key not in self.axes:
            self.axes[key] = Axis(getattr(self.tables[corner.table], name), name.upper())
        return self.axes[key]

    def grid(self, corner, vgs, vds, vsb):
        """A bias point held inside the table's axes."""
        tops = self.tops.get(corner.table)
        if tops is None:
            tops = self.tops[corner.table] = tuple(self.axis(corner, name).points[-1] for name in ("vgs", "vds", "vsb"))
        return min(max(vgs, 0.0), tops[0]), min(max(vds, 0.0), tops[1]), min(max(vsb, 0.0), tops[2])

    def note_sources(self, corner, *nodes):
        """Keep, for the report, the highest nfet source node that the table's VSB axis does not reach."""
        top = float(self.tables[corner.table].vsb[-1])
        highest = max(nodes)
        if highest > top + 1e-9:
            self.beyond[corner.name] = max(self.beyond.get(corner.name, 0.0), float(highest))

    # current of one device in A; a negative VGS or VDS reads as off
    def current(self, corner, role, width, vgs, vds, vsb):
        return self.device(corner, role)(width, vgs, vds, vsb)

    def device(self, corner, role):
        """current() of one role at one corner, as a function of width, VGS, VDS and VSB."""
        key = (corner, role)
        if key not in self.devices:
            length = self.design.roles[role].length

            def current(width, vgs, vds, vsb):
                if vgs <= 0 or vds <= 0:
                    return 0.0
                return width * self.lookup(corner, role).current(length, *self.grid(corner, vgs, vds, vsb))

            self.devices[key] = current
        return self.devices[key]

    def quantity(self, corner, role, quantity, vgs, vds, vsb):
        spec = self.design.roles[role]
        return self.lookup(corner, role).at_vgs(quantity, spec.length, *self.grid(corner, vgs, vds, vsb))

    def vgs_for(self, corner, role, width, current, vds, vsb):
        """VGS at which a device of this width carries current."""
        spec = self.design.roles[role]
        _, vds, vsb = self.grid(corner, 0.0, vds, vsb)
        curve = width * self.lookup(corner, role).curve("id_w", spec.length, vds, vsb)
        vgs = self.tables[corner.table].vgs
        valid = np.isfinite(curve)
        curve, vgs = curve[valid], vgs[valid]
        if current >= curve[-1]:
            raise SizingError(
                f"{role} device of {width:.2f} um cannot carry {current * 1e6:.1f} uA at {corner.name} "
                f"(VDS {vds:.3f} V)")
        # the straight-line inverse brackets the answer, which is then found on the same
        # smooth current that the rest of the model reads
        start = float(np.interp(current, np.maximum.accumulate(curve), vgs))
        step = self.tables[corner.table].vgs[1]
        low, high = max(start - step, 1e-6), min(start + step, float(vgs[-1]))
        lookup = self.lookup(corner, role)
        flow = lambda gate: width * lookup.current(spec.length, gate, vds, vsb) - current  # noqa: E731
        if flow(low) > 0 or flow(high) < 0:
            return start
        for _ in range(40):
            middle = 0.5 * (low + high)
            if flow(middle) < 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # resistors and capacitors
    def resistance(self, corner, length):
        return self.passives.resistance(length, corner.rescap, corner.temperature)

    def capacitance(self, corner, side):
        return self.passives.capacitance(side, corner.rescap, corner.temperature)

    # BIAS
    def diode_vgs(self, corner, current):
        key = (corner.name, current)
        if key not in self.diodes:
            tail = self.design.roles["tail"]
            vgs = 0.8
            for _ in range(8):
                vgs = self.vgs_for(corner, "tail", tail.finger, current, vgs, 0.0)
            self.diodes[key] = vgs
        return self.diodes[key]

    def tail_current(self, corner, units, diode_vgs, vds):
        tail = self.design.roles["tail"]
        return self.current(corner, "tail", units * tail.finger, diode_vgs, vds, 0.0)

    def source_node(self, corner, device_current, tail_current, high):
        """The tail node voltage v in [0, high] where device_current(v) equals tail_current(v)."""
        low = 0.0
        if device_current(low) <= tail_current(low):
            raise SizingError(f"at {corner.name} a pair cannot carry its tail current even with its source at ground")
        for _ in range(48):
            middle = 0.5 * (low + high)
            if device_current(middle) > tail_current(middle):
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def bias(self, sizes, corner, boost_fraction=0.0):
        """DC operating point with both inputs at the common mode."""
        # The solver asks for most points more than once, so each is kept with the nodes it
        # noted. The key holds every size that the operating point reads, and no other.
        key = (corner, boost_fraction, sizes.rl_length, sizes.flat_nf, sizes.flat_units, sizes.boost_units,
               sizes.boost_width, sizes.cross_units, sizes.cross_width)
        if key in self.points:
            point, nodes = self.points[key]
            self.note_sources(corner, *nodes)
            return point
        design = self.design
        vdd = corner.vdd
        vcm = vdd - design.drop
        unit = design.supply["unit_current"]
        rl = self.resistance(corner, sizes.rl_length) / 2
        flat_w = sizes.flat_nf * design.roles["flat"].finger
        diode = self.diode_vgs(corner, unit)
        boost_diode = self.diode_vgs(corner, unit * boost_fraction) if boost_fraction > 0 else None
        dummy_diode = self.diode_vgs(corner, unit * (1 - boost_fraction)) if boost_fraction < 1 else None

        flat, boost, cross, tail = (self.device(corner, role) for role in ("flat", "boost", "cross", "tail"))
        tail_w = design.roles["tail"].finger

        vout = vcm
        for _ in range(40):
            flat_source = self.source_node(
                corner,
                lambda v: flat(flat_w, vcm - v, vout - v, v),
                lambda v: tail(sizes.flat_units * tail_w, diode, v, 0.0),
                vcm)
            flat_current = self.tail_current(corner, sizes.flat_units, diode, flat_source)

            pairs = {}
            for name, diode_vgs in (("boost", boost_diode), ("dummy", dummy_diode)):
                if diode_vgs is None:
                    pairs[name] = None
                    continue
                node = self.source_node(
                    corner,
                    lambda v: 2 * boost(sizes.boost_width, vcm - v, vout - v, v),
                    lambda v, d=diode_vgs: tail(sizes.boost_units * tail_w, d, v, 0.0),
                    vcm)
                pairs[name] = (node, self.tail_current(corner, sizes.boost_units, diode_vgs, node))
            cross_source = self.source_node(
                corner,
                lambda v: 2 * cross(sizes.cross_width, vout - v, vout - v, v),
                lambda v: tail(sizes.cross_units * tail_w, diode, v, 0.0),
                vout)
            cross_current = self.tail_current(corner, sizes.cross_units, diode, cross_source)

            side = flat_current + cross_current / 2 + sum(pair[1] / 2 for pair in pairs.values() if pair)
            new_vout = vdd - rl * side
            if abs(new_vout - vout) < 1e-7:
                vout = new_vout
                break
            vout = new_vout
        else:
            raise SizingError(f"the output common mode did not settle at {corner.name}")

        nodes = (flat_source, cross_source, *(pair[0] for pair in pairs.values() if pair))
        self.note_sources(corner, *nodes)
        devices = {
            "flat": self.small_signal(corner, "flat", flat_w, flat_current, vcm - flat_source, vout - flat_source, flat_source),
            "cross": self.small_signal(corner, "cross", sizes.cross_width, cross_current / 2,
                                       vout - cross_source, vout - cross_source, cross_source),
        }
        for name in ("boost", "dummy"):
            if pairs[name]:
                node, current = pairs[name]
                devices[name] = self.small_signal(corner, "boost", sizes.boost_width, current / 2, vcm - node, vout - node, node)
        devices["flat_tail"] = self.small_signal(corner, "tail", sizes.flat_units * tail_w, flat_current, diode, flat_source, 0.0)
        devices["cross_tail"] = self.small_signal(corner, "tail", sizes.cross_units * tail_w, cross_current, diode, cross_source, 0.0)
        for name, diode_vgs in (("boost", boost_diode), ("dummy", dummy_diode)):
            if pairs[name]:
                node, current = pairs[name]
                devices[f"{name}_tail"] = self.small_signal(corner, "tail", sizes.boost_units * tail_w, current, diode_vgs, node, 0.0)
        devices["diode"] = self.small_signal(corner, "tail", tail_w, unit, diode, diode, 0.0)
        point = {
            "vdd": vdd, "vcm": vcm, "vout": vout, "rl": rl, "devices": devices,
            "flat_source": flat_source, "cross_source": cross_source,
            "boost_source": pairs["boost"][0] if pairs["boost"] else None,
            "dummy_source": pairs["dummy"][0] if pairs["dummy"] else None,
            "flat_diode": diode, "boost_fraction": boost_fraction,
        }
        self.points[key] = (point, nodes)
        return point

    def small_signal(self, corner, role, width, current, vgs, vds, vsb):
        get = lambda quantity: self.quantity(corner, role, quantity, vgs, vds, vsb)  # noqa: E731
        gm = get("gm_id") * current
        # body transconductance from the VSB grid points around the bias, at fixed VGS and VDS
        gate, drain, body = self.grid(corner, vgs, vds, vsb)
        axis = self.tables[corner.table].vsb
        lower, upper, _ = self.axis(corner, "vsb").bracket(body)
        spec = self.design.roles[role]
        lookup = self.lookup(corner, role)
        gmb = width * (lookup.at_vgs("id_w", spec.length, gate, drain, axis[lower])
                       - lookup.at_vgs("id_w", spec.length, gate, drain, axis[upper])) / (axis[upper] - axis[lower])
        rs = self.series(role, width)
        return {
            "width": width, "id": current, "gm": gm, "gm_id": gm / current, "gds": get("gds_id") * current,
            "gmb": max(gmb, 0.0), "vgs": vgs, "vds": vds, "vsb": vsb, "rs": rs,
            "cgg": get("cgg_w") * width, "cgd": get("cgd_w") * width, "cdd": get("cdd_w") * width,
        }

    # SHUNT
    def channel(self, corner, width, vout, vsh):
        """The shunt's conductance at zero VDS inside its diffusion, as the operating point gives it."""
        conductance, _ = self.shunt(corner, width, vout, vsh)
        table = 2 * self.series("shunt", width, "table") * conductance
        if table >= 1:
            raise SizingError(f"the shunt's diffusion resistance exceeds its table conductance at {corner.name}")
        return conductance / (1 - table)

    def shunt(self, corner, width, vout, vsh):
        """Triode conductance at zero VDS as the table reads it, and the capacitance the shunt puts on each side."""
        vgs, _, vsb = self.grid(corner, vout - vsh, 0.0, corner.vdd - vout)
        spec = self.design.roles["shunt"]
        lookup = self.lookup(corner, "shunt")
        step = self.tables[corner.table].vds[1]
        if vout - vsh <= 0:
            conductance = 0.0
        else:
            # ID/VDS falls linearly with VDS in triode, so two steps extrapolate it to VDS = 0
            first = lookup.at_vgs("id_w", spec.length, vgs, step, vsb) / step
            second = lookup.at_vgs("id_w", spec.length, vgs, 2 * step, vsb) / (2 * step)
            conductance = max(2 * first - second, 0.0) * width
        capacitance = lookup.at_vgs("cdd_w", spec.length, vgs, 0.0, vsb) * width
        return conductance, capacitance

    def shunt_current(self, corner, width, high, low, vsh):
        """Current from the higher output to the lower through the shunt and its diffusion."""
        series = self.series("shunt", width, "extra")
        current = 0.0
        # the loop gain 2 series g is about 0.16, so five passes settle to 1e-4
        for _ in range(5):
            current = self.channel_current(corner, width, high - series * current, low + series * current, vsh)
        return current

    def channel_current(self, corner, width, high, low, vsh):
        if high - vsh <= 0 or high - low <= 0:
            return 0.0
        vgs, vds, vsb = self.grid(corner, high - vsh, high - low, corner.vdd - high)
        spec = self.design.roles["shunt"]
        lookup = self.lookup(corner, "shunt")
        table = self.tables[corner.table]
        step = table.vds[1]

        # Near its threshold the shunt's current is exponential in VGS and bends within a few
        # tens of mV of VDS, where straight lines between grid points overstate it and flatten
        # its slope at zero VDS. So VGS is blended on logarithms, and below two VDS steps the
        # current is the parabola through zero and the first two steps.
        def at_gate(gate):
            if vds >= 2 * step:
                return lookup.at_vgs("id_w", spec.length, gate, vds, vsb)
            first = lookup.at_vgs("id_w", spec.length, gate, step, vsb)
            second = lookup.at_vgs("id_w", spec.length, gate, 2 * step, vsb)
            linear = (4 * first - second) / (2 * step)
            square = (second - 2 * first) / (2 * step * step)
            return linear * vds + square * vds * vds

        g0, g1, weight = self.axis(corner, "vgs").bracket(vgs)
        low_current, high_current = at_gate(table.vgs[g0]), at_gate(table.vgs[g1])
        if weight == 0.0:
            current = low_current
        elif low_current > 0 and high_current > 0:
            current = math.exp((1 - weight) * math.log(low_current) + weight * math.log(high_current))
        else:
            current = (1 - weight) * low_current + weight * high_current
        return width * max(current, 0.0)

    # MANY BIAS POINTS AT ONCE
    # current(), shunt_current() and channel_current() over arrays of points, each at one of
    # several corners and each element computed exactly as the scalar function computes it.
    # The corners' tables must share one grid, which their bank checks, so the first corner
    # stands for all of them where only the grid matters.
    def held(self, corner, name, values):
        """grid() of an array of values on one axis."""
        values = np.where(0.0 > values, 0.0, values)
        top = self.axis(corner, name).points[-1]
        values[top < values] = top
        return values

    def bank(self, corners, roles):
        """The look-ups of several roles at several corners, read together, corner by corner."""
        key = (tuple(corner.table for corner in corners), roles)
        if key not in self.banks:
            self.banks[key] = Bank([(self.lookup(corner, role), self.design.roles[role].length)
                                    for corner in corners for role in roles])
        return self.banks[key]

    def currents(self, corners, roles, which, width, vgs, vds, vsb):
        """current() of many devices, each of member which of the bank of the corners and roles."""
        on = ~((vgs <= 0) | (vds <= 0))
        everywhere = bool(on.all())
        if not everywhere:
            result = np.zeros(vgs.shape)
            if not on.any():
                return result
            which, vgs, vds, vsb, width = which[on], vgs[on], vds[on], vsb[on], np.broadcast_to(width, on.shape)[on]
        corner = corners[0]
        values = width * self.bank(corners, roles).current_points(
            which, self.held(corner, "vgs", vgs), self.held(corner, "vds", vds), self.held(corner, "vsb", vsb))
        if everywhere:
            return values
        result[on] = values
        return result

    def shunt_currents(self, corners, which, width, high, low, vsh):
        """shunt_current() at many points, each at corner which."""
        series = self.series("shunt", width, "extra")
        vdd = np.array([corner.vdd for corner in corners])[which]
        current = np.zeros(high.shape)
        for _ in range(5):
            current = self.channel_currents(corners, which, vdd, width, high - series * current,
                                            low + series * current, vsh)
        return current

    def channel_currents(self, corners, which, vdd, width, high, low, vsh):
        result = np.zeros(high.shape)
        vgs, vds = high - vsh, high - low
        on = ~((vgs <= 0) | (vds <= 0))
        everywhere = bool(on.all())
        if not everywhere:
            if not on.any():
                return result
            which, vdd, high, vgs, vds = which[on], vdd[on], high[on], vgs[on], vds[on]

        # grid(), where VGS and VDS are positive already, so that the least of each and the
        # axis top is the held value
        corner = corners[0]
        vgs = np.minimum(vgs, self.axis(corner, "vgs").points[-1])
        vds = np.minimum(vds, self.axis(corner, "vds").points[-1])
        vsb = self.held(corner, "vsb", vdd - high)
        step = self.tables[corner.table].vds[1]
        axis = self.axis(corner, "vgs")
        ends = axis.ends(vgs)
        if ends is None:
            axis.bracket(vgs[np.argmax(axis.outside(vgs))])
        upper, weight = axis.brackets(vgs, ends)

        # the current at the grid VGS below and above, each read at VDS, or on the parabola
        # through zero and the first two VDS steps, in one look-up
        bank = self.bank(corners, ("shunt",))
        wide = vds >= 2 * step
        if wide.all():
            at_gate = bank.at_grid_gates("id_w", which, upper, vds, vsb)
        else:
            narrow = slice(None) if not wide.any() else ~wide
            count = upper[narrow].size
            read = bank.at_grid_gates(
                "id_w", np.concatenate([which[wide], which[narrow], which[narrow]]),
                np.concatenate([upper[wide], upper[narrow], upper[narrow]]),
                np.concatenate([vds[wide], np.full(count, step), np.full(count, 2 * step)]),
                np.concatenate([vsb[wide], vsb[narrow], vsb[narrow]]))
            first, second = read[len(read) - 2 * count:len(read) - count], read[len(read) - count:]
            linear = (4 * first - second) / (2 * step)
            square = (second - 2 * first) / (2 * step * step)
            drains = vds[narrow, np.newaxis]
            at_gate = np.empty((len(vds), 2))
            at_gate[wide] = read[:len(read) - 2 * count]
            at_gate[narrow] = linear * drains + square * drains * drains

        low_current, high_current = at_gate[:, 0], at_gate[:, 1]
        current = (1 - weight) * low_current + weight * high_current
        logs = (weight != 0.0) & (low_current > 0) & (high_current > 0)
        if logs.any():
            # math's own exp and log, which numpy's may not match to the last bit
            current[logs] = [math.exp((1 - w) * math.log(a) + w * math.log(b)) for w, a, b in
                             zip(weight[logs].tolist(), low_current[logs].tolist(), high_current[logs].tolist())]
        current = np.where(weight == 0.0, low_current, current)
        current[current < 0.0] = 0.0
        if everywhere:
            return width * current
        result[on] = width * current
        return result

    # SMALL-SIGNAL FIGURES
    def response(self, sizes, corner, boost_fraction=0.0, vsh=None, wiring=False, point=None):
        """Small-signal quantities of the differential half circuit."""
        design = self.design
        point = point or self.bias(sizes, corner, boost_fraction)
        vsh = corner.vdd if vsh is None else vsh
        devices = point["devices"]
        rl = point["rl"]
        rdeg = self.resistance(corner, sizes.rdeg_length)
        rb = self.resistance(corner, sizes.rb_length)
        cb = self.capacitance(corner, sizes.cb_side)
        wires = design.wiring if wiring else dict.fromkeys(design.wiring, 0.0)

        flat = devices["flat"]
        tail_gds = devices["flat_tail"]["gds"]
        source_impedance = 1 / (2 / rdeg + tail_gds) + flat["rs"]
        degeneration = 1 + (flat["gm"] + flat["gmb"] + flat["gds"]) * source_impedance
        gm_flat = flat["gm"] / degeneration
        gds_flat = flat["gds"] / degeneration
        follow = flat["gm"] * source_impedance / degeneration

        def terminal(device):
            return device["gm"] / (1 + device["gm"] * device["rs"])

        on = devices.get("boost")
        gm_boost = terminal(on) if on else 0.0
        cross = devices["cross"]
        gm_cross = terminal(cross)
        g_channel, c_shunt = self.shunt(corner, sizes.shunt_width, point["vout"], vsh)
        g_shunt = g_channel / (1 + 2 * self.series("shunt", sizes.shunt_width, "extra") * g_channel)
        conducting = [devices[name] for name in ("boost", "dummy") if name in devices]
        g_out = 1 / rl + gds_flat + sum(device["gds"] for device in conducting) + cross["gds"] - gm_cross + 2 * g_shunt
        reference = conducting[0]
        c_out = (design.supply["load_capacitance"] + flat["cdd"] + 2 * reference["cdd"]
                 + cross["cdd"] + cross["cgg"] + 2 * cross["cgd"] + c_shunt + wires["output"])
        if g_out <= 0:
            raise SizingError(f"the cross-coupled pair latches at {corner.name}: output conductance {g_out * 1e3:.3f} mS")

        # boost gate node, Miller-loaded by the gain from the gate to the drain
        miller = (gm_flat + gm_boost) / g_out
        c_in = reference["cgg"] + (1 + miller) * reference["cgd"] + wires["gate"]
        cb_total = cb + wires["across_cb"]
        divider = cb_total / (cb_total + c_in)
        fp = 1 / (TWO_PI * rb * (cb_total + c_in))
        ratio = gm_boost * divider / gm_flat
        fz = fp / (1 + ratio)
        f_out = g_out / (TWO_PI * c_out)

        # input node
        c_flat_bootstrapped = (flat["cgg"] - flat["cgd"]) * (1 - follow)
        rs = design.supply["source_resistance"]

        def gain(frequency):
            s = 1j * TWO_PI * frequency
            drain_gain = abs(gm_flat / g_out) / abs(1 + 1j * frequency / f_out)
            c_flat = c_flat_bootstrapped + (1 + drain_gain) * flat["cgd"] + wires["input"]
            y_in = s * c_flat + 1 / (1 / (s * cb_total) + rb / (1 + s * rb * c_in)) if frequency > 0 else 0
            source = 1 / (1 + rs * y_in)
            high_pass = (1j * frequency / fp) / (1 + 1j * frequency / fp)
            return (gm_flat / g_out) * source * (1 + ratio * high_pass) / (1 + 1j * frequency / f_out)

        return {
            "point": point, "gain": gain, "dc_gain": gm_flat / g_out, "g_out": g_out, "c_out": c_out,
            "f_out": f_out, "gm_flat": gm_flat, "gm_boost": gm_boost, "gm_cross": gm_cross,
            "degeneration": degeneration, "c_in": c_in, "cb": cb, "divider": divider, "fp": fp, "fz": fz,
            "ratio": ratio, "g_shunt": g_shunt, "c_shunt": c_shunt, "rl": rl, "rdeg": rdeg, "rb": rb,
            "gm3_rl": gm_cross * rl,
        }

    def bandwidth(self, response):
        gain = response["gain"]
        reference = abs(gain(0.0))
        target = reference / math.sqrt(2)
        frequencies = np.geomspace(1e6, 1e11, 201)
        values = [abs(gain(frequency)) for frequency in frequencies]
        for index in range(1, len(frequencies)):
            if values[index] < target:
                low, high = frequencies[index - 1], frequencies[index]
                for _ in range(50):
                    middle = math.sqrt(low * high)
                    if abs(gain(middle)) > target:
                        low = middle
                    else:
                        high = middle
                return math.sqrt(low * high)
        raise SizingError("the predicted gain does not fall 3 dB below 100 GHz")

    # LARGE SIGNAL
    def transfer(self, sizes, corner, vid, vsh, start, point):
        """Output voltages at a DC differential input, by Newton's method on the node equations."""
        design = self.design
        vdd = corner.vdd
        vcm = point["vcm"]
        rl = point["rl"]
        rdeg = self.resistance(corner, sizes.rdeg_length)
        diode = point["flat_diode"]
        dummy_diode = self.diode_vgs(corner, design.supply["unit_current"])
        flat_w = sizes.flat_nf * design.roles["flat"].finger
        # the flat sources' diffusion resistance, beyond what the table holds, adds to Rdeg
        rdeg_total = rdeg + 2 * self.series("flat", flat_w, "extra")

        tail_w = design.roles["tail"].finger

        # A Jacobian column moves one node, so most of its currents are those of the residual
        # before it. They are kept for the whole solve and read back rather than looked up again.
        flows = {}
        shunts = {}

        def current(role, width, vgs, vds, vsb):
            key = (role, width, vgs, vds, vsb)
            if key not in flows:
                flows[key] = self.current(corner, role, width, vgs, vds, vsb)
            return flows[key]

        def shunt_current(high, low):
            key = (high, low)
            if key not in shunts:
                shunts[key] = self.shunt_current(corner, sizes.shunt_width, high, low, vsh)
            return shunts[key]

        def residual(x):
            vop, von, sfp, sfn, td, tx = x
            i1p = current("flat", flat_w, vcm + vid / 2 - sfp, von - sfp, sfp)
            i1n = current("flat", flat_w, vcm - vid / 2 - sfn, vop - sfn, sfn)
            through = (sfp - sfn) / rdeg_total
            i4p = current("boost", sizes.boost_width, vcm - td, von - td, td)
            i4n = current("boost", sizes.boost_width, vcm - td, vop - td, td)
            i3p = current("cross", sizes.cross_width, vop - tx, von - tx, tx)
            i3n = current("cross", sizes.cross_width, von - tx, vop - tx, tx)
            if vop >= von:
                shunt = shunt_current(vop, von)
            else:
                shunt = -shunt_current(von, vop)
            return np.array([
                (vdd - vop) / rl - i1n - i4n - i3n - shunt,
                (vdd - von) / rl - i1p - i4p - i3p + shunt,
                i1p - current("tail", sizes.flat_units * tail_w, diode, sfp, 0.0) - through,
                i1n - current("tail", sizes.flat_units * tail_w, diode, sfn, 0.0) + through,
                i4p + i4n - current("tail", sizes.boost_units * tail_w, dummy_diode, td, 0.0),
                i3p + i3n - current("tail", sizes.cross_units * tail_w, diode, tx, 0.0),
            ])

        # Newton's method, keeping a Jacobian while the residual keeps falling fast
        x = np.array(start, dtype=float)
        step = 1e-5
        jacobian = None
        previous = math.inf
        for _ in range(60):
            f = residual(x)
            size = np.max(np.abs(f))
            if size < 1e-11:
                self.note_sources(corner, *x[2:])
                return x
            if jacobian is None or size > 0.25 * previous:
                jacobian = np.empty((6, 6))
                for column in range(6):
                    shifted = x.copy()
                    shifted[column] += step
                    jacobian[:, column] = (residual(shifted) - f) / step
            previous = size
            try:
                delta = np.linalg.solve(jacobian, -f)
            except np.linalg.LinAlgError:
                raise SizingError(f"the large-signal solve is singular at {corner.name}, VSH {vsh:.3f} V") from None
            largest = np.max(np.abs(delta))
            if largest > 0.05:
                delta *= 0.05 / largest
            x = x + delta
            if largest < 1e-10:
                self.note_sources(corner, *x[2:])
                return x
        raise SizingError(f"the large-signal solve did not converge at {corner.name}, VSH {vsh:.3f} V, input {vid * 1e3:.0f} mV")

    def transfers(self, sizes, corners, which, vid, vsh, starts, points):
        """transfer() at many points, each at corner which and its own VSH and start.

        The rows run side by side, but each takes exactly the steps that transfer() takes
        for it alone. A row that fails raises a SizingError without the detail, which
        transfer() gives when the scan is repeated point by point.
        """
        design = self.design
        unit = design.supply["unit_current"]
        flat_w = sizes.flat_nf * design.roles["flat"].finger
        tail_w = design.roles["tail"].finger
        which = np.asarray(which)
        vsh = np.asarray(vsh, dtype=float)
        step = 1e-5

        # each row's own constants
        def each(values):
            return np.array(values, dtype=float)[which]

        vdd = each([corner.vdd for corner in corners])
        vcm = each([point["vcm"] for point in points])
        rl = each([point["rl"] for point in points])
        rdeg_total = each([self.resistance(corner, sizes.rdeg_length) + 2 * self.series("flat", flat_w, "extra")
                           for corner in corners])
        diode = each([point["flat_diode"] for point in points])
        dummy_diode = each([self.diode_vgs(corner, unit) for corner in corners])

        # the ten device currents of a residual, read from one bank: the flat pair, the boost
        # pair, the cross-coupled pair and the four tails, in the roles below at each corner,
        # and the nodes (vop, von, sfp, sfn, td, tx) that each of them sees
        roles = ("flat", "boost", "cross", "tail")
        members = np.array([0, 0, 1, 1, 2, 2, 3, 3, 3, 3])[:, np.newaxis]
        widths = np.array([flat_w, flat_w, sizes.boost_width, sizes.boost_width, sizes.cross_width, sizes.cross_width,
                           sizes.flat_units * tail_w, sizes.flat_units * tail_w, sizes.boost_units * tail_w,
                           sizes.cross_units * tail_w])[:, np.newaxis]
        sees = np.zeros((10, 6), dtype=bool)
        for device, nodes in enumerate([(1, 2), (0, 3), (1, 4), (0, 4), (0, 1, 5), (0, 1, 5), (2,), (3,), (4,), (5,)]):
            sees[device, list(nodes)] = True

        def inputs(x, rows):
            """Bank member, width, VGS, VDS and VSB of the ten devices, one row each, at each row of x."""
            vop, von, sfp, sfn, td, tx = x.T
            gate, diodes, zeros = vcm[rows], diode[rows], np.zeros(len(x))
            return (len(roles) * which[rows] + members, np.broadcast_to(widths, (10, len(x))),
                    np.array([gate + vid / 2 - sfp, gate - vid / 2 - sfn, gate - td, gate - td, vop - tx, von - tx,
                              diodes, diodes, dummy_diode[rows], diodes]),
                    np.array([von - sfp, vop - sfn, von - td, vop - td, von - tx, vop - tx, sfp, sfn, td, tx]),
                    np.array([sfp, sfn, td, td, tx, tx, zeros, zeros, zeros, zeros]))

        def between(vop, von, rows):
            forward = vop >= von
            shunt = self.shunt_currents(corners, which[rows], sizes.shunt_width, np.where(forward, vop, von),
                                        np.where(forward, von, vop), vsh[rows])
            return np.where(forward, shunt, -shunt)

        def assemble(x, rows, currents, shunt):
            vop, von, sfp, sfn, td, tx = x.T
            i1p, i1n, i4p, i4n, i3p, i3n, flat_p, flat_n, boost, cross = currents
            through = (sfp - sfn) / rdeg_total[rows]
            return np.stack([
                (vdd[rows] - vop) / rl[rows] - i1n - i4n - i3n - shunt,
                (vdd[rows] - von) / rl[rows] - i1p - i4p - i3p + shunt,
                i1p - flat_p - through,
                i1n - flat_n + through,
                i4p + i4n - boost,
                i3p + i3n - cross,
            ], axis=1)

        def evaluate(x, rows, wanted, base=None):
            """Residuals at rows of x with their device and shunt currents, and the Jacobians at
            the rows that wanted picks, from one look-up of the devices and one of the shunt.
            A column moves one node, so only the currents that see it are looked up again, and
            the shunt only for the two outputs. base holds the residuals when they are known."""
            shifted = np.repeat(x[wanted, np.newaxis, :], 6, axis=1)
            shifted[:, range(6), range(6)] += step
            shifted = shifted.reshape(-1, 6)
            shifted_rows = np.repeat(rows[wanted], 6)
            moved = np.broadcast_to(sees[:, np.newaxis, :], (10, len(shifted) // 6, 6)).reshape(10, -1)
            outputs = np.arange(len(shifted)) % 6 < 2
            points = [array[moved] for array in inputs(shifted, shifted_rows)]
            ends = [shifted[outputs, 0], shifted[outputs, 1], shifted_rows[outputs]]
            if base is None:
                points = [np.concatenate([array.reshape(-1), extra]) for array, extra in zip(inputs(x, rows), points)]
                ends = [np.concatenate(pair) for pair in zip((x[:, 0], x[:, 1], rows), ends)]
            values = self.currents(corners, roles, *points)
            shunts = between(*ends)
            if base is None:
                currents, values = values[:10 * len(x)].reshape(10, len(x)), values[10 * len(x):]
                shunt, shunts = shunts[:len(x)], shunts[len(x):]
                f = assemble(x, rows, currents, shunt)
            else:
                f, currents, shunt = base
            column_currents = np.repeat(currents[:, wanted], 6, axis=1)
            column_currents[moved] = values
            column_shunts = np.repeat(shunt[wanted], 6)
            column_shunts[outputs] = shunts
            columns = assemble(shifted, shifted_rows, column_currents, column_shunts).reshape(-1, 6, 6)
            return f, currents, shunt, ((columns - f[wanted, np.newaxis, :]) / step).transpose(0, 2, 1)

        x = np.array(starts, dtype=float)
        jacobians = np.empty((len(x), 6, 6))
        built = np.zeros(len(x), dtype=bool)
        clipped = np.zeros(len(x), dtype=bool)
        previous = np.full(len(x), math.inf)
        active = np.arange(len(x))
        for _ in range(60):
            # The Jacobian is looked up along with the residual where it will likely be rebuilt,
            # at the start and after a clipped step, which leaves the residual falling slowly.
            # A row rebuilt where it was not guessed gets its Jacobian in a second look-up.
            guess = ~built[active] | clipped[active]
            f, currents, shunt, guessed = evaluate(x[active], active, guess)
            size = np.max(np.abs(f), axis=1)
            moving = ~(size < 1e-11)
            slot = np.full(len(active), -1)
            slot[guess] = np.arange(len(guessed))
            active, f, size, slot = active[moving], f[moving], size[moving], slot[moving]
            currents, shunt = currents[:, moving], shunt[moving]
            if not active.size:
                break

            rebuild = ~built[active] | (size > 0.25 * previous[active])
            ready = rebuild & (slot >= 0)
            jacobians[active[ready]] = guessed[slot[ready]]
            missing = rebuild & (slot < 0)
            if missing.any():
                jacobians[active[missing]] = evaluate(x[active], active, missing, (f, currents, shunt))[3]
            built[active[rebuild]] = True
            previous[active] = size

            try:
                delta = np.linalg.solve(jacobians[active], -f[:, :, np.newaxis])[:, :, 0]
            except np.linalg.LinAlgError:
                raise SizingError("a large-signal solve is singular") from None
            largest = np.max(np.abs(delta), axis=1)
            long = largest > 0.05
            delta[long] *= (0.05 / largest[long])[:, np.newaxis]
            clipped[active] = long
            x[active] = x[active] + delta
            active = active[~(largest < 1e-10)]
            if not active.size:
                break
        else:
            raise SizingError("a large-signal solve did not converge")
        for corner, row in zip(which, x):
            self.note_sources(corners[corner], *row[2:])
        return x

    def compression(self, sizes, corner, step=VSH_STEP, coarse=None):
        """Worst DC gain compression at the largest input over VSH from 0 to VDD.

        With coarse, VSH is first scanned in coarse steps and then in steps of step
        around the worst coarse point only, which the solver uses between its final runs.
        """
        return self.compressions(sizes, [corner], step, coarse)[corner.name]

    def compressions(self, sizes, corners, step=VSH_STEP, coarse=None):
        """compression() at each of several corners, by name, with all their scans solved side by side."""
        beyond = dict(self.beyond)
        try:
            results = self.scan(sizes, corners, step, coarse, [self.bias(sizes, corner, 0.0) for corner in corners])
        except (SizingError, GridError):
            # corner by corner and point by point, the scans meet their first failure in order
            # and say where
            self.beyond.clear()
            self.beyond.update(beyond)
            if len(corners) > 1:
                return {corner.name: self.compression(sizes, corner, step, coarse) for corner in corners}
            corner = corners[0]
            return {corner.name: self.scan_in_turn(sizes, corner, step, coarse, self.bias(sizes, corner, 0.0))}

        # the corners' sources beyond the VSB axis, in the order that scans in turn note them
        noted = dict(self.beyond)
        self.beyond.clear()
        self.beyond.update(beyond)
        for corner in corners:
            if corner.name in noted:
                self.beyond[corner.name] = noted[corner.name]
        return {corner.name: result for corner, result in zip(corners, results)}

    def scan(self, sizes, corners, step, coarse, points):
        """compression() at each corner from its rest point, side by side.

        The rest points of a corner are solved in order, each from the one before, and then
        the small and large inputs at every VSH of every corner at once.
        """
        results = [{} for _ in corners]

        def scan(values):
            rows, rests = [], []
            for index, (corner, point) in enumerate(zip(corners, points)):
                start = rest_start(point)
                settled = False
                for vsh in values[index]:
                    # With both outputs equal the shunt carries no current whatever VSH is, so a
                    # rest point that held at one VSH without a step holds at every later one.
                    if settled:
                        self.note_sources(corner, *start[2:])
                    else:
                        rest = self.transfer(sizes, corner, 0.0, vsh, start, point)
                        settled = rest[0] == rest[1] and np.array_equal(rest, start)
                        start = rest
                    rows.append((index, vsh))
                    rests.append(start)
            if rows:
                which, vsh = (list(column) for column in zip(*rows))
                small = self.transfers(sizes, corners, which, SMALL_INPUT, vsh, rests, points)
                large = self.transfers(sizes, corners, which, COMPRESSION_INPUT, vsh, small, points)
                for (index, vsh), small_row, large_row in zip(rows, small, large):
                    results[index][round(vsh, 9)] = gains(corners[index], vsh, small_row, large_row)

        if coarse:
            scan([vsh_grid(corner, coarse) for corner in corners])
            worst = [max(result, key=lambda vsh: result[vsh][0]) for result in results]
            scan([[value for value in vsh_grid(corner, step) if abs(value - peak) < coarse and round(value, 9) not in result]
                  for corner, peak, result in zip(corners, worst, results)])
        else:
            scan([vsh_grid(corner, step) for corner in corners])
        return [summary(result) for result in results]

    def scan_in_turn(self, sizes, corner, step, coarse, point):
        """compression() at one corner from its rest point, one VSH after the other."""
        results = {}

        def scan(values):
            start = rest_start(point)
            for vsh in values:
                rest = self.transfer(sizes, corner, 0.0, vsh, start, point)
                small = self.transfer(sizes, corner, SMALL_INPUT, vsh, rest, point)
                large = self.transfer(sizes, corner, COMPRESSION_INPUT, vsh, small, point)
                results[round(vsh, 9)] = gains(corner, vsh, small, large)
                start = rest

        if coarse:
            scan(vsh_grid(corner, coarse))
            worst = max(results, key=lambda vsh: results[vsh][0])
            scan(value for value in vsh_grid(corner, step) if abs(value - worst) < coarse and round(value, 9) not in results)
        else:
            scan(vsh_grid(corner, step))
        return summary(results)


# COMPRESSION SCANS
def rest_start(point):
    return [point["vout"], point["vout"], point["flat_source"], point["flat_source"],
            point["dummy_source"], point["cross_source"]]


def vsh_grid(corner, spacing, low=0.0, high=None):
    high = corner.vdd if high is None else high
    count = int(math.ceil((high - low) / spacing - 1e-9))
    return [low + (high - low) * index / count for index in range(count + 1)] if count else [low]


def gains(corner, vsh, small, large):
    """Compression in dB, small-signal gain and lower flat source at one VSH."""
    small_gain = (small[0] - small[1]) / SMALL_INPUT
    large_gain = (large[0] - large[1]) / COMPRESSION_INPUT
    if small_gain <= 0 or large_gain <= 0:
        raise SizingError(f"no positive gain at {corner.name}, VSH {vsh:.3f} V")
    return 20 * math.log10(small_gain / large_gain), small_gain, min(large[2], large[3])


def summary(results):
    worst = max(results, key=lambda vsh: results[vsh][0])
    value, small_gain, tail = results[worst]
    curve = [(vsh, results[vsh][0]) for vsh in sorted(results)]
    return {"compression_db": value, "vsh": worst, "small_gain": small_gain, "flat_tail_min": tail, "curve": curve}


# SOLVER
class Rejected(Exception):
    pass


def decibels(ratio):
    return 20 * math.log10(ratio)


def even_nf(width, role, rounding=round):
    steps = rounding(width / (role.finger * role.nf_step))
    return int(min(max(steps * role.nf_step, role.nf_min), role.nf_max))


class Solver:
    def __init__(self, core, log=None):
        self.core = core
        self.design = core.design
        self.log = log or (lambda message: print(message, flush=True))
        self.passives = core.passives

    def corner(self, name):
        return CORNERS[name]

    # width for a terminal gm at a device's bias
    def width_for(self, role, corner, gm_terminal, device):
        spec = self.design.roles[role]
        width = device["width"]
        current = device["id"]
        for _ in range(20):
            rs = self.core.series(role, width)
            if gm_terminal * rs >= 1:
                raise Rejected(f"{role}: a terminal gm of {gm_terminal * 1e3:.2f} mS is out of reach of the source resistance")
            gm_id = gm_terminal / (1 - gm_terminal * rs) / current
            _, vds, vsb = self.core.grid(corner, 0.0, device["vds"], device["vsb"])
            try:
                density = self.core.lookup(corner, role).current_density(gm_id, spec.length, vds, vsb)
            except GridError as error:
                raise Rejected(f"{role}: {error}") from None
            new = current / density
            if abs(new - width) < 1e-4 * width:
                return new
            width = new
        return width

    def candidates(self):
        design = self.design
        unit = design.supply["unit_current"]
        low = math.ceil(design.drop / (design.targets["rl_max"] * unit) - 1e-9)
        high = math.floor(design.drop / (design.targets["rl_min"] * unit) + 1e-9)
        if low > high:
            raise SizingError("no whole number of bias units puts RL inside rl_min to rl_max")
        return range(low, high + 1)

    def split(self, units):
        design = self.design
        shares = design.shares
        cross = max(1, round(2 * units * shares["cross"] / design.drop))
        flat = round(units * shares["flat"] / design.drop)
        boost = 2 * (units - flat) - cross
        if flat < 1 or boost < 1:
            raise Rejected(f"{units} units per side leave no current for a pair")
        return flat, boost, cross

    def start(self, units):
        design = self.design
        unit = design.supply["unit_current"]
        tt = self.corner("tt")
        rl = design.drop / (units * unit)
        rl_length = math.floor(self.passives.resistor_length(2 * rl, tt.rescap, tt.temperature) * 100 + 1e-6) / 100
        if rl_length < design.passives["resistor_length_min"]:
            raise Rejected(f"RL {rl:.1f} ohm needs a unit shorter than the shortest allowed")
        flat, boost, cross = self.split(units)
        roles = design.roles
        return Sizes(units=units, flat_units=flat, boost_units=boost, cross_units=cross,
                     flat_nf=roles["flat"].nf_min, boost_width=roles["boost"].finger * 8,
                     cross_width=roles["cross"].finger * 2, shunt_width=roles["shunt"].finger * 8,
                     rl_length=rl_length, rdeg_length=1.5, rb_length=1.5, cb_side=24.0)

    def drop_shares(self, sizes, corner_name="tt"):
        corner = self.corner(corner_name)
        unit = self.design.supply["unit_current"]
        rl = self.core.resistance(corner, sizes.rl_length) / 2
        shares = {
            "flat": rl * sizes.flat_units * unit,
            "boost": rl * sizes.boost_units * unit / 2,
            "cross": rl * sizes.cross_units * unit / 2,
        }
        total = sum(shares.values())
        if total > self.design.drop + 1e-9:
            raise Rejected(f"the drop shares add to {total:.4f} V, over the {self.design.drop:.2f} V load drop")
        return shares

    def pick_flat(self, sizes):
        """Fewest flat fingers that leave the tail its headroom at the headroom corner."""
        role = self.design.roles["flat"]
        corner = self.corner(HEADROOM_CORNER)
        for nf in range(role.nf_min, role.nf_max + 1, role.nf_step):
            trial = sizes.copy(flat_nf=nf)
            try:
                node = self.core.bias(trial, corner, 0.0)["flat_source"]
            except SizingError:
                continue
            if node >= self.design.targets["tail_headroom"]:
                return nf, node
        raise Rejected(f"no flat pair up to nf {role.nf_max} leaves {self.design.targets['tail_headroom']} V "
                       f"at the flat tail at {corner.name}")

    def worst_compression(self, sizes, names, coarse=None):
        results = self.core.compressions(sizes, [self.corner(name) for name in names], VSH_STEP, coarse)
        worst = max(results, key=lambda name: results[name]["compression_db"])
        return worst, results

    def fit_rdeg(self, sizes, corner_name, coarse=None):
        """Shortest Rdeg, to about 1 %, whose compression at one corner meets the target."""
        target = self.design.targets["compression_db"]
        corner = self.corner(corner_name)

        def excess(length):
            trial = sizes.copy(rdeg_length=length)
            return self.core.compression(trial, corner, VSH_STEP, coarse)["compression_db"] - target

        # secant steps from the present length, each held within a factor of two
        first = sizes.rdeg_length
        first_excess = excess(first)
        second = first * (1.15 if first_excess > 0 else 0.87)
        second_excess = excess(second)
        for _ in range(12):
            if abs(second_excess) < 0.005 or second_excess == first_excess:
                break
            guess = second - second_excess * (second - first) / (second_excess - first_excess)
            guess = min(max(guess, second / 2, 0.3), second * 2, 8.0)
            first, first_excess = second, second_excess
            second, second_excess = guess, excess(guess)
        for _ in range(40):
            if second_excess <= 0:
                return second
            second *= 1.01
            second_excess = excess(second)
        raise Rejected(f"no Rdeg up to {second:.2f} um holds the compression at {corner_name}")

    def iterate(self, sizes, coarse=4 * VSH_STEP):
        """Fixed point of the widths, Cb, Rb and Rdeg, to within 1 %."""
        design, core = self.design, self.core
        targets, wiring = design.targets, design.wiring
        tt = self.corner("tt")
        weakest = self.corner(WEAKEST_SHUNT)
        worst_corner = None
        for iteration in range(1, 21):
            old = sizes.copy()

            full = core.response(sizes, tt, 1.0, tt.vdd, wiring=True)
            boost_device = full["point"]["devices"]["boost"]
            needed = targets["boost_ratio"] * full["gm_flat"] / full["divider"]
            sizes.boost_width = self.width_for("boost", tt, needed, boost_device)

            cross_device = full["point"]["devices"]["cross"]
            sizes.cross_width = self.width_for("cross", tt, targets["gm3_rl"] / full["rl"], cross_device)

            # shunt: per um at the weakest corner
            weak = core.response(sizes, weakest, 0.0, weakest.vdd)
            per_um, _ = core.shunt(weakest, 1.0, weak["point"]["vout"], 0.0)
            needed = weak["g_out"] * (10 ** (targets["gain_range_db"] / 20) - 1) / 2
            shunt = design.roles["shunt"]
            if needed <= 0:
                sizes.shunt_width = shunt.nf_min * shunt.finger
            elif per_um <= 0:
                raise Rejected(f"the shunt does not conduct at VSH = 0 at {weakest.name}")
            else:
                # The diffusion resistance times the channel conductance does not depend on
                # the width, so the terminal conductance is the channel's over 1 + 2 series g.
                loss = 2 * core.series("shunt", 1.0, "extra") * per_um
                sizes.shunt_width = needed * (1 + loss) / per_um

            full = core.response(sizes, tt, 1.0, tt.vdd, wiring=True)
            cb = targets["cb_over_cin"] * full["c_in"]
            sizes.cb_side = self.passives.capacitor_side(cb, tt.rescap, tt.temperature)
            rb = 1 / (2 * math.pi * targets["fp"] * (cb + wiring["across_cb"] + full["c_in"]))
            sizes.rb_length = self.passives.resistor_length(rb, tt.rescap, tt.temperature)
            if sizes.rb_length < design.passives["resistor_length_min"]:
                raise Rejected(f"Rb of {rb:.0f} ohm needs a unit shorter than the shortest allowed")

            if worst_corner is None:
                worst_corner, _ = self.worst_compression(sizes, COMPRESSION_CORNERS, coarse)
            sizes.rdeg_length = self.fit_rdeg(sizes, worst_corner, coarse)

            moves = {
                name: abs(getattr(sizes, name) - getattr(old, name)) / getattr(old, name)
                for name in ("boost_width", "cross_width", "shunt_width", "cb_side", "rb_length", "rdeg_length")
            }
            self.log(f"size: {sizes.units} units, iteration {iteration}, largest move "
                     f"{max(moves.values()) * 100:.2f} % ({max(moves, key=moves.get)})")
            if max(moves.values()) < 0.01:
                return sizes, iteration
        raise Rejected("the widths did not settle within 20 iterations")

    def round(self, sizes):
        roles = self.design.roles
        step = self.design.passives["capacitor_side_step"]
        return sizes.copy(
            boost_width=even_nf(sizes.boost_width, roles["boost"]) * roles["boost"].finger,
            cross_width=even_nf(sizes.cross_width, roles["cross"]) * roles["cross"].finger,
            shunt_width=even_nf(sizes.shunt_width, roles["shunt"], math.ceil) * roles["shunt"].finger,
            cb_side=math.ceil(sizes.cb_side / step - 1e-9) * step,
            rb_length=round(sizes.rb_length, 2),
            rdeg_length=math.ceil(sizes.rdeg_length * 100 - 1e-6) / 100,
            rounded=True,
        )

    def drawable(self, sizes):
        """Refuse passives that the layout generator cannot draw."""
        limits = self.design.passives
        for name in ("rl_length", "rdeg_length", "rb_length"):
            length = getattr(sizes, name)
            if not limits["resistor_length_min"] <= length <= limits["resistor_length_max"]:
                raise Rejected(f"{name} {length:.2f} um is outside the drawable {limits['resistor_length_min']} "
                               f"to {limits['resistor_length_max']} um")
        if not limits["capacitor_side_min"] <= sizes.cb_side <= limits["capacitor_side_max"]:
            raise Rejected(f"Cb side {sizes.cb_side:.1f} um is outside the drawable {limits['capacitor_side_min']} "
                           f"to {limits['capacitor_side_max']} um")

    def size_candidate(self, units):
        sizes = self.start(units)
        self.drop_shares(sizes)
        sizes.flat_nf, _ = self.pick_flat(sizes)
        sizes, iterations = self.iterate(sizes)
        final = self.round(sizes)
        self.drawable(final)
        self.core.beyond.clear()

        # the rounded core at the final step, mended once if another corner is now worst
        worst, results = self.worst_compression(final, COMPRESSION_CORNERS)
        if results[worst]["compression_db"] > self.design.targets["compression_db"]:
            length = self.fit_rdeg(final, worst)
            final = final.copy(rdeg_length=math.ceil(length * 100 - 1e-6) / 100)
            worst, results = self.worst_compression(final, COMPRESSION_CORNERS)
        return final, iterations, results

    # PREDICTIONS
    def predict(self, sizes, compression):
        core, design = self.core, self.design
        tt = self.corner("tt")
        hot = self.corner("ss_hot_lowv")
        figures = {}

        responses = {}
        for corner in (tt, hot):
            for wiring in (False, True):
                for fraction in (0.0, 0.5, 1.0):
                    responses[corner.name, wiring, fraction] = core.response(sizes, corner, fraction, corner.vdd, wiring)

        base = responses["tt", False, 0.0]
        low_gain = core.response(sizes, tt, 0.0, 0.0)
        figures["dc_gain_max_db"] = decibels(base["dc_gain"])
        figures["dc_gain_min_db"] = decibels(low_gain["dc_gain"])
        figures["gain_range_db"] = figures["dc_gain_max_db"] - figures["dc_gain_min_db"]
        figures["fp_hz"] = responses["tt", False, 1.0]["fp"]
        figures["fp_wired_hz"] = responses["tt", True, 1.0]["fp"]
        figures["fz_half_hz"] = responses["tt", False, 0.5]["fz"]
        figures["fz_full_hz"] = responses["tt", False, 1.0]["fz"]
        figures["ratio_full"] = responses["tt", False, 1.0]["ratio"]
        figures["cb_over_cin_wired"] = responses["tt", True, 1.0]["cb"] / responses["tt", True, 1.0]["c_in"]
        figures["gm3_rl"] = base["gm3_rl"]
        figures["output_resistance_ohm"] = 1 / base["g_out"]
        for corner in (tt, hot):
            for wiring, suffix in ((False, ""), (True, "_wired")):
                zero = responses[corner.name, wiring, 0.0]
                full = responses[corner.name, wiring, 1.0]
                figures[f"output_pole_{corner.name}{suffix}_hz"] = zero["f_out"]
                figures[f"bandwidth_{corner.name}{suffix}_hz"] = core.bandwidth(zero)
                boost_zero = decibels(abs(zero["gain"](BOOST_FREQUENCY)) / zero["dc_gain"])
                boost_full = decibels(abs(full["gain"](BOOST_FREQUENCY)) / full["dc_gain"])
                figures[f"boost_zero_{corner.name}{suffix}_db"] = boost_zero
                figures[f"boost_full_{corner.name}{suffix}_db"] = boost_full
                figures[f"boost_range_{corner.name}{suffix}_db"] = boost_full - boost_zero

        for name in (WEAKEST_SHUNT, "ss_hot_lowv", "ff_cold_highv"):
            corner = self.corner(name)
            high = core.response(sizes, corner, 0.0, corner.vdd)
            low = core.response(sizes, corner, 0.0, 0.0)
            figures[f"gain_range_{name}_db"] = decibels(high["dc_gain"] / low["dc_gain"])
        for name, result in compression.items():
            figures[f"compression_{name}_db"] = result["compression_db"]
            figures[f"compression_{name}_vsh_v"] = result["vsh"]
        worst = max(compression, key=lambda name: compression[name]["compression_db"])
        figures["compression_db"] = compression[worst]["compression_db"]
        figures["compression_corner"] = worst
        figures["compression_tt_flat_tail_v"] = compression["tt"]["flat_tail_min"]
        headroom = core.bias(sizes, self.corner(HEADROOM_CORNER), 0.0)
        figures["tail_headroom_v"] = headroom["flat_source"]
        figures["vout_v"] = base["point"]["vout"]
        devices = base["point"]["devices"]
        figures["supply_current_a"] = 2 * devices["flat"]["id"] + devices["dummy_tail"]["id"] + devices["cross_tail"]["id"]
        figures["drop_shares_v"] = self.drop_shares(sizes)
        figures["drop_v"] = sum(figures["drop_shares_v"].values())
        figures["vsb_read_at_table_top_v"] = dict(self.core.beyond)
        return figures

    def check_targets(self, figures):
        """Targets the rounded core misses, as readable lines."""
        targets = self.design.targets
        misses = []

        def at_least(name, value, limit, unit, scale=1.0):
            if value < limit - 1e-12:
                misses.append(f"{name} {value / scale:.3g} {unit} is under the target {limit / scale:.3g} {unit}")

        def at_most(name, value, limit, unit, scale=1.0):
            if value > limit + 1e-12:
                misses.append(f"{name} {value / scale:.3g} {unit} is over the target {limit / scale:.3g} {unit}")

        at_least("bandwidth at ss_hot_lowv", figures["bandwidth_ss_hot_lowv_hz"], targets["bandwidth"], "GHz", 1e9)
        at_least("output pole at tt with wiring", figures["output_pole_tt_wired_hz"], targets["output_pole_tt"], "GHz", 1e9)
        at_least("output pole at ss_hot_lowv with wiring", figures["output_pole_ss_hot_lowv_wired_hz"],
                 targets["output_pole_ss_hot_lowv"], "GHz", 1e9)
        at_least("fp with wiring", figures["fp_wired_hz"], targets["fp_min"], "MHz", 1e6)
        at_most("fp with wiring", figures["fp_wired_hz"], targets["fp_max"], "MHz", 1e6)
        at_least("Cb over Cin with wiring", figures["cb_over_cin_wired"], targets["cb_over_cin_min"], "")
        at_most("gm3 RL", figures["gm3_rl"], targets["gm3_rl_max"], "")
        at_least("flat tail node at the headroom corner", figures["tail_headroom_v"], targets["tail_headroom"], "V")
        at_most("worst compression", figures["compression_db"], targets["compression_db"], "dB")
        at_least("gain range at the weakest corner", figures[f"gain_range_{WEAKEST_SHUNT}_db"], targets["gain_range_db"], "dB")
        at_most("load drop", figures["drop_v"], self.design.drop, "V")
        return misses

    def solve(self):
        """Sizes, predicted figures, iterations and the compression over VSH at each corner."""
        rejected = []
        for units in self.candidates():
            rl = self.design.drop / (units * self.design.supply["unit_current"])
            self.log(f"size: trying {units} bias units per side, RL about {rl:.0f} ohm")
            try:
                sizes, iterations, compression = self.size_candidate(units)
                figures = self.predict(sizes, compression)
            except Rejected as reason:
                self.log(f"size: {units} units rejected: {reason}")
                rejected.append(f"{units} units: {reason}")
                continue
            misses = self.check_targets(figures)
            if misses:
                self.log(f"size: {units} units rejected: {'; '.join(misses)}")
                rejected.append(f"{units} units: {'; '.join(misses)}")
                continue
            curves = {name: result["curve"] for name, result in compression.items()}
            return sizes, figures, iterations, curves
        raise SizingError("no sizing meets the targets:\n  " + "\n  ".join(rejected))
