ctle operating point, short form: VC and VG each at 0, VDD/2 and VDD

.param op_vc_steps = 2
.param op_vg_steps = 2
.include ctle_op_body.sp

.end
