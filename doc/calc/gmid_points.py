"""Prints design points read from a gm/ID table as a Markdown table: python3 gmid_points.py TABLE"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lode_sizer.gmid import GridError, Lookup, Table, falling_side  # noqa: E402

DEVICES = (("nfet_01v8", 3.6), ("pfet_01v8", 3.0))
LENGTHS = (0.15, 0.25, 0.5, 1.0, 4.0)
GM_ID = (8, 12, 16, 20)
VDS = 0.9


def main(path):
    table = Table.load(path)
    print(f"Table {path}: {table.meta['corner']} {table.meta['temperature']} C, VDS {VDS} V, VSB 0 V")
    print()
    print("| Device | Finger (um) | L (um) | gm/ID (S/A) | VGS (V) | ID/W (uA/um) | fT (GHz) | gm/gds |")
    print("|---|---|---|---|---|---|---|---|")
    for device, width in DEVICES:
        lookup = Lookup(table, device, width)
        for length in LENGTHS:
            for gm_id in GM_ID:
                try:
                    vgs = lookup.at_gm_id("vgs", gm_id, length, VDS)
                    density = lookup.current_density(gm_id, length, VDS)
                    ft = lookup.at_gm_id("ft", gm_id, length, VDS)
                    gain = gm_id / lookup.at_gm_id("gds_id", gm_id, length, VDS)
                except GridError:
                    print(f"| {device} | {width} | {length} | {gm_id} | not reached | | | |")
                    continue
                print(f"| {device} | {width} | {length} | {gm_id} | {vgs:.3f} | {density * 1e6:.2f} | {ft / 1e9:.1f} | {gain:.1f} |")

    # where each curve's falling stretch starts, against its highest gm/ID lower down
    print()
    print("| Device | L (um) | highest gm/ID (S/A) at VGS (V) | lowest below the stretch (S/A) at VGS (V) | stretch top (S/A) at VGS (V) |")
    print("|---|---|---|---|---|")
    for device, width in DEVICES:
        index = table.devices[device].index(width)
        drain = int(abs(table.vds - VDS).argmin())
        for l_index, length in enumerate(table.lengths):
            curve = table.values(device, "gm_id")[index, l_index, :, drain, 0]
            start = falling_side(curve)
            peak = int(curve.argmax())
            dip = peak + int(curve[peak : start + 1].argmin())
            print(
                f"| {device} | {length:g} | {curve[peak]:.1f} at {table.vgs[peak]:.3f} | "
                f"{curve[dip]:.1f} at {table.vgs[dip]:.3f} | {curve[start]:.1f} at {table.vgs[start]:.3f} |"
            )


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gmid_points.py TABLE")
    main(sys.argv[1])
