# Equalizer top cell, bias and power-down

The top cell `ctle` holds the core `ctle_core` (Equalizer core, hand calculation and simulation) and its bias cell `ctle_bias`. The bias cell makes the four unit currents that the core's tail mirrors take (IBF, IBB, IBD, IBX), the common mode of the boost gates (VCM) and the shunt gate (VSH), from the control pins VC and VG, and it switches everything off when PD is high.

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, ground and substrate |
| INP, INN | input | common mode VDD - 0.40 V, driven through 100 ohm per side in every bench. A source of higher impedance lowers the bandwidth at minimum boost. |
| OUTP, OUTN | output | common mode VDD - 0.40 V at tt, 100 fF load each |
| VC | input | boost, 0 for the least and VDD for the most |
| VG | input | gain, 0 for the least and VDD for the most |
| PD | input | power-down, high is off |

The bias sizes come from schematic simulations over the corners, and lode-sizer sizes the core only. The schematic is xschem/ctle_bias.sch, drawn from the netlist that the design runs used (tests/cases/ctle_bias_reference.spice, which the schematic's netlist is held to device by device in tests/test_bias_schematic.py).

## Reference and start-up

A beta multiplier sets the unit current. MNA (4/0.5 um) is the diode and MNB (four such fingers) carries RS, one `res_high_po_1p41` unit of L = 9.1 um (2374 ohm at tt), in its source. The pfet mirror MPA/MPB and every pfet output of the unit are five fingers of 4/0.5 um, so each output is one unit. In square law the loop sets gm(MNA) RS = 2 (1 - 1/sqrt(4)) = 1, and the core's pairs, which mirror the same current in the same kind of device, follow 1/R as the load resistors do.

The devices sit in moderate inversion, so the product comes out lower, but it holds its value over the corners. The figures are from `make -C doc/calc bias`, one `.op` of the top cell's schematic at VC = VG = VDD/2 at each corner, with VG then set to 0 and to VDD (commit 1a7c298).

| Corner | Unit current | gm(MNA) | RS | gm(MNA) RS |
|---|---|---|---|---|
| tt | 37.75 uA | 361.9 uS | 2374 ohm | 0.859 |
| ss_hot_lowv | 38.49 uA | 302.4 uS | 2828 ohm | 0.855 |
| ff_cold_highv | 38.39 uA | 439.1 uS | 1991 ohm | 0.874 |
| ff, 125 C, 1.98 V, low R | 61.68 uA | 398.0 uS | 2158 ohm | 0.859 |

The last row is the case of design review R8. The current is 1.63 times that at tt, as the plan expected (about 1.6), because it goes as 1/(mu R^2).

The start-up injects current into NG from VDD through MS1 while SU is high. MS3 (pfet 0.42/1 um, on while PD is low) pulls SU up, and MS2, a unit nfet on NG, pulls it down once the reference runs, which turns MS1 off. The first version took MS1's current out of PG. The design review of the change (doc/design_review.rst) found that this held the reference in a second state at sf, -40 C and 1.62 V, with PG and NG tied together and 0.8 uA flowing, and the cell never woke. With MS1 fed from VDD the reviewer's runs of the same case woke in 57 to 60 ns, and MS1's width and its pull-up were raised after that for a faster start at ss, -40 C and 1.62 V.

## Power-down

PD high stops every current path. PDB, its inverse, drives the pfet switches.

- PG is pulled to VDD and NG to VSS, which stops the reference and every mirror.
- MS4 holds SU low, so the start-up cannot restart the reference.
- IBF, IBX, IBB and IBD, the converter diodes DA and DB and the VG pair's sources SGA and SGB are pulled to VSS. Without the last two the pd bench's operating point had no solution at ff, -40 C and 1.98 V (design review of the change, F3).
- The VC converter's pfet mirrors take their supply through MSQ, which PD opens, and their gates are pulled to VSS. With their supply left on, the lvt outputs leaked 181 nA each at fs, 125 C and 1.98 V even at L = 1 um (design review of the change, F4).
- The two reference dividers open their series switch (MSWC, MSWG), and so does the shunt-gate divider (MSWT). The VC and VG pins then see only gates, so the loops of the next release can hold them on their filter capacitors, and no converter conducts whatever VC and VG are (R9).
- VSH is pulled to VDD, so the shunt is off and carries nothing with both outputs at VDD.

Every pfet in the bias has L of at least 0.35 um, except MREP, which must match the shunt (L = 0.15 um). In power-down its source VOR and its drain VT1 both rise to VDD, because its resistor leg is open, so it has no voltage across it, which is the reason the plan gives for the shunt.

## Common-mode replicas

VCM, the boost-gate bias, is two strings of eleven load units (`res_high_po_1p41`, L = 3 um, 968.8 ohm at tt) from VDD, sunk by two nfet units. Each string carries one unit, so it drops 11 x 968.8 ohm x 37.5 uA = 0.400 V, as the loads drop 22 units through 484.4 ohm. Two strings halve the node's resistance, which charges the 2.4 pF of the two Cb through Rb in wake. The same run gives VCM = 1.384 V at tt, 16 mV under the calculation, because the sink at 1.38 V of drain voltage carries a few percent more than the diode it mirrors.

VOR, the replica of the output common mode for the shunt-gate converter, is one string of ten units sunk by one unit plus the replica current of MREP. That current, VT1 / (RT1 + RT2) with no steering, is 2.25 uA at tt. The same run gives VOR = 1.399 V at tt against an output common mode of 1.407 V.

## VC converter

An nfet_01v8_lvt pair compares VC with 2/3 VDD from a switched divider of `res_xhigh_po_0p35`. Its common tail is one unit, and RCA and RCB (`res_high_po_1p41`, L = 16 um) degenerate it. The VC side's drain current goes through a pfet_01v8_lvt mirror to IBB (boost tail) and the other side's to IBD (dummy tail), so IBB + IBD is one unit at every VC and the load current does not move. At VC = 0 the boost tail is off, and at VC = VDD the dummy tail is off.

The pair is lvt because at ss, -40 C and 1.62 V an nfet_01v8 at 2/3 VDD leaves its tail under 0.1 V, and the mirrors are lvt because the pfet_01v8 threshold of about 1.1 V there would pull their gates under the pair's sources. Both figures are from schematic runs of earlier versions of the bias during the design, outside the repository, which are not committed.

## VG converter and the gain law

The plan's converter set the replica's current from VG. A constant-gm current does not scale with the overdrive that the shunt has at VSH = 0, which grows from about 0.7 V at ss_hot_lowv to 1.0 V at ff_cold_highv, so VG = VDD/2 landed between 0.10 and 0.47 of the gain range in dB over the corners, or between 0.46 and 0.84 with a larger replica (schematic runs of those versions during the design, not committed). The converter built here takes the overdrive as a fraction of what is available.

- MREP, a pfet_01v8 of 1/0.15 um like the shunt's fingers, has its source at VOR and its gate and drain at VT1, which therefore sits near VOR - |Vt| of the shunt.
- VSH is the tap of RT1 (L = 10 um) and RT2 (L = 22 um), `res_xhigh_po_0p35`, from VT1 to VSS. With no steering VSH is then a fixed fraction of VT1, and the shunt's overdrive a fixed fraction of (VOR - |Vt|). At VC = VG = VDD/2 VSH sits at 0.71 to 0.74 of VT1 over the four cases of `make -C doc/calc bias` (commit 1a7c298), a little above the resistor ratio because the two steering currents do not cancel exactly.
- VG steers current into the tap through a pfet_01v8_lvt pair against VDD/2, with split tails of two fingers (15 uA at tt) and RGS (`res_xhigh_po_0p35`, L = 8.3 um) between the sources. The VG side's current is mirrored to sink from VSH, which lowers the gain, and the other side's is mirrored twice to source into VSH. At VG = VDD/2 the two cancel.

At VG = 0 VSH falls to 0.09 to 0.20 V, where the shunt is fully on, and at VG = VDD it rises to VT1, 1.47 to 1.83 V, where the shunt is off (same run). The own rows vg_mid_position_min and vg_mid_position_max hold VG = VDD/2 in the middle third of the gain range in dB at every corner (S3).

The top quarter to third of the VG range sits within 0.1 dB of the highest gain, because the upward steering drives VSH past VT1 before VG reaches VDD (design review of the change, F6). Limiting the upward current alone moved the middle of the law off VDD/2, so the law was left as it is.

## Results

The figures below are from `signoff run signoff/ctle.toml -v` at commit 4653cfb, on the extracted top cell (capacitance only) with the inputs driven through 100 ohm per side and 100 fF on each output, at the three corners, and at -40, 27 and 125 C where the row asks for them. VC and VG run at 0, VDD/2 and VDD in every bench. The verdict was SIGNOFF OPEN, with drc, lvs, pex, lock, spec and faults passing, and only the top cell's LEF view open. The rows that the bias issue measured gave the same figures as at commit 5146737.

| Row | Limit | tt | ss_hot_lowv | ff_cold_highv |
|---|---|---|---|---|
| supply_current, -40 / 27 / 125 C | at most 5 mA | 1.65 / 2.07 / 2.59 mA | 1.22 / 1.55 / 1.96 mA | 2.27 / 2.84 / 3.56 mA |
| pd_current, -40 / 27 / 125 C | at most 1 uA | 0.3 / 0.4 / 8.0 nA | 0.3 / 0.3 / 6.5 nA | 0.4 / 0.5 / 10.3 nA |
| wake, -40 / 27 / 125 C | at most 200 ns | 44.5 / 42.0 / 38.6 ns | 76.0 / 63.3 / 54.9 ns | 30.8 / 31.0 / 29.2 ns |
| wake_equalized, -40 / 27 / 125 C | at most 200 ns | 65.6 / 59.2 / 44.8 ns | 104.0 / 88.0 / 62.4 ns | 44.8 / 41.6 / 33.6 ns |
| boost_range | at least 8 dB | 11.95 dB | 11.55 dB | 12.15 dB |
| gain_range | at least 6 dB | 13.18 dB | 10.96 dB | 14.72 dB |
| bandwidth | at least 900 MHz | 1308 MHz | 1104 MHz | 1549 MHz |
| dc_gain_shift_vc | at most 1 dB | 0.32 dB | 0.49 dB | 0.32 dB |
| boost_shift_vg | at most 1.5 dB | 0.53 dB | 0.74 dB | 0.38 dB |
| vg_mid_position_min, _max | 0.3333 to 0.6667 | 0.530, 0.551 | 0.485, 0.518 | 0.530, 0.553 |
| input_compression | at most 1 dB | 0.53 dB at VG = 1.00 V | 0.44 dB at VG = 0.87 V | 0.69 dB at VG = 1.16 V |

The stretch rows gate nothing and are printed in the same run:

| Row | Limit | tt | ss_hot_lowv | ff_cold_highv |
|---|---|---|---|---|
| gain_range_12 | at least 12 dB | 13.18 dB | 10.96 dB, missed | 14.72 dB |
| cmrr, 20 mismatch samples | at least 40 dB | 50.29 dB least, 72.58 dB greatest | not run | not run |
| input_noise | at most 500 uV | 338.4 uV | 344.1 uV | 356.4 uV |

The eye rows are not measured, because the eye bench is not built yet. gain_range_12 misses at ss_hot_lowv, where the shunt's overdrive at VG = 0 is least, as it did on the bias issue's cell.

The output common mode at VC = 0 and VG = VDD is 1.415 V at tt, 1.198 V at ss_hot_lowv and 1.622 V at ff_cold_highv, and it falls by 10 to 18 mV from VC = 0 to VC = VDD, because the VC tail's drain moves with VC and IBB + IBD moves a little with it.

### Supply current at the hot, low-R peak (R8)

The largest supply current is 3.565 mA at ff_cold_highv taken to 125 C (ff, low R and C, 1.98 V), at VC = VDD and VG = VDD/2, 1.73 times the 2.065 mA of tt. Over the nine control settings it runs from 3.468 mA to 3.565 mA, highest whenever the boost tail carries part of the unit. The plan's tt budget of 3.1 mA and the 5 mA limit both hold. The constant-gm current alone rises 1.63 times there (section Reference and start-up), and the rest of the rise comes from the core's load current at the lower output common mode.

### Power-down current over the control grid (R9)

At 125 C the power-down current is 10.3 nA at ff_cold_highv, 8.0 nA at tt and 6.5 nA at ss_hot_lowv, and at each corner it is the same to within 0.01 nA at all nine settings of VC and VG. Nothing in the converters conducts in power-down, whatever the control pins hold. At 27 C and -40 C it is under 0.5 nA.

### Wake

The slowest wake is at ss_hot_lowv taken to -40 C (ss, high R and C, 1.62 V), 76.0 ns to the output common mode within 1 % and 104.0 ns to the equalized amplitude within 1 dB, both at VC = VG = VDD/2. The common mode settles within 0.6 ns of the same time at every setting, which is the reference's start-up. The amplitude settles last at VG = VDD/2, where VSH is a divider tap that charges through tens of kilohms, and at VC = VDD/2, where the VC converter's mirrors carry only part of the unit.

The plan budgets 50 ns for the reference and mirrors. At ss, -40 C and 1.62 V the schematic wakes in 50.7 ns and equalizes in 59.2 ns (`signoff sim signoff/ctle.toml wake --schematic --corner ss_hot_lowv --at temp=-40` at commit 2a5e00e), and the extracted cell takes 76.0 ns and 104.0 ns. The budget is missed after extraction, while the rows keep 124 ns and 96 ns of margin.

### Schematic and extracted

The extracted cell holds 1205 fF of wiring in 12126 um^2, with 120 devices matched in LVS (same run), against 315 fF in the core alone. The core's rows are unchanged by the top cell, because the core's own layout is placed whole.

### Boost and gain over the controls

![Boost over VC at VG = VDD](figures/ctle_boost_curves.png)

![Gain over VG at VC = 0](figures/ctle_gain_curves.png)

The curves are the ac bench's long form, nine VC and five VG settings, on the extracted top cell at tt (`make ac-curves` at commit f7ca6b2). The boost at 625 MHz and VG = VDD is -1.61 dB for VC up to 0.675 V, 0.84 dB at 0.90 V, 6.26 dB at 1.125 V, 9.10 dB at 1.35 V and 10.34 dB at VDD. The VC converter compares VC with 2/3 VDD through a degenerated pair, so the boost moves only between about 0.7 V and 1.6 V, and the lower third of the VC range does nothing. The boost loop of the next release has to start its search inside that window. The gain at VG = 0.75 VDD is within 0.03 dB of the gain at VDD, as F6 says.

At VC = 0 the response sags by about 1 dB between 100 MHz and 1 GHz before the output pole. That is the reason the boost at VC = 0 reads -1.1 to -1.7 dB, and it enters the bandwidth at minimum boost.

The short form visits VC and VG at 0, VDD/2 and VDD only. Against the short form of the sign-off run at commit 4653cfb (section Results), the long form at tt (the same `make ac-curves` run) finds the largest DC gain shift over VC at an inner VC (0.43 dB against 0.32 dB in the short form), the least bandwidth at VG = 0.75 VDD (1289 MHz against 1308 MHz) and a boost shift over VG of 0.547 dB against 0.534 dB. Each is well inside its limit, but the short form reads them a little optimistic.

### Corner crossings

`make crossings` ran the op, pd and ac short forms on the extracted top cell at the six crossings that the named corners leave out, at commit f7ca6b2, in 18 min 23 s on one core. Each crossing runs at its own temperature only. No limit is judged there, because signoff/ctle_outside.toml holds no rows. Each printed figure was compared with the specification's limit by reading it, and every one meets it.

| Crossing | boost_range | gain_range | bw_min_boost | dc_gain_shift_vc | boost_shift_vg | vg_mid_position min, max | idd | ipd | output common mode |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, high R and C | 11.05 dB | 12.53 dB | 1149 MHz | 0.29 dB | 0.68 dB | 0.569, 0.589 | 1.22 mA | 0.3 nA | 1.367 to 1.373 V |
| ff, 125 C, 1.62 V, low R and C | 10.95 dB | 9.03 dB | 1670 MHz | 0.46 dB | 0.36 dB | 0.453, 0.491 | 2.92 mA | 9.9 nA | 1.117 to 1.140 V |
| sf, 27 C, 1.8 V | 11.83 dB | 12.38 dB | 1333 MHz | 0.27 dB | 0.51 dB | 0.569, 0.589 | 2.04 mA | 0.4 nA | 1.409 to 1.417 V |
| fs, 27 C, 1.8 V | 11.99 dB | 13.31 dB | 1309 MHz | 0.33 dB | 0.55 dB | 0.480, 0.501 | 2.09 mA | 0.4 nA | 1.401 to 1.413 V |
| ss, 125 C, 1.62 V, low R and C | 10.40 dB | 8.45 dB | 1334 MHz | 0.68 dB | 0.41 dB | 0.420, 0.473 | 2.84 mA | 6.5 nA | 1.145 to 1.176 V |
| ff, -40 C, 1.98 V, high R and C | 12.79 dB | 17.10 dB | 1288 MHz | 0.37 dB | 0.61 dB | 0.512, 0.534 | 1.58 mA | 0.4 nA | 1.643 to 1.653 V |

The thinnest margins are at ss, 125 C, 1.62 V with low R and C, where the review found a DC gain shift over VC of 0.76 dB and a gain range of 8.09 dB on the schematic. After extraction they are 0.68 dB against 1 dB and 8.45 dB against 6 dB. The two hot, low-R crossings also put the output common mode 0.45 to 0.50 V under VDD, against 0.40 V nominal, because the constant-gm current is highest there.

The same run woke the cell at sf and fs, -40 C, 1.62 V, where the first start-up held the reference in its second state (F1). It reached the output common mode in 63.3 ns at sf and 69.1 ns at fs, and the equalized amplitude in 88.0 ns and 91.2 ns, against 200 ns. The wake run at fs started after the wake body moved into xschem at commit 3ac0462, which prints the same figures as the hand-written body it replaced.

## CMRR

The cmrr bench (xschem/tb_ctle_cmrr.sch, wrapper benches/ctle_cmrr.sp) runs two .ac at 1 kHz at each of the nine control settings, one with the source differential and one with both inputs driven in phase through the same 100 ohm resistors, on the same operating point. The CMRR is the differential gain over the common-mode-to-differential gain, and cmrr_db is the least over the settings. The bench also prints the common-mode-to-common-mode gain acc_db, which mismatch turns into a differential output.

A symmetric netlist has no common-mode-to-differential gain at DC, and what ngspice leaves at 1 kHz (164 to 172 dB of CMRR on the extracted cell, about 200 dB on the schematic) is capacitive and numerical, not a measurement. The bench therefore counts a setting only where its CMRR is 120 dB or less. A nominal run, with no mismatch, prints cmrr_above_db = 120 and no cmrr_db. The row cmrr runs the bench with 20 mismatch samples at tt with sign-off's fixed seeds, and every sample must hold.

In the sign-off run at commit 4653cfb the 20 samples gave 50.29 dB to 72.58 dB. The least, sample 4, falls at VC = 0 and VG = VDD/2, with a differential gain of -10.80 dB, a common-mode-to-differential gain of -61.10 dB and a common-mode-to-common-mode gain of -32.93 dB. The least falls at VG = VDD/2 in most samples, so the grid's middle point is needed. The common-mode gain stays near -31 to -34 dB in every sample, so the figure is set by the mismatch of the pairs and loads, not by the tails. On the schematic the least of the same 20 seeds is 49.59 dB (`signoff sim signoff/ctle.toml cmrr --schematic --corner tt`, run at the bench's own commit fa4ea7a). The run of the 20 samples took 40 s of wall time on two cores.

tests/test_top_cmrr.py holds the bench to a hand calculation on a linear stand-in (tests/cases/cmrr_ctle.sp): two transconductors of 10 mS on a tail of 1 mS into 1 kohm loads, with the OUTP load 1 % high. The closed form gives a CMRR of (1 + d/2)(1 + 2 gm/gt)/d = 2110.5 with d = 0.01, which is 66.49 dB, and the bench prints it within 1e-4 dB.

## Noise

The noise bench (xschem/tb_ctle_noise.sch, wrapper benches/ctle_noise.sp) runs one `.noise` of v(OUTP) - v(OUTN) against VSIG, which drives the inputs differentially through two VCVS and 100 ohm a side, at VC = VG = VDD. The figure is the equalizer's own noise referred to VSIG. The two source resistors carry `noisy=0`, which this ngspice honours (with them noisy the schematic's figure at tt rises from 340.6 to 346.6 uV, exactly their 64.3 uV added in quadrature), and the bench fails if either is noisy. Their share is printed as vn_source_uvrms from 4kT (RSP + RSN) over the band, which is exact because they sit in series with the source. Thermal and flicker noise of every device in the core and the bias are counted.

The sweep has 62 points a decade from 1 MHz, because ngspice stops a decade sweep at the last point under the stop frequency. At 50 points a decade that point is 1202 MHz, and at 62 it is 1249.6 MHz. The bench fails if the last point is more than 0.1 % under 1.25 GHz. vn_in_uvrms is ngspice's inoise_total. The bench also sums the same spectrum by the trapezoid rule and fails if the two differ by more than 2 % (they differ by 0.3 %). It fails as well on a density that is not finite and positive, such as the nan of the kit's fully-on 5 V nfet, and on a gain under -60 dB at any point, where no input referral exists.

| Figure | Meaning |
|---|---|
| vn_in_uvrms | input-referred noise, 1 MHz to 1.25 GHz, from inoise_total |
| vn_in_check_uvrms | the same by the trapezoid rule |
| vn_out_uvrms | differential output noise over the band |
| vn_source_uvrms | what the 100 ohm resistors would add at the input |
| gain_1mhz_db, gain_625mhz_db, gain_1250mhz_db | differential gain, read from the noise spectra |

### Results

`signoff sim signoff/ctle.toml noise --out DIR` at commit 2166d09, on the extracted top cell (capacitance only), took 5.2 s of wall time for the three corners.

| Corner | vn_in_uvrms | vn_out_uvrms | vn_source_uvrms | Gain at 1 MHz, 625 MHz, 1.25 GHz |
|---|---|---|---|---|
| tt | 338.4 uV | 464.4 uV | 64.3 uV | -2.79, 7.55, 6.55 dB |
| ss_hot_lowv | 344.1 uV | 538.4 uV | 74.1 uV | -2.35, 7.48, 5.91 dB |
| ff_cold_highv | 356.4 uV | 427.6 uV | 56.7 uV | -3.08, 7.53, 7.04 dB |

The stretch row input_noise (at most 500 uV) holds at every corner, with 29 % margin at the worst, ff_cold_highv. The schematic at tt gives 340.6 uV (`signoff sim signoff/ctle.toml noise --schematic --corner tt`). Adding the source resistors in quadrature would give 344.5 uV at tt.

### Hand calculation

doc/calc/noise.py computes the thermal noise at tt from sizing/ctle.json (`build/venv/bin/python doc/calc/noise.py`). Every term reaches the outputs as a differential current, so we refer it to the input through the half circuit's transconductance Gm(f) = Gm_f (1 + r H(f)), where H is the boost path's high-pass at fp. The output impedance, and with it the output pole, cancels. Gm_f is the predicted DC gain over the predicted output resistance (1.508 mS), r is the boost ratio at full boost (3.03) and fp is 210.7 MHz. The flat pair's degeneration gm/Gm_f (2.64) is also taken from the prediction, so that its body effect is counted. Every transistor has a channel noise factor gamma of 1, the usual round figure for short channels (2/3 is the long-channel value).

| Term | Input-referred density at low frequency | Hand | Simulated thermal | Simulated flicker |
|---|---|---|---|---|
| Loads, RL = 484 ohm a side | 2 (4kT/RL) / Gm_f^2 | 67.4 uV | 70.7 uV | |
| Flat pair | 2 (4kT gamma / gm1) | 35.4 uV | 42.5 uV | 94.9 uV |
| Rdeg, 704 ohm | 4kT Rdeg (gms/gm1)^2 | 49.2 uV | 50.1 uV | |
| Flat tails | 2 (4kT gamma gmt) (Rdeg/2)^2 (gms/gm1)^2 | 57.3 uV | 80.8 uV | 55.0 uV |
| Boost pair | 2 (4kT gamma gm2) / Gm_f^2 | 104.0 uV | 122.5 uV | 228.3 uV |
| Rb, 591 ohm a side | 2 (4kT Rb) (gm2 / Gm_f)^2, falling above fp | 128.3 uV | 130.7 uV | |
| Cross-coupled pair | 2 (4kT gamma gm3) / Gm_f^2 | 28.6 uV | 38.6 uV | 48.1 uV |
| Total | | 199.0 uV | 222.3 uV | 257.8 uV |

Here gms = gm1 + gmb1 is the flat device's source transconductance, found from the degeneration, and all but Rb fall above the zero as Gm(f) rises. Rb's noise at the boost gate falls at fp while the gain rises there, so its input-referred density is flat up to fz = fp/(1 + r) and then falls. It is the largest thermal term. The simulated columns are the integrated input shares of each generator, read from the same run with noise_write = 1.

tests/test_top_noise.py runs the bench once on the netlisted schematic at tt and holds the hand calculation to it. The simulated thermal noise (222.3 uV) is within 12 % of the hand total, and the loads, flat pair, Rdeg, boost pair and Rb each lie within 30 % of their own simulated share. The gain model lies within 1.5 dB of the bench's gain at all three frequencies. The listed misses (strict xfail) are:

- The whole figure. The simulation gives 340.6 uV against 199.0 uV from the hand calculation, because flicker noise is 57 % of the simulated power and the hand calculation has none. The boost pair's flicker alone is 45 %. At low frequency the boost path carries no signal, so its L = 0.15 um devices' flicker is referred to the input through the flat path only.
- The flat tails (80.8 uV against 57.3 uV) and the cross-coupled pair (38.6 uV against 28.6 uV). Their simulated power is 1.99 and 1.82 times the hand figure, against 1.10 for the loads, so the kit's thermal noise model (BSIM4 with tnoimod = 1) gives these L = 0.5 um and 0.25 um devices a channel noise factor near 1.8 and 1.7.

The hand calculation also leaves out:

- the input network. The 100 ohm source against the input capacitance takes about 1 dB off the gain at 625 MHz (8.57 dB predicted, 7.60 dB simulated), which raises every input-referred density near the top of the band and is the likely cause of the 10 % more power that the loads show than in the hand calculation,
- the dummy pair, which is off at full boost (2.4 uV a device),
- the boost and cross-coupled tails, whose noise is common mode,
- the shunt, which is off at VG = VDD (0.26 uV),
- the bias cell, all of it 0.25 uV, including VCM, which reaches both boost gates alike,
- the terminal and substrate resistances and the gate currents of the transistors (12.6 uV, 0.1 % of the power).

## Layout

![Layout of ctle](figures/ctle_layout.png)

The bias cell is drawn by layout/ctle_bias.tcl from the schematic's netlist and placed under the core by layout/ctle.tcl. Its resistors stand in one kit array with a shorted dummy at each end, tied to VSS. A floating dummy left a node that no operating point could solve, and every bench on the extracted netlist fell back to ngspice's transient start. The nfets stand in one row and the pfets in one n-well, with p-tap strips under the nfet rows for the latch-up rule. The seven links between the cells run on metal3 in a channel between them, and VSH stays clear of the output tracks.
