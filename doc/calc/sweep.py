#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# The schematic's sizes. A variant changes some of them.
SCHEMATIC = {
    "flat_fingers": 4, "flat_units": 11, "rdeg_length": 1.83,
    "boost_fingers": 8, "boost_units": 20, "cross_units": 2,
    "cb_side": 24, "rb_length": 1.5, "rl_length": 2.96,
    "shunt_width": 24, "shunt_fingers": 8,
}

VARIANTS = {
    "schematic": {},
    "rdeg_500": {"rdeg_length": 0.96},
    "flat_2_fingers": {"flat_fingers": 2},
    "flat_more_current": {"flat_units": 12, "boost_units": 18},
    "shunt_22": {"shunt_width": 22},
    "shunt_4_fingers": {"shunt_fingers": 4},
}

# name: process, R and C corner, temperature, supply
CORNERS = {
    "tt": ("tt", "typical", 27, 1.8),
    "ss_hot_lowv": ("ss", "high", 125, 1.62),
    "ff_cold_highv": ("ff", "low", -40, 1.98),
    "ss_cold_lowv": ("ss", "high", -40, 1.62),
    "ff_hot_lowv": ("ff", "low", 125, 1.62),
    "ss_cold_lowv_lowr": ("ss", "low", -40, 1.62),
    "ff_cold_highv_highr": ("ff", "high", -40, 1.98),
}

AREAS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
         "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
         "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


def models(process, rescap, temperature, vdd):
    root = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/combined"
    parameters = {"typical": "nom"}.get(rescap, rescap)
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{process}.spice",
             f".include {root}/continuous/parameters_res_{parameters}.spice",
             f".include {root}/continuous/parameters_cap_{parameters}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {root}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines)


def nfet(name, drain, gate, source, width, length, fingers):
    return f"X{name} {drain} {gate} {source} VSS sky130_fd_pr__nfet_01v8 L={length} W={width} nf={fingers} {AREAS}"


def core(sizes):
    flat, boost = sizes["flat_fingers"], sizes["boost_fingers"]
    lines = [".subckt ctle_core VDD VSS INP INN OUTP OUTN VCM VSH IBF IBB IBD IBX"]
    for side, net in (("P", "OUTP"), ("N", "OUTN")):
        for unit in (1, 2):
            lines.append(f"XRL{side}{unit} VDD {net} VSS sky130_fd_pr__res_high_po_1p41 L={sizes['rl_length']}")
    lines += [
        nfet("M1P", "OUTN", "INP", "SFP", 3.6 * flat, 0.15, flat),
        nfet("M1N", "OUTP", "INN", "SFN", 3.6 * flat, 0.15, flat),
        f"XRDEG SFP SFN VSS sky130_fd_pr__res_high_po_1p41 L={sizes['rdeg_length']}",
        nfet("M2P", "OUTN", "GBP", "TB", 3.6 * boost, 0.15, boost),
        nfet("M2N", "OUTP", "GBN", "TB", 3.6 * boost, 0.15, boost),
        nfet("M4P", "OUTN", "VCM", "TD", 3.6 * boost, 0.15, boost),
        nfet("M4N", "OUTP", "VCM", "TD", 3.6 * boost, 0.15, boost),
        f"XCBP GBP INP sky130_fd_pr__cap_mim_m3_1 W={sizes['cb_side']} L={sizes['cb_side']} MF=1",
        f"XCBN GBN INN sky130_fd_pr__cap_mim_m3_1 W={sizes['cb_side']} L={sizes['cb_side']} MF=1",
        f"XRBP GBP VCM VSS sky130_fd_pr__res_high_po_1p41 L={sizes['rb_length']}",
        f"XRBN GBN VCM VSS sky130_fd_pr__res_high_po_1p41 L={sizes['rb_length']}",
        nfet("M3P", "OUTN", "OUTP", "TX", 2.4, 0.25, 2),
        nfet("M3N", "OUTP", "OUTN", "TX", 2.4, 0.25, 2),
        nfet("MDF", "IBF", "IBF", "VSS", 4, 0.5, 1),
        nfet("MTFP", "SFP", "IBF", "VSS", 4 * sizes["flat_units"], 0.5, sizes["flat_units"]),
        nfet("MTFN", "SFN", "IBF", "VSS", 4 * sizes["flat_units"], 0.5, sizes["flat_units"]),
        nfet("MDB", "IBB", "IBB", "VSS", 4, 0.5, 1),
        nfet("MTB", "TB", "IBB", "VSS", 4 * sizes["boost_units"], 0.5, sizes["boost_units"]),
        nfet("MDD", "IBD", "IBD", "VSS", 4, 0.5, 1),
        nfet("MTD", "TD", "IBD", "VSS", 4 * sizes["boost_units"], 0.5, sizes["boost_units"]),
        nfet("MDX", "IBX", "IBX", "VSS", 4, 0.5, 1),
        nfet("MTX", "TX", "IBX", "VSS", 4 * sizes["cross_units"], 0.5, sizes["cross_units"]),
        f"XMSH OUTN VSH OUTP VDD sky130_fd_pr__pfet_01v8 L=0.15 W={sizes['shunt_width']} "
        f"nf={sizes['shunt_fingers']} {AREAS}",
        ".ends",
    ]
    return "\n".join(lines)


BENCH = """
XDUT vdd 0 inp inn outp outn vcm vsh ibf ibb ibd ibx ctle_core
VDD vdd 0 {vdd}
VCM vcm 0 {vdd-0.4}
VINCM incm 0 {vdd-0.4}
VID vid 0 dc 0 ac 1
ESIGP sigp incm vid 0 0.5
ESIGN sign incm vid 0 -0.5
RSP sigp inp 100
RSN sign inn 100
CLP outp 0 100f
CLN outn 0 100f
IBF 0 ibf 37.5u
IBX 0 ibx 37.5u
IBB 0 ibb 0
IBD 0 ibd 37.5u
VVSH vsh 0 {vdd}
.options reltol=1e-6 vntol=1e-9
"""


def control(vdd):
    # AC at VSH = VDD and 0 for both boost settings, then compression over VSH in 50 mV steps
    lines = [".control"]
    for boost, (on, off) in enumerate(((0, 37.5e-6), (37.5e-6, 0))):
        lines.append(f"alter ibb dc = {on}\nalter ibd dc = {off}")
        for end, vsh in enumerate((vdd, 0)):
            lines.append(f"alter vvsh dc = {vsh}\nop")
            if boost == 0 and end == 0:
                lines.append("let tail_rest_v = v(xdut.sfp)\nprint tail_rest_v")
            lines.append("ac dec 40 1meg 20g\nlet g = db(v(outp) - v(outn))")
            lines.append(f"meas ac dc_{boost}_{end} find g at=1meg\nmeas ac hf_{boost}_{end} find g at=625meg")
            if boost == 0 and end == 0:
                lines.append(f"let level = dc_{boost}_{end} - 3\nmeas ac bw_hz when g=level fall=last")
    lines.append("alter ibb dc = 0\nalter ibd dc = 37.5u")
    steps = round(vdd / 0.05)
    for point in range(steps + 1):
        vsh = round(vdd * point / steps, 4)
        lines.append(f"alter vvsh dc = {vsh}\nac lin 1 1k 1k\nlet small = mag(v(outp) - v(outn))\nset small_plot = $curplot")
        lines.append("dc vid -0.2 0.2 0.4\nlet vod = v(outp) - v(outn)")
        lines.append(f"let compression_{point} = 20*log10({{$small_plot}}.small/((vod[1] - vod[0])/0.4))")
        lines.append(f"let tail_peak_{point} = min(vecmin(v(xdut.sfp)), vecmin(v(xdut.sfn)))")
        lines.append(f"print compression_{point} tail_peak_{point}")
    lines += [".endc", ".end"]
    return "\n".join(lines), steps


def run(variant, corner, folder):
    sizes = dict(SCHEMATIC, **VARIANTS[variant])
    process, rescap, temperature, vdd = CORNERS[corner]
    text, steps = control(vdd)
    deck = f"ctle_core sizing sweep, {variant} at {corner}\n" + models(process, rescap, temperature, vdd) \
        + "\n" + core(sizes) + BENCH + text
    work = folder / variant / corner
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (work / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    (work / "ngspice.out").write_text(result.stdout)
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    names = [f"dc_{b}_{e}" for b in (0, 1) for e in (0, 1)] + [f"hf_{b}_{e}" for b in (0, 1) for e in (0, 1)]
    names += ["bw_hz", "tail_rest_v"] + [f"compression_{p}" for p in range(steps + 1)]
    missing = [name for name in names if name not in figures]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"{variant} at {corner}: ngspice exit {result.returncode}, missing {missing[:3]}")
    boost = {(b, e): figures[f"hf_{b}_{e}"] - figures[f"dc_{b}_{e}"] for b in (0, 1) for e in (0, 1)}
    worst = max(range(steps + 1), key=lambda p: figures[f"compression_{p}"])
    return {
        "dc_gain_db": figures["dc_0_0"],
        "gain_range_db": min(figures[f"dc_{b}_0"] - figures[f"dc_{b}_1"] for b in (0, 1)),
        "boost_range_db": min(boost[1, e] - boost[0, e] for e in (0, 1)),
        "bw_mhz": figures["bw_hz"] / 1e6,
        "compression_db": figures[f"compression_{worst}"],
        "compression_vsh_v": vdd * worst / steps,
        "tail_rest_v": figures["tail_rest_v"],
        "tail_peak_v": min(figures[f"tail_peak_{p}"] for p in range(steps + 1)),
    }


def main():
    parser = argparse.ArgumentParser(description="Schematic-level sweep of the core's sizes over corners.")
    parser.add_argument("--out", default="build/calc/sweep", help="run folders")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="ngspice runs at a time")
    args = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set")
    folder = Path(args.out)
    jobs = [(variant, corner) for variant in VARIANTS for corner in CORNERS]
    columns = ("dc_gain_db", "gain_range_db", "boost_range_db", "bw_mhz", "compression_db",
               "compression_vsh_v", "tail_rest_v", "tail_peak_v")
    print("variant corner " + " ".join(columns))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = pool.map(lambda job: run(*job, folder), jobs)
        for (variant, corner), figures in zip(jobs, results):
            print(variant, corner, " ".join(f"{figures[name]:.3f}" for name in columns), flush=True)


if __name__ == "__main__":
    main()
