import re
from pathlib import Path

SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "t": 1e12}


def assemble(bench, folder, stand_in, prefix, overrides=None, vdd=1.8):
    """A bench with what sign-off supplies put after its title line.

    A relative .include in the bench is made absolute from the bench's own folder, as
    ngspice and sign-off read it, so that the deck can be written elsewhere.
    """
    title, body = Path(bench).read_text().split("\n", 1)
    body = "\n".join(resolve_include(line, Path(bench).resolve().parent) for line in body.split("\n"))
    lines = [title, f".param vdd={vdd}"]
    if stand_in is not None:
        lines.append(f".include {stand_in}")
    for name, value in (overrides or {}).items():
        lines.append(f".param {prefix}_{name} = {value!r}")
    deck = Path(folder) / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def resolve_include(line, folder):
    words = line.split(None, 1)
    if len(words) == 2 and words[0].lower() in (".include", ".inc"):
        path = words[1].strip().strip('"')
        if not Path(path).is_absolute():
            return f"{words[0]} {folder / path}"
    return line


def run_xschem(schematic, rcfile, folder, top_is_subckt):
    """xschem's netlist of schematic in folder/netlist, made as the Makefile makes it."""
    import os
    import subprocess

    folder = Path(folder)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = folder / "netlist"
    out.mkdir(exist_ok=True)
    setup = "set undo_type memory; set top_is_subckt 1" if top_is_subckt else "set undo_type memory"
    result = subprocess.run(
        ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(rcfile), "--tcl", setup, "-o", str(out), str(schematic)],
        capture_output=True, text=True, env={**os.environ, "HOME": str(home)}, cwd=folder)
    netlist = out / f"{Path(schematic).stem}.spice"
    if result.returncode or not netlist.is_file() or "IS MISSING" in netlist.read_text():
        raise RuntimeError(f"xschem did not netlist {schematic} (exit {result.returncode}): "
                           f"{result.stdout}{result.stderr}")
    return netlist


def netlist_schematic(schematic, folder, cell="ctle_core", uses=()):
    """The netlist of cell drawn as schematic, made as the Makefile makes it.

    The symbol of cell and the schematics and symbols of the cells it uses are taken from xschem/.
    """
    import shutil

    root = Path(__file__).resolve().parents[1]
    drawing = Path(folder) / "xschem"
    drawing.mkdir(parents=True)
    shutil.copyfile(schematic, drawing / f"{cell}.sch")
    for name in (f"{cell}.sym", "xschemrc", *(f"{used}.{kind}" for used in uses for kind in ("sch", "sym"))):
        shutil.copyfile(root / "xschem" / name, drawing / name)
    return run_xschem(drawing / f"{cell}.sch", drawing / "xschemrc", folder, top_is_subckt=True)


def netlist_bench(schematic, folder):
    """A testbench schematic's body as make bodies writes it: the bench alone, up to "**.ends"."""
    root = Path(__file__).resolve().parents[1]
    whole = run_xschem(schematic, root / "xschem" / "xschemrc", folder, top_is_subckt=False).read_text()
    end = whole.index("\n**.ends\n") + len("\n**.ends\n")
    return whole[:end]

def spice_number(text):
    """A SPICE number with an optional scale suffix, such as 1.5k or 100f."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[kmunpft])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value


def stand_in_values(path, prefix):
    """The stand-in's .param values named prefix_NAME, by NAME."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"\.param {prefix}_(\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = spice_number(match.group(2))
    return values
