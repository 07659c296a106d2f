v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ctle_pd: the equalizer's power-down current} -600 -520 0 0 0.4 0.4 {}
T {The body of the pd bench: netlisted into build/bench/tb_ctle_pd.spice, which the sign-off wrapper
benches/ctle_pd.sp includes after setting vdd, pd_vc_steps and pd_vg_steps.
The cell is powered down (PD = VDD) with its inputs at their common mode. One .op per setting,
over every VC with every VG.} -600 -480 0 0 0.2 0.2 {}
T {Every other source returns through ground, so -i(VDD) is the cell's own supply current.} -640 -380 0 0 0.2 0.2 {}
T {VKVC and VKVG carry the grid to the control section.} -240 -410 0 0 0.2 0.2 {}
T {differential source, 100 ohm a side, about the input common mode} -840 -120 0 0 0.2 0.2 {}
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
C {devices/vsource.sym} -800 100 0 0 {name=VID value=0 savecurrent=false}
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
C {devices/vsource.sym} -300 -300 0 0 {name=VPD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l36 lab=pd}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l37 lab=0}
C {devices/vsource.sym} -200 -300 0 0 {name=VKVC value=\{pd_vc_steps\} savecurrent=false}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l38 lab=kvc}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l39 lab=0}
C {devices/vsource.sym} -100 -300 0 0 {name=VKVG value=\{pd_vg_steps\} savecurrent=false}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l40 lab=kvg}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l41 lab=0}
C {devices/code.sym} -600 250 0 0 {name=MEASURE only_toplevel=false value="
* The wrapper sets .param vdd and
*   pd_vc_steps, pd_vg_steps  VC and VG each run from 0 to VDD in this many equal steps
* Printed:
*   ipd_ua                    VDD current, largest over the settings
*   ipd_TAG_ua                each setting's current; TAG is vcP_vgQ with P and Q the
*                             controls in percent of VDD, rounded (vc0_vg50 is VC = 0, VG = VDD/2)
.control
* RESULTS PLOT
* Results are carried in a plot of their own, because a string copy keeps only six digits.
setplot new
set results = $curplot
let vc_steps = @vkvc[dc]
let vg_steps = @vkvg[dc]
let vdd_set = @vdd[dc]
let grid_ok = 1
if (vc_steps lt 1) | (vg_steps lt 1) | (vc_steps ne floor(vc_steps)) | (vg_steps ne floor(vg_steps))
  echo \\"Error: pd_vc_steps and pd_vg_steps must be whole numbers of at least 1\\"
  let grid_ok = 0
end

if grid_ok
  let settings = (vc_steps + 1)*(vg_steps + 1)
  let ipd = vector(settings)*0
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

      op
      let ipd_now = -i(vdd)
      set op_plot = $curplot
      setplot $results
      let ipd[slot] = \{$op_plot\}.ipd_now
      destroy $op_plot

      let ipd_\{$tag\}_ua = 1e6*ipd[slot]
      print ipd_\{$tag\}_ua
      let vg_index = vg_index + 1
    end
    let vc_index = vc_index + 1
  end

  * LARGEST OVER THE GRID
  setplot $results
  let ipd_ua = 1e6*vecmax(ipd)
  print ipd_ua
end
.endc
"}
