Load, degeneration and bias resistors and coupling capacitor of the equalizer core, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ONE LOAD UNIT, 0.40 V ACROSS IT
XRL vdd out 0 sky130_fd_pr__res_high_po_1p41 L=2.96 mult=1 m=1
VDD vdd 0 1.8
VOUT out 0 1.4 ac 1

* RB
XRB gate vcm 0 sky130_fd_pr__res_high_po_1p41 L=1.5 mult=1 m=1
VCM vcm 0 1.4
VGATE gate 0 1.4

* RDEG BETWEEN THE FLAT SOURCES
XRDEG sfp sfn 0 sky130_fd_pr__res_high_po_1p41 L=1.83 mult=1 m=1
VSFP sfp 0 0.491
VSFN sfn 0 0.491

* CB, 24 UM X 24 UM
XCB top bottom sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1 m=1
VTOP top 0 0 ac 1
VBOTTOM bottom 0 0

.control
set num_threads=1
op
let rl_unit_ohm = -0.4/i(VDD)
let rl_side_ohm = rl_unit_ohm/2
print rl_unit_ohm rl_side_ohm

* Rb and Rdeg have no voltage across them in the balanced core, so they are
* read from a 1 mV offset.
alter VGATE dc = 1.401
alter VSFP dc = 0.492
op
let rb_ohm = 1e-3/i(VCM)
let rdeg_ohm = 1e-3/i(VSFN)
print rb_ohm rdeg_ohm

* Capacitances from the AC current at 100 MHz
ac lin 1 100meg 100meg
let cb_ff = 1e15*imag(-i(VTOP))/(2*pi*100e6)
let cpar_unit_ff = 1e15*imag(-i(VOUT))/(2*pi*100e6)
print cb_ff cpar_unit_ff
.endc
.end
