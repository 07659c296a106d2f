import argparse
import re
import sys
from pathlib import Path

PAIRS = (("OUTP", "OUTN"), ("INP", "INN"), ("GBP", "GBN"), ("SFP", "SFN"))

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)

# Model names of capacitor devices. Wiring capacitance between the two plates
# of such a device only adds to it and loads neither net.
CAPACITOR_MODEL = re.compile(r"cap_", re.IGNORECASE)


class WiringError(Exception):
    pass


def spice_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    number, scale = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def logical_lines(text):
    """Yield (line number, line) with continuation lines joined."""
    pending = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and pending is not None:
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number, line)
    if pending is not None:
        yield pending


def read_netlist(path, cell=None):
    """Capacitors, capacitor devices and net names of one subcircuit.

    The subcircuit is `cell`, or the first one in the file, or the top level
    when the file has none.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such file") from None
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}") from None

    lines = list(logical_lines(text))
    headers = [(index, line.split()) for index, (_, line) in enumerate(lines)
               if line.lower().startswith(".subckt")]
    if cell is not None:
        chosen = [item for item in headers if len(item[1]) > 1 and item[1][1].lower() == cell.lower()]
        if not chosen:
            raise WiringError(f"{path}: no .subckt {cell}")
        headers = chosen
    nets = set()
    if headers:
        start, words = headers[0]
        nets.update(word.upper() for word in words[2:] if "=" not in word)
        body = []
        for number, line in lines[start + 1:]:
            if line.lower().startswith(".ends"):
                break
            body.append((number, line))
        else:
            raise WiringError(f"{path}: .subckt {words[1]} has no .ends")
    else:
        body = lines

    capacitances = []
    devices = []
    for number, line in body:
        if not line or line[0] in "*.":
            continue
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise WiringError(f"{path}:{number}: cannot read capacitor line: {line}")
            try:
                value = spice_value(words[3])
            except ValueError:
                raise WiringError(f"{path}:{number}: cannot read capacitor value {words[3]!r}") from None
            first, second = words[1].upper(), words[2].upper()
            capacitances.append((first, second, value))
            nets.update((first, second))
        elif kind in "XM":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise WiringError(f"{path}:{number}: cannot read device line: {line}")
            model = nodes[-1]
            nodes = [node.upper() for node in nodes[:-1]]
            nets.update(nodes)
            if kind == "X" and CAPACITOR_MODEL.search(model):
                devices.append(frozenset(nodes[:2]))
        elif kind in "RLD":
            nets.update(word.upper() for word in words[1:3])
        else:
            raise WiringError(f"{path}:{number}: cannot read line: {line}")
    if not capacitances:
        raise WiringError(f"{path}: no C elements; is this an extracted netlist?")
    return capacitances, devices, nets


def measure(capacitances, devices, nets, pair):
    """Capacitance of a signal pair in farads.

    Returns a dict with the capacitance of each side to everything else, the
    capacitance between the two, each side's differential figure (to others
    plus twice between), the larger side, and what was left out for lying in
    parallel with a capacitor device.
    """
    first, second = (net.upper() for net in pair)
    for net in (first, second):
        if net not in nets:
            raise WiringError(f"net {net} is not in the netlist")
    parallel = set(devices)
    others = {first: 0.0, second: 0.0}
    left_out = {first: 0.0, second: 0.0}
    between = 0.0
    seen = {first: False, second: False}
    for a, b, value in capacitances:
        if a == b:
            continue
        key = frozenset((a, b))
        for net in (first, second):
            if net in key:
                seen[net] = True
        if key in parallel:
            for net in (first, second):
                if net in key:
                    left_out[net] += value
        elif key == frozenset((first, second)):
            between += value
        else:
            for net in (first, second):
                if net in key:
                    others[net] += value
    for net in (first, second):
        if not seen[net]:
            raise WiringError(f"net {net} has no capacitance in the netlist")
    differential = {net: others[net] + 2.0 * between for net in (first, second)}
    larger = first if differential[first] >= differential[second] else second
    return {
        "pair": (first, second),
        "others": others,
        "between": between,
        "differential": differential,
        "larger": larger,
        "figure": differential[larger],
        "left_out": left_out,
    }


def report(results):
    femto = 1e15
    rows = ["pair        side    to others   between   per side", ""]
    for result in results:
        first, second = result["pair"]
        name = f"{first}/{second}"
        for net in (first, second):
            between = f"{result['between'] * femto:9.2f}" if net == first else " " * 9
            rows.append(f"{name:<11} {net:<6} {result['others'][net] * femto:10.2f} {between} "
                        f"{result['differential'][net] * femto:10.2f}")
            name = ""
        rows.append(f"{'':<11} figure {'':>10} {'':>9} {result['figure'] * femto:10.2f}  ({result['larger']})")
        for net in (first, second):
            if result["left_out"][net]:
                rows.append(f"{'':<11} {net} has {result['left_out'][net] * femto:.2f} fF in parallel "
                            "with a capacitor device, left out")
    rows.append("")
    rows.append("fF; per side = to others + 2 x between; the figure is the larger side")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring capacitance of the differential signal pairs in an extracted netlist.")
    parser.add_argument("netlist", help="flat extracted netlist with C elements")
    parser.add_argument("--cell", help="subcircuit to read (default: the first)")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("P", "N"),
                        help="a pair to measure instead of the default ones (repeatable)")
    args = parser.parse_args(argv)
    pairs = args.pair or PAIRS
    try:
        capacitances, devices, nets = read_netlist(args.netlist, args.cell)
        results = [measure(capacitances, devices, nets, pair) for pair in pairs]
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
