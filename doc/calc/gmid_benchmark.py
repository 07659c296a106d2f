#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from lode_sizer import gmid
from lode_sizer.raw import read_raw
from lode_sizer.spice import ERROR, SpiceError, write_spiceinit

ROOT = Path(__file__).resolve().parents[2]


def one_deck(corner, models, folder, ngspice):
    table = gmid.sweep_corner(corner, models, folder, ngspice)
    return table.arrays


def run_ngspice(ngspice, deck):
    result = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + "\n" + result.stderr
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors or "sweep_done" not in output:
        detail = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed in {deck.parent}: {detail}")


def per_length(corner, models, folder, ngspice):
    """The same grid with one ngspice run per length and per VSB, one after another."""
    if folder.exists():
        shutil.rmtree(folder)
    vgs = gmid.voltage_axis()
    vds = gmid.voltage_axis()
    lengths = gmid.LENGTHS
    vsb_values = gmid.VSB_VALUES

    arrays = {}
    for device, widths in gmid.FINGER_WIDTHS.items():
        for quantity in gmid.QUANTITIES:
            arrays[f"{device}.{quantity}"] = np.empty((len(widths), len(lengths), len(vgs), len(vds), len(vsb_values)))

    for l_index, length in enumerate(lengths):
        for s_index, vsb in enumerate(vsb_values):
            run = folder / f"l{length:g}_vsb{vsb:g}"
            deck, table = gmid.write_deck(run, corner, models, lengths=(length,), vsb_values=(vsb,))
            write_spiceinit(run)
            run_ngspice(ngspice, deck)

            raw = run / "vsb_0.raw"
            converted = gmid.convert(read_raw(raw), table, vgs, vds)
            raw.unlink()
            for (device, width, _), values in converted.items():
                w_index = gmid.FINGER_WIDTHS[device].index(width)
                for quantity, value in values.items():
                    arrays[f"{device}.{quantity}"][w_index, l_index, :, :, s_index] = value
    return arrays


def largest_difference(first, second):
    """Largest difference over all arrays, each relative to the largest magnitude in its array.

    NaN must sit in the same places in both.
    """
    if set(first) != set(second):
        raise ValueError("the two tables hold different quantities")
    largest = (0.0, None)
    for key in sorted(first):
        a, b = first[key], second[key]
        if a.shape != b.shape or not np.array_equal(np.isnan(a), np.isnan(b)):
            raise ValueError(f"{key} differs in shape or in where it has no value")

        # Scale by the whole array, because at zero bias the model leaves residues of
        # 1e-41 A or so, which differ from run to run and mean nothing relative to themselves.
        finite = np.isfinite(a)
        scale = np.max(np.abs(a[finite]), initial=0.0)
        if scale == 0.0:
            raise ValueError(f"{key} holds no value other than zero")
        difference = float(np.max(np.abs(a[finite] - b[finite]), initial=0.0)) / scale
        if difference >= largest[0]:
            largest = (difference, key)
    return largest


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="time the tt_27 gm/ID table in one deck against one run per length and VSB")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "calc" / "gmid_benchmark")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args()

    models = gmid.model_file(os.environ.get("PDK_ROOT"), "sky130A")
    ngspice = shutil.which(arguments.ngspice)
    if ngspice is None:
        sys.exit(f"gmid_benchmark: {arguments.ngspice!r} is not an executable on PATH")
    corner = gmid.parse_corner("tt_27")
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    print(f"commit: {commit()}")
    print(f"cores: {os.cpu_count()}")
    print(f"ngspice: {ngspice} ({gmid.ngspice_version(ngspice)})")
    print("load average before: " + " ".join(f"{value:.2f}" for value in os.getloadavg()), flush=True)

    # TIMED RUNS
    # Both runs write their decks, run ngspice, read every rawfile into the table arrays
    # and delete the rawfiles. Neither saves a table.
    start = time.perf_counter()
    single = one_deck(corner, models, out / "one_deck", ngspice)
    single_time = time.perf_counter() - start
    print(f"one deck, {len(gmid.LENGTHS)} lengths side by side and VSB stepped in the script (1 run): {single_time:.1f} s", flush=True)

    start = time.perf_counter()
    split = per_length(corner, models, out / "per_length", ngspice)
    split_time = time.perf_counter() - start
    runs = len(gmid.LENGTHS) * len(gmid.VSB_VALUES)
    print(f"one deck per length and VSB ({runs} runs in sequence): {split_time:.1f} s")

    print(f"ratio: {split_time / single_time:.2f}")
    print("load average after: " + " ".join(f"{value:.2f}" for value in os.getloadavg()))
    difference, key = largest_difference(single, split)
    print(f"largest difference between the two tables: {difference:.1e} of the largest {key}")


if __name__ == "__main__":
    main()
