* control block that test_core_min_gain.py puts after the large bench's circuit

.control
alter vsh dc = 0

* BENCH TOLERANCES
option reltol=1e-6 vntol=1e-9
ac lin 1 1k 1k
let small = real(v(outp) - v(outn))
set small_plot = $curplot
dc vid -1m 1m 2m
let vod = v(outp) - v(outn)
let secant = (vod[1] - vod[0])/2m
set secant_plot = $curplot

* TEN TIMES TIGHTER
option reltol=1e-7 vntol=1e-10
ac lin 1 1k 1k
let small_tight = real(v(outp) - v(outn))
set tight_plot = $curplot
dc vid -200m 200m 400m
let vod = v(outp) - v(outn)
let large_tight = (vod[1] - vod[0])/0.4

let compression_tight_db = 20*log10({$tight_plot}.small_tight/large_tight)
let gain_ac_db = 20*log10({$small_plot}.small)
let secant_to_ac_db = 20*log10({$secant_plot}.secant/{$small_plot}.small)
print compression_tight_db gain_ac_db secant_to_ac_db
.endc

.end
