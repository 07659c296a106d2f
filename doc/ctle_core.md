# Equalizer core, hand calculation

The core cell `ctle_core` is the signal path of the equalizer. The flat pair (XM1P, XM1N) takes the inputs directly. Each of its devices has a tail of its own (XMTFP, XMTFN), and the degeneration resistor Rdeg (XRDEG) joins the two sources SFP and SFN. The boost pair (XM2P, XM2N) takes the inputs through Cb (XCBP, XCBN), and its gates are biased from VCM through Rb (XRBP, XRBN). The dummy pair (XM4P, XM4N) has its gates on VCM and carries the boost current whenever the boost tail is off. The cross-coupled pair (XM3P, XM3N) sits across the outputs. All four pairs share the load resistors RL to VDD. The tails mirror a 37.5 uA unit current on IBF, IBB, IBD or IBX, and IBF feeds both flat tails.

The shunt XMSH is a pfet across the outputs, with its drain on OUTN, its source on OUTP and its body on VDD. Its gate is the port VSH. At VSH = VDD the shunt is off and the gain is highest, and at VSH = 0 it is fully on in triode and the gain is lowest. In the top cell a converter will drive VSH from VG. Both outputs sit at the same common mode, so the shunt carries no DC current.

| Port | Use |
|---|---|
| VDD, VSS | supply and ground |
| INP, INN | inputs, common mode VDD - 0.40 V |
| OUTP, OUTN | outputs, common mode VDD - 0.40 V |
| VCM | boost-gate bias and dummy gates, VDD - 0.40 V |
| VSH | shunt gate, VDD for the highest gain and 0 for the lowest |
| IBF, IBB, IBD, IBX | 37.5 uA unit currents into the flat, boost, dummy and cross-coupled mirrors |

This note works the core out from the budgets in lode-sizer architecture (section Budgets), with the fixes of Design review of the plan (R1 to R5, and S1 to S4 in section Change after the first core), and predicts the figures of the core bench at tt. The bench drives the inputs from an ideal differential source through 100 ohm per side, holds VCM and the input common mode at VDD - 0.40 V, loads each output with 100 fF, feeds the bias inputs from ideal current sources and drives VSH directly. Each of the two settings below is predicted at VSH = VDD and at VSH = 0.

| Setting | IBF | IBX | IBB | IBD |
|---|---|---|---|---|
| zero boost-tail current | 37.5 uA | 37.5 uA | 0 | 37.5 uA |
| full boost-tail current | 37.5 uA | 37.5 uA | 37.5 uA | 0 |

## Choice of sizes

The first core compressed 3.9 to 6.9 dB at 400 mV peak-to-peak after extraction (`signoff run signoff/ctle.toml` at commit d04f670). The new core degenerates the flat pair and sets the gain with the output shunt, which leaves every tail current alone. The sizes were chosen with a schematic-level sweep with drawn diffusion areas over tt, ss_hot_lowv, ff_cold_highv and the crossings. That sweep is not kept in the repository, so its figures are given here only as the reasons for each choice.

- Rdeg is one `res_high_po_1p41` unit of L = 1.83 um, about 700 ohm at tt. At 500 ohm the sweep compressed 0.99 dB at ff_cold_highv at the worst VSH (about 0.68 V), against the schematic target of 0.8 dB. At 700 ohm it compressed 0.70 to 0.76 dB there, for about 1.5 dB less DC gain.
- The flat pair has four fingers of 3.6 um. Two fingers were as linear, but they left the flat tail node at 0.21 V at ss, -40 C and 1.62 V, under the 0.25 V budget. Four fingers leave 0.27 V there, and 0.22 V at the +/-200 mV peak.
- Each flat tail carries 11 units (412.5 uA) and the boost or dummy tail 20 units (375 uA per side). Moving current from the boost tail to the flat tails did not lower the worst compression, because near the shunt's threshold the shunt sets it.
- The boost and dummy pairs shrink to 28.8 um in eight fingers at their new current, which trades a little boost range for bandwidth (S2).
- The shunt is 24 um at L = 0.15 um. It gave a gain range of about 8.8 dB at ss, -40 C and 1.62 V with high R, the weakest case, against the 8 dB target, where 22 um gave 8.3 dB. Eight fingers of 3 um compressed slightly less than four of 6 um and loaded the outputs a little less.

The cross-coupled pair, RL, Cb and Rb are those of the first core.

## Runs

Every number below is a pocket calculation or is read from one of five small decks in doc/calc. `make -C doc/calc` runs each deck in its own folder under build/calc with one thread and prints its results. The figures in this note are from that command at commit 69c605f. PDK_ROOT must be set, because each deck loads the tt models through `$PDK_ROOT` in its `.lib` line, which ngspice expands.

The Makefile gives every run the kit's own ngspice settings (`ngbehavior=hsa`), as the sign-off benches have. Without them ngspice bins a multi-finger device by its total width instead of its finger width.

| Deck | Contents |
|---|---|
| nfet_density.sp | gm/ID, VGS and terminal gm against current density for one finger of each pair size (3.6 um at L = 0.15 um, 1.2 um at L = 0.25 um), each at its own source voltage |
| pair_op.sp | `.op` of the flat, boost (on and off) and cross-coupled devices at their design currents, with gate and drain at 1.4 V |
| mirror.sp | the tail currents at their tail-node voltages and at the diode's VDS, the flat tail's output conductance and drain capacitance, and the leakage of the off boost tail |
| passives.sp | one RL unit, Rdeg, Rb and Cb from the kit models |
| shunt.sp | the shunt's conductance over VSH, and its differential load on each output at VSH = 0 and VSH = VDD |

## Load and tail currents

The loads drop 0.40 V, and RL is about 480 ohm, so each side carries about 0.83 mA. The plan splits the drop as about 0.19 V on the flat pair, 0.19 V on the boost pair or its dummy and 0.02 V on the cross-coupled pair, because a degenerated flat pair needs about twice the current of an undegenerated one for the same gain. Each tail is a whole multiple of the unit. The unit diodes (XMDF, XMDB, XMDD, XMDX) are W = 4 um and L = 0.5 um, and the tails are built from the same 4 um fingers.

| Tail | Ratio | Tail current | Per side | Drop on RL |
|---|---|---|---|---|
| flat (XMTFP, XMTFN) | 11 each | 412.5 uA each | 412.5 uA | 0.198 V |
| boost (XMTB) or dummy (XMTD) | 20 | 750 uA | 375 uA | 0.180 V |
| cross-coupled (XMTX) | 2 | 75 uA | 37.5 uA | 0.018 V |
| total | | 1.65 mA | 825 uA | 0.396 V |

Only one of the boost and dummy tails conducts in either setting, so the load current is the same in both. The shunt carries no DC current, so it is also the same at every VSH.

At the diode's own VDS of 0.81 V the tails match their ratios. At their tail-node voltages (0.491 V for the flat tails, 0.550 V for the boost and dummy tails and 0.455 V for the cross-coupled tail) they deliver 397.7 uA, 729.0 uA and 71.9 uA, which is 2.8 to 4.1 % less (mirror.sp). The small-signal figures below use the design currents and the DC figures use the mirrors' currents.

## Devices

A flat device carries 412.5 uA on four fingers of 3.6 um, 28.65 uA/um, which puts it at gm/ID 9.8 and VGS 0.909 V (pair_op.sp), so its tail node sits at 0.491 V at tt. On two fingers the same current would be 57.3 uA/um at gm/ID 6.6, with VGS 91 mV higher (nfet_density.sp), and that is the headroom that the four fingers keep.

The plan budgets the boost pair near gm/ID 16, where a 3.6 um finger runs 6.64 uA/um and 375 uA would ask for 56 um. The pair is 28.8 um instead, as the bandwidth fix of S2 asks, and runs 13.02 uA/um at gm/ID 13.3. The cross-coupled pair's two 1.2 um fingers at L = 0.25 um carry 15.6 uA/um and sit at gm/ID 10.0.

The operating-point gm leaves out the source's diffusion resistance (NRS), so the slope of the terminal current is lower. nfet_density.sp puts it at 0.972 of the operating-point gm for the boost and cross-coupled fingers and at 0.955 for the flat finger. We use the terminal gm for the boost and cross-coupled pairs. For the flat pair the same loss is an equivalent series resistance of (1/0.955 - 1)/(gm + gmb + gds) = 9.9 ohm, which is added to its source impedance in the next section.

| Devices | Role | ID | gm/ID | gm, operating point | gm, terminal | gds | W / L / nf (um) |
|---|---|---|---|---|---|---|---|
| XM1P, XM1N | flat pair | 412.5 uA | 9.80 | 4.04 mS | 3.86 mS | 0.242 mS | 14.4 / 0.15 / 4 |
| XM2P, XM2N | boost pair, full boost-tail current | 375 uA | 13.3 | 5.00 mS | 4.86 mS | 0.283 mS | 28.8 / 0.15 / 8 |
| XM4P, XM4N | dummy pair, zero boost-tail current | 375 uA | 13.3 | 5.00 mS | 4.86 mS | 0.283 mS | 28.8 / 0.15 / 8 |
| XM3P, XM3N | cross-coupled pair | 37.5 uA | 10.0 | 0.377 mS | 0.366 mS | 0.0071 mS | 2.4 / 0.25 / 2 |
| XMSH | output shunt, pfet_01v8 | 0 | | | | | 24 / 0.15 / 8 |
| XMTFP, XMTFN | flat tails | 412.5 uA each | | | | | 44 / 0.5 / 11 |
| XMTB, XMTD | boost and dummy tails | 750 uA | | | | | 80 / 0.5 / 20 |
| XMTX | cross-coupled tail | 75 uA | | | | | 8 / 0.5 / 2 |
| XMDF, XMDB, XMDD, XMDX | unit diodes | 37.5 uA | | | | | 4 / 0.5 / 1 |

The flat devices also have a body transconductance gmb of 0.443 mS at VSB 0.491 V, which counts because their sources move. The boost and dummy devices sit at VGS 0.850 V with their shared tail node at 0.550 V, and the cross-coupled devices at VGS 0.945 V. A boost or dummy device whose tail is off carries only the tail's leakage, 7.3 pA for both sides (mirror.sp), so its gm and gds are negligible.

For the cross-coupled pair (R1), gm3 RL = 0.366 mS x 479.8 ohm = 0.176 (0.181 with the operating-point gm), and the gain factor 1/(1 - gm3 RL) is 1.21.

The capacitances are taken from the `.op` of pair_op.sp as Cgg = cgg + cgso + cgdo, Cgd = cgd + cgdo and Cdd = cdd + cgdo + capbd (R4). The off row is the boost or dummy device with its tail off. The flat device's Cgg splits into 11.5 fF to the source, 2.82 fF to the body and its Cgd, and its source node carries 15.4 fF of its own.

| Device | Cgg | Cgd | Cdd |
|---|---|---|---|
| flat | 17.8 fF | 3.60 fF | 6.99 fF |
| boost or dummy, on | 34.5 fF | 7.22 fF | 13.98 fF |
| boost or dummy, off | 21.5 fF | 7.11 fF | 14.02 fF |
| cross-coupled | 4.37 fF | 0.60 fF | 1.18 fF |

## Passives

Each side of RL is two `res_high_po_1p41` units of L = 2.96 um in parallel. At tt the kit model gives R = 277.9 ohm + 230.3 ohm/um x L for this width, so a unit is 959.6 ohm and a side 479.8 ohm. Each unit also puts 0.38 fF of poly-to-substrate capacitance on its output end. Rdeg is one unit of L = 1.83 um, 699.4 ohm, and Rb one unit of L = 1.5 um, 623.4 ohm. passives.sp gives the same three values.

Cb is a 24 um x 24 um `cap_mim_m3_1`. The kit model widens each side by 0.15 um at 2 fF/um^2, which gives 2 x 24.15^2 = 1166.4 fF (passives.sp). The model holds no plate-to-substrate capacitance, which comes only from extraction.

## Degenerated flat pair

For differential signals the middle of Rdeg is a virtual ground, so each flat source sees Rdeg/2 in parallel with its tail's output conductance (60.1 uS, mirror.sp), plus the 9.9 ohm of NRS. The source moves with the signal while the body stays at VSS, so gmb works against gm, and so does the device's own gds with the drain taken at AC ground.

```
Zs      = (Rdeg/2 || 1/gds_tail) + R_nrs = (349.7 ohm || 16.6 kohm) + 9.9 ohm = 352.4 ohm
k       = 1 + (gm + gmb + gds) Zs = 1 + (4.041 + 0.443 + 0.242) mS x 352.4 ohm = 2.665
Gm_flat = gm / k = 1.516 mS
gds_eff = gds / k = 0.091 mS
```

The usual form gm / (1 + gm Rdeg/2) gives 1.675 mS, 0.86 dB more. Without gmb the expression above gives 1.610 mS, so the body effect alone takes 0.52 dB off the flat gain and cannot be left out. The tail's conductance, NRS and gds account for the remaining 0.34 dB. Degeneration also divides the flat device's output conductance by k, from 0.242 mS to 0.091 mS.

The flat source node carries the tail's drain capacitance (26.5 fF, mirror.sp) and the device's own 15.4 fF. With Zs they put a zero in Gm_flat at 1/(2 pi x 352.4 ohm x 41.8 fF) = 10.8 GHz, which changes the gain at 625 MHz by 0.01 dB and is left out. The source follows the gate by gm Zs / k = 0.534, so the gate-source capacitance sees only 0.466 of the gate voltage.

At +/-200 mV the pair's own compression can be estimated in square law. With split tails each tail holds I = 412.5 uA, and a differential input drives a current i = x I through Rdeg, so the devices carry I + i and I - i. With the overdrive Vov = 2 ID/gm = 0.204 V and the body effect as a threshold shift of eta = gmb/gm = 0.110 per volt of source, the input that gives x is

```
Vid = (1 + eta) I R x + Vov (sqrt(1 + x) - sqrt(1 - x)),    R = Rdeg + 2 R_nrs = 719.2 ohm
    = 0.329 V x + 0.204 V (sqrt(1 + x) - sqrt(1 - x))
```

The slope at the origin is 0.533 V, of which Rdeg carries 62 %. At Vid = 200 mV the slope alone gives x = 0.3750 and the full expression x = 0.3724, so the pair alone compresses by 0.06 dB at tt. At the peak the lower side's source falls by 52 mV, from 0.491 V to 0.439 V, and the tail's conductance changes its current by about 3 uA.

That estimate holds the drains still. The row input_compression measures the whole core, and its worst point over VSH lies near the shunt's threshold, where the shunt's conductance changes steeply with the voltage across it (S1). The output swing there sets the conductance in a way that this calculation does not follow, so the compression near the threshold is left to the large-signal bench.

## Output shunt

shunt.sp holds both ends of XMSH at 1.4 V with the body at 1.8 V, where its threshold magnitude is 0.87 V. At VSH = 0 the shunt is in triode with 1.4 V of gate-source voltage, and a 1 mV offset across it gives g_sh = 4.00 mS.

For differential signals the middle of the shunt is a virtual ground, so each output sees 2 g_sh = 8.00 mS to AC ground. The AC run of shunt.sp, with the two ends driven in opposite phase, gives the same 8.00 mS per side. It also gives the capacitance that the shunt adds to each side for differential signals, 18.7 fF at VSH = 0 and 8.7 fF at VSH = VDD, where its conductance is under 1 nS.

| VSH | g_sh | Gain below the maximum |
|---|---|---|
| 0 | 4.00 mS | 13.65 dB |
| 0.2 V | 2.67 mS | 10.99 dB |
| 0.4 V | 1.17 mS | 6.51 dB |
| 0.6 V | 0.174 mS | 1.34 dB |
| 0.7 V | 45.5 uS | 0.37 dB |
| 0.8 V | 11.1 uS | 0.09 dB |
| 0.9 V | 2.6 uS | 0.02 dB |
| VDD | under 1 nS | 0 |

The gain below the maximum is 20 log10(1 + 2 g_sh / G_out), with G_out at VSH = VDD from the next section. At tt the gain moves only for VSH under about 0.8 V, and VSH = VDD/2 lies within 0.02 dB of the maximum. This is the gain law that S3 describes, and the converter in the top cell is what will place the middle of VG in the middle of the range.

## Output node

For differential signals each output sees RL, the output conductance of one degenerated flat device, one boost or dummy device that carries current and one cross-coupled device, -gm3 and, at VSH = 0, 2 g_sh.

```
G_out(VDD) = 1/RL + gds_eff + gds_on + gds_cross - gm3
           = 2.0842 + 0.0908 + 0.2829 + 0.0071 - 0.3661 mS = 2.0989 mS,   R_out = 476.4 ohm
G_out(0)   = G_out(VDD) + 2 g_sh = 2.0989 + 8.0007 mS = 10.0996 mS,   R_out = 99.0 ohm
```

The gain range is the ratio of the two conductances, 20 log10(10.0996 / 2.0989) = 13.65 dB, because the shunt changes nothing else at DC.

At VSH = VDD, R_out is within 1 % of RL. Degeneration has taken most of the flat device's conductance off the output and the boost pair is smaller, while in the first core the devices took 26 % off RL. Against RL in parallel with the devices the cross-coupled pair's loop gain is gm3 / (G_out + gm3) = 0.149, well away from latching.

| Part of the output node | VSH = VDD | VSH = 0 |
|---|---|---|
| bench load | 100 fF | 100 fF |
| flat device, Cdd | 6.99 fF | 6.99 fF |
| boost and dummy devices, one on and one off, Cdd | 28.00 fF | 28.00 fF |
| cross-coupled pair, Cdd + Cgg + 2 Cgd | 6.75 fF | 6.75 fF |
| two RL units, output ends | 0.75 fF | 0.75 fF |
| shunt | 8.67 fF | 18.72 fF |
| total | 151.2 fF | 161.2 fF |

The cross-coupled pair puts one drain and one gate on each output. Its two gate-drain capacitances span the outputs and count twice for differential signals, hence the extra 2 Cgd. The gates of the flat, boost and dummy devices are driven nodes, so their Cgd counts once at the output, and their Miller effect is taken at the inputs. Wiring is left out.

```
f_out(VDD) = 2.0989 mS / (2 pi x 151.2 fF) = 2.21 GHz
f_out(0)   = 10.0996 mS / (2 pi x 161.2 fF) = 9.97 GHz
```

Without the shunt's 8.7 fF the pole at VSH = VDD would be 2.34 GHz. Both paths share the output pole, so it is how VSH reaches the boost. At 625 MHz the pole takes 0.33 dB at VSH = VDD and 0.02 dB at VSH = 0, which alone shifts the boost by 0.32 dB over VSH.

## Boost path

The boost gate carries Cin = Cgg + (1 + A) Cgd, with A the gain from the boost gate to its drain (R4). Above fp the gate follows the input, so at full boost-tail current A = (Gm_flat + gm_boost) R_out, and at zero boost-tail current only the flat path drives the drain and A = Gm_flat R_out. The divider and the output pole change this by about 1 % and are left out.

| Quantity | Zero, VSH = VDD | Full, VSH = VDD | Zero, VSH = 0 | Full, VSH = 0 |
|---|---|---|---|---|
| A | 0.72 | 3.04 | 0.15 | 0.63 |
| Cin = Cgg + (1 + A) Cgd | 33.7 fF | 63.7 fF | 29.7 fF | 46.3 fF |
| Cb / Cin | 34.6 | 18.3 | 39.3 | 25.2 |
| D = Cb / (Cb + Cin) | 0.972 (-0.25 dB) | 0.948 (-0.46 dB) | 0.975 (-0.22 dB) | 0.962 (-0.34 dB) |
| fp = 1 / (2 pi Rb (Cb + Cin)) | 213 MHz | 208 MHz | 213 MHz | 211 MHz |
| r = Ab D / Af | 0 | 3.04 | 0 | 3.08 |
| fz = fp / (1 + r) | none | 51.4 MHz | none | 51.6 MHz |

Here Ab = gm_boost R_out and Af = Gm_flat R_out, so r = gm_boost D / Gm_flat = 4.86 x 0.948 / 1.516 at VSH = VDD and R_out cancels. The boost path's high-pass is H(f) = (j f/fp) / (1 + j f/fp) (R5). The smaller boost pair carries about two thirds of the first core's gate capacitance, so Cb/Cin at full boost-tail current is 18.3, against 10.5 in the first core. The lighter Miller load at VSH = 0 raises D and r a little, which adds 0.08 dB to the boost there.

## Input node

The 100 ohm source resistance (Rs) works into the flat device's input capacitance and the Cb branch.

```
v_in / v_s = 1 / (1 + Rs Y_in)
Y_in = j w C_flat + 1 / (1/(j w Cb) + Rb / (1 + j w Rb Cin))
C_flat = 0.466 Cgs + Cgb + (1 + |A|) Cgd = 5.37 fF + 2.82 fF + (1 + |A|) 3.60 fF
```

|A| is the gain from a flat gate to its drain at that frequency, and 0.466 is the share of the gate voltage across the bootstrapped gate-source capacitance. At DC the Cb branch is open and nothing is lost. Above fp it looks like Rb, so the loss tends to 20 log10(Rb / (Rb + Rs)) = -1.29 dB. At 625 MHz, 1/(w Cb) = 218 ohm.

| At 625 MHz, VSH = VDD | Zero boost-tail current | Full boost-tail current |
|---|---|---|
| w Rb Cin | 0.083 | 0.156 |
| Cb branch impedance | 619 - j269 ohm | 609 - j313 ohm |
| C_flat (with \|A\|) | 14.3 fF (0.70) | 21.4 fF (2.67) |
| 1 + Rs Y_in | 1.136 + j0.065 | 1.130 + j0.075 |
| input loss | -1.12 dB | -1.08 dB |

At VSH = 0 the input loss at 625 MHz is -1.13 dB at zero and -1.10 dB at full boost-tail current.

## Predicted figures

The differential gain from the source is

```
gain(f) = A0 x (v_in / v_s) x (1 + r H(f)) / (1 + j f/f_out)
```

| Figure | VSH = VDD | VSH = 0 |
|---|---|---|
| DC gain | -2.82 dB | -16.47 dB |
| bandwidth at zero boost-tail current | 1573 MHz | about 6.8 GHz |
| output pole | 2.21 GHz | 9.97 GHz |
| boost at zero boost-tail current | -1.45 dB | -1.14 dB |
| boost at full boost-tail current | 10.29 dB | 10.66 dB |
| boost range | 11.74 dB | 11.80 dB |
| fz at full boost-tail current | 51.4 MHz | 51.6 MHz |
| output common mode | 1.417 V | 1.417 V |
| supply current | 1.60 mA | 1.60 mA |

- The DC gain is A0 = Gm_flat R_out, 1.516 mS x 476.4 ohm = 0.722 (-2.82 dB) at VSH = VDD and 1.516 mS x 99.0 ohm = 0.150 (-16.47 dB) at VSH = 0. The gain range is 13.65 dB. The boost path has no DC gain and the boost and dummy devices are alike, so the DC gain does not move with the boost setting. The mirrors' shortfall lowers gm and gds by a few percent, which is left out.
- The bandwidth at zero boost-tail current is where the input loss and the output pole together reach 3 dB. Near 1.6 GHz the input network loses 1.2 dB, which leaves 1.8 dB for the pole, so f = f_out x sqrt(10^0.18 - 1) = 0.717 x 2.21 GHz = 1.58 GHz. Solving the same expression exactly gives 1573 MHz. With 30 fF of output wiring per side, the plan's limit, the pole falls to 1.84 GHz and the bandwidth to 1317 MHz.
- At VSH = 0 the same expression puts the bandwidth near 6.8 GHz, where the source-node zero of the flat pair and the other parts that this calculation leaves out are no longer small. The smallest bandwidth over VSH is the one at VSH = VDD.
- At full boost-tail current and VSH = VDD, f/fp = 625/207.6 = 3.01 and |1 + r H| = |1 + j 3.01 x 4.04| / |1 + j 3.01| = 12.20 / 3.17 = 3.85, or 11.70 dB (1 + r is the limit, 12.13 dB). The output pole takes 0.33 dB at 625 MHz and the input 1.08 dB, so the boost is 10.29 dB. At VSH = 0 the same steps give 11.78 dB, 0.02 dB and 1.10 dB, and a boost of 10.66 dB.
- At zero boost-tail current r = 0, and the boost is only the loss at 625 MHz, 0.334 + 1.120 = 1.45 dB at VSH = VDD and 0.017 + 1.126 = 1.14 dB at VSH = 0, both negative.
- The boost range is 11.70 dB from the boost path plus 0.04 dB from the smaller input loss at full current, 11.74 dB at VSH = VDD, and 11.80 dB at VSH = 0.
- The boost shifts over VSH by 0.31 dB at zero and 0.38 dB at full boost-tail current. The output pole gives 0.32 dB of it, and at full current the lighter Miller load at VSH = 0 adds 0.08 dB through D and r, less 0.02 dB from the input loss.
- The output common mode is 1.8 V - 479.8 ohm x 798.1 uA = 1.417 V with the mirrors' currents (1.404 V at the design currents), at every VSH.
- The supply current is the sum of the tail currents, 2 x 397.7 + 729.0 + 71.9 uA = 1.60 mA in both settings and at every VSH. The bench's bias sources return through ground, so the diode currents do not reach VDD.

## Against the plan's budgets

The rows below are from lode-sizer architecture, section Budgets. The corner rows (tail node at ss, -40 C, 1.62 V, bandwidth at ss_hot_lowv, gain range at every corner and the worst compression over VSH) are for the corner runs, and this calculation gives their tt values only.

| Quantity | Budget | Hand calculation |
|---|---|---|
| Load drop | 0.40 V, about 0.19 V flat, 0.19 V boost or dummy and 0.02 V cross-coupled | 0.198 + 0.180 + 0.018 = 0.396 V at the design currents, 0.383 V with the mirrors' currents |
| Load current | about 1.7 mA | 1.65 mA, 1.60 mA with the mirrors' currents |
| Tail node at ss, -40 C, 1.62 V | at least 0.25 V | 0.491 V at tt, 0.439 V at the +/-200 mV peak |
| Af and Ab | Af about 1.0, Ab about 2.8 | 0.73 and 2.33 as gm RL, 0.72 and 2.32 as gm R_out |
| Boost ratio r at VC = VDD | 3 | 3.04 at VSH = VDD, 3.08 at VSH = 0 |
| gm3 RL | at most 0.2 | 0.176 |
| Output node C | 100 fF load plus devices, wiring from extraction | 151.2 fF at VSH = VDD and 161.2 fF at VSH = 0, without wiring |
| RL | about 380 to 480 ohm, picked by the sizing tool | 479.8 ohm, kept from the first core because the sizing tool is not built. The pole at tt is 2.21 GHz without wiring and 1.84 GHz with 30 fF per side, against 1.5 GHz. |
| Flat-pair compression at 400 mV peak-to-peak | at most 0.8 dB at schematic level, worst over VSH, at every corner | 0.06 dB for the pair alone at tt. The worst point over VSH is left to the large-signal bench. |
| Gain range from the output shunt | at least 8 dB at schematic level at every corner and crossing | 13.65 dB at tt |
| Bandwidth at ss_hot_lowv, schematic, drawn diffusion areas | at least 1.25 GHz | 1573 MHz at tt without wiring, 1317 MHz with 30 fF per side |
| Output wiring | at most 30 fF per side | not in this calculation |
| Boost-path pole fp | 150 to 250 MHz | 208 MHz at full and 213 MHz at zero boost-tail current |
| Cb | at least 10 Cin, with Miller | 18.3 Cin, divider -0.46 dB |
| Supply current at tt | at most 3.1 mA for the whole equalizer | 1.60 mA for the core |
