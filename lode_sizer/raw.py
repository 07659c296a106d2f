import re
from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def device_parameter(name):
    # ngspice wraps some saved device parameters in v() or i(), as @m1[id] becomes i(@m1[id])
    match = re.fullmatch(r"[vi]\((@.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Vectors of a binary ngspice rawfile with one real plot, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section, so not a binary rawfile")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    body = data[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: unparsable variable line {line!r}")
            names.append(device_parameter(parts[1].lower()))
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key] = value.strip()

    # PLOT SHAPE
    flags = fields.get("Flags", "").split()
    if "complex" in flags or "real" not in flags:
        raise RawError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks a readable variable or point count") from error
    if count != len(names):
        raise RawError(f"{path}: header names {len(names)} variables, expects {count}")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: a variable name repeats")

    expected = count * points * 8
    if len(body) != expected:
        raise RawError(f"{path}: {len(body)} data bytes, expected {expected}; the file is cut short or padded")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: holds values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
