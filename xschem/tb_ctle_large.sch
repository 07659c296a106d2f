v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ctle_large: the equalizer's large-signal compression, swept over VG} -600 -520 0 0 0.4 0.4 {}
T {The body of the large_top bench: netlisted into build/bench/tb_ctle_large.spice, which the sign-off
wrapper benches/ctle_large.sp includes after setting vdd, large_vc, large_step and large_peak.
VC is held at large_vc while VG is swept from 0 to VDD in the control section.} -600 -480 0 0 0.2 0.2 {}
T {differential source, 100 ohm a side, about VDD - 0.40 V} -840 -120 0 0 0.2 0.2 {}
C {ctle.sym} 0 0 0 0 {name=XDUT}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 100 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} -120 20 0 0 {name=l5 lab=vc}
C {devices/lab_pin.sym} -120 40 0 0 {name=l6 lab=vg}
C {devices/lab_pin.sym} -120 60 0 0 {name=l7 lab=pd}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l8 lab=outp}
C {devices/lab_pin.sym} 120 20 0 1 {name=l9 lab=outn}
C {devices/vsource.sym} -600 -300 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -600 -330 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -600 -270 0 0 {name=l11 lab=0}
C {devices/vsource.sym} -500 -300 0 0 {name=VC value=\{large_vc\} savecurrent=false}
C {devices/lab_pin.sym} -500 -330 0 0 {name=l12 lab=vc}
C {devices/lab_pin.sym} -500 -270 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -400 -300 0 0 {name=VG value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l14 lab=vg}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l15 lab=0}
C {devices/vsource.sym} -300 -300 0 0 {name=VPD value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l16 lab=pd}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l17 lab=0}
C {devices/vsource.sym} -700 100 0 0 {name=VINCM value=\{vdd-0.4\} savecurrent=false}
C {devices/lab_pin.sym} -700 70 0 0 {name=l18 lab=incm}
C {devices/lab_pin.sym} -700 130 0 0 {name=l19 lab=0}
C {devices/vsource.sym} -800 100 0 0 {name=VID value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -800 70 0 0 {name=l20 lab=vid}
C {devices/lab_pin.sym} -800 130 0 0 {name=l21 lab=0}
C {devices/vcvs.sym} -500 0 0 0 {name=ESIGP value=0.5}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l22 lab=sigp}
C {devices/lab_pin.sym} -500 30 0 0 {name=l23 lab=incm}
C {devices/lab_pin.sym} -540 -20 0 0 {name=l24 lab=vid}
C {devices/lab_pin.sym} -540 20 0 0 {name=l25 lab=0}
C {devices/vcvs.sym} -380 0 0 0 {name=ESIGN value=-0.5}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l26 lab=sign}
C {devices/lab_pin.sym} -380 30 0 0 {name=l27 lab=incm}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l28 lab=vid}
C {devices/lab_pin.sym} -420 20 0 0 {name=l29 lab=0}
C {devices/res.sym} -300 0 0 0 {name=RSP value=100 m=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l30 lab=sigp}
C {devices/lab_pin.sym} -300 30 0 0 {name=l31 lab=inp}
C {devices/res.sym} -200 0 0 0 {name=RSN value=100 m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l32 lab=sign}
C {devices/lab_pin.sym} -200 30 0 0 {name=l33 lab=inn}
C {devices/capa.sym} 300 0 0 0 {name=CLP value=100f m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l35 lab=0}
C {devices/capa.sym} 400 0 0 0 {name=CLN value=100f m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l36 lab=outn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l37 lab=0}
C {devices/code.sym} -600 250 0 0 {name=MEASURE only_toplevel=false value="
* The wrapper sets .param vdd and
*   large_vc     VC during the sweep, in volts
*   large_step   the largest VG step; VG runs from 0 to VDD in equal steps of at most this
*   large_peak   the differential input peak; the large-signal gain is the secant of the
*                two points at plus and minus this
* Printed, against the small-signal gain of a low-frequency .ac at the same VG (S4):
*   compression_db           worst DC gain compression over the sweep (S1)
*   compression_vg_v         the VG where it is worst
*   compression_max_gain_db  at VG = VDD
*   compression_min_gain_db  at VG = 0
.csparam large_step = \{large_step\}
.csparam large_peak = \{large_peak\}
.control
* TOLERANCES
* At the lowest gain the peak points move the outputs by a few millivolts each, and the
* default reltol accepts more than a millivolt on nodes near 1.6 V, which could be tenths of
* a dB of compression (S4). Every run here is solved to tight tolerances.
option reltol=1e-6 vntol=1e-9

* GAIN CONTROL SWEEP
* Results are carried in a plot of their own, because a string copy keeps only six digits.
setplot new
set results = $curplot
let vdd_v = @vdd[dc]
let step_max = large_step
let peak = large_peak
if (step_max le 0) or (peak le 0)
  echo \\"Error: large_step and large_peak must be above zero\\"
  quit 1
end
let steps = ceil(vdd_v/step_max - 1e-6)
let span = 2*peak
let low = -peak
set dc_sweep = ( $&low $&peak $&span )
let point = 0
let gains_ok = 1
let compression_db = 0
let compression_vg_v = 0

while point le steps
  setplot $results
  let vg_now = vdd_v*point/steps
  alter vg dc = vg_now

  * The .ac solves its own operating point at zero differential input.
  ac lin 1 1k 1k
  let small = real(v(outp) - v(outn))
  set small_plot = $curplot

  * The symmetric secant of the two peak points takes out any output offset.
  dc vid $dc_sweep
  let vod = v(outp) - v(outn)
  set large_plot = $curplot

  setplot $results
  let gain_small = \{$small_plot\}.small
  let vod_now = \{$large_plot\}.vod
  let gain_large = (vod_now[1] - vod_now[0])/span
  destroy $small_plot $large_plot
  if gain_small*gain_large le 0
    echo \\"Error: gains at VG = $&vg_now V are zero or of opposite sign\\"
    let gains_ok = 0
    break
  end

  let compression_now = 20*log10(gain_small/gain_large)
  if (point = 0) or (compression_now gt compression_db)
    let compression_db = compression_now
    let compression_vg_v = vg_now
  end
  if point = 0
    let compression_min_gain_db = compression_now
  end
  if point = steps
    let compression_max_gain_db = compression_now
  end
  let point = point + 1
end

if gains_ok
  print compression_db compression_vg_v compression_max_gain_db compression_min_gain_db
end
.endc
"}
