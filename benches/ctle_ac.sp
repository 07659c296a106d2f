ctle ac bench, short form for sign-off
* VC and VG each at 0, VDD/2 and VDD, nine settings in one deck. The body is the testbench
* schematic xschem/tb_ctle_ac.sch, netlisted by make (design review R6). Sign-off writes it
* into the run's deck in place of the include; ngspice finds it from this file's folder.
.param ac_vc_steps = 2
.param ac_vg_steps = 2
.param ac_write = 0
.include ../build/bench/tb_ctle_ac.spice
.end
