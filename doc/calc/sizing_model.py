"""The sizing tool's model of the core evaluated at the sizes of the hand calculation."""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lode_sizer.ctle import load_tables  # noqa: E402
from lode_sizer.passives import Passives  # noqa: E402
from lode_sizer.sizing import CORNERS, Core, Sizes, load_design  # noqa: E402

# HAND-SIZED CORE
# Sizes of doc/ctle_core.md at commit 92ee9e9: RL two units of L 2.96 per side, Rdeg 1.83,
# Rb 1.5, Cb 24 x 24, boost and dummy 28.8/0.15 nf 8, flat 14.4 nf 4, cross 2.4/0.25, shunt 24.
HAND = Sizes(units=22, flat_units=11, boost_units=20, cross_units=2, flat_nf=4, boost_width=28.8,
             cross_width=2.4, shunt_width=24.0, rl_length=2.96, rdeg_length=1.83, rb_length=1.5, cb_side=24.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--passives", default=str(ROOT / "build" / "gmid" / "passives.json"))
    arguments = parser.parse_args()

    design = load_design(ROOT / "designs" / "ctle.toml")
    core = Core(design, load_tables(arguments.tables), Passives(arguments.passives))
    tt = CORNERS["tt"]
    zero = core.response(HAND, tt, 0.0)
    full = core.response(HAND, tt, 1.0)
    low = core.response(HAND, tt, 0.0, 0.0)
    wired = core.response(HAND, tt, 0.0, wiring=True)
    boost = {}
    for name, response in (("zero", zero), ("full", full)):
        boost[name] = 20 * math.log10(abs(response["gain"](625e6)) / response["dc_gain"])
    flat = zero["point"]["devices"]["flat"]
    figures = {
        "flat_id_ua": flat["id"] * 1e6,
        "flat_gm_ms": flat["gm"] * 1e3,
        "flat_gmb_ms": flat["gmb"] * 1e3,
        "degeneration_k": zero["degeneration"],
        "gm_flat_ms": zero["gm_flat"] * 1e3,
        "gm3_rl": zero["gm3_rl"],
        "g_out_ms": zero["g_out"] * 1e3,
        "c_out_ff": zero["c_out"] * 1e15,
        "f_out_ghz": zero["f_out"] / 1e9,
        "shunt_ms": low["g_shunt"] * 1e3,
        "dc_gain_max_db": 20 * math.log10(zero["dc_gain"]),
        "dc_gain_min_db": 20 * math.log10(low["dc_gain"]),
        "c_in_full_ff": full["c_in"] * 1e15,
        "fp_full_mhz": full["fp"] / 1e6,
        "ratio_full": full["ratio"],
        "fz_full_mhz": full["fz"] / 1e6,
        "bandwidth_mhz": core.bandwidth(zero) / 1e6,
        "bandwidth_wired_mhz": core.bandwidth(wired) / 1e6,
        "boost_zero_db": boost["zero"],
        "boost_full_db": boost["full"],
        "boost_range_db": boost["full"] - boost["zero"],
        "vout_v": zero["point"]["vout"],
    }
    for name in ("tt", "ff_cold_highv"):
        result = core.compression(HAND, CORNERS[name])
        figures[f"compression_{name}_db"] = result["compression_db"]
        figures[f"compression_{name}_vsh_v"] = result["vsh"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
