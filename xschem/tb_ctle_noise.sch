v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_ctle_noise: the equalizer's noise bench} -600 -520 0 0 0.4 0.4 {}
T {The body of the noise bench: netlisted into build/bench/tb_ctle_noise.spice, which the sign-off wrapper
benches/ctle_noise.sp includes after setting vdd, noise_vc, noise_vg, noise_points and noise_write.
VSIG drives the inputs differentially through EP and EN and 100 ohm a side; RSP and RSN are noiseless.} -600 -480 0 0 0.2 0.2 {}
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
C {devices/vsource.sym} -500 -300 0 0 {name=VC value=\{noise_vc*vdd\} savecurrent=false}
C {devices/lab_pin.sym} -500 -330 0 0 {name=l12 lab=vc}
C {devices/lab_pin.sym} -500 -270 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -400 -300 0 0 {name=VG value=\{noise_vg*vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l14 lab=vg}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l15 lab=0}
C {devices/vsource.sym} -300 -300 0 0 {name=VPD value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l16 lab=pd}
C {devices/lab_pin.sym} -300 -270 0 0 {name=l17 lab=0}
C {devices/vsource.sym} -600 100 0 0 {name=VINCM value=\{vdd-0.4\} savecurrent=false}
C {devices/lab_pin.sym} -600 70 0 0 {name=l18 lab=incm}
C {devices/lab_pin.sym} -600 130 0 0 {name=l19 lab=0}
C {devices/vsource.sym} -800 0 0 0 {name=VSIG value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -800 -30 0 0 {name=l20 lab=sig}
C {devices/lab_pin.sym} -800 30 0 0 {name=l21 lab=0}
C {devices/vcvs.sym} -500 0 0 0 {name=EP value=0.5}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l22 lab=sigp}
C {devices/lab_pin.sym} -500 30 0 0 {name=l23 lab=incm}
C {devices/lab_pin.sym} -540 -20 0 0 {name=l24 lab=sig}
C {devices/lab_pin.sym} -540 20 0 0 {name=l25 lab=0}
C {devices/vcvs.sym} -400 0 0 0 {name=EN value=-0.5}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l26 lab=sign}
C {devices/lab_pin.sym} -400 30 0 0 {name=l27 lab=incm}
C {devices/lab_pin.sym} -440 -20 0 0 {name=l28 lab=sig}
C {devices/lab_pin.sym} -440 20 0 0 {name=l29 lab=0}
C {devices/res.sym} -300 0 0 0 {name=RSP value="100 noisy=0" m=1}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l30 lab=sigp}
C {devices/lab_pin.sym} -300 30 0 0 {name=l31 lab=inp}
C {devices/res.sym} -200 0 0 0 {name=RSN value="100 noisy=0" m=1}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l32 lab=sign}
C {devices/lab_pin.sym} -200 30 0 0 {name=l33 lab=inn}
C {devices/capa.sym} 300 0 0 0 {name=CLP value=100f m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l35 lab=0}
C {devices/capa.sym} 400 0 0 0 {name=CLN value=100f m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l36 lab=outn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l37 lab=0}
C {devices/code.sym} -600 250 0 0 {name=MEASURE only_toplevel=false value="
* The wrapper sets .param vdd and
*   noise_vc, noise_vg   VC and VG as fractions of VDD (the row asks for 1 and 1)
*   noise_points         points a decade; 62 puts the last point at 1249.6 MHz
*   noise_write          1 also writes each noise generator's integrated share to
*                        noise_shares.raw in the run folder
.csparam noise_points = \{noise_points\}
.csparam noise_write = \{noise_write\}
.control
* One .noise of v(outp, outn) against VSIG, the differential source, from 1 MHz to 1.25 GHz.
* RSP and RSN are noiseless (noisy=0), so the figures are the equalizer's own noise.
* Printed:
*   vn_in_uvrms        input-referred noise over the band, from ngspice's inoise_total
*   vn_in_check_uvrms  the same integral by the trapezoid rule over the sweep's points
*   vn_out_uvrms       output noise over the band, v(outp) - v(outn)
*   vn_source_uvrms    what the two source resistors would add at the input, 4kT (RSP + RSN) over
*                      the band; it is exact, because they are in series with the source
*   gain_1mhz_db, gain_625mhz_db, gain_1250mhz_db   v(outp) - v(outn) over VSIG, from the
*                      noise spectra; 625 MHz is read on a straight line in dB over log frequency
* A figure that cannot be found prints an error line and is left out.

* RESULTS PLOT
setplot new
set results = $curplot
* A .csparam can carry a rounding error, so the count is rounded before it is checked.
let points = floor(noise_points + 0.5)
let write = noise_write
if (points lt 1) | (abs(noise_points - points) gt 1e-6)
  echo \\"Error: noise_points must be a whole number of at least 1\\"
  quit 1
end
let summary = 0
if write
  let summary = 1
end

* NOISE RUN
* The first noise run of a session makes the plots noise1 (spectra) and noise2 (integrals).
noise v(outp, outn) vsig dec $&points 1meg 1.25g $&summary
setplot noise1
let f = real(frequency)
let n = length(f)
let v_in = inoise_spectrum
let v_out = onoise_spectrum
let ok = 1

* The sweep ends at the last point under 1.25 GHz, which must lie within 0.1 % of it.
if (abs(f[0] - 1e6) gt 1) | (f[n - 1] lt 1.24875e9)
  echo \\"Error: the noise sweep does not span 1 MHz to 1.25 GHz; choose noise_points to put a point within 0.1 % under 1.25 GHz\\"
  let ok = 0
end

* Every point must be a positive, finite density and the output must follow the input. A kit
* device with negative thermal noise gives nan, which fails the first test.
let k = 0
let bad_points = 0
while k lt n
  if (v_in[k] gt 0) & (v_out[k] gt 0) & (v_in[k] lt 1e-3) & (v_out[k] gt 1e-3*v_in[k])
    let k = k + 1
  else
    let bad_points = bad_points + 1
    let k = k + 1
  end
end
if bad_points gt 0
  echo \\"Error: $&bad_points noise points are not finite and positive, or the output falls more than 60 dB under the input\\"
  let ok = 0
end

* TRAPEZOID CHECK
let k = 0
let sum = 0
while k lt n - 1
  let sum = sum + (f[k + 1] - f[k])*(v_in[k]^2 + v_in[k + 1]^2)/2
  let k = k + 1
end
let check = sqrt(sum)

* GAIN AT THREE FREQUENCIES
let gain = db(v_out/v_in)
let log_f = log10(f)
let log_mid = log10(625e6)
let k = 0
let found = 0
while k lt n - 1
  if (found = 0) & (log_f[k + 1] ge log_mid)
    let g_mid = gain[k] + (gain[k + 1] - gain[k])*(log_mid - log_f[k])/(log_f[k + 1] - log_f[k])
    let found = 1
  end
  let k = k + 1
end
if found = 0
  echo \\"Error: the noise sweep has no points around 625 MHz\\"
  let ok = 0
end

* FIGURES
setplot $results
* SOURCE RESISTORS
* ngspice drops a resistor with noisy=0 from the noise analysis, and they must stay out.
let t_kelvin = @rsp[temp] + 273.15
let r_source = @rsp[resistance] + @rsn[resistance]
if (@rsp[noisy] ne 0) | (@rsn[noisy] ne 0)
  echo \\"Error: RSP and RSN must be noiseless (noisy=0), so that only the equalizer's noise is counted\\"
  quit 1
end

if noise1.ok
  let vn_in_uvrms = 1e6*noise2.inoise_total
  let vn_in_check_uvrms = 1e6*noise1.check
  let vn_out_uvrms = 1e6*noise2.onoise_total
  let vn_source_uvrms = 1e6*sqrt(4*1.380649e-23*t_kelvin*r_source*(noise1.f[noise1.n - 1] - noise1.f[0]))
  let gain_1mhz_db = noise1.gain[0]
  let gain_625mhz_db = noise1.g_mid
  let gain_1250mhz_db = noise1.gain[noise1.n - 1]
  if abs(vn_in_check_uvrms/vn_in_uvrms - 1) gt 0.02
    echo \\"Error: ngspice's integral of the input noise and the trapezoid rule differ by more than 2 %, so no noise figure is printed\\"
  else
    print vn_in_uvrms vn_in_check_uvrms vn_out_uvrms vn_source_uvrms
  end
  print gain_1mhz_db gain_625mhz_db gain_1250mhz_db
end

if write
  setplot noise2
  write noise_shares.raw
end
.endc
"}
