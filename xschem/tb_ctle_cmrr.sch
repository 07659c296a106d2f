v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ctle_cmrr: the equalizer's common-mode rejection bench} -600 -520 0 0 0.4 0.4 {}
T {The body of the cmrr bench: netlisted into build/bench/tb_ctle_cmrr.spice, which the sign-off wrapper
benches/ctle_cmrr.sp includes after setting vdd, cmrr_vc_steps and cmrr_vg_steps.
At each VC and VG two .ac runs share one operating point: VSIGP and VSIGN in antiphase (differential),
then in phase (common mode), through the same 100 ohm a side.} -600 -480 0 0 0.2 0.2 {}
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
*   cmrr_vc_steps, cmrr_vg_steps   VC and VG each run from 0 to VDD in this many equal steps,
*                                  every VC with every VG (the short form has 2 and 2)
.csparam cmrr_vc_steps = \{cmrr_vc_steps\}
.csparam cmrr_vg_steps = \{cmrr_vg_steps\}
.control
* Each setting has two .ac runs at 1 kHz alone, where the AC-coupled boost gates carry nothing,
* so the gains are DC gains. Only the AC drive differs between the two, so they share one
* operating point:
*   differential   VSIGP and VSIGN at 0.5 V in antiphase
*   common mode    VSIGP and VSIGN at 1 V in phase, through the same 100 ohm a side
* Printed, with I and J the step numbers of VC and VG (VC = I VDD/cmrr_vc_steps):
*   add_vcI_vgJ_db    differential gain, v(outp) - v(outn) over v(sigp) - v(sign)
*   acd_vcI_vgJ_db    common mode to differential, v(outp) - v(outn) over (v(sigp) + v(sign))/2
*   acc_vcI_vgJ_db    common mode to common mode, (v(outp) + v(outn))/2 over the same drive
*   cmrr_vcI_vgJ_db   add less acd
*   cmrr_db           least of cmrr_vcI_vgJ_db over the grid
*   add_db, acd_db, acc_db       the three gains at that setting
*   cmrr_vc_step, cmrr_vg_step   that setting's I and J
*   cmrr_above_db     printed in place of all of the above when no setting resolves acd
*
* A netlist without mismatch converts no common mode at DC. What is left at 1 kHz is rounding
* and a small capacitive imbalance, in quadrature with the drive, which reads as 160 to 200 dB
* at tt and would vanish at DC. acd therefore counts only where the CMRR is at most floor_db
* (120 dB). Elsewhere a note is printed and no acd or cmrr figure. Where no setting resolves
* acd, cmrr_db is left out and cmrr_above_db = 120 says that the CMRR lies above the floor at
* every setting.
* A differential gain under -60 dB means that the outputs do not follow the input. It prints
* an error line and leaves out the summary.

* RESULTS PLOT
setplot new
set results = $curplot
let vdd_v = @vdd[dc]
* A .csparam can arrive a rounding error off a whole number.
let vc_steps = nint(cmrr_vc_steps)
let vg_steps = nint(cmrr_vg_steps)
if (vc_steps lt 1) | (vg_steps lt 1) | (abs(cmrr_vc_steps - vc_steps) gt 1e-9) | (abs(cmrr_vg_steps - vg_steps) gt 1e-9)
  echo \\"Error: cmrr_vc_steps and cmrr_vg_steps must be whole numbers of at least 1\\"
  quit 1
end
let floor_db = 120
let least_add_db = -60
let follows = 1
let resolved = 0
let acc_found = 0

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
    alter vc dc = vc_now
    alter vg dc = vg_now

    * differential drive
    alter vsigp acmag = 0.5
    alter vsign acmag = 0.5
    alter vsign acphase = 180
    ac lin 1 1k 1k
    set diff_plot = $curplot
    let add = mag((v(outp) - v(outn))/(v(sigp) - v(sign)))

    * common-mode drive
    alter vsigp acmag = 1
    alter vsign acmag = 1
    alter vsign acphase = 0
    ac lin 1 1k 1k
    set cm_plot = $curplot
    let acd = mag((v(outp) - v(outn))/((v(sigp) + v(sign))/2))
    let acc = mag((v(outp) + v(outn))/(v(sigp) + v(sign)))

    setplot $results
    let add_now = \{$diff_plot\}.add
    let acd_now = \{$cm_plot\}.acd
    let acc_now = \{$cm_plot\}.acc
    destroy $diff_plot
    destroy $cm_plot
    if add_now le 10^(least_add_db/20)
      echo \\"Error: at VC step $vc_tag and VG step $vg_tag the outputs do not follow the differential input (gain under -60 dB)\\"
      let follows = 0
    else
      let add_vc\{$vc_tag\}_vg\{$vg_tag\}_db = db(add_now)
      print add_vc\{$vc_tag\}_vg\{$vg_tag\}_db
      if acc_now gt 0
        let acc_vc\{$vc_tag\}_vg\{$vg_tag\}_db = db(acc_now)
        print acc_vc\{$vc_tag\}_vg\{$vg_tag\}_db
      else
        echo \\"Note: at VC step $vc_tag and VG step $vg_tag the common-mode gain is zero, so no acc figure is printed\\"
      end
      if acd_now ge add_now*10^(-floor_db/20)
        let cmrr_now = db(add_now/acd_now)
        let acd_vc\{$vc_tag\}_vg\{$vg_tag\}_db = db(acd_now)
        let cmrr_vc\{$vc_tag\}_vg\{$vg_tag\}_db = cmrr_now
        print acd_vc\{$vc_tag\}_vg\{$vg_tag\}_db cmrr_vc\{$vc_tag\}_vg\{$vg_tag\}_db
        * ngspice evaluates both sides of |, so cmrr_db is not read before it is set
        let least_now = 1
        if resolved gt 0
          let least_now = cmrr_now lt cmrr_db
        end
        if least_now
          let cmrr_db = cmrr_now
          let add_db = db(add_now)
          let acd_db = db(acd_now)
          let acc_found = acc_now gt 0
          if acc_found
            let acc_db = db(acc_now)
          end
          let cmrr_vc_step = vc_step
          let cmrr_vg_step = vg_step
        end
        let resolved = resolved + 1
      else
        echo \\"Note: at VC step $vc_tag and VG step $vg_tag the common mode reaches the differential output at under -120 dB of the differential gain, so no acd or cmrr figure is printed\\"
      end
    end
    let vg_step = vg_step + 1
  end
  let vc_step = vc_step + 1
end

* SUMMARY
setplot $results
if follows
  if resolved gt 0
    print cmrr_db add_db acd_db
    if acc_found
      print acc_db
    end
    print cmrr_vc_step cmrr_vg_step
  else
    echo \\"Note: no setting converts common mode to differential above the floor, as in a netlist without mismatch, so cmrr_db is not printed\\"
    let cmrr_above_db = floor_db
    print cmrr_above_db
  end
end
.endc
"}
