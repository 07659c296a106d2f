* ctle large-signal compression bench body, swept over VG
*
* An include on .param names only, for the sign-off wrapper benches/ctle_large.sp and a later
* CACE wrapper (design review R6). The wrapper sets
*   vdd          the supply
*   large_vc     VC during the sweep, in volts
*   large_step   the largest VG step; VG runs from 0 to VDD in equal steps of at most this
*   large_peak   the differential input peak; the large-signal gain is the secant of the
*                two points at plus and minus this
*
* Printed, against the small-signal gain of a low-frequency .ac at the same VG (S4):
*   compression_db           worst DC gain compression over the sweep (S1)
*   compression_vg_v         the VG where it is worst
*   compression_max_gain_db  at VG = VDD
*   compression_min_gain_db  at VG = 0

.csparam large_step = {large_step}
.csparam large_peak = {large_peak}

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vc vg pd ctle

* SUPPLY AND CONTROLS
VDD vdd 0 {vdd}
VC vc 0 {large_vc}
VG vg 0 0
VPD pd 0 0

* DIFFERENTIAL SOURCE, 100 OHM PER SIDE, ABOUT VDD - 0.40 V
* VID is the differential input, split evenly about the input common mode.
VINCM incm 0 {vdd-0.4}
VID vid 0 dc 0 ac 1
ESIGP sigp incm vid 0 0.5
ESIGN sign incm vid 0 -0.5
RSP sigp inp 100
RSN sign inn 100

* OUTPUT LOAD
CLP outp 0 100f
CLN outn 0 100f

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
  echo "Error: large_step and large_peak must be above zero"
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
  let gain_small = {$small_plot}.small
  let vod_now = {$large_plot}.vod
  let gain_large = (vod_now[1] - vod_now[0])/span
  destroy $small_plot $large_plot
  if gain_small*gain_large le 0
    echo "Error: gains at VG = $&vg_now V are zero or of opposite sign"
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
