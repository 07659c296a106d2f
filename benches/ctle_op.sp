ctle operating point, short form: VC and VG each at 0, VDD/2 and VDD

.param op_vc_steps = 2
.param op_vg_steps = 2
* The body is the testbench schematic xschem/tb_ctle_op.sch, netlisted by make (design
* review R6). Sign-off writes it into the run's deck in place of the include; ngspice finds it
* from this file's folder.
.include ../build/bench/tb_ctle_op.spice

.end
