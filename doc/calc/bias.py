#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sweep import models

# name: process, R and C corner, temperature, supply
CORNERS = {
    "tt": ("tt", "typical", 27, 1.8),
    "ss_hot_lowv": ("ss", "high", 125, 1.62),
    "ff_cold_highv": ("ff", "low", -40, 1.98),
    "ff_hot_highv": ("ff", "low", 125, 1.98),
}

PROBES = {
    "unit_ua": "1e6*@m.xdut.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]",
    "gm_mna_us": "1e6*@m.xdut.xbias.xmna.msky130_fd_pr__nfet_01v8[gm]",
    "ns_v": "v(xdut.xbias.ns)",
    "vcm_v": "v(xdut.vcm)",
    "vor_v": "v(xdut.xbias.vor)",
    "vt1_v": "v(xdut.xbias.vt1)",
    "vsh_v": "v(xdut.vsh)",
    "vocm_v": "(v(outp)+v(outn))/2",
    "irep_ua": "1e6*abs(@m.xdut.xbias.xmrep.msky130_fd_pr__pfet_01v8[id])",
}

BENCH = """
XDUT vdd 0 inp inn outp outn vc vg pd ctle
VDD vdd 0 {vdd}
VINCM incm 0 {vdd-0.4}
RSP incm inp 100
RSN incm inn 100
CLP outp 0 100f
CLN outn 0 100f
VVC vc 0 {vdd/2}
VVG vg 0 {vdd/2}
VPD pd 0 0
.control
op
"""

# The shunt gate at the ends of VG, after the operating point at VDD/2.
ENDS = """alter vvg dc = 0
op
let vsh_vg0_v = v(xdut.vsh)
print vsh_vg0_v
alter vvg dc = {vdd}
op
let vsh_vgvdd_v = v(xdut.vsh)
let vt1_vgvdd_v = v(xdut.xbias.vt1)
print vsh_vgvdd_v vt1_vgvdd_v
"""
ENDS_PRINTED = ("vsh_vg0_v", "vsh_vgvdd_v", "vt1_vgvdd_v")


def run(corner, netlist, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    lets = "".join(f"let {name} = {probe}\n" for name, probe in PROBES.items())
    ends = ENDS.replace("{vdd}", str(CORNERS[corner][3]))
    deck = (f"bias operating point at {corner}\n{models(*CORNERS[corner])}\n.include {netlist}\n"
            f"{BENCH}{lets}print {' '.join(PROBES)}\n{ends}.endc\n.end\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)$", result.stdout, re.M))
    expected = len(PROBES) + len(ENDS_PRINTED)
    if result.returncode or len(figures) != expected:
        sys.exit(f"{corner}: ngspice failed or printed {len(figures)} of {expected} figures")
    return corner, {name: float(value) for name, value in figures.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda corner: run(corner, netlist, args.out), CORNERS))

    print("VC = VG = VDD/2, and VSH at VG = 0 and VDD with VT1 at VG = VDD")
    print("corner         unit uA  gm(MNA) uS  RS ohm  gm RS   VCM V   VOR V   VT1 V   VSH V   VOCM V"
          "   VSH(0) V  VSH(VDD) V  VT1(VDD) V  MREP uA")
    for corner, figures in results:
        rs = figures["ns_v"] / (1e-6 * figures["unit_ua"])
        print(f"{corner:14} {figures['unit_ua']:7.2f} {figures['gm_mna_us']:10.1f} {rs:7.0f} "
              f"{1e-6 * figures['gm_mna_us'] * rs:6.3f} {figures['vcm_v']:7.3f} {figures['vor_v']:7.3f} "
              f"{figures['vt1_v']:7.3f} {figures['vsh_v']:7.3f} {figures['vocm_v']:7.3f} "
              f"{figures['vsh_vg0_v']:10.3f} {figures['vsh_vgvdd_v']:11.3f} {figures['vt1_vgvdd_v']:11.3f} {figures['irep_ua']:8.2f}")


if __name__ == "__main__":
    main()
