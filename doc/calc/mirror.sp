Tail mirrors of the equalizer core at their tail-node voltages, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Drain voltages are the source voltages from pair_op.sp, VCM - VGS.
.param vtail_flat = 0.491
.param vtail_boost = 0.550
.param vtail_cross = 0.455

* UNIT DIODE, 37.5 UA
XMD bias bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
IREF 0 bias 37.5u

* TAILS, RATIOS 11 PER FLAT SIDE, 20 AND 2
XMTF tf bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=44 nf=11 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTB tb bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMTX tx bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
VTF tf 0 {vtail_flat}
VTB tb 0 {vtail_boost}
VTX tx 0 {vtail_cross}

* BOOST TAIL WITH ITS GATE AT VSS
* The drain sits where the off boost pair leaves it, VCM less about 0.23 V.
XMTO to 0 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
VTO to 0 1.17

.control
set num_threads=1
op
let vgs_diode = v(bias)
let itail_flat_ua = -1e6*i(VTF)
let itail_boost_ua = -1e6*i(VTB)
let itail_cross_ua = -1e6*i(VTX)
let itotal_ma = 1e-3*(2*itail_flat_ua + itail_boost_ua + itail_cross_ua)
let ileak_off_pa = -1e12*i(VTO)
print vgs_diode itail_flat_ua itail_boost_ua itail_cross_ua itotal_ma ileak_off_pa

* FLAT TAIL AS SEEN FROM THE SOURCE NODE
* It sits in parallel with half of Rdeg for differential signals.
let gds_tail_flat = @m.xmtf.msky130_fd_pr__nfet_01v8[gds]
let cdd_ff_tail_flat = 1e15*(@m.xmtf.msky130_fd_pr__nfet_01v8[cdd] + @m.xmtf.msky130_fd_pr__nfet_01v8[cgdo] + @m.xmtf.msky130_fd_pr__nfet_01v8[capbd])
print gds_tail_flat cdd_ff_tail_flat

* SAME TAILS WITH THE DIODE'S VDS
alter VTF dc = $&vgs_diode
alter VTB dc = $&vgs_diode
alter VTX dc = $&vgs_diode
op
let ratio_flat = -i(VTF)/37.5u
let ratio_boost = -i(VTB)/37.5u
let ratio_cross = -i(VTX)/37.5u
print ratio_flat ratio_boost ratio_cross
.endc
.end
