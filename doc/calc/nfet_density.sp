nfet_01v8 current density against gm/ID and VGS, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ONE FINGER EACH OF THE PAIR AND CROSS-COUPLED SIZES
* The kit bins nfet_01v8 by finger width and length, so each size gets its own
* device. The flat and boost fingers are the same size but sit at their own
* source voltages (pair_op.sp), with the drain at 1.4 V.
XMF df g sf 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=1 ad='3.6*0.29' as='3.6*0.29' pd='2*(3.6+0.29)' ps='2*(3.6+0.29)' nrd='0.29/3.6' nrs='0.29/3.6'
XMB db g sb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=1 ad='3.6*0.29' as='3.6*0.29' pd='2*(3.6+0.29)' ps='2*(3.6+0.29)' nrd='0.29/3.6' nrs='0.29/3.6'
XMX dx g sx 0 sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2'
VSF sf 0 0.491
VSB sb 0 0.550
VSX sx 0 0.455
VDF df 0 1.4
VDB db 0 1.4
VDX dx 0 1.4
VG g 0 1.4

.control
set num_threads=1
save all @m.xmf.msky130_fd_pr__nfet_01v8[gm] @m.xmb.msky130_fd_pr__nfet_01v8[gm] @m.xmx.msky130_fd_pr__nfet_01v8[gm]
dc VG 0.8 1.8 2m

let vgs_flat = v(g) - 0.491
let vgs_boost = v(g) - 0.550
let id_flat = -i(VDF)
let id_boost = -i(VDB)
let id_cross = -i(VDX)
let gmid_flat = @m.xmf.msky130_fd_pr__nfet_01v8[gm]/id_flat
let gmid_boost = @m.xmb.msky130_fd_pr__nfet_01v8[gm]/id_boost
let gmid_cross = @m.xmx.msky130_fd_pr__nfet_01v8[gm]/id_cross
let density_flat = 1e6*id_flat/3.6
let density_boost = 1e6*id_boost/3.6
let density_cross = 1e6*id_cross/1.2

* The slope of the terminal current also holds the source's diffusion
* resistance (NRS), which the operating-point gm leaves out.
let gmterm_ratio_flat = deriv(id_flat)/@m.xmf.msky130_fd_pr__nfet_01v8[gm]
let gmterm_ratio_boost = deriv(id_boost)/@m.xmb.msky130_fd_pr__nfet_01v8[gm]
let gmterm_ratio_cross = deriv(id_cross)/@m.xmx.msky130_fd_pr__nfet_01v8[gm]

* FLAT PAIR, 412.5 UA ON FOUR FINGERS (28.65 UA/UM) OR TWO (57.3 UA/UM)
meas dc gmid_flat_nf4 find gmid_flat when density_flat=28.65
meas dc vgs_flat_nf4 find vgs_flat when density_flat=28.65
meas dc gmid_flat_nf2 find gmid_flat when density_flat=57.3
meas dc vgs_flat_nf2 find vgs_flat when density_flat=57.3
meas dc gmterm_flat_nf4 find gmterm_ratio_flat when density_flat=28.65

* BOOST PAIR, 375 UA ON EIGHT FINGERS (13.02 UA/UM), AND DENSITY AT GM/ID 16
* Junction leakage takes gm/ID through 16 near the bottom of the sweep as
* well, so the last crossing is taken.
meas dc gmid_boost_nf8 find gmid_boost when density_boost=13.02
meas dc gmterm_boost_nf8 find gmterm_ratio_boost when density_boost=13.02
meas dc density_gmid16 find density_boost when gmid_boost=16 cross=last

* CROSS-COUPLED PAIR, 37.5 UA ON TWO 1.2 UM FINGERS (15.63 UA/UM)
meas dc gmid_cross_nf2 find gmid_cross when density_cross=15.63
meas dc gmterm_cross_nf2 find gmterm_ratio_cross when density_cross=15.63
.endc
.end
