v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ctle_ac: the equalizer's small-signal bench} -600 -520 0 0 0.4 0.4 {}
T {The body of the ac bench: netlisted into build/bench/tb_ctle_ac.spice, which the sign-off wrapper
benches/ctle_ac.sp includes after setting vdd, ac_vc_steps, ac_vg_steps and ac_write.
Every .ac runs at its own VC and VG; the inputs are driven differentially through 100 ohm a side.} -600 -480 0 0 0.2 0.2 {}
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
C {devices/vsource.sym} -500 -300 0 0 {name=VC value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 -330 0 0 {name=l12 lab=vc}
C {devices/lab_pin.sym} -500 -270 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -400 -300 0 0 {name=VG value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l14 lab=vg}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l15 lab=0}
C {devices/vsource.sym} -300 -300 0 0 {name=VPD value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l16 lab=pd}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l17 lab=0}
C {devices/vsource.sym} -600 100 0 0 {name=VINCM value=\{vdd-0.4\} savecurrent=false}
C {devices/lab_pin.sym} -600 70 0 0 {name=l18 lab=incm}
C {devices/lab_pin.sym} -600 130 0 0 {name=l19 lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=VSIGP value="dc 0 ac 0.5" savecurrent=false}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l20 lab=sigp}
C {devices/lab_pin.sym} -500 30 0 0 {name=l21 lab=incm}
C {devices/vsource.sym} -400 0 0 0 {name=VSIGN value="dc 0 ac 0.5 180" savecurrent=false}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l22 lab=sign}
C {devices/lab_pin.sym} -400 30 0 0 {name=l23 lab=incm}
C {devices/res.sym} -300 0 0 0 {name=RSP value=100 m=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l24 lab=sigp}
C {devices/lab_pin.sym} -300 30 0 0 {name=l25 lab=inp}
C {devices/res.sym} -200 0 0 0 {name=RSN value=100 m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l26 lab=sign}
C {devices/lab_pin.sym} -200 30 0 0 {name=l27 lab=inn}
C {devices/capa.sym} 300 0 0 0 {name=CLP value=100f m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l28 lab=outp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l29 lab=0}
C {devices/capa.sym} 400 0 0 0 {name=CLN value=100f m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l30 lab=outn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l31 lab=0}
C {devices/code.sym} -600 250 0 0 {name=MEASURE only_toplevel=false value="
* The wrapper sets .param vdd and
*   ac_vc_steps, ac_vg_steps  VC and VG each run from 0 to VDD in this many equal steps, every
*                             VC with every VG, one .ac each (the short form has 2 and 2)
*   ac_write                  1 writes each response to ac_vcI_vgJ.txt in the run folder
.csparam ac_vc_steps = \{ac_vc_steps\}
.csparam ac_vg_steps = \{ac_vg_steps\}
.csparam ac_write = \{ac_write\}
.control
* Each setting has one .ac from 1 kHz to 20 GHz at 40 points a decade, on its own operating
* point. The boost gates are AC-coupled, so the 1 kHz point is the DC gain. A figure between
* two points is read on a straight line in dB over log frequency.
* Printed, with I and J the step numbers of VC and VG (VC = I VDD/ac_vc_steps):
*   dc_gain_vcI_vgJ_db    DC gain, v(outp) - v(outn) over the differential source
*   boost_vcI_vgJ_db      gain at 625 MHz less the DC gain
*   bw_vc0_vgJ_mhz        first frequency 3 dB under the DC gain, at VC = 0
*   boost_range_db        smallest over VG of the boost at VC = VDD less the boost at VC = 0
*   gain_range_db         smallest over VC of the DC gain at VG = VDD less that at VG = 0
*   bw_min_boost_mhz      smallest over VG of bw_vc0_vgJ_mhz
*   dc_gain_shift_vc_db   largest over VG of the DC gain's span (greatest less least) over VC
*   boost_shift_vg_db     largest over VC of the boost's span over VG
*   vg_mid_position_vcI   (G(VDD/2) - G(0))/(G(VDD) - G(0)) over VG, gains in dB (design review S3)
*   vg_mid_position_min, vg_mid_position_max   least and greatest of those over VC
* A figure that cannot be found prints an error line and leaves out every summary built on it.

* RESULTS PLOT
* Results are carried in a plot of their own, because a string copy keeps only six digits.
setplot new
set results = $curplot
let vdd_v = @vdd[dc]
* A .csparam can arrive a rounding error off a whole number.
let vc_steps = nint(ac_vc_steps)
let vg_steps = nint(ac_vg_steps)
if (vc_steps lt 1) | (vg_steps lt 1) | (abs(ac_vc_steps - vc_steps) gt 1e-9) | (abs(ac_vg_steps - vg_steps) gt 1e-9)
  echo \\"Error: ac_vc_steps and ac_vg_steps must be whole numbers of at least 1\\"
  quit 1
end
let vc_count = vc_steps + 1
let vg_count = vg_steps + 1
let gains = vector(vc_count*vg_count)*0
let boosts = vector(vc_count*vg_count)*0
let bws = vector(vg_count)*0
let bw_ok = 1
let gains_ok = 1

* GRID
let vc_step = 0
while vc_step le vc_steps
  let vg_step = 0
  while vg_step le vg_steps
    setplot $results
    set vc_tag = \\"$&vc_step\\"
    set vg_tag = \\"$&vg_step\\"
    let vc_now = vdd_v*vc_step/vc_steps
    let vg_now = vdd_v*vg_step/vg_steps
    let here = vc_step*vg_count + vg_step
    alter vc dc = vc_now
    alter vg dc = vg_now
    ac dec 40 1k 20G
    set ac_plot = $curplot

    * An output that does not follow the input has no gain in dB, and a response that falls
    * to zero anywhere has no curve to read. Either voids every figure built on this setting.
    let mag_now = mag(v(outp) - v(outn))
    let here_ok = (mag_now[0] ge 1e-3) & (vecmin(mag_now) gt 0)
    if here_ok
      let gain_now = db(mag_now)
      let log_f = log10(real(frequency))
      let points = length(log_f)
      let g_dc = gain_now[0]
      let log_boost = log10(625e6)
      let log_bw = 0
      let k = 0
      let boost_found = 0
      let bw_found = 0
      while k lt points - 1
        if (boost_found = 0) & (log_f[k + 1] ge log_boost)
          let g_boost = gain_now[k] + (gain_now[k + 1] - gain_now[k])*(log_boost - log_f[k])/(log_f[k + 1] - log_f[k])
          let boost_found = 1
        end
        if (bw_found = 0) & (gain_now[k + 1] lt g_dc - 3)
          let log_bw = log_f[k] + (log_f[k + 1] - log_f[k])*(g_dc - 3 - gain_now[k])/(gain_now[k + 1] - gain_now[k])
          let bw_found = 1
        end
        let k = k + 1
      end
      if ac_write
        wrdata ac_vc\{$vc_tag\}_vg\{$vg_tag\}.txt gain_now
      end
      setplot $results
      let gains[here] = \{$ac_plot\}.g_dc
      let boosts[here] = \{$ac_plot\}.g_boost - \{$ac_plot\}.g_dc
      let dc_gain_vc\{$vc_tag\}_vg\{$vg_tag\}_db = gains[here]
      let boost_vc\{$vc_tag\}_vg\{$vg_tag\}_db = boosts[here]
      print dc_gain_vc\{$vc_tag\}_vg\{$vg_tag\}_db boost_vc\{$vc_tag\}_vg\{$vg_tag\}_db
      let bw_now_found = \{$ac_plot\}.bw_found
      let bw_now = 10^(\{$ac_plot\}.log_bw)/1e6
      if vc_step = 0
        if bw_now_found
          let bws[vg_step] = bw_now
          let bw_vc0_vg\{$vg_tag\}_mhz = bws[vg_step]
          print bw_vc0_vg\{$vg_tag\}_mhz
        else
          echo \\"Error: at VC = 0 and VG step $vg_tag the gain does not fall 3 dB under its DC value by 20 GHz\\"
          let bw_ok = 0
        end
      end
    else
      echo \\"Error: at VC step $vc_tag and VG step $vg_tag the outputs do not follow the differential input\\"
      setplot $results
      let gains_ok = 0
    end
    destroy $ac_plot
    let vg_step = vg_step + 1
  end
  let vc_step = vc_step + 1
end

* SUMMARY
setplot $results
if gains_ok = 0
  echo \\"Error: a setting has no gain, so no figure over the grid is printed\\"
  quit 1
end
* boost range and boost shift over VG
let vg_step = 0
while vg_step le vg_steps
  let range_now = boosts[vc_steps*vg_count + vg_step] - boosts[vg_step]
  if vg_step = 0
    let boost_range_db = range_now
  else
    if range_now lt boost_range_db
      let boost_range_db = range_now
    end
  end
  let vg_step = vg_step + 1
end
let vc_step = 0
while vc_step le vc_steps
  let least = boosts[vc_step*vg_count]
  let greatest = least
  let vg_step = 1
  while vg_step le vg_steps
    let value = boosts[vc_step*vg_count + vg_step]
    if value lt least
      let least = value
    end
    if value gt greatest
      let greatest = value
    end
    let vg_step = vg_step + 1
  end
  if vc_step = 0
    let boost_shift_vg_db = greatest - least
  else
    if greatest - least gt boost_shift_vg_db
      let boost_shift_vg_db = greatest - least
    end
  end
  let vc_step = vc_step + 1
end
print boost_range_db boost_shift_vg_db

* DC gain shift over VC
let vg_step = 0
while vg_step le vg_steps
  let least = gains[vg_step]
  let greatest = least
  let vc_step = 1
  while vc_step le vc_steps
    let value = gains[vc_step*vg_count + vg_step]
    if value lt least
      let least = value
    end
    if value gt greatest
      let greatest = value
    end
    let vc_step = vc_step + 1
  end
  if vg_step = 0
    let dc_gain_shift_vc_db = greatest - least
  else
    if greatest - least gt dc_gain_shift_vc_db
      let dc_gain_shift_vc_db = greatest - least
    end
  end
  let vg_step = vg_step + 1
end
print dc_gain_shift_vc_db

* bandwidth at minimum boost
if bw_ok
  let bw_min_boost_mhz = bws[0]
  let vg_step = 1
  while vg_step le vg_steps
    if bws[vg_step] lt bw_min_boost_mhz
      let bw_min_boost_mhz = bws[vg_step]
    end
    let vg_step = vg_step + 1
  end
  print bw_min_boost_mhz
end

* GAIN RANGE AND GAIN LAW OF VG
* At each VC the position of VG = VDD/2 in the gain range in dB. The range must rise by more
* than 1 dB, so that the position is a figure and no division by zero can occur.
let law_ok = 1
let positions = 0
if vg_steps % 2 ne 0
  echo \\"Error: ac_vg_steps is odd, so there is no VG = VDD/2 point\\"
  let law_ok = 0
end
let vc_step = 0
while vc_step le vc_steps
  set vc_tag = \\"$&vc_step\\"
  let g_zero = gains[vc_step*vg_count]
  let g_vdd = gains[vc_step*vg_count + vg_steps]
  let range_now = g_vdd - g_zero
  if vc_step = 0
    let gain_range_db = range_now
  else
    if range_now lt gain_range_db
      let gain_range_db = range_now
    end
  end
  if range_now le 1
    echo \\"Error: at VC step $vc_tag the DC gain at VG = VDD is not above VG = 0 by more than 1 dB\\"
    let law_ok = 0
  else
    if vg_steps % 2 = 0
      let g_mid = gains[vc_step*vg_count + vg_steps/2]
      let position_now = (g_mid - g_zero)/range_now
      let vg_mid_position_vc\{$vc_tag\} = position_now
      print vg_mid_position_vc\{$vc_tag\}
      if positions = 0
        let vg_mid_position_min = position_now
        let vg_mid_position_max = position_now
      else
        if position_now lt vg_mid_position_min
          let vg_mid_position_min = position_now
        end
        if position_now gt vg_mid_position_max
          let vg_mid_position_max = position_now
        end
      end
      let positions = positions + 1
    end
  end
  let vc_step = vc_step + 1
end
print gain_range_db
if law_ok
  print vg_mid_position_min vg_mid_position_max
end
.endc
"}
