# Equalizer core on the made-up square-law tables that sizing_small.py writes, whose sizing
# tests/test_sizing_small.py holds to hand figures. Units as in designs/ctle.toml.
cell = "ctle_core"
schematic = "xschem/ctle_core.sch"

[supply]
vdd = 1.8
load_drop = 0.40
unit_current = 25e-6
load_capacitance = 100e-15
source_resistance = 100

# 20 units in each flat tail, 39 in the boost tail and 1 in the cross-coupled tail
[shares]
flat = 0.2
boost = 0.195
cross = 0.005

# Against designs/ctle.toml the bandwidth is loosened to 0.5 GHz and the output poles to
# 1 GHz, because the made-up capacitances are not the kit's, so that the first candidate
# (40 units, RL 400 ohm) is accepted. A zero gain range keeps the shunt at its smallest and
# a gm3 RL of 0.016 leaves the cross-coupled pair nearly inert. The headroom falls between
# the flat pair's 6 and 8 fingers, the compression target puts the flat devices at 200 mV
# input on table points, and a boost ratio of 1.53 puts the boost pair near 12 fingers.
[targets]
boost_ratio = 1.53
gm3_rl = 0.016
gm3_rl_max = 0.2
fp = 200e6
fp_min = 150e6
fp_max = 250e6
cb_over_cin = 15
cb_over_cin_min = 10
tail_headroom = 0.47
compression_db = 0.36
gain_range_db = 0.0
bandwidth = 0.5e9
output_pole_tt = 1e9
output_pole_ss_hot_lowv = 1e9
rl_min = 380
rl_max = 400

[wiring]
output = 0.0
input = 0.0
gate = 0.0
source = 0.0
across_cb = 0.0

[roles.flat]
device = "nfet_01v8"
instances = ["M1P", "M1N"]
finger = 3.6
length = 0.15
nf_min = 2
nf_max = 12
nf_step = 2

[roles.boost]
device = "nfet_01v8"
instances = ["M2P", "M2N", "M4P", "M4N"]
finger = 3.6
length = 0.15
nf_min = 4
nf_max = 16
nf_step = 2

[roles.cross]
device = "nfet_01v8"
instances = ["M3P", "M3N"]
finger = 1.2
length = 0.25
nf_min = 2
nf_max = 8
nf_step = 2

[roles.tail]
device = "nfet_01v8"
instances = ["MTFP", "MTFN", "MTB", "MTD", "MTX", "MDF", "MDB", "MDD", "MDX"]
finger = 4.0
length = 0.5

[roles.shunt]
device = "pfet_01v8"
instances = ["MSH"]
finger = 3.0
length = 0.15
nf_min = 2
nf_max = 16
nf_step = 2

[passives]
load = ["RLP1", "RLP2", "RLN1", "RLN2"]
degeneration = "RDEG"
gate_bias = ["RBP", "RBN"]
coupling = ["CBP", "CBN"]
resistor_length_min = 0.5
resistor_length_max = 100.0
capacitor_side_min = 1.0
capacitor_side_max = 1000.0
capacitor_side_step = 0.5

[diffusion]
squares_width = 0.0
table_squares_width = 0.0
nfet_01v8 = [0.0, 0.0]
pfet_01v8 = [0.0, 0.0]
