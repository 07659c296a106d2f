ctle_core large-signal compression bench

.param iunit = 37.5u

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm vsh ibf ibb ibd ibx ctle_core

* SUPPLY, COMMON MODE AND SHUNT GATE
* VCM is driven ideally until the replica bias is built.
VDD vdd 0 {vdd}
VCM vcm 0 {vdd-0.4}
VINCM incm 0 {vdd-0.4}
VSH vsh 0 {vdd}

* DIFFERENTIAL SOURCE, 100 OHM PER SIDE
* VID is the differential input, split evenly about the input common mode.
VID vid 0 dc 0 ac 1
ESIGP sigp incm vid 0 0.5
ESIGN sign incm vid 0 -0.5
RSP sigp inp 100
RSN sign inn 100

* OUTPUT LOAD
CLP outp 0 100f
CLN outn 0 100f

* BIAS INPUTS
* The boost tail is off and its current goes to the dummy pair. The boost gates are
* AC-coupled, so that pair carries no DC signal at any boost setting.
IBF 0 ibf {iunit}
IBX 0 ibx {iunit}
IBB 0 ibb 0
IBD 0 ibd {iunit}

.control
* TOLERANCES
* At the lowest gain the 200 mV points move the outputs by about 13 mV each, and the default
* reltol accepts more than a millivolt on nodes near 1.6 V, which could be tenths of a dB of
* compression. Every run here is solved to tight tolerances.
option reltol=1e-6 vntol=1e-9

* SHUNT GATE SWEEP
* VSH runs from 0 to VDD in equal steps of at most 25 mV. Results are carried in a plot
* of their own, because a string copy keeps only six digits. The lowest flat-pair source
* node over the 200 mV points is the headroom left to the flat tails.
setplot new
set results = $curplot
op
let vdd_now = v(vdd)
set op_plot = $curplot
setplot $results
let vdd_v = {$op_plot}.vdd_now
destroy $op_plot
let steps = ceil(vdd_v/25m - 1e-6)
let point = 0
let gains_ok = 1
let compression_db = 0
let compression_vsh_v = 0

while point le steps
  setplot $results
  let vsh_now = vdd_v*point/steps
  alter vsh dc = vsh_now

  * The .ac solves its own operating point at zero differential input.
  ac lin 1 1k 1k
  let small = real(v(outp) - v(outn))
  set small_plot = $curplot

  * The symmetric secant of the two 200 mV points takes out any output offset.
  dc vid -200m 200m 400m
  let vod = v(outp) - v(outn)
  let large = (vod[1] - vod[0])/0.4
  let tail_p = vecmin(v(xdut.sfp))
  let tail_n = vecmin(v(xdut.sfn))
  set large_plot = $curplot

  setplot $results
  let gain_small = {$small_plot}.small
  let gain_large = {$large_plot}.large
  let tail_now = ({$large_plot}.tail_p + {$large_plot}.tail_n - abs({$large_plot}.tail_p - {$large_plot}.tail_n))/2
  destroy $small_plot $large_plot
  if gain_small*gain_large le 0
    echo "Error: gains at VSH = $&vsh_now V are zero or of opposite sign"
    let gains_ok = 0
    break
  end

  let compression_now = 20*log10(gain_small/gain_large)
  if (point = 0) or (compression_now gt compression_db)
    let compression_db = compression_now
    let compression_vsh_v = vsh_now
  end
  if point = 0
    let flat_tail_min_v = tail_now
  else
    if tail_now lt flat_tail_min_v
      let flat_tail_min_v = tail_now
    end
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
  print compression_db compression_vsh_v compression_max_gain_db compression_min_gain_db
  print flat_tail_min_v
end
.endc

.end
