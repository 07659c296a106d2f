import re
from pathlib import Path


def assemble(bench, folder, stand_in, prefix, overrides=None, vdd=1.8):
    """A bench with what sign-off supplies put after its title line.

    A wrapper's .include of its body, relative to the wrapper's folder, is made absolute, so
    the deck finds the body from the test's folder as sign-off does from its run folder.
    """
    title, body = Path(bench).read_text().split("\n", 1)
    here = Path(bench).resolve().parent
    body = re.sub(
        r"(?im)^(\.include\s+)(?![/$])(\S+)$", lambda match: match[1] + str(here / match[2]), body)
    lines = [title, f".param vdd={vdd}"]
    if stand_in is not None:
        lines.append(f".include {stand_in}")
    for name, value in (overrides or {}).items():
        lines.append(f".param {prefix}_{name} = {value!r}")
    deck = Path(folder) / "deck.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return deck


def netlist_schematic(schematic, folder, cell="ctle_core", uses=()):
    """The netlist of cell drawn as schematic, made as the Makefile makes it.

    The symbol of cell and the schematics and symbols of the cells it uses are taken from xschem/.
    """
    import os
    import shutil
    import subprocess

    root = Path(__file__).resolve().parents[1]
    folder = Path(folder)
    drawing = folder / "xschem"
    drawing.mkdir(parents=True)
    shutil.copyfile(schematic, drawing / f"{cell}.sch")
    for name in (f"{cell}.sym", "xschemrc", *(f"{used}.{kind}" for used in uses for kind in ("sch", "sym"))):
        shutil.copyfile(root / "xschem" / name, drawing / name)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    out = folder / "netlist"
    out.mkdir()
    result = subprocess.run(
        ["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(drawing / "xschemrc"),
         "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(out), str(drawing / f"{cell}.sch")],
        capture_output=True, text=True, env={**os.environ, "HOME": str(home)}, cwd=folder)
    netlist = out / f"{cell}.spice"
    if result.returncode or not netlist.is_file() or "IS MISSING" in netlist.read_text():
        raise RuntimeError(f"xschem did not netlist {schematic} (exit {result.returncode}): "
                           f"{result.stdout}{result.stderr}")
    return netlist
