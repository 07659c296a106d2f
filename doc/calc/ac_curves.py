"""Draw the equalizer's boost and gain curves from the ac bench's long form.

Reads the ac_vcI_vgJ.txt files that the bench writes with ac_write = 1 (frequency and gain
in dB, one point a line) and draws two figures: the response over every VC at the highest
VG, and over every VG at VC = 0.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAME = re.compile(r"ac_vc(\d+)_vg(\d+)\.txt")
BOOST_HZ = 625e6


class CurveError(RuntimeError):
    pass


def read_curve(path):
    frequencies, gains = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            frequency, gain = (float(word) for word in words)
        except ValueError:
            raise CurveError(f"{path}:{number}: expected a frequency and a gain, found {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(gain)):
            raise CurveError(f"{path}:{number}: {line.strip()!r} is not a finite point")
        if frequencies and frequency <= frequencies[-1]:
            raise CurveError(f"{path}:{number}: frequency {frequency:g} Hz does not rise")
        frequencies.append(frequency)
        gains.append(gain)
    if len(frequencies) < 2:
        raise CurveError(f"{path}: fewer than two points")
    if not frequencies[0] < BOOST_HZ < frequencies[-1]:
        raise CurveError(f"{path}: the sweep does not span {BOOST_HZ / 1e6:g} MHz")
    return frequencies, gains


def read_grid(folder):
    """Every curve of the folder by (VC step, VG step); the grid must be whole."""
    curves = {}
    for path in sorted(Path(folder).glob("ac_vc*_vg*.txt")):
        match = NAME.fullmatch(path.name)
        if match:
            curves[int(match.group(1)), int(match.group(2))] = read_curve(path)
    if not curves:
        raise CurveError(f"{folder}: no ac_vcI_vgJ.txt files")
    vc_steps = max(vc for vc, _ in curves)
    vg_steps = max(vg for _, vg in curves)
    missing = [(vc, vg) for vc in range(vc_steps + 1) for vg in range(vg_steps + 1) if (vc, vg) not in curves]
    if missing:
        raise CurveError(f"{folder}: the grid lacks " + ", ".join(f"ac_vc{vc}_vg{vg}.txt" for vc, vg in missing))
    if vc_steps < 1 or vg_steps < 1:
        raise CurveError(f"{folder}: VC and VG need at least two settings each")
    return curves, vc_steps, vg_steps


def draw(curves, keys, labels, title, path, note):
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=110)
    colours = plt.get_cmap("viridis")
    for index, (key, label) in enumerate(zip(keys, labels)):
        frequencies, gains = curves[key]
        axes.semilogx(frequencies, gains, color=colours(index / max(len(keys) - 1, 1)), label=label)
    axes.axvline(BOOST_HZ, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(1e6, 2e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, note, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder of the long-form ac bench")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the run, V")
    parser.add_argument("--note", default="", help="footer naming the run")
    arguments = parser.parse_args(argv)
    try:
        curves, vc_steps, vg_steps = read_grid(arguments.folder)
    except (CurveError, OSError) as error:
        print(f"ac_curves: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    vdd = arguments.vdd
    boost_keys = [(vc, vg_steps) for vc in range(vc_steps + 1)]
    draw(curves, boost_keys, [f"VC = {vdd * vc / vc_steps:.3f} V" for vc, _ in boost_keys],
         f"Boost over VC at VG = VDD = {vdd:g} V", out / "ctle_boost_curves.png", arguments.note)
    gain_keys = [(0, vg) for vg in range(vg_steps + 1)]
    draw(curves, gain_keys, [f"VG = {vdd * vg / vg_steps:.3f} V" for _, vg in gain_keys],
         "Gain over VG at VC = 0", out / "ctle_gain_curves.png", arguments.note)
    print(f"ac_curves: {len(boost_keys)} boost and {len(gain_keys)} gain curves drawn into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
