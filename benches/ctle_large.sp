ctle large-signal compression bench, short form for sign-off
* VG from 0 to VDD in equal steps of at most 25 mV at VC = 0, with 400 mV peak-to-peak
* differential input. The boost tail is off at VC = 0, and the boost gates are AC-coupled, so
* the boost pair carries no DC signal at any VC. The body is the testbench schematic
* xschem/tb_ctle_large.sch, netlisted by make and shared with the CACE wrapper (design review
* R6). Sign-off writes it into the run's deck in place of the include; ngspice finds it from
* this file's folder.
.param large_vc = 0
.param large_step = 25m
.param large_peak = 0.2
.include ../build/bench/tb_ctle_large.spice
.end
