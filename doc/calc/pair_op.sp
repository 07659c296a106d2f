Equalizer core devices at their design currents, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Each device has its gate and drain at the common mode VDD - 0.40 V and its
* source on an ideal sink of its current per side, as in the balanced core.
.param vcm = 1.4

* FLAT PAIR, ONE SPLIT TAIL OF 412.5 UA
XMF vcm vcm sf 0 sky130_fd_pr__nfet_01v8 L=0.15 W=14.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
ISF sf 0 412.5u

* BOOST PAIR AND DUMMY, HALF OF 750 UA
XMB vcm vcm sb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=28.8 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
ISB sb 0 375u

* BOOST PAIR WITH ITS TAIL OFF
* The sink is half the leakage of the boost tail with its gate at VSS (mirror.sp).
XMO vcm vcm so 0 sky130_fd_pr__nfet_01v8 L=0.15 W=28.8 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
ISO so 0 3.65p

* CROSS-COUPLED PAIR, HALF OF 75 UA
XMX vcm vcm sx 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2.4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
ISX sx 0 37.5u

VCM vcm 0 {vcm}

.control
set num_threads=1
op

* Capacitances in fF, with Cgg = cgg + cgso + cgdo, Cgd = cgd + cgdo and
* Cdd = cdd + cgdo + capbd. Operating-point cgg, cgd and cdd alone leave out
* the overlap and junction parts.

* FLAT
let id_flat = @m.xmf.msky130_fd_pr__nfet_01v8[id]
let gm_flat = @m.xmf.msky130_fd_pr__nfet_01v8[gm]
let gmid_flat = gm_flat/id_flat
let gds_flat = @m.xmf.msky130_fd_pr__nfet_01v8[gds]
let vgs_flat = @m.xmf.msky130_fd_pr__nfet_01v8[vgs]
let vds_flat = @m.xmf.msky130_fd_pr__nfet_01v8[vds]
let vsb_flat = -@m.xmf.msky130_fd_pr__nfet_01v8[vbs]
let cgg_ff_flat = 1e15*(@m.xmf.msky130_fd_pr__nfet_01v8[cgg] + @m.xmf.msky130_fd_pr__nfet_01v8[cgso] + @m.xmf.msky130_fd_pr__nfet_01v8[cgdo])
let cgd_ff_flat = 1e15*(@m.xmf.msky130_fd_pr__nfet_01v8[cgd] + @m.xmf.msky130_fd_pr__nfet_01v8[cgdo])
let cdd_ff_flat = 1e15*(@m.xmf.msky130_fd_pr__nfet_01v8[cdd] + @m.xmf.msky130_fd_pr__nfet_01v8[cgdo] + @m.xmf.msky130_fd_pr__nfet_01v8[capbd])
print id_flat gm_flat gmid_flat gds_flat vgs_flat vds_flat vsb_flat
print cgg_ff_flat cgd_ff_flat cdd_ff_flat

* The flat source moves with the signal through Rdeg, so its body
* transconductance and the gate's split into source and body parts count.
* The model reports the off-diagonal capacitances with a negative sign.
let gmb_flat = @m.xmf.msky130_fd_pr__nfet_01v8[gmbs]
let cgs_ff_flat = 1e15*(@m.xmf.msky130_fd_pr__nfet_01v8[cgso] - @m.xmf.msky130_fd_pr__nfet_01v8[cgs])
let cgb_ff_flat = -1e15*@m.xmf.msky130_fd_pr__nfet_01v8[cgb]
let css_ff_flat = 1e15*(@m.xmf.msky130_fd_pr__nfet_01v8[css] + @m.xmf.msky130_fd_pr__nfet_01v8[cgso] + @m.xmf.msky130_fd_pr__nfet_01v8[capbs])
print gmb_flat cgs_ff_flat cgb_ff_flat css_ff_flat

* BOOST
let id_boost = @m.xmb.msky130_fd_pr__nfet_01v8[id]
let gm_boost = @m.xmb.msky130_fd_pr__nfet_01v8[gm]
let gmid_boost = gm_boost/id_boost
let gds_boost = @m.xmb.msky130_fd_pr__nfet_01v8[gds]
let vgs_boost = @m.xmb.msky130_fd_pr__nfet_01v8[vgs]
let vds_boost = @m.xmb.msky130_fd_pr__nfet_01v8[vds]
let vsb_boost = -@m.xmb.msky130_fd_pr__nfet_01v8[vbs]
let cgg_ff_boost = 1e15*(@m.xmb.msky130_fd_pr__nfet_01v8[cgg] + @m.xmb.msky130_fd_pr__nfet_01v8[cgso] + @m.xmb.msky130_fd_pr__nfet_01v8[cgdo])
let cgd_ff_boost = 1e15*(@m.xmb.msky130_fd_pr__nfet_01v8[cgd] + @m.xmb.msky130_fd_pr__nfet_01v8[cgdo])
let cdd_ff_boost = 1e15*(@m.xmb.msky130_fd_pr__nfet_01v8[cdd] + @m.xmb.msky130_fd_pr__nfet_01v8[cgdo] + @m.xmb.msky130_fd_pr__nfet_01v8[capbd])
print id_boost gm_boost gmid_boost gds_boost vgs_boost vds_boost vsb_boost
print cgg_ff_boost cgd_ff_boost cdd_ff_boost

* OFF
let id_off = @m.xmo.msky130_fd_pr__nfet_01v8[id]
let gm_off = @m.xmo.msky130_fd_pr__nfet_01v8[gm]
let gmid_off = gm_off/id_off
let gds_off = @m.xmo.msky130_fd_pr__nfet_01v8[gds]
let vgs_off = @m.xmo.msky130_fd_pr__nfet_01v8[vgs]
let vds_off = @m.xmo.msky130_fd_pr__nfet_01v8[vds]
let vsb_off = -@m.xmo.msky130_fd_pr__nfet_01v8[vbs]
let cgg_ff_off = 1e15*(@m.xmo.msky130_fd_pr__nfet_01v8[cgg] + @m.xmo.msky130_fd_pr__nfet_01v8[cgso] + @m.xmo.msky130_fd_pr__nfet_01v8[cgdo])
let cgd_ff_off = 1e15*(@m.xmo.msky130_fd_pr__nfet_01v8[cgd] + @m.xmo.msky130_fd_pr__nfet_01v8[cgdo])
let cdd_ff_off = 1e15*(@m.xmo.msky130_fd_pr__nfet_01v8[cdd] + @m.xmo.msky130_fd_pr__nfet_01v8[cgdo] + @m.xmo.msky130_fd_pr__nfet_01v8[capbd])
print id_off gm_off gmid_off gds_off vgs_off vds_off vsb_off
print cgg_ff_off cgd_ff_off cdd_ff_off

* CROSS
let id_cross = @m.xmx.msky130_fd_pr__nfet_01v8[id]
let gm_cross = @m.xmx.msky130_fd_pr__nfet_01v8[gm]
let gmid_cross = gm_cross/id_cross
let gds_cross = @m.xmx.msky130_fd_pr__nfet_01v8[gds]
let vgs_cross = @m.xmx.msky130_fd_pr__nfet_01v8[vgs]
let vds_cross = @m.xmx.msky130_fd_pr__nfet_01v8[vds]
let vsb_cross = -@m.xmx.msky130_fd_pr__nfet_01v8[vbs]
let cgg_ff_cross = 1e15*(@m.xmx.msky130_fd_pr__nfet_01v8[cgg] + @m.xmx.msky130_fd_pr__nfet_01v8[cgso] + @m.xmx.msky130_fd_pr__nfet_01v8[cgdo])
let cgd_ff_cross = 1e15*(@m.xmx.msky130_fd_pr__nfet_01v8[cgd] + @m.xmx.msky130_fd_pr__nfet_01v8[cgdo])
let cdd_ff_cross = 1e15*(@m.xmx.msky130_fd_pr__nfet_01v8[cdd] + @m.xmx.msky130_fd_pr__nfet_01v8[cgdo] + @m.xmx.msky130_fd_pr__nfet_01v8[capbd])
print id_cross gm_cross gmid_cross gds_cross vgs_cross vds_cross vsb_cross
print cgg_ff_cross cgd_ff_cross cdd_ff_cross
.endc
.end
