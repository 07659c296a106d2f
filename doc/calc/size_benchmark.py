import argparse
import json
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRITTEN = {"schematic": "xschem/ctle_core.sch", "record": "sizing/ctle.json", "report": "sizing/ctle.md"}


def export(commit, folder):
    """The package of one commit, unpacked into folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit, "lode_sizer"], check=True, capture_output=True)
    subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)


def run(code, work, cpu, python):
    """One `size ctle` of the package in code, on one core. Returns seconds, look-ups and the record."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for name, path in WRITTEN.items():
        shutil.copy(ROOT / path, work / Path(path).name)
    command = ["taskset", "-c", str(cpu), python, "-m", "lode_sizer", "size", "ctle",
               "--design", str(ROOT / "designs" / "ctle.toml"), "--tables", str(ROOT / "build" / "gmid"),
               "--passives", str(ROOT / "build" / "gmid" / "passives.json"),
               "--record", str(work / "ctle.json"), "--report", str(work / "ctle.md"),
               "--schematic", str(work / "ctle_core.sch")]
    environment = dict(os.environ, PYTHONPATH=str(code), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    start = time.perf_counter()
    result = subprocess.run(command, cwd=code, env=environment, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    if result.returncode != 0:
        sys.exit(f"size failed in {code}:\n{result.stdout}\n{result.stderr}")
    counts = re.findall(r"(\d+) table look-ups", result.stdout)
    if not counts:
        sys.exit(f"no look-up count in the output of {code}")
    record = json.loads((work / "ctle.json").read_text())
    return seconds, int(counts[-1]), {key: record[key] for key in ("instances", "devices", "figures")}


def main():
    parser = argparse.ArgumentParser(description="time `lode-sizer size ctle` of an older commit against this checkout")
    parser.add_argument("--old", required=True, help="commit of the older code")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--runs", type=int, default=3)
    parser.add_argument("--cpu", type=int, default=0, help="the one core both run on")
    arguments = parser.parse_args()

    out = Path(arguments.out).resolve()
    old = out / "old"
    export(arguments.old, old)
    # the new code is the checkout's last commit, so that the report can name it
    if subprocess.run(["git", "-C", str(ROOT), "diff", "--quiet", "HEAD", "--", "lode_sizer"]).returncode != 0:
        sys.exit("lode_sizer has uncommitted changes; commit them first")
    new = out / "new"
    export("HEAD", new)
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    python = sys.executable

    times = {"old": [], "new": []}
    counts = {}
    records = {}
    load = os.getloadavg()[0]
    for index in range(arguments.runs):
        for label, code in (("old", old), ("new", new)):
            seconds, count, record = run(code, out / f"{label}_{index}", arguments.cpu, python)
            times[label].append(seconds)
            counts[label] = count
            records.setdefault(label, record)
            print(f"run {index + 1} {label}: {seconds:.1f} s, {count} look-ups", flush=True)

    same = records["old"] == records["new"]
    old_median, new_median = statistics.median(times["old"]), statistics.median(times["new"])
    print()
    print(f"old code: {arguments.old}, new code: {head}, core {arguments.cpu}, {arguments.runs} runs each, alternating")
    print(f"one-minute load average {load:.2f} before and {os.getloadavg()[0]:.2f} after")
    print(f"{'code':6s} {'median s':>9s} {'runs s':>24s} {'look-ups':>10s}")
    for label in ("old", "new"):
        runs = ", ".join(f"{value:.1f}" for value in times[label])
        print(f"{label:6s} {statistics.median(times[label]):9.1f} {runs:>24s} {counts[label]:10d}")
    print(f"speed-up {old_median / new_median:.2f}")
    print(f"sizes and predictions the same: {'yes' if same else 'NO'}")
    if not same:
        sys.exit(1)


if __name__ == "__main__":
    main()
