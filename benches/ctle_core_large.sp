ctle_core large-signal compression bench

.param iunit = 37.5u
.param flat_scale = 1

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm ibf ibb ibd ibx ctle_core

* SUPPLY AND COMMON MODE
* VCM is driven ideally until the replica bias is built.
VDD vdd 0 {vdd}
VCM vcm 0 {vdd-0.4}
VINCM incm 0 {vdd-0.4}

* DIFFERENTIAL SOURCE, 100 OHM PER SIDE
* VID is the differential input, split evenly about the input common mode.
VID vid 0 dc 0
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
IBF 0 ibf {iunit*flat_scale}
IBX 0 ibx {iunit}
IBB 0 ibb 0
IBD 0 ibd {iunit}

.control
* FULL FLAT-TAIL CURRENT
* Figures are carried between plots by plot name, because a string copy keeps only six digits.
dc vid -1m 1m 2m
let vod = v(outp) - v(outn)
let gain_small = (vod[1] - vod[0])/2e-3
set small_plot = $curplot

* The symmetric average of the two 200 mV points takes out any output offset.
dc vid -200m 200m 400m
let vod = v(outp) - v(outn)
let gain_large = (vod[1] - vod[0])/0.4
let gain_ratio = {$small_plot}.gain_small/gain_large
if gain_ratio > 0
  let compression_full_db = 20*log10(gain_ratio)
  print compression_full_db
else
  echo "Error: full flat-tail gains are zero or of opposite sign"
end
set full_plot = $curplot

* QUARTER FLAT-TAIL CURRENT
alterparam flat_scale = 0.25
reset
dc vid -1m 1m 2m
let vod = v(outp) - v(outn)
let gain_small = (vod[1] - vod[0])/2e-3
set small_plot = $curplot

dc vid -200m 200m 400m
let vod = v(outp) - v(outn)
let gain_large = (vod[1] - vod[0])/0.4
let gain_ratio = {$small_plot}.gain_small/gain_large
if gain_ratio > 0
  let compression_quarter_db = 20*log10(gain_ratio)
  print compression_quarter_db
else
  echo "Error: quarter flat-tail gains are zero or of opposite sign"
end

* LARGER OF THE TWO SETTINGS
let compression_full_db = {$full_plot}.compression_full_db
let compression_db = (compression_full_db + compression_quarter_db + abs(compression_full_db - compression_quarter_db))/2
print compression_db
.endc

.end
