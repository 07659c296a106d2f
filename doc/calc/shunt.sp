Output shunt pfet of the equalizer core, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Both outputs sit at the common mode VDD - 0.40 V, so the shunt has no DC
* voltage across it. Drain on OUTN, source on OUTP, body on VDD.
XMSH outn vsh outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
VDD vdd 0 1.8
VSH vsh 0 0
VOUTP outp 0 1.4 ac 0.5
VOUTN outn 0 1.4 ac -0.5

.control
set num_threads=1
save all @m.xmsh.msky130_fd_pr__pfet_01v8[vth]

* THRESHOLD WITH THE SOURCE 0.40 V BELOW THE BODY
op
let vth_sh = abs(@m.xmsh.msky130_fd_pr__pfet_01v8[vth])
print vth_sh

* DIFFERENTIAL LOAD PER SIDE, VSH = 0 AND VSH = VDD
* The outputs swing in opposite phase, so the current into OUTN over its own
* voltage is the conductance and capacitance that one side sees.
ac lin 1 100meg 100meg
let y_side = -i(VOUTN)/v(outn)
let g_side_on_ms = 1e3*real(y_side)
let c_side_on_ff = 1e15*imag(y_side)/(2*pi*100e6)
print g_side_on_ms c_side_on_ff

alter VSH dc = 1.8
ac lin 1 100meg 100meg
let y_side = -i(VOUTN)/v(outn)
let g_side_off_ms = 1e3*real(y_side)
let c_side_off_ff = 1e15*imag(y_side)/(2*pi*100e6)
print g_side_off_ms c_side_off_ff

* CONDUCTANCE OVER VSH
* Read from a 1 mV offset across the shunt. The operating-point gds reads
* about 18 % higher, because it leaves out the diffusion resistance of NRD
* and NRS (about 19 ohm each).
alter VOUTN dc = 1.4005
alter VOUTP dc = 1.3995
dc VSH 0 1.8 10m
let g_ms = 1e3*i(VOUTP)/1e-3
meas dc g_sh_vsh0_ms find g_ms at=0
meas dc g_sh_vsh200m_ms find g_ms at=0.2
meas dc g_sh_vsh400m_ms find g_ms at=0.4
meas dc g_sh_vsh600m_ms find g_ms at=0.6
meas dc g_sh_vsh700m_ms find g_ms at=0.7
meas dc g_sh_vsh800m_ms find g_ms at=0.8
meas dc g_sh_vsh900m_ms find g_ms at=0.9
meas dc g_sh_vdd_ms find g_ms at=1.8
.endc
.end
