ctle wake from power-down, short form: VC and VG each at 0, VDD/2 and VDD

.param wake_vc_steps = 2
.param wake_vg_steps = 2
.param wake_span = 400n
.param wake_cycle_points = 32
* The body is the testbench schematic xschem/tb_ctle_wake.sch, netlisted by make (design
* review R6). Sign-off writes it into the run's deck in place of the include; ngspice finds it
* from this file's folder.
.include ../build/bench/tb_ctle_wake.spice

.end
