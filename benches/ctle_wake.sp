ctle wake from power-down, short form: VC and VG each at 0, VDD/2 and VDD

.param wake_vc_steps = 2
.param wake_vg_steps = 2
.param wake_span = 400n
.param wake_cycle_points = 32
* The body lies beside this wrapper. Sign-off writes it into the run's deck in place of this
* line; ngspice finds it from the wrapper's folder.
.include ctle_wake_body.sp

.end
