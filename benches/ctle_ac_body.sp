* ctle ac bench body: DC gain over the VC and VG grid, and the gain law of VG
*
* An include on .param names only, for the sign-off wrapper benches/ctle_ac.sp and a later
* CACE wrapper (design review R6). The wrapper sets
*   vdd       the supply
*   ac_steps  VC and VG each run from 0 to VDD in ac_steps equal steps, one deck (R11);
*             the short form has 2, which gives 0, VDD/2 and VDD
*
* Printed, with I and J the step numbers of VC and VG (VC = I VDD/ac_steps):
*   dc_gain_vcI_vgJ_db      DC gain, v(outp) - v(outn) over the differential source, from a 1 kHz .ac
*   gain_range_db           smallest over VC of G(VG = VDD) - G(VG = 0)
*   vg_mid_position_vcI     (G(VDD/2) - G(0))/(G(VDD) - G(0)) of VG, gains in dB (S3)
*   vg_mid_position_min     least of those over VC
*   vg_mid_position_max     greatest of those over VC
* A VC whose G(VDD) - G(0) is not above 1 dB has no position and prints an error line, and
* then neither the least nor the greatest is printed. So does an odd ac_steps, which has no
* VG = VDD/2 point.

.csparam ac_steps = {ac_steps}

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vc vg pd ctle

* SUPPLY AND CONTROLS
VDD vdd 0 {vdd}
VC vc 0 0
VG vg 0 0
VPD pd 0 0

* DIFFERENTIAL SOURCE, 100 OHM PER SIDE, ABOUT VDD - 0.40 V
VINCM incm 0 {vdd-0.4}
VSIGP sigp incm dc 0 ac 0.5
VSIGN sign incm dc 0 ac 0.5 180
RSP sigp inp 100
RSN sign inn 100

* OUTPUT LOAD
CLP outp 0 100f
CLN outn 0 100f

.control
* RESULTS PLOT
* Results are carried in a plot of their own, because a string copy keeps only six digits.
setplot new
set results = $curplot
let vdd_v = @vdd[dc]
let steps = ac_steps
if (steps lt 1) or (steps ne floor(steps))
  echo "Error: ac_steps must be a whole number of at least 1"
  quit 1
end
let count = steps + 1
let gains = vector(count*count)*0

* GRID
* gains[I*count + J] holds the DC gain in dB at VC step I and VG step J. The boost gates are
* AC-coupled, so at 1 kHz the boost path adds nothing and the gain is the DC gain.
let vc_step = 0
while vc_step le steps
  let vg_step = 0
  while vg_step le steps
    setplot $results
    set vc_tag = "$&vc_step"
    set vg_tag = "$&vg_step"
    let vc_now = vdd_v*vc_step/steps
    let vg_now = vdd_v*vg_step/steps
    alter vc dc = vc_now
    alter vg dc = vg_now
    ac lin 1 1k 1k
    let gain_now = db(v(outp) - v(outn))
    set ac_plot = $curplot
    setplot $results
    let gains[vc_step*count + vg_step] = {$ac_plot}.gain_now
    destroy $ac_plot
    let dc_gain_vc{$vc_tag}_vg{$vg_tag}_db = gains[vc_step*count + vg_step]
    print dc_gain_vc{$vc_tag}_vg{$vg_tag}_db
    let vg_step = vg_step + 1
  end
  let vc_step = vc_step + 1
end

* GAIN LAW OF VG
* At each VC the position of VG = VDD/2 in the gain range in dB. The range must rise by more
* than 1 dB, so that the position is a figure and no division by zero can occur.
setplot $results
let law_ok = 1
let positions = 0
if steps % 2 ne 0
  echo "Error: ac_steps is odd, so there is no VG = VDD/2 point"
  let law_ok = 0
end
let vc_step = 0
while vc_step le steps
  set vc_tag = "$&vc_step"
  let g_zero = gains[vc_step*count]
  let g_vdd = gains[vc_step*count + steps]
  let range_now = g_vdd - g_zero
  if vc_step = 0
    let gain_range_db = range_now
  else
    if range_now lt gain_range_db
      let gain_range_db = range_now
    end
  end
  if range_now le 1
    echo "Error: at VC step $vc_tag the DC gain at VG = VDD is not above VG = 0 by more than 1 dB"
    let law_ok = 0
  else
    if steps % 2 = 0
      let g_mid = gains[vc_step*count + steps/2]
      let position_now = (g_mid - g_zero)/range_now
      let vg_mid_position_vc{$vc_tag} = position_now
      print vg_mid_position_vc{$vc_tag}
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
