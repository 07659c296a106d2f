v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ctle_wake: the equalizer's wake from power-down} -600 -520 0 0 0.4 0.4 {}
T {The body of the wake bench: netlisted into build/bench/tb_ctle_wake.spice, which the sign-off wrapper
benches/ctle_wake.sp includes after setting vdd, wake_vc_steps, wake_vg_steps, wake_span and
wake_cycle_points. PD falls at 20 ns while a 1010 pattern at 1.25 Gb/s is driven throughout.} -600 -480 0 0 0.2 0.2 {}
T {VPDX takes PD low for the awake operating point, and is 0 in the transient.} -340 -380 0 0 0.2 0.2 {}
T {VKVC to VKVID carry the settings to the control section.} -200 -420 0 0 0.2 0.2 {}
T {differential source, 100 ohm a side, about the input common mode
VID is the differential input, a 1010 pattern split evenly about the common mode.} -840 -120 0 0 0.2 0.2 {}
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
C {devices/vsource.sym} -700 100 0 0 {name=VINCM value=\{vdd-0.4\} savecurrent=false}
C {devices/lab_pin.sym} -700 70 0 0 {name=l12 lab=incm}
C {devices/lab_pin.sym} -700 130 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -800 100 0 0 {name=VID value="PULSE(\{-wake_vid_pp/2\} \{wake_vid_pp/2\} 0 \{wake_data_edge\} \{wake_data_edge\} \{wake_bit-wake_data_edge\} \{2*wake_bit\})" savecurrent=false}
C {devices/lab_pin.sym} -800 70 0 0 {name=l14 lab=vid}
C {devices/lab_pin.sym} -800 130 0 0 {name=l15 lab=0}
C {devices/vcvs.sym} -500 0 0 0 {name=ESIGP value=0.5}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l16 lab=sigp}
C {devices/lab_pin.sym} -500 30 0 0 {name=l17 lab=incm}
C {devices/lab_pin.sym} -540 -20 0 0 {name=l18 lab=vid}
C {devices/lab_pin.sym} -540 20 0 0 {name=l19 lab=0}
C {devices/vcvs.sym} -380 0 0 0 {name=ESIGN value=-0.5}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l20 lab=sign}
C {devices/lab_pin.sym} -380 30 0 0 {name=l21 lab=incm}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l22 lab=vid}
C {devices/lab_pin.sym} -420 20 0 0 {name=l23 lab=0}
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
C {devices/vsource.sym} -500 -300 0 0 {name=VVC value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 -330 0 0 {name=l32 lab=vc}
C {devices/lab_pin.sym} -500 -270 0 0 {name=l33 lab=0}
C {devices/vsource.sym} -400 -300 0 0 {name=VVG value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l34 lab=vg}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l35 lab=0}
C {devices/vsource.sym} -300 -300 0 0 {name=VPD value="PWL(0 \{vdd\} \{wake_pd_fall\} \{vdd\} \{wake_pd_fall+wake_pd_edge\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l36 lab=pd}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l37 lab=pdx}
C {devices/vsource.sym} -300 -200 0 0 {name=VPDX value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l38 lab=pdx}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l39 lab=0}
C {devices/vsource.sym} -200 -300 0 0 {name=VKVC value=\{wake_vc_steps\} savecurrent=false}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l40 lab=kvc}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l41 lab=0}
C {devices/vsource.sym} -100 -300 0 0 {name=VKVG value=\{wake_vg_steps\} savecurrent=false}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l42 lab=kvg}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l43 lab=0}
C {devices/vsource.sym} 0 -300 0 0 {name=VKSPAN value=\{wake_span\} savecurrent=false}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l44 lab=kspan}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l45 lab=0}
C {devices/vsource.sym} 100 -300 0 0 {name=VKPPC value=\{wake_cycle_points\} savecurrent=false}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l46 lab=kppc}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l47 lab=0}
C {devices/vsource.sym} 200 -300 0 0 {name=VKBIT value=\{wake_bit\} savecurrent=false}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l48 lab=kbit}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l49 lab=0}
C {devices/vsource.sym} 300 -300 0 0 {name=VKT50 value=\{wake_pd_fall+wake_pd_edge/2\} savecurrent=false}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l50 lab=kt50}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l51 lab=0}
C {devices/vsource.sym} 400 -300 0 0 {name=VKVID value=\{wake_vid_pp\} savecurrent=false}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l52 lab=kvid}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l53 lab=0}
C {devices/code.sym} -600 250 0 0 {name=MEASURE only_toplevel=false value="
* The wrapper sets .param vdd and
*   wake_vc_steps, wake_vg_steps  VC and VG each run from 0 to VDD in this many equal steps
*   wake_span                     time observed after PD falls, at least 400 ns
*   wake_cycle_points             time points per period of the data pattern; the transient's
*                                 largest time step is the period over this count
* One transient per setting, over every VC with every VG. Each starts from the operating
* point with PD high, so the cell is settled in power-down; PD falls at 20 ns with a 50 ps
* edge. A 1010 pattern at 1.25 Gb/s (625 MHz), 20 mV peak-to-peak differential at the
* source, is driven throughout.
*
* Wake: the last moment after PD's 50 % point at which the output common mode
* (v(outp) + v(outn))/2 lies outside 1 % of its final value, linearly interpolated between
* time points. The final value is the mean over the last 16 pattern periods.
* Equalized: the output's differential amplitude, half the peak-to-peak of v(outp) - v(outn)
* in each pattern period from PD's 50 % point on, against its final value, the mean over the
* last 16 periods. The figure is the start of the first period from which every period lies
* within 1 dB of the final value, so it is read to one period (1.6 ns).
*
* Awake: before each transient an .op with PD low gives the setting's awake operating point.
* A cell that ends the transient away from it has not woken, whatever its outputs did: a
* start-up that fails can leave the outputs settled where power-down left them. The setting
* has not woken when its final common mode lies outside the 1 % band about the awake one, or
* its supply current over the last 16 periods differs from the awake one by more than 10 %.
*
* A setting has not settled when, over the last quarter of the span, the common mode leaves
* half the 1 % band or the amplitude leaves half the 1 dB band, or when the final amplitude is
* under a tenth of the input's (a dead output). The figure of a setting that has not settled,
* and both figures of one that has not woken, are then the whole span, which fails a limit of
* half the span or less, and a warning names the setting.
*
* Printed:
*   t_wake_ns, t_equalized_ns      slowest over the settings
*   t_wake_TAG_ns, t_equalized_TAG_ns, amp_TAG_mv   each setting's times and final
*                                  differential amplitude (peak, at the output); TAG is
*                                  vcP_vgQ with P and Q the controls in percent of VDD, rounded

.param wake_bit = 800p
.param wake_data_edge = 80p
.param wake_vid_pp = 20m
.param wake_pd_fall = 20n
.param wake_pd_edge = 50p
.control
* RESULTS PLOT
* Results are carried in a plot of their own, because a string copy keeps only six digits.
setplot new
set results = $curplot
let vc_steps = @vkvc[dc]
let vg_steps = @vkvg[dc]
let vdd_set = @vdd[dc]
let span = @vkspan[dc]
let ppc = @vkppc[dc]
let period = 2*@vkbit[dc]
let t50 = @vkt50[dc]
let amp_in = @vkvid[dc]/2
let tstep = period/ppc
let cycles = floor(span/period + 1e-6)
let span_seen = cycles*period
let final_cycles = 16
let tail_cycles = floor(cycles/4)
let tstop = t50 + span_seen + 2*tstep
let grid_ok = 1
if (vc_steps lt 1) | (vg_steps lt 1) | (vc_steps ne floor(vc_steps)) | (vg_steps ne floor(vg_steps))
  echo \\"Error: wake_vc_steps and wake_vg_steps must be whole numbers of at least 1\\"
  let grid_ok = 0
end
if (span_seen lt 400n) | (ppc lt 16)
  echo \\"Error: wake_span must be at least 400 ns and wake_cycle_points at least 16\\"
  let grid_ok = 0
end

if grid_ok
  let settings = (vc_steps + 1)*(vg_steps + 1)
  let t_wake = vector(settings)*0
  let t_equalized = vector(settings)*0
  let vc_index = 0
  while vc_index le vc_steps
    let vg_index = 0
    while vg_index le vg_steps
      setplot $results
      let slot = vc_index*(vg_steps + 1) + vg_index
      let vc_now = vdd_set*vc_index/vc_steps
      let vg_now = vdd_set*vg_index/vg_steps
      alter vvc dc = vc_now
      alter vvg dc = vg_now
      let vc_pct = floor(100*vc_index/vc_steps + 0.5)
      let vg_pct = floor(100*vg_index/vg_steps + 0.5)
      set tag = \\"vc$&vc_pct\\"
      set tag = \\"\{$tag\}_vg$&vg_pct\\"

      * AWAKE OPERATING POINT, PD LOW
      let pd_low = -vdd_set
      alter vpdx dc = pd_low
      op
      let cm_awake_now = (v(outp) + v(outn))/2
      let idd_awake_now = -i(vdd)
      set op_plot = $curplot
      setplot $results
      let cm_awake = \{$op_plot\}.cm_awake_now
      let idd_awake = \{$op_plot\}.idd_awake_now
      destroy $op_plot
      alter vpdx dc = 0

      * TRANSIENT, FROM THE OPERATING POINT WITH PD HIGH
      tran $&tstep $&tstop 0 $&tstep
      set tran_plot = $curplot
      linearize v(outp) v(outn) vdd#branch
      set lin_plot = $curplot

      * The linearized time points are k*tstep from 0.
      let tstep = \{$results\}.tstep
      let t50 = \{$results\}.t50
      let ppc = \{$results\}.ppc
      let period = \{$results\}.period
      let cycles = \{$results\}.cycles
      let span_seen = \{$results\}.span_seen
      let final_cycles = \{$results\}.final_cycles
      let tail_cycles = \{$results\}.tail_cycles
      let amp_in = \{$results\}.amp_in
      let cm_awake = \{$results\}.cm_awake
      let idd_awake = \{$results\}.idd_awake
      let vcm = (v(outp) + v(outn))/2
      let vod = v(outp) - v(outn)
      let points = length(vcm)
      let index = vector(points)
      let i50 = floor(t50/tstep + 0.5)
      let i_end = i50 + cycles*ppc
      let i_final = i_end - final_cycles*ppc
      let i_tail = i_end - tail_cycles*ppc

      * COMMON MODE
      let cm_final = mean(vcm[i_final, i_end])
      let band = 0.01*abs(cm_final)
      let excess = abs(vcm - cm_final) - band
      let watched = (index ge i50)*(index le i_end)
      let last_out = vecmax((excess gt 0)*watched*(index + 1)) - 1
      let cm_tail = vecmax(abs(vcm[i_tail, i_end] - cm_final))
      let cm_settled = cm_tail le band/2

      * AWAKE
      let idd_final = mean(-vdd#branch[i_final, i_end])
      let awake = (abs(cm_final - cm_awake) le band)*(abs(idd_final - idd_awake) le 0.1*abs(idd_awake))

      let wake_now = span_seen
      if cm_settled*awake
        if last_out lt 0
          let wake_now = 0
        else
          let e0 = excess[last_out]
          let e1 = excess[last_out + 1]
          let t0 = time[last_out]
          let t1 = time[last_out + 1]
          let crossing = t0 + (t1 - t0)*e0/(e0 - e1)
          let wake_now = crossing - t50
          if wake_now lt 0
            let wake_now = 0
          end
        end
      end

      * DIFFERENTIAL AMPLITUDE, PERIOD BY PERIOD
      let amp = vector(cycles)*0
      let cycle = 0
      while cycle lt cycles
        let a0 = i50 + cycle*ppc
        let a1 = a0 + ppc
        let amp[cycle] = (vecmax(vod[a0, a1]) - vecmin(vod[a0, a1]))/2
        let cycle = cycle + 1
      end
      let amp_final = mean(amp[cycles - final_cycles, cycles - 1])
      let count = vector(cycles)
      let outside = (amp gt amp_final*10^(1/20)) + (amp lt amp_final*10^(-1/20))
      let last_amp_out = vecmax(outside*(count + 1)) - 1
      let tail_high = vecmax(amp[cycles - tail_cycles, cycles - 1])
      let tail_low = vecmin(amp[cycles - tail_cycles, cycles - 1])
      let amp_settled = (amp_final ge amp_in/10)*(tail_high le amp_final*10^(0.5/20))*(tail_low ge amp_final*10^(-0.5/20))
      let equalized_now = span_seen
      if amp_settled*awake
        let equalized_now = (last_amp_out + 1)*period
      end

      * RESULTS OF THE SETTING
      setplot $results
      let t_wake[slot] = \{$lin_plot\}.wake_now
      let t_equalized[slot] = \{$lin_plot\}.equalized_now
      let amp_now = \{$lin_plot\}.amp_final
      let cm_ok = \{$lin_plot\}.cm_settled
      let amp_ok = \{$lin_plot\}.amp_settled
      let awake_ok = \{$lin_plot\}.awake
      let cm_end = \{$lin_plot\}.cm_final
      let idd_end = \{$lin_plot\}.idd_final
      if awake_ok = 0
        let idd_end_ma = 1e3*idd_end
        let idd_awake_ma = 1e3*idd_awake
        echo \\"Warning: $tag has not woken: at the end its output common mode is $&cm_end V and its supply current $&idd_end_ma mA, against $&cm_awake V and $&idd_awake_ma mA awake\\"
      end
      if cm_ok = 0
        echo \\"Warning: $tag output common mode has not settled to half its 1 % band over the last quarter of the span\\"
      end
      if amp_ok = 0
        echo \\"Warning: $tag differential amplitude is dead or has not settled to half its 1 dB band over the last quarter of the span\\"
      end
      destroy $lin_plot $tran_plot
      let t_wake_\{$tag\}_ns = 1e9*t_wake[slot]
      let t_equalized_\{$tag\}_ns = 1e9*t_equalized[slot]
      let amp_\{$tag\}_mv = 1e3*amp_now
      print t_wake_\{$tag\}_ns t_equalized_\{$tag\}_ns amp_\{$tag\}_mv
      let vg_index = vg_index + 1
    end
    let vc_index = vc_index + 1
  end

  * SLOWEST OVER THE GRID
  setplot $results
  let t_wake_ns = 1e9*vecmax(t_wake)
  let t_equalized_ns = 1e9*vecmax(t_equalized)
  print t_wake_ns t_equalized_ns
end
.endc
"}
