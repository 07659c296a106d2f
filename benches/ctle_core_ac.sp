ctle_core short-form AC bench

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
VSIGP sigp incm dc 0 ac 0.5
VSIGN sign incm dc 0 ac 0.5 180
RSP sigp inp 100
RSN sign inn 100

* OUTPUT LOAD
CLP outp 0 100f
CLN outn 0 100f

* BIAS INPUTS
* The sources return through ground rather than VDD, so -i(VDD) is the cell's own supply current.
IBF 0 ibf {iunit}
IBX 0 ibx {iunit}
IBB 0 ibb 0
IBD 0 ibd {iunit}

.control
* RESULTS PLOT
* Slots 1 to 3 hold zero boost-tail current and 4 to 6 full, each at VSH = VDD, mid-range
* and 0. Results are carried in a plot of their own, because a string copy keeps only six digits.
setplot new
set results = $curplot
op
let vdd_now = v(vdd)
set op_plot = $curplot
setplot $results
let vdd_v = {$op_plot}.vdd_now
let unit = @ibf[dc]
destroy $op_plot
let vsh_set = vector(6)*0
let dc_gain = vector(6)*0
let boost = vector(6)*0
let bw = vector(6)*0
let bw_ok = vector(6)*0
let idd = vector(6)*0
let mid_ok = 0
set tags = ( zero_max zero_mid zero_min full_max full_mid full_min )

* Slot 3 runs before slot 2, because the mid-range VSH is found from the gains at both ends.
foreach slot 1 3 2 4 5 6
  setplot $results
  set tag = $tags[$slot]
  let index = $slot - 1
  let full = floor(index/3)

  * MID-RANGE SHUNT GATE
  * The zero-boost DC gain rises with VSH, so the bisection keeps the point under the
  * halfway gain in low. Twelve steps leave the bracket under 0.5 mV at 1.98 V.
  if index = 1
    let target = (dc_gain[0] + dc_gain[2])/2
    if dc_gain[0] gt dc_gain[2] + 1
      let mid_ok = 1
      let low = 0
      let high = vdd_v
      let step = 0
      while step lt 12
        let vsh_try = (low + high)/2
        alter vsh dc = vsh_try
        ac lin 1 1meg 1meg
        let gain_try = db(v(outp) - v(outn))
        set try_plot = $curplot
        setplot $results
        let below = {$try_plot}.gain_try lt target
        if below
          let low = vsh_try
        else
          let high = vsh_try
        end
        destroy $try_plot
        let step = step + 1
      end
      let vsh_mid_v = (low + high)/2
      print vsh_mid_v
      let vsh_set[1] = vsh_mid_v
      let vsh_set[4] = vsh_mid_v
    else
      echo "Error: zero-boost DC gain at VSH = VDD is not above VSH = 0 by more than 1 dB"
    end
  end
  if (mid_ok = 0) and (index % 3 = 1)
    continue
  end

  * SETTING
  if index % 3 = 0
    let vsh_set[index] = vdd_v
  end
  alter vsh dc = vsh_set[index]
  alter ibb dc = unit*full
  alter ibd dc = unit*(1 - full)

  op
  let idd_now = -i(vdd)
  let vocm_now = (v(outp) + v(outn))/2
  set op_plot = $curplot
  setplot $results
  let idd[index] = {$op_plot}.idd_now
  if index = 0
    let vocm_v = {$op_plot}.vocm_now
    print vocm_v
  end
  destroy $op_plot

  ac dec 40 1meg 100g
  let gain_db = db(v(outp) - v(outn))
  meas ac gain_625_{$tag}_db find gain_db at=625meg
  let boost_now = gain_625_{$tag}_db - gain_db[0]

  * A response that is back above the -3 dB level at the end of the sweep has its
  * bandwidth beyond the sweep, so the earlier crossing is dropped and the setting fails.
  let level = gain_db[0] - 3
  meas ac bw_{$tag}_hz when gain_db=level fall=last
  let bw_now = 0
  if gain_db[length(gain_db) - 1] ge level
    echo "Error: $tag gain is above the -3 dB level at the end of the sweep"
    let end_ok = 0
  else
    let bw_now = bw_{$tag}_hz/1e6
    let end_ok = 1
  end
  let dc_now = gain_db[0]
  set ac_plot = $curplot
  setplot $results
  let dc_gain[index] = {$ac_plot}.dc_now
  let boost[index] = {$ac_plot}.boost_now
  let bw[index] = {$ac_plot}.bw_now
  let bw_ok[index] = {$ac_plot}.end_ok
  destroy $ac_plot

  let dc_gain_{$tag}_db = dc_gain[index]
  let boost_{$tag}_db = boost[index]
  print dc_gain_{$tag}_db boost_{$tag}_db
  if bw_ok[index]
    let bw_{$tag}_mhz = bw[index]
    print bw_{$tag}_mhz
  end
end

* GAIN RANGE, SMALLER OF THE TWO BOOST SETTINGS
setplot $results
let range_zero = dc_gain[0] - dc_gain[2]
let range_full = dc_gain[3] - dc_gain[5]
let gain_range_db = (range_zero + range_full - abs(range_zero - range_full))/2
print gain_range_db

* FIGURES OVER ALL THREE SHUNT SETTINGS
if mid_ok
  if bw_ok[0] and bw_ok[1] and bw_ok[2]
    let bw_zero_mhz = vecmin(bw[0,2])
    print bw_zero_mhz
  end
  if bw_ok[3] and bw_ok[4] and bw_ok[5]
    let bw_full_mhz = vecmin(bw[3,5])
    print bw_full_mhz
  end

  let boost_range_db = vecmin(boost[3,5] - boost[0,2])
  print boost_range_db

  let shift_zero = vecmax(boost[0,2]) - vecmin(boost[0,2])
  let shift_full = vecmax(boost[3,5]) - vecmin(boost[3,5])
  let boost_shift_vsh_db = (shift_zero + shift_full + abs(shift_zero - shift_full))/2
  print boost_shift_vsh_db

  let dc_gain_shift_db = vecmax(abs(dc_gain[3,5] - dc_gain[0,2]))
  print dc_gain_shift_db

  let idd_ma = 1e3*vecmax(idd)
  print idd_ma
end
.endc

.end
