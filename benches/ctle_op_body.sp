* ctle operating-point bench body
* Included by a wrapper that sets .param vdd and the grid of control settings:
*   op_vc_steps, op_vg_steps  VC and VG each run from 0 to VDD in this many equal steps
* The cell is awake (PD = 0). One .op per setting, over every VC with every VG.
* Prints:
*   vdd_v                     the supply seen
*   idd_ma                    VDD current, largest over the settings
*   vocm_v                    output common mode at VC = 0 (least boost) and VG = VDD (most gain)
*   vocm_min_v, vocm_max_v    output common mode, least and greatest over the settings
*   idd_TAG_ma, vocm_TAG_v    each setting's figures; TAG is vcP_vgQ with P and Q the
*                             controls in percent of VDD, rounded (vc0_vg50 is VC = 0, VG = VDD/2)

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vc vg pd ctle

* SUPPLY
* Every other source returns through ground, so -i(VDD) is the cell's own supply current.
VDD vdd 0 {vdd}

* DIFFERENTIAL SOURCE, 100 OHM PER SIDE, ABOUT THE INPUT COMMON MODE
VINCM incm 0 {vdd-0.4}
VID vid 0 0
ESIGP sigp incm vid 0 0.5
ESIGN sign incm vid 0 -0.5
RSP sigp inp 100
RSN sign inn 100

* OUTPUT LOAD
CLP outp 0 100f
CLN outn 0 100f

* CONTROLS
VVC vc 0 0
VVG vg 0 0
VPD pd 0 0

* GRID, READ BY THE CONTROL SECTION
VKVC kvc 0 {op_vc_steps}
VKVG kvg 0 {op_vg_steps}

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
  echo "Error: op_vc_steps and op_vg_steps must be whole numbers of at least 1"
  let grid_ok = 0
end

if grid_ok
  let settings = (vc_steps + 1)*(vg_steps + 1)
  let idd = vector(settings)*0
  let vocm = vector(settings)*0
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
      set tag = "vc$&vc_pct"
      set tag = "{$tag}_vg$&vg_pct"

      op
      let vdd_now = v(vdd)
      let idd_now = -i(vdd)
      let vocm_now = (v(outp) + v(outn))/2
      set op_plot = $curplot
      setplot $results
      if slot = 0
        let vdd_v = {$op_plot}.vdd_now
      end
      let idd[slot] = {$op_plot}.idd_now
      let vocm[slot] = {$op_plot}.vocm_now
      destroy $op_plot

      let idd_{$tag}_ma = 1e3*idd[slot]
      let vocm_{$tag}_v = vocm[slot]
      print idd_{$tag}_ma vocm_{$tag}_v
      let vg_index = vg_index + 1
    end
    let vc_index = vc_index + 1
  end

  * FIGURES OVER THE GRID
  setplot $results
  print vdd_v
  let idd_ma = 1e3*vecmax(idd)
  print idd_ma
  let vocm_v = vocm[vg_steps]
  let vocm_min_v = vecmin(vocm)
  let vocm_max_v = vecmax(vocm)
  print vocm_v vocm_min_v vocm_max_v
end
.endc
