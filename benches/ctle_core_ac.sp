ctle_core short-form AC bench

.param iunit = 37.5u
.param boost_on = 0

* DEVICE UNDER TEST
XDUT vdd 0 inp inn outp outn vcm ibf ibb ibd ibx ctle_core

* SUPPLY AND COMMON MODE
* VCM is driven ideally until the replica bias is built.
VDD vdd 0 {vdd}
VCM vcm 0 {vdd-0.4}
VINCM incm 0 {vdd-0.4}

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
IBB 0 ibb {iunit*boost_on}
IBD 0 ibd {iunit*(1-boost_on)}

.control
* ZERO BOOST-TAIL CURRENT
op
let vocm_v = (v(outp) + v(outn))/2
print vocm_v
let idd = -i(vdd)
set idd_zero = "$&idd"

ac dec 40 1meg 20g
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_zero_db find gain_db at=1meg
meas ac gain_625_zero_db find gain_db at=625meg
let boost_zero_db = gain_625_zero_db - dc_gain_zero_db
print boost_zero_db
set boost_zero = "$&boost_zero_db"

* A response that is back above the -3 dB level at the end of the sweep has its
* bandwidth beyond the sweep, so the earlier crossing is dropped and the run fails.
let level = dc_gain_zero_db - 3
meas ac bw_zero_hz when gain_db=$&level fall=last
if gain_db[length(gain_db)-1] >= level
  echo "Error: zero-boost gain is above the -3 dB level at the end of the sweep"
  unlet bw_zero_hz
end
let bw_zero_mhz = bw_zero_hz/1e6
print bw_zero_mhz

* FULL BOOST-TAIL CURRENT
alterparam boost_on = 1
reset
op
let idd = -i(vdd)
set idd_full = "$&idd"

ac dec 40 1meg 20g
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_full_db find gain_db at=1meg
meas ac gain_625_full_db find gain_db at=625meg
let boost_full_db = gain_625_full_db - dc_gain_full_db
print boost_full_db
let boost_range_db = boost_full_db - ($boost_zero)
print boost_range_db

let level = dc_gain_full_db - 3
meas ac bw_full_hz when gain_db=$&level fall=last
if gain_db[length(gain_db)-1] >= level
  echo "Error: full-boost gain is above the -3 dB level at the end of the sweep"
  unlet bw_full_hz
end
let bw_full_mhz = bw_full_hz/1e6
print bw_full_mhz

* SUPPLY CURRENT, LARGER OF THE TWO SETTINGS
let idd_ma = 1e3*(($idd_zero) + ($idd_full) + abs(($idd_zero) - ($idd_full)))/2
print idd_ma
.endc

.end
