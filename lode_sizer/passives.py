import concurrent.futures
import json
import math
import os
import shutil
from pathlib import Path

from . import __version__
from .files import read_record, write_atomically
from .kit import KitError, check_models, model_file
from .spice import SpiceError, run_deck, stopping_children

PASSIVES_FORMAT = 1

# R and C corners of the combined library: the section holds typical transistors
SECTIONS = {"typical": "tt", "high": "hh", "low": "ll"}
TEMPERATURES = (-40, 27, 125)
RESISTOR_LENGTHS = (1.0, 3.0)
CAPACITOR_SIDES = (10.0, 20.0, 30.0)
RESISTOR = "sky130_fd_pr__res_high_po_1p41"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


class PassiveError(RuntimeError):
    pass


def write_deck(folder, rescap, models):
    lines = [
        f"* res_high_po_1p41 and cap_mim_m3_1 at {rescap} R and C, written by lode-sizer {__version__}",
        f'.lib "{models}" {SECTIONS[rescap]}',
        "vdrive a 0 dc 1 ac 1",
    ]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines += [f"xr{index} a r{index} 0 {RESISTOR} L={length:g}", f"vr{index} r{index} 0 0"]
    for index, side in enumerate(CAPACITOR_SIDES):
        lines += [f"xc{index} a c{index} {CAPACITOR} W={side:g} L={side:g} MF=1", f"vc{index} c{index} 0 0"]

    # The temperatures run in one deck, so that the models load once.
    lines.append(".control")
    for temperature in TEMPERATURES:
        lines += [f"option temp={temperature}", "op"]
        for index in range(len(RESISTOR_LENGTHS)):
            lines += [f"let {figure('r', temperature, index)} = 1/i(vr{index})", f"print {figure('r', temperature, index)}"]
        lines.append("ac lin 1 1meg 1meg")
        for index in range(len(CAPACITOR_SIDES)):
            name = figure("c", temperature, index)
            lines += [f"let {name} = imag(i(vc{index}))/(2*pi*1e6)", f"print {name}"]
    lines += [".endc", ".end", ""]
    path = Path(folder) / f"passives_{rescap}.sp"
    path.write_text("\n".join(lines))
    return path


def figure(kind, temperature, index):
    return f"{kind}_{'m' if temperature < 0 else ''}{abs(temperature)}_{index}"


def fit(figures, rescap):
    """Resistance per unit against L and capacitance against the side, at each temperature."""
    result = {}
    for temperature in TEMPERATURES:
        resistances = [figures[figure("r", temperature, index)] for index in range(len(RESISTOR_LENGTHS))]
        capacitances = [figures[figure("c", temperature, index)] for index in range(len(CAPACITOR_SIDES))]
        if not all(math.isfinite(value) and value > 0 for value in resistances + capacitances):
            raise PassiveError(f"{rescap} at {temperature} C: a resistance or capacitance is not positive")
        (l0, l1), (r0, r1) = RESISTOR_LENGTHS, resistances
        slope = (r1 - r0) / (l1 - l0)
        sides = CAPACITOR_SIDES
        # exact quadratic through the three sides
        matrix = [[side * side, side, 1.0] for side in sides]
        area, perimeter, constant = solve3(matrix, capacitances)
        result[str(temperature)] = {
            "resistor": {"end": r0 - slope * l0, "per_um": slope},
            "capacitor": {"area": area, "side": perimeter, "constant": constant},
        }
    return result


def solve3(matrix, values):
    """Cramer's rule for three equations."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    base = det(matrix)
    answer = []
    for column in range(3):
        changed = [row[:column] + [value] + row[column + 1:] for row, value in zip(matrix, values)]
        answer.append(det(changed) / base)
    return answer


def characterise(out, pdk_root, pdk="sky130A", ngspice="ngspice", log=None):
    """Run one deck per R and C corner and write the fits to out (JSON)."""
    log = log or (lambda message: print(message, flush=True))
    try:
        models = model_file(pdk_root, pdk)
    except KitError as error:
        raise PassiveError(str(error)) from error
    if shutil.which(ngspice) is None:
        raise PassiveError(f"ngspice not found ({ngspice!r} is not an executable on PATH)")
    out = Path(out)
    folder = out.parent / "run" / "passives"
    folder.mkdir(parents=True, exist_ok=True)
    expected = [figure(kind, temperature, index)
                for temperature in TEMPERATURES
                for kind, count in (("r", len(RESISTOR_LENGTHS)), ("c", len(CAPACITOR_SIDES)))
                for index in range(count)]

    def one(rescap):
        work = folder / rescap
        work.mkdir(parents=True, exist_ok=True)
        deck = write_deck(work, rescap, models)
        try:
            figures = run_deck(deck, work, expected, ngspice=ngspice)
        except SpiceError as error:
            raise PassiveError(f"passives at {rescap} R and C: {error}") from error
        log(f"passives: {rescap} R and C done")
        return rescap, fit(figures, rescap)

    jobs = max(1, min(len(os.sched_getaffinity(0)), len(SECTIONS)))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool, stopping_children():
        corners = dict(pool.map(one, SECTIONS))

    record = {
        "format": PASSIVES_FORMAT,
        "generator": f"lode-sizer {__version__} passives",
        "model_file": str(models),
        "resistor": RESISTOR,
        "capacitor": CAPACITOR,
        "units": {"end": "ohm", "per_um": "ohm/um", "area": "F/um^2", "side": "F/um", "constant": "F"},
        "corners": corners,
    }
    write_atomically(out, json.dumps(record, indent=2, sort_keys=True).encode() + b"\n")
    return out


class Passives:
    """Resistance of a res_high_po_1p41 unit and capacitance of a square cap_mim_m3_1."""

    def __init__(self, path):
        path = Path(path)
        record = read_record(path, PASSIVES_FORMAT, "passives file", "`lode-sizer passives` writes it", PassiveError)
        try:
            self.corners = {
                rescap: {int(temperature): (
                    float(entry["resistor"]["end"]), float(entry["resistor"]["per_um"]),
                    float(entry["capacitor"]["area"]), float(entry["capacitor"]["side"]),
                    float(entry["capacitor"]["constant"]))
                    for temperature, entry in temperatures.items()}
                for rescap, temperatures in record["corners"].items()
            }
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise PassiveError(f"{path}: malformed passives entry ({error})") from None
        if not isinstance(record.get("model_file"), str):
            raise PassiveError(f"{path}: the passives file names no model library")
        self.path = path
        self.model_file = record["model_file"]

    def check_kit(self, models, pdk):
        try:
            check_models(self.model_file, models, pdk, str(self.path))
        except KitError as error:
            raise PassiveError(str(error)) from None
        return self

    def _entry(self, rescap, temperature):
        try:
            return self.corners[rescap][int(temperature)]
        except KeyError:
            raise PassiveError(f"{self.path}: no {rescap} R and C at {temperature} C") from None

    def resistance(self, length, rescap="typical", temperature=27):
        end, per_um = self._entry(rescap, temperature)[:2]
        return end + per_um * length

    def resistor_length(self, resistance, rescap="typical", temperature=27):
        end, per_um = self._entry(rescap, temperature)[:2]
        return (resistance - end) / per_um

    def capacitance(self, side, rescap="typical", temperature=27):
        area, perimeter, constant = self._entry(rescap, temperature)[2:]
        return area * side * side + perimeter * side + constant

    def capacitor_side(self, capacitance, rescap="typical", temperature=27):
        area, perimeter, constant = self._entry(rescap, temperature)[2:]
        return (-perimeter + math.sqrt(perimeter * perimeter - 4 * area * (constant - capacitance))) / (2 * area)
