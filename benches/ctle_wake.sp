ctle wake from power-down, short form: VC and VG each at 0, VDD/2 and VDD

.param wake_vc_steps = 2
.param wake_vg_steps = 2
.param wake_span = 480n
.param wake_cycle_points = 64
.include ctle_wake_body.sp

.end
