ctle ac bench, long form for the response curves
* Nine VC and five VG settings, every response written to the run folder for
* doc/calc/ac_curves.py. Run outside CI through make ac-curves.
.param ac_vc_steps = 8
.param ac_vg_steps = 4
.param ac_write = 1
.include ../build/bench/tb_ctle_ac.spice
.end
