ctle cmrr bench, short form for sign-off
* VC and VG each at 0, VDD/2 and VDD, a differential and a common-mode .ac at each. The body
* is the testbench schematic xschem/tb_ctle_cmrr.sch, netlisted by make. Sign-off runs it with
* mismatch at fixed seeds for the cmrr row.
.param cmrr_vc_steps = 2
.param cmrr_vg_steps = 2
.include ../build/bench/tb_ctle_cmrr.spice
.end
