ctle power-down current, short form: VC and VG each at 0, VDD/2 and VDD

.param pd_vc_steps = 2
.param pd_vg_steps = 2
* The body lies beside this wrapper. Sign-off writes it into the run's deck in place of this
* line; ngspice finds it from the wrapper's folder.
.include ctle_pd_body.sp

.end
