nfet_01v8 current density against gm/ID, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ONE FINGER EACH OF THE PAIR AND CROSS-COUPLED SIZES
* The kit bins nfet_01v8 by finger width and length, so each size gets its own device.
XMW d36 g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=1 ad='3.6*0.29' as='3.6*0.29' pd='2*(3.6+0.29)' ps='2*(3.6+0.29)' nrd='0.29/3.6' nrs='0.29/3.6'
XMX d12 g s 0 sky130_fd_pr__nfet_01v8 L=0.25 W=1.2 nf=1 ad='1.2*0.29' as='1.2*0.29' pd='2*(1.2+0.29)' ps='2*(1.2+0.29)' nrd='0.29/1.2' nrs='0.29/1.2'

* VDS 0.8 V AND VSB 0.55 V
VS s 0 0.55
VDW d36 0 1.35
VDX d12 0 1.35
VG g 0 1.3

.control
set num_threads=1
save all @m.xmw.msky130_fd_pr__nfet_01v8[gm] @m.xmx.msky130_fd_pr__nfet_01v8[gm]
dc VG 0.8 1.6 2m

let vgs = v(g) - 0.55
let id_wide = -i(VDW)
let id_cross = -i(VDX)
let gmid_wide = @m.xmw.msky130_fd_pr__nfet_01v8[gm]/id_wide
let gmid_cross = @m.xmx.msky130_fd_pr__nfet_01v8[gm]/id_cross
let density_wide = 1e6*id_wide/3.6
let density_cross = 1e6*id_cross/1.2

* DENSITY IN UA/UM AT GM/ID 12, 11 AND 10
* Junction leakage takes gm/ID through these values near the bottom of the sweep
* as well, so the last crossing is taken.
meas dc vgs_w36_gmid12 find vgs when gmid_wide=12 cross=last
meas dc density_w36_gmid12 find density_wide when gmid_wide=12 cross=last
meas dc density_w36_gmid11 find density_wide when gmid_wide=11 cross=last
meas dc density_w36_gmid10 find density_wide when gmid_wide=10 cross=last
meas dc vgs_w12_gmid12 find vgs when gmid_cross=12 cross=last
meas dc density_w12_gmid12 find density_cross when gmid_cross=12 cross=last
meas dc density_w12_gmid11 find density_cross when gmid_cross=11 cross=last
meas dc density_w12_gmid10 find density_cross when gmid_cross=10 cross=last
.endc
.end
