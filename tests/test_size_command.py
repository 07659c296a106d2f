import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from lode_sizer import ctle
from lode_sizer.gmid import Table, TableError, check_table
from lode_sizer.kit import KitError, check_models, kit_of, model_file
from lode_sizer.passives import PassiveError, Passives
from lode_sizer.sizing import SUPPLY_RANGES, TARGET_RANGES, SizingError, load_design

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
TABLES = ROOT / "build" / "gmid"
PDK_ROOT = os.environ.get("PDK_ROOT")
MODELS = model_file(PDK_ROOT, "sky130A")
DESIGN = (ROOT / "designs" / "ctle.toml").read_text()

# the committed files that a sizing writes, by the name of their copy
COMMITTED = {
    "ctle_core.sch": ROOT / "xschem" / "ctle_core.sch",
    "ctle.json": ROOT / "sizing" / "ctle.json",
    "ctle.md": ROOT / "sizing" / "ctle.md",
    "ctle_compression.png": ROOT / "sizing" / "ctle_compression.png",
}


def copies(folder):
    """Copies of the committed sizing files in folder, as {name: path}."""
    folder.mkdir(parents=True, exist_ok=True)
    result = {}
    for name, source in COMMITTED.items():
        shutil.copy(source, folder / name)
        result[name] = folder / name
    return result


def size_arguments(files, tables=TABLES, design="designs/ctle.toml"):
    return ["size", "ctle", "--design", str(design), "--tables", str(tables), "--passives", str(TABLES / "passives.json"),
            "--record", str(files["ctle.json"]), "--report", str(files["ctle.md"]),
            "--schematic", str(files["ctle_core.sch"])]


def run_tool(*arguments, env=None, script=None):
    command = [sys.executable, str(script)] if script else [sys.executable, "-m", "lode_sizer"]
    return subprocess.run([*command, *arguments], capture_output=True, text=True, cwd=ROOT,
                          env=env or dict(os.environ, PDK="sky130A"))


def contents(files):
    return {name: path.read_bytes() for name, path in files.items()}


def leftovers(folder):
    return sorted(path.name for path in folder.iterdir() if path.name.endswith(".part"))


# DESIGN FILE
@pytest.mark.parametrize("section, ranges", [("supply", SUPPLY_RANGES), ("targets", TARGET_RANGES)])
def test_every_figure_just_past_its_range_is_refused(tmp_path, section, ranges):
    path = tmp_path / "ctle.toml"
    for key, (low, high, _) in ranges.items():
        original = load_design(ROOT / "designs" / "ctle.toml")
        value = (original.supply if section == "supply" else original.targets)[key]
        line = next(line for line in DESIGN.splitlines() if line.split("=")[0].strip() == key)
        for wrong in (high * (1 + 1e-9), -1e-12 if low in (None, 0) else low * (1 - 1e-9)):
            path.write_text(DESIGN.replace(line, f"{key} = {wrong!r}", 1))
            with pytest.raises(SizingError) as error:
                load_design(path)
            assert str(error.value).startswith(f"{path}: [{section}] {key} = "), (key, wrong, str(error.value))
        assert value is not None


def test_zero_is_refused_where_a_figure_must_be_positive(tmp_path):
    path = tmp_path / "ctle.toml"
    path.write_text(DESIGN.replace("bandwidth = 1.25e9", "bandwidth = 0"))
    with pytest.raises(SizingError, match=r"\[targets\] bandwidth = 0 Hz must be positive"):
        load_design(path)


def test_figures_at_the_ends_of_their_ranges_are_taken(tmp_path):
    path = tmp_path / "ctle.toml"
    text = DESIGN.replace("bandwidth = 1.25e9", "bandwidth = 10e9").replace("vdd = 1.8", "vdd = 1.62")
    text = text.replace("source_resistance = 100", "source_resistance = 0")
    path.write_text(text)
    design = load_design(path)
    assert design.targets["bandwidth"] == 10e9 and design.vdd == 1.62 and design.supply["source_resistance"] == 0


@pytest.mark.parametrize("before, after, message", [
    ("bandwidth = 1.25e9", "bandwidth = -1.25e9", r"\[targets\] bandwidth = -1.25e\+09 Hz must be positive"),
    ("bandwidth = 1.25e9", "bandwidth = 12.5e9", r"\[targets\] bandwidth = 1.25e\+10 Hz is outside 0 to 1e\+10 Hz"),
    ("gain_range_db = 8.0", "", r"\[targets\] lacks gain_range_db"),
    ("[wiring]", "[wires]", r"no \[wiring\] section"),
    ("fp_min = 150e6", "fp_min = 210e6", r"\[targets\] fp_min = 2.1e\+08 is over fp = 2e\+08"),
    ("output = 25.5e-15", "output = -25.5e-15", r"\[wiring\] output = -2.55e-14 F is negative"),
    ("length = 0.15\nnf_min = 2\nnf_max = 8", "length = 0.1\nnf_min = 2\nnf_max = 8",
     r"\[roles.flat\] length = 0.1 um is outside 0.15 to 4 um"),
    ("nf_step = 2\n\n[roles.boost]", "nf_step = 1.5\n\n[roles.boost]", r"\[roles.flat\] nf_step = 1.5 is not a whole number"),
    ("load_drop = 0.40", "load_drop = 0.30", r"\[shares\] flat = 0.2 V is outside|add to 0.400 V, over the 0.30 V"),
    ("tail_headroom = 0.25", "tail_headroom = 1.5", r"\[targets\] tail_headroom = 1.5 V does not fit"),
])
def test_bad_design_names_the_file_section_and_key(tmp_path, before, after, message):
    assert before in DESIGN
    path = tmp_path / "ctle.toml"
    path.write_text(DESIGN.replace(before, after, 1))
    with pytest.raises(SizingError, match=message) as error:
        load_design(path)
    assert str(error.value).startswith(f"{path}:")


def test_bad_design_stops_the_command_before_anything_is_written(tmp_path):
    files = copies(tmp_path / "sizing")
    design = tmp_path / "ctle.toml"
    design.write_text(DESIGN.replace("bandwidth = 1.25e9", "bandwidth = -1.25e9"))
    before = contents(files)
    result = run_tool(*size_arguments(files, design=design))
    assert result.returncode == 1
    assert f"{design}: [targets] bandwidth = -1.25e+09 Hz must be positive" in result.stderr
    assert "nothing was written" in result.stderr
    assert contents(files) == before


# TABLES AND KIT
def test_a_table_under_another_corner_name_is_refused(tmp_path):
    tables = tmp_path / "gmid"
    tables.mkdir()
    for path in TABLES.glob("*.npz"):
        (tables / path.name).symlink_to(path)
    (tables / "ss_125.npz").unlink()
    (tables / "ss_125.npz").symlink_to(TABLES / "ff_-40.npz")
    files = copies(tmp_path / "sizing")
    before = contents(files)
    result = run_tool(*size_arguments(files, tables=tables))
    assert result.returncode == 1
    assert f"{tables / 'ss_125.npz'} holds a table of ff at -40 C, not the ss 125 C that its name says" in result.stderr
    assert contents(files) == before


def small_table(name, **meta):
    table = Table.load(CASES / "sizing_small" / f"{name}.npz")
    table.meta = {**table.meta, "model_file": str(MODELS), **meta}
    return table


def test_table_check_takes_a_table_of_its_corner_and_kit():
    assert check_table(small_table("ss_125"), Path("gmid/ss_125.npz"), MODELS, "sky130A")


@pytest.mark.parametrize("meta, message", [
    ({"corner": "ff"}, "holds a table of ff at 125 C, not the ss 125 C"),
    ({"temperature": 27}, "holds a table of ss at 27 C, not the ss 125 C"),
    ({"temperature": "125"}, "holds a table of ss at 125 C"),
    ({"model_file": "/elsewhere/nokit/libs.tech/combined/sky130.lib.spice"}, "made with kit nokit"),
    ({"model_file": "/elsewhere/sky130A/libs.tech/combined/sky130.lib.spice"}, "made with the model library /elsewhere"),
    ({"model_file": "none"}, "made with kit unknown"),
])
def test_table_check_refuses_another_corner_or_kit(meta, message):
    with pytest.raises(TableError, match=message):
        check_table(small_table("ss_125", **meta), Path("gmid/ss_125.npz"), MODELS, "sky130A")


def test_table_check_refuses_a_name_that_is_no_corner():
    with pytest.raises(TableError, match="does not name a corner"):
        check_table(small_table("ss_125"), Path("gmid/slow.npz"), MODELS, "sky130A")


def test_kit_of_a_model_library_path():
    assert kit_of(MODELS) == "sky130A"
    assert kit_of("/pdk/nokit/libs.tech/combined/sky130.lib.spice") == "nokit"
    assert kit_of("/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice") is None
    assert kit_of("libs.tech/combined/sky130.lib.spice") is None


def test_kit_check_follows_links(tmp_path):
    (tmp_path / "root").symlink_to(Path(PDK_ROOT))
    linked = tmp_path / "root" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    check_models(linked, MODELS, "sky130A", "table")
    with pytest.raises(KitError, match="not nokit"):
        check_models(linked, MODELS, "nokit", "table")


def test_passives_of_another_kit_are_refused(tmp_path):
    text = (TABLES / "passives.json").read_text().replace(str(MODELS), "/elsewhere/nokit/libs.tech/combined/sky130.lib.spice")
    (tmp_path / "passives.json").write_text(text)
    with pytest.raises(PassiveError, match="made with kit nokit"):
        Passives(tmp_path / "passives.json").check_kit(MODELS, "sky130A")
    Passives(TABLES / "passives.json").check_kit(MODELS, "sky130A")


@pytest.mark.parametrize("command", [
    ["tables", "--corner", "tt_27", "--out", "OUT/gmid"],
    ["passives", "--out", "OUT/passives.json"],
    ["size", "ctle", "--record", "OUT/ctle.json", "--report", "OUT/ctle.md", "--schematic", "OUT/ctle_core.sch"],
    ["check", "ctle", "--record", "OUT/ctle.json", "--report", "OUT/ctle.md", "--folder", "OUT/check"],
    ["plots", "--out", "OUT/figures"],
])
@pytest.mark.parametrize("how", ["environment", "option"])
def test_every_command_refuses_an_unknown_kit(tmp_path, command, how):
    files = copies(tmp_path)
    before = contents(files)
    arguments = [part.replace("OUT", str(tmp_path)) for part in command]
    if how == "environment":
        result = run_tool(*arguments, env=dict(os.environ, PDK="nokit"))
    else:
        result = run_tool(*arguments, "--pdk", "nokit")
    assert result.returncode == 1, result.stderr
    assert "kit 'nokit' not found under" in result.stderr
    assert contents(files) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(COMMITTED)


# RE-SIZE AND INTERRUPTS
def test_an_unchanged_re_size_leaves_every_file_as_it_was(tmp_path, monkeypatch):
    files = copies(tmp_path)
    before = contents(files)
    times = {name: path.stat().st_mtime_ns for name, path in files.items()}
    lines = []
    monkeypatch.chdir(ROOT)
    record, changes = ctle.size("designs/ctle.toml", TABLES, TABLES / "passives.json", files["ctle.json"], files["ctle.md"],
                                files["ctle_core.sch"], PDK_ROOT, "sky130A", log=lines.append)
    assert changes == []
    assert contents(files) == before
    assert {name: path.stat().st_mtime_ns for name, path in files.items()} == times
    assert "size: no size or prediction changed, every file left as it was" in lines
    assert record["instances"]["M1P"] == {"model": "nfet_01v8", "W": 14.4, "L": 0.15, "nf": 4}
    assert leftovers(tmp_path) == []


def altered(folder):
    """Copies of the committed files, each a little different from what a fresh sizing writes."""
    files = copies(folder)
    schematic = files["ctle_core.sch"].read_text()
    assert schematic.count("{name=M1P\nW=14.4\n") == 1
    files["ctle_core.sch"].write_text(schematic.replace("{name=M1P\nW=14.4\n", "{name=M1P\nW=7.2\n"))
    files["ctle.json"].write_text(files["ctle.json"].read_text().replace('"W": 14.4', '"W": 7.2', 1))
    files["ctle.md"].write_text("# an older report\n")
    files["ctle_compression.png"].write_bytes(b"an older plot")
    return files


def test_a_re_size_prints_what_it_changed(tmp_path, monkeypatch):
    files = altered(tmp_path)
    lines = []
    monkeypatch.chdir(ROOT)
    _, changes = ctle.size("designs/ctle.toml", TABLES, TABLES / "passives.json", files["ctle.json"], files["ctle.md"],
                           files["ctle_core.sch"], PDK_ROOT, "sky130A", log=lines.append)
    assert changes == [("M1P", "W", "7.2", "14.4")]
    assert "size: M1P W 7.2 -> 14.4" in lines
    for name in ("ctle_core.sch", "ctle.json", "ctle_compression.png"):
        assert files[name].read_bytes() == COMMITTED[name].read_bytes(), name
    report = files["ctle.md"].read_text()
    assert report.split(ctle.AGREEMENT_HEADING)[0] == COMMITTED["ctle.md"].read_text().split(ctle.AGREEMENT_HEADING)[0]
    assert "Not checked yet" in report.split(ctle.AGREEMENT_HEADING)[1]


@pytest.mark.parametrize("moment", ["writing", "renaming"])
def test_an_interrupt_in_the_write_phase_loses_no_file(tmp_path, moment):
    files = altered(tmp_path)
    before = contents(files)
    result = run_tool(moment, *size_arguments(files), script=CASES / "interrupt_size.py")
    assert result.returncode == 130, result.stderr
    assert result.stderr.strip().splitlines() == ["lode-sizer size: interrupted, no file was left half-written"]
    assert "Traceback" not in result.stdout + result.stderr
    assert leftovers(tmp_path) == []
    after = contents(files)
    if moment == "writing":
        assert after == before
    else:
        # the interrupt waits for the renames, so every file is the new one
        for name in ("ctle_core.sch", "ctle.json", "ctle_compression.png"):
            assert after[name] == COMMITTED[name].read_bytes(), name


def test_an_interrupt_while_sizing_prints_one_line(tmp_path):
    files = altered(tmp_path)
    before = contents(files)
    process = subprocess.Popen([sys.executable, "-m", "lode_sizer", *size_arguments(files)], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env=dict(os.environ, PDK="sky130A"))
    for line in process.stdout:
        if line.startswith("size: trying"):
            break
    process.send_signal(signal.SIGINT)
    stdout, stderr = process.communicate()
    assert process.returncode == 130
    assert stderr.strip().splitlines() == ["lode-sizer size: interrupted, no file was left half-written"]
    assert contents(files) == before
    assert leftovers(tmp_path) == []


def test_an_interrupt_ends_a_table_sweep_and_its_ngspice(tmp_path):
    process = subprocess.Popen([sys.executable, "-m", "lode_sizer", "tables", "--corner", "tt_27", "--out", str(tmp_path)],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env=dict(os.environ, PDK="sky130A"))
    line = process.stdout.readline()
    assert line.startswith("tables: 1 corners")
    deck = tmp_path / "run" / "tt_27" / "deck.sp"
    for _ in range(200):
        if deck.exists():
            break
        time.sleep(0.05)
    process.send_signal(signal.SIGINT)
    stdout, stderr = process.communicate(timeout=60)
    assert process.returncode == 130
    assert stderr.strip().splitlines() == ["lode-sizer tables: interrupted, no file was left half-written"]
    assert not (tmp_path / "tt_27.npz").exists()
    running = subprocess.run(["pgrep", "-f", "ngspice -b deck.sp"], capture_output=True, text=True).stdout.split()
    for pid in running:
        assert Path(f"/proc/{pid}/cwd").resolve() != (tmp_path / "run" / "tt_27").resolve()
