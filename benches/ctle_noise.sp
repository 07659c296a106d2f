ctle noise bench, short form for sign-off
* Input-referred noise from 1 MHz to 1.25 GHz at maximum boost and maximum gain. The body is
* the testbench schematic xschem/tb_ctle_noise.sch, netlisted by make; sign-off writes it into
* the run's deck in place of the include.
.param noise_vc = 1
.param noise_vg = 1
.param noise_points = 62
.param noise_write = 0
.include ../build/bench/tb_ctle_noise.spice
.end
