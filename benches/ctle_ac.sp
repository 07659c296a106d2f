ctle ac bench, short form for sign-off
* VC and VG each at 0, VDD/2 and VDD, nine settings in one deck. The body is shared with
* the CACE wrapper (design review R6); sign-off and ngspice both find it beside this file.
.param ac_steps = 2
.include ctle_ac_body.sp
.end
