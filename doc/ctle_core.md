# Equalizer core, hand calculation and simulation

The core cell `ctle_core` is the signal path of the equalizer. The flat pair (XM1P, XM1N) takes the inputs directly. The boost pair (XM2P, XM2N) takes them through Cb (XCBP, XCBN), and its gates are biased from VCM through Rb (XRBP, XRBN). The dummy pair (XM4P, XM4N) has its gates on VCM and carries the boost current whenever the boost tail is off. The cross-coupled pair (XM3P, XM3N) sits across the outputs. All four pairs share the load resistors RL to VDD, and each has its own tail mirror from a 37.5 uA unit current on IBF, IBB, IBD or IBX.

These notes derive the core sizes from the budgets in lode-sizer architecture (section Budgets), with the fixes of R1 to R5 in Design review of the plan, predict the figures of the core bench `benches/ctle_core_ac.sp` at tt and hold them against simulation. The bench drives the inputs from an ideal differential source through 100 ohm per side, holds VCM and the input common mode at VDD - 0.40 V, loads each output with 100 fF and feeds the bias inputs from ideal current sources.

| Setting | IBF | IBX | IBB | IBD |
|---|---|---|---|---|
| zero boost-tail current | 37.5 uA | 37.5 uA | 0 | 37.5 uA |
| full boost-tail current | 37.5 uA | 37.5 uA | 37.5 uA | 0 |

The first cut broke two rules of the plan. Its cross-coupled devices had L = 0.15 um and ran at gm/ID 11.7, which gave gm3 RL = 0.211 against the cap of 0.2. Its Cb was 23 um square with Rb at L = 1.75 um, and Cb/Cin at full boost-tail current came to 9.8 against the required 10. The cross-coupled devices were lengthened to 0.25 um at the same width and fingers, which brings their gm/ID at 37.5 uA down to 10.0. Cb was enlarged to 24 um square, and Rb was shortened to 1.5 um to hold fp near 200 MHz with the larger Cb. Every figure below is for the current sizes.

## Runs

Every number of the hand calculation is either a pocket calculation or read from one of four small decks in doc/calc. `make -C doc/calc` runs each deck in its own folder under build/calc with one thread and prints its results. PDK_ROOT must be set, because each deck loads the tt models through `$PDK_ROOT` in its `.lib` line, which ngspice expands.

The Makefile gives every run the kit's own ngspice settings (`ngbehavior=hsa`), as the sign-off benches have. Without them ngspice bins a multi-finger device by its total width instead of its finger width. The first version of this note ran without them, which put the pairs at gm/ID 12.5 instead of 13.1 to 13.3 and gave the tails a 7 % surplus over their ratios that the benches do not have. With the kit's settings the first cut's Cb/Cin would read 9.5.

| Deck | Contents |
|---|---|
| nfet_density.sp | ID/W against gm/ID for one nfet_01v8 finger of 3.6 um at L = 0.15 um and one of 1.2 um at L = 0.25 um, VDS 0.8 V, VSB 0.55 V |
| pair_op.sp | `.op` of the flat, boost (on and off) and cross-coupled devices at their design currents, with gate and drain at 1.4 V |
| mirror.sp | the four tail currents at their tail-node voltages and at the diode's VDS, and the leakage of the off boost tail |
| passives.sp | one RL unit, Rb and Cb from the kit models |

## Load and tail currents

The loads drop 0.40 V, and RL is about 480 ohm, so each side carries about 0.83 mA. The plan splits the drop as about 0.09 V on the flat pair, 0.29 V on the boost pair or its dummy and 0.02 V on the cross-coupled pair (R3). With RL = 479.8 ohm these shares ask for 188, 604 and 42 uA per side. We round each tail to a whole multiple of the unit. The unit diodes (XMDF, XMDB, XMDD, XMDX) are W = 4 um and L = 0.5 um, and the tails are built from the same 4 um fingers.

| Tail | Ratio | Tail current | Per side | Drop on RL |
|---|---|---|---|---|
| flat (XMTF) | 10 | 375 uA | 187.5 uA | 0.090 V |
| boost (XMTB) or dummy (XMTD) | 32 | 1.20 mA | 600 uA | 0.288 V |
| cross-coupled (XMTX) | 2 | 75 uA | 37.5 uA | 0.018 V |
| total | | 1.65 mA | 825 uA | 0.396 V |

Only one of the boost and dummy tails conducts in either setting, so the load current is the same in both.

At the diode's own VDS of 0.81 V the tails match their ratios. At their tail-node voltages (0.55 V for the flat, boost and dummy tails and 0.455 V for the cross-coupled tail) they deliver 2.8 to 4.1 % less, 364.5 uA, 1166 uA and 71.9 uA (mirror.sp). The small-signal figures below use the design currents and the DC figures use the mirrors' currents.

## Devices

The flat and boost pairs are budgeted at gm/ID 12 with L = 0.15 um. At VDS 0.8 V and VSB 0.55 V a 3.6 um finger runs 17.4 uA/um at gm/ID 12, with VGS 0.88 V (nfet_density.sp). That asks for 10.7 um in a flat device and 34.4 um in a boost device, which is 3 and 10 fingers. The schematic has 4 and 12 fingers (14.4 um and 43.2 um), which puts the pairs at gm/ID 13.3 and 13.1. The extra width raises gm by 11 % in the flat pair and 9 % in the boost pair, so r moves by only 2 %. It does add about 1.7 fF of drain capacitance to each flat device and 3.5 fF to each boost or dummy device, and it raises Cin. The predictions use the schematic sizes, because the benches run on them.

The cross-coupled pair uses 1.2 um fingers at L = 0.25 um, which run 10.2 uA/um at gm/ID 12 and 15.8 uA/um at gm/ID 10. Its two fingers (2.4 um) carry 15.6 uA/um, so the pair sits at gm/ID 10.0.

| Devices | Role | ID | gm/ID | gm | gds | W / L / nf (um) |
|---|---|---|---|---|---|---|
| XM1P, XM1N | flat pair | 187.5 uA | 13.3 | 2.50 mS | 0.141 mS | 14.4 / 0.15 / 4 |
| XM2P, XM2N | boost pair, full boost-tail current | 600 uA | 13.1 | 7.83 mS | 0.445 mS | 43.2 / 0.15 / 12 |
| XM4P, XM4N | dummy pair, zero boost-tail current | 600 uA | 13.1 | 7.83 mS | 0.445 mS | 43.2 / 0.15 / 12 |
| XM3P, XM3N | cross-coupled pair | 37.5 uA | 10.0 | 0.377 mS | 0.0071 mS | 2.4 / 0.25 / 2 |
| XMTF | flat tail | 375 uA | | | | 40 / 0.5 / 10 |
| XMTB, XMTD | boost and dummy tails | 1.20 mA | | | | 128 / 0.5 / 32 |
| XMTX | cross-coupled tail | 75 uA | | | | 8 / 0.5 / 2 |
| XMDF, XMDB, XMDD, XMDX | unit diodes | 37.5 uA | | | | 4 / 0.5 / 1 |

The flat, boost and dummy devices sit at VGS 0.85 V, which puts their tail nodes and VSB at 0.55 V, the point of the density sweep. The cross-coupled devices sit at VGS 0.94 V. A boost or dummy device whose tail is off carries only the tail's leakage, 11 pA for both sides (mirror.sp), so its gm and gds are negligible.

For the cross-coupled pair (R1), gm3 RL = 0.377 mS x 479.8 ohm = 0.181, and the gain factor is 1/(1 - gm3 RL) = 1.22. With the 0.018 V share, gm3 RL is 0.018 V times gm/ID, so the cap of 0.2 holds up to gm/ID 11.1.

The capacitances are taken from the `.op` of pair_op.sp as Cgg = cgg + cgso + cgdo, Cgd = cgd + cgdo and Cdd = cdd + cgdo + capbd (R4). The off row is the boost or dummy device with its tail off.

| Device | Cgg | Cgd | Cdd |
|---|---|---|---|
| flat | 17.3 fF | 3.61 fF | 6.99 fF |
| boost or dummy, on | 51.9 fF | 10.8 fF | 21.0 fF |
| boost or dummy, off | 32.2 fF | 10.7 fF | 21.0 fF |
| cross-coupled | 4.37 fF | 0.60 fF | 1.18 fF |

## Passives

Each side of RL is two `res_high_po_1p41` units of L = 2.96 um in parallel. At tt the kit model gives R = 277.9 ohm + 230.3 ohm/um x L for this width, so a unit is 959.6 ohm and a side 479.8 ohm. The `.op` of passives.sp gives the same 959.6 ohm. Each unit also puts 0.38 fF of poly-to-substrate capacitance on its output end.

Rb is one unit of L = 1.5 um, 623.4 ohm by the same formula and by passives.sp.

Cb is a 24 um x 24 um `cap_mim_m3_1`. The kit model widens each side by 0.15 um at 2 fF/um^2, which gives 2 x 24.15^2 = 1166.4 fF (passives.sp). The usual estimate of 2 fF/um^2 plus 0.19 fF/um of perimeter gives 1170 fF. The model holds no plate-to-substrate capacitance, which comes only from extraction.

## Output node

For differential signals each output sees RL, the gds of one flat, one boost, one dummy and one cross-coupled device, and -gm3.

```
G_out = 1/RL + gds_flat + gds_on + gds_cross - gm3
      = 2.0842 + 0.1414 + 0.4446 + 0.0071 - 0.3765 mS = 2.3008 mS
R_out = 435 ohm
```

gds_on is the boost or dummy device that carries the current, and the off device adds nothing. The plan writes the output resistance as RL / (1 - gm3 RL) = 586 ohm, which leaves out the output conductance of the devices. At L = 0.15 um they add 0.593 mS to the 2.084 mS of RL, so they take 26 % off the gain and raise the pole by the same factor. Against RL in parallel with the devices (374 ohm) the cross-coupled pair's loop gain is 0.377 mS x 374 ohm = 0.14, which is well away from latching.

| Part of the output node | Capacitance |
|---|---|
| bench load | 100 fF |
| flat device, Cdd | 6.99 fF |
| boost and dummy devices, one on and one off, Cdd | 42.0 fF |
| cross-coupled pair, Cdd + Cgg + 2 Cgd | 6.75 fF |
| two RL units, output ends | 0.75 fF |
| total | 156.5 fF |

The cross-coupled pair puts one drain and one gate on each output. Its two gate-drain capacitances span the outputs and count twice for differential signals, hence the extra 2 Cgd. The gates of the flat, boost and dummy devices are driven nodes, so their Cgd counts once at the output, and their Miller effect is taken at the inputs. Wiring is left out here and taken from extraction further down.

```
f_out = 1 / (2 pi R_out C_out) = 1 / (2 pi x 435 ohm x 156.5 fF) = 2.34 GHz
```

With the plan's RL / (1 - gm3 RL) and the same capacitance the pole would be 1.74 GHz.

## Boost path

The boost gate carries Cin = Cgg + (1 + A) Cgd, with A the gain from the boost gate to its drain (R4). Above fp the gate follows the input, so at full boost-tail current A = (gm_flat + gm_boost) R_out = 10.33 mS x 435 ohm = 4.49. The divider and the output pole change this by about 1 % together and are left out. At zero boost-tail current only the flat path drives the drain, and A = gm_flat R_out = 1.09.

| Quantity | Zero boost-tail current | Full boost-tail current |
|---|---|---|
| Cin = Cgg + (1 + A) Cgd | 32.2 + 2.09 x 10.7 = 54.5 fF | 51.9 + 5.49 x 10.8 = 111.4 fF |
| Cb / Cin | 21.4 | 10.5 |
| D = Cb / (Cb + Cin) | 0.955 (-0.40 dB) | 0.913 (-0.79 dB) |
| fp = 1 / (2 pi Rb (Cb + Cin)) | 209 MHz | 200 MHz |
| r = Ab D / Af | 0 | 2.86 |
| fz = fp / (1 + r) | none | 52 MHz |

Here Ab = gm_boost R_out and Af = gm_flat R_out, so r = 7.83 x 0.913 / 2.50 and R_out cancels. The boost path's high-pass is H(f) = (j f/fp) / (1 + j f/fp) (R5).

## Input node

The 100 ohm source resistance (Rs) works into the flat device's input capacitance and the Cb branch.

```
v_in / v_s = 1 / (1 + Rs Y_in)
Y_in = j w C_flat + 1 / (1/(j w Cb) + Rb / (1 + j w Rb Cin))
C_flat = Cgg + (1 + |A|) Cgd of the flat device, with |A| the gain at that frequency
```

At DC the Cb branch is open and nothing is lost. Above fp it looks like Rb, so the loss tends to 20 log(Rb / (Rb + Rs)) = -1.29 dB. At 625 MHz, 1/(w Cb) = 218 ohm.

| At 625 MHz | Zero boost-tail current | Full boost-tail current |
|---|---|---|
| w Rb Cin | 0.133 | 0.273 |
| Cb branch impedance | 612 - j300 ohm | 580 - j377 ohm |
| C_flat (with \|A\|) | 24.7 fF (1.05) | 34.9 fF (3.87) |
| 1 + Rs Y_in | 1.132 + j0.074 | 1.121 + j0.092 |
| input loss | -1.09 dB | -1.02 dB |

## Predicted figures

The differential gain from the source is

```
gain(f) = A0 x (v_in / v_s) x (1 + r H(f)) / (1 + j f/f_out)
```

- The DC gain is A0 = gm_flat R_out = 2.50 mS x 435 ohm = 1.086, or +0.72 dB. The plan's form gm_flat RL / (1 - gm3 RL) gives 1.46 (+3.31 dB). The mirrors' shortfall lowers gm and gds by a few percent, which is left out.
- The bandwidth at zero boost-tail current is where the input loss and the output pole together reach 3 dB. Near 1.7 GHz the input network loses 1.2 dB, which leaves 1.8 dB for the pole, so f = f_out x sqrt(10^0.18 - 1) = 0.717 x 2.34 GHz = 1.68 GHz. Solving the same expression exactly gives 1676 MHz.
- At full boost-tail current, f/fp = 625/200 = 3.13 and |1 + r H| = |1 + j 3.13 x 3.86| / |1 + j 3.13| = 12.12 / 3.28 = 3.69, or 11.34 dB (1 + r is the limit, 11.73 dB). The output pole takes 0.30 dB at 625 MHz and the input 1.02 dB, so the boost is 10.02 dB.
- At zero boost-tail current r = 0, and the boost is only the loss at 625 MHz, -0.30 - 1.09 = -1.39 dB.
- The output pole multiplies both paths alike, so it cancels in the ratio of the two settings. The boost range is 11.34 dB from the boost path plus 0.07 dB from the smaller input loss at full current, 11.41 dB.
- The output common mode is 1.8 V - 479.8 ohm x 801 uA = 1.416 V with the mirrors' currents (1.404 V at the design currents).
- The supply current is the sum of the tail currents, 1.60 mA in both settings. The bench's bias sources return through ground, so the diode currents do not reach VDD.

## Comparison at tt

The simulated figures in this note are from commit 2dda967, except the earlier values quoted for the layout revision under Extraction. The schematic column is from `signoff sim signoff/ctle.toml core --corner tt --schematic` and the extracted column from `signoff sim signoff/ctle.toml core --corner tt`.

| Figure | Hand calculation | Schematic simulation | Extracted simulation |
|---|---|---|---|
| dc_gain_zero_db | 0.72 dB | 0.37 dB | 0.49 dB |
| bw_zero_mhz | 1676 MHz | 1651 MHz | 1210 MHz |
| boost_zero_db | -1.39 dB | -1.38 dB | -1.63 dB |
| boost_full_db | 10.02 dB | 10.00 dB | 9.64 dB |
| boost_range_db | 11.41 dB | 11.38 dB | 11.27 dB |
| vocm_v | 1.416 V | 1.416 V | 1.416 V |
| idd_ma | 1.60 mA | 1.60 mA | 1.60 mA |

A simulated figure that differs from the hand calculation by more than 20 % (for a figure in dB, a linear ratio outside 0.8 to 1.2) is a miss. There is one:

- bw_zero_mhz, extracted: 1210 MHz against 1676 MHz, a ratio of 0.72. The hand calculation holds no wiring, and the wiring on the output nodes accounts for the whole drop (see Extraction).

The schematic figures all lie within 4 % of the hand calculation in linear terms. The largest gap is the DC gain, 0.35 dB low, and the mirrors' shortfall, which the hand calculation leaves out, accounts for about half of it.

## Extraction

`signoff run signoff/ctle.toml --only pex -v` reports 382.6 fF and 0 resistors of wiring, because only capacitance is extracted. For differential signals it falls on the signal nodes as follows. A capacitance between the two nodes of a pair counts twice, and the little that lies between unlike signal nodes is counted as grounded.

| Node | To AC ground | Between the pair | Per side, differential |
|---|---|---|---|
| OUTP, OUTN | 33 to 35 fF | 11.6 fF | 58 to 60 fF |
| INP, INN | 17 to 18 fF | 5.7 fF | about 30 fF |
| GBP, GBN | 12 to 15 fF | 7.9 fF | about 32 fF |

The layout was revised at commit 2dda967 to cut the output coupling, which took the capacitance between OUTP and OUTN from 16.9 fF at commit 55331a0 to 11.6 fF and raised the extracted bandwidth at ss_hot_lowv from 964 MHz to 998 MHz. Most of the output's share to AC ground lies on VSS (9.3 to 11.2 fF) and on the boost and dummy tail nodes (about 8.5 fF each). Extraction also puts 52 fF from each input to its boost gate, in parallel with Cb.

The output share, 59 fF on average, raises C_out from 156.5 fF to 215 fF and moves f_out from 2.34 GHz to 1.70 GHz. Put into the hand calculation, it alone takes the bandwidth from 1676 MHz to 1227 MHz, a factor of 0.73, against 1651 MHz to 1210 MHz (0.73) between the schematic and extracted runs. The input and gate wiring moves the hand bandwidth by under 1 %. With all of the wiring the hand calculation gives 1233 MHz, -1.62 dB, 9.70 dB and 11.32 dB for bandwidth, boost at zero and full boost-tail current and boost range, against 1210 MHz, -1.63 dB, 9.64 dB and 11.27 dB extracted.

Note that the gate wiring loads the Cb divider. With 32 fF more on each boost gate and 52 fF more across Cb, Cb/Cin at full boost-tail current falls from 10.5 to 8.5 and D from -0.79 dB to -0.97 dB, close to the 1 dB that the rule protects.

The extracted core at all three corners, from `signoff sim signoff/ctle.toml core`, is given below. The rows core_bandwidth (at least 900 MHz) and core_boost_range (at least 8 dB) are met at every corner.

| Figure | tt | ss_hot_lowv | ff_cold_highv |
|---|---|---|---|
| dc_gain_zero_db | 0.49 dB | 0.70 dB | 0.41 dB |
| bw_zero_mhz | 1210 MHz | 998 MHz | 1438 MHz |
| boost_zero_db | -1.63 dB | -1.85 dB | -1.51 dB |
| boost_full_db | 9.64 dB | 9.63 dB | 9.44 dB |
| boost_range_db | 11.27 dB | 11.48 dB | 10.95 dB |
| vocm_v | 1.416 V | 1.179 V | 1.648 V |
| idd_ma | 1.60 mA | 1.56 mA | 1.64 mA |

## Large-signal compression

The bench `benches/ctle_core_large.sp` compares the DC gain at 400 mV peak-to-peak differential input with the small-signal gain, at full and at a quarter of the flat-tail current, and the row input_compression allows at most 1 dB. `signoff sim signoff/ctle.toml large --corner tt --schematic` gives 2.82 dB at full and 5.29 dB at quarter current, and the extracted run (`--corner tt` alone) gives 2.91 dB and 5.33 dB. The pairs have no degeneration. At gm/ID 13 the flat pair's linear input range is about 2 ID/gm = 0.15 V, well under the 200 mV peak, and at a quarter of the current it is narrower still. The row fails and stays open.

## Layout

![Layout of ctle_core](figures/ctle_core_layout.png)

The picture is made by `make figures`, which renders the GDS with layout/render_png.py in KLayout.

## Against the plan's budgets

| Quantity | Budget | Hand calculation |
|---|---|---|
| Load drop | 0.40 V | 0.396 V at the design currents, 0.384 V with the mirrors' currents |
| Load current | about 1.7 mA | 1.65 mA, 1.60 mA with the mirrors' currents |
| Af and Ab | about 1.0 and 3.5 | 1.20 and 3.76 as gm RL, 1.09 and 3.40 as gm R_out |
| Boost ratio r | 3 | 2.86 |
| gm3 RL | at most 0.2 | 0.181 |
| Cb | at least 10 Cin | 10.5 Cin, divider -0.79 dB (8.5 Cin and -0.97 dB with the extracted wiring) |
| fp | 150 to 250 MHz | 200 MHz (187 MHz with the extracted wiring) |
| Output pole at tt | 1.5 GHz, wiring included | 2.34 GHz without wiring, 1.70 GHz with the extracted output wiring |
| Supply current at tt | at most 3.1 mA for the whole equalizer | 1.60 mA for the core |

Without wiring the output pole is 1.56 times the budget. The budget's form RL / (1 - gm3 RL) leaves out the devices' gds, and the same gds take the DC gain 26 % below that form. With the extracted 59 fF on each output the hand figure is 1.70 GHz, 13 % above the budget.
