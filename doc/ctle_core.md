# Equalizer core, hand calculation and simulation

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

This note works the core out from the budgets in lode-sizer architecture (section Budgets), with the fixes of Design review of the plan (R1 to R5, and S1 to S4 in section Change after the first core), predicts the figures of the core bench at tt and holds them against simulation. The bench drives the inputs from an ideal differential source through 100 ohm per side, holds VCM and the input common mode at VDD - 0.40 V, loads each output with 100 fF, feeds the bias inputs from ideal current sources and drives VSH directly. Each of the two settings below is predicted at VSH = VDD and at VSH = 0.

| Setting | IBF | IBX | IBB | IBD |
|---|---|---|---|---|
| zero boost-tail current | 37.5 uA | 37.5 uA | 0 | 37.5 uA |
| full boost-tail current | 37.5 uA | 37.5 uA | 37.5 uA | 0 |

## Sizing by lode-sizer

The sizes in xschem/ctle_core.sch are now written by `lode-sizer size ctle` from the targets in designs/ctle.toml (sizing/ctle.md gives them with every prediction). The tool keeps the topology and bias units of the hand sizing below and solves the rest from the gm/ID tables and a characterisation of the kit's resistor and MIM capacitor.

- RL is the largest load in the plan's range whose core meets the bandwidth and output-pole targets at ss_hot_lowv, which is 22 bias units per side (484.4 ohm).
- The flat pair has the fewest fingers that leave its tail 0.25 V at ss, -40 C and 1.62 V.
- The boost pair is sized for r = 3 after the Cb divider and the cross-coupled pair for gm3 RL = 0.18.
- Cb is 15 times the Miller-loaded boost gate node with the last layout's gate wiring, and Rb puts fp at 200 MHz with that wiring.
- The shunt is sized for an 8 dB gain range at ss, -40 C, 1.62 V with high R.
- Rdeg is the shortest unit whose worst compression over VSH, solved on the tables' ID(VGS) curves in 25 mV steps at five corners and crossings, stays under 0.75 dB.

Every transistor comes out at its hand size. The passives move a little.

| Instance | Hand sizing (commit 92ee9e9) | lode-sizer |
|---|---|---|
| RLP1, RLP2, RLN1, RLN2 | L = 2.96 um, 479.8 ohm per side | L = 3.0 um, 484.4 ohm per side |
| RDEG | L = 1.83 um, 699.4 ohm | L = 1.85 um, 704.0 ohm |
| RBP, RBN | L = 1.5 um, 623.4 ohm | L = 1.36 um, 591.1 ohm |
| CBP, CBN | 24 um a side, 1166 fF | 24.5 um a side, 1215 fF |

The resistances and capacitances are at tt. The rest of this note, from section Choice of sizes on, is the hand calculation and the runs of the hand sizing at the commits it names.

The tool's model was also run at the hand sizes, with `make -C doc/calc sizing-model` at commit 230e2c8, and set against the hand calculation below and the schematic simulation at tt (section Comparison at tt, commit 92ee9e9).

| Figure | Tool's model | Hand calculation | Schematic simulation |
|---|---|---|---|
| Gm of the degenerated flat pair | 1.514 mS | 1.516 mS | |
| gm3 RL | 0.174 | 0.176 | |
| output pole, VSH = VDD | 2.21 GHz | 2.21 GHz | |
| DC gain, VSH = VDD and 0 | -2.81 dB, -16.67 dB | -2.82 dB, -16.47 dB | -2.84 dB, -16.71 dB |
| bandwidth at zero boost-tail current | 1590 MHz | 1573 MHz | 1564 MHz |
| bandwidth with 25.5 fF of output wiring per side | 1366 MHz | 1352 MHz (25.3 fF) | |
| fp and fz at full boost-tail current | 207.8 MHz, 51.8 MHz | 208 MHz, 51.4 MHz | |
| boost range, VSH = VDD | 11.67 dB | 11.74 dB | 11.64 dB |
| compression, worst over VSH, tt | 0.48 dB at 0.525 V | | 0.50 dB at 0.500 V |
| compression, worst over VSH, ff_cold_highv | 0.74 dB at 0.693 V | | 0.69 dB at 0.668 V |

The tables stop at a VSB of 0.6 V. At ff_cold_highv the tail nodes reach about 0.76 V at rest or at the largest input, and the model reads them at 0.6 V (sizing/ctle.md), which may be part of why it reads the compression there 0.04 to 0.05 dB over the schematic. The model's shunt conductance at VSH = 0 is 4.11 mS with the diffusion resistance of the schematic's nrs and nrd, against 4.00 mS in the hand calculation, which shunt.sp measured with both ends at 1.4 V instead of the output common mode of 1.417 V.

The check (`lode-sizer check ctle`) holds the tool's predictions to ngspice at tt only. At two more corners the tool-sized schematic was run once, with `signoff sim signoff/ctle.toml core large --schematic --corner ss_hot_lowv` and `signoff sim signoff/ctle.toml large --schematic --corner ff_cold_highv` at commit 034963b.

| Figure | Corner | Predicted | Schematic |
|---|---|---|---|
| bandwidth at zero boost-tail current, VSH = VDD | ss_hot_lowv | 1276 MHz | 1286 MHz |
| boost at zero and full boost-tail current | ss_hot_lowv | -1.58 dB, 10.14 dB | -1.57 dB, 10.12 dB |
| gain range | ss_hot_lowv | 12.37 dB | 12.32 dB |
| compression, worst over VSH | ss_hot_lowv | 0.42 dB at 0.374 V | 0.42 dB at 0.399 V |
| compression, worst over VSH | ff_cold_highv | 0.74 dB at 0.693 V | 0.70 dB at 0.668 V |

The tool-sized core after extraction, from `signoff run signoff/ctle.toml -v` at commit 34cf38d, whose sizes and layout are those of commit 230e2c8:

| Row | Limit | tt | ss_hot_lowv | ff_cold_highv | Predicted by the tool |
|---|---|---|---|---|---|
| core_bandwidth | at least 900 MHz | 1306 MHz | 1107 MHz | 1520 MHz | 1101 MHz at ss_hot_lowv with the last layout's wiring |
| core_boost_range | at least 8 dB | 11.68 dB | 11.64 dB | 11.49 dB | 11.68 dB at ss_hot_lowv with wiring |
| core_gain_range | at least 6 dB | 14.50 dB | 12.74 dB | 16.02 dB | 12.37 dB at ss_hot_lowv, schematic |
| core_boost_shift_vg | at most 1.5 dB | 0.55 dB | 0.77 dB | 0.39 dB | not predicted |
| input_compression | at most 1 dB | 0.53 dB | 0.43 dB | 0.72 dB | 0.74 dB at ff_cold_highv, schematic |

Against the hand-sized core (section Extracted core at the corners) the bandwidth at ss_hot_lowv fell from 1138 MHz to 1107 MHz, which the tool's 1101 MHz foresaw. Its RL is 1 % larger and the extraction holds 314.7 fF of wiring against 309.6 fF, in 4342.8 um^2. The fall was not broken down further. The other rows moved by 0.1 dB or less.

## Choice of sizes

The hand sizes were chosen before the sizing tool existed. The first core compressed 3.9 to 6.9 dB at 400 mV peak-to-peak after extraction (`signoff run signoff/ctle.toml` at commit d04f670). The new core degenerates the flat pair and sets the gain with the output shunt, which leaves every tail current alone. The sizes were chosen with a schematic-level sweep with drawn diffusion areas, doc/calc/sweep.py, over tt, ss_hot_lowv, ff_cold_highv and four crossings (ss at -40 C and 1.62 V with high and with low R and C, ff at 125 C and 1.62 V, ff at -40 C and 1.98 V with high R and C). It holds its own copy of the core's netlist with the schematic's sizes as the starting variant, and steps VSH in 50 mV for the compression. The figures below are from `make -C doc/calc sweep` at commit 066fc44. Its starting variant gives the same bandwidth, gain range and compression at tt as the core bench on the schematic (1563.5 MHz, 13.87 dB, 0.50 dB), and 0.686 dB against the bench's 0.692 dB at ff_cold_highv, where the bench's 25 mV steps land nearer the peak.

- Rdeg is one `res_high_po_1p41` unit of L = 1.83 um, about 700 ohm at tt. At 500 ohm the worst compression over VSH was 0.91 dB at ff_cold_highv (at VSH 0.69 V) and 1.00 dB at ff, -40 C and 1.98 V with high R, against the schematic target of 0.8 dB. At 700 ohm it is 0.69 dB and 0.74 dB there, for 1.55 dB less DC gain at tt (-2.84 dB against -1.29 dB).
- The flat pair has four fingers of 3.6 um. Two fingers were more linear (0.52 dB at ff_cold_highv), but they left the flat tail node at 0.21 V at ss, -40 C and 1.62 V, under the 0.25 V budget, and at 0.17 V at the +/-200 mV peak. Four fingers leave 0.27 V there, and 0.22 V at the peak.
- Each flat tail carries 11 units (412.5 uA) and the boost or dummy tail 20 units (375 uA per side). Moving a unit per side from the boost tail to the flat tails (12 and 18 units) left the worst compression at 0.69 dB and took 0.6 dB off the boost range, because near the shunt's threshold the shunt sets the compression.
- The boost and dummy pairs shrink to 28.8 um in eight fingers at their new current, which trades a little boost range for bandwidth (S2).
- The shunt is 24 um at L = 0.15 um. It gives a gain range of 8.79 dB at ss, -40 C and 1.62 V with high R, the weakest case, against the 8 dB target, where 22 um gives 8.34 dB. Eight fingers of 3 um compress less than four of 6 um (0.69 dB against 0.75 dB at ff_cold_highv) and cost no bandwidth (1322 MHz against 1318 MHz at ss_hot_lowv).

The cross-coupled pair, RL, Cb and Rb are those of the first core.

## Runs

Every number of the hand calculation is a pocket calculation or is read from one of five small decks in doc/calc. `make -C doc/calc` runs each deck in its own folder under build/calc with one thread and prints its results. The hand figures are from that command at commit 69c605f. The simulated figures are from commit 92ee9e9, and each section names the command that gave them. PDK_ROOT must be set, because each deck loads the tt models through `$PDK_ROOT` in its `.lib` line, which ngspice expands.

The Makefile gives every run the kit's own ngspice settings (`ngbehavior=hsa`), as the sign-off benches have. Without them ngspice bins a multi-finger device by its total width instead of its finger width.

| Deck | Contents |
|---|---|
| nfet_density.sp | gm/ID, VGS and terminal gm against current density for one finger of each pair size (3.6 um at L = 0.15 um, 1.2 um at L = 0.25 um), each at its own source voltage |
| pair_op.sp | `.op` of the flat, boost (on and off) and cross-coupled devices at their design currents, with gate and drain at 1.4 V |
| mirror.sp | the tail currents at their tail-node voltages and at the diode's VDS, the flat tail's output conductance and drain capacitance, and the leakage of the off boost tail |
| passives.sp | one RL unit, Rdeg, Rb and Cb from the kit models |
| shunt.sp | the shunt's conductance over VSH, and its differential load on each output at VSH = 0 and VSH = VDD |
| sweep.py | the sizing sweep of section Choice of sizes, run apart by `make -C doc/calc sweep` into build/calc/sweep |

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
| RL | about 380 to 480 ohm, picked by the sizing tool | 479.8 ohm in the hand sizing, kept from the first core. The tool picks 484.4 ohm (section Sizing by lode-sizer). The pole at tt is 2.21 GHz without wiring and 1.84 GHz with 30 fF per side, against 1.5 GHz. |
| Flat-pair compression at 400 mV peak-to-peak | at most 0.8 dB at schematic level, worst over VSH, at every corner | 0.06 dB for the pair alone at tt. The worst point over VSH is left to the large-signal bench. |
| Gain range from the output shunt | at least 8 dB at schematic level at every corner and crossing | 13.65 dB at tt |
| Bandwidth at ss_hot_lowv, schematic, drawn diffusion areas | at least 1.25 GHz | 1573 MHz at tt without wiring, 1317 MHz with 30 fF per side |
| Output wiring | at most 30 fF per side | not in this calculation |
| Boost-path pole fp | 150 to 250 MHz | 208 MHz at full and 213 MHz at zero boost-tail current |
| Cb | at least 10 Cin, with Miller | 18.3 Cin, divider -0.46 dB |
| Supply current at tt | at most 3.1 mA for the whole equalizer | 1.60 mA for the core |

## Comparison at tt

The schematic column is from `signoff sim signoff/ctle.toml core large --schematic` and the extracted column from `signoff sim signoff/ctle.toml core large`, both at commit 92ee9e9 and read at tt. The extraction holds capacitance only. The command's summary line leaves out the last nine figures of the core bench, so idd_ma and boost_full_min_db were read from the run logs of `signoff sim signoff/ctle.toml core --schematic` and `signoff sim signoff/ctle.toml core`, run again at the same commit, which printed every other figure unchanged. In the names, max is VSH = VDD and min is VSH = 0.

| Figure | Hand calculation | Schematic simulation | Extracted simulation |
|---|---|---|---|
| dc_gain_zero_max_db | -2.82 dB | -2.84 dB | -2.75 dB |
| dc_gain_zero_min_db | -16.47 dB | -16.71 dB | -17.23 dB |
| dc_gain_shift_db | 0 | 0.002 dB | 0.002 dB |
| gain_range_db | 13.65 dB | 13.87 dB | 14.48 dB |
| bw_zero_max_mhz | 1573 MHz | 1564 MHz | 1346 MHz |
| bw_zero_min_mhz | about 6800 MHz | 10090 MHz | 9378 MHz |
| boost_zero_max_db | -1.45 dB | -1.43 dB | -1.55 dB |
| boost_zero_min_db | -1.14 dB | -1.10 dB | -1.09 dB |
| boost_full_max_db | 10.29 dB | 10.21 dB | 10.10 dB |
| boost_full_min_db | 10.66 dB | 10.62 dB | 10.64 dB |
| boost_range_db | 11.74 dB | 11.64 dB | 11.65 dB |
| boost_shift_vsh_db | 0.38 dB | 0.41 dB | 0.54 dB |
| vsh_mid_v | about 0.39 V | 0.405 V | 0.398 V |
| vocm_v | 1.417 V | 1.417 V | 1.417 V |
| idd_ma | 1.60 mA | 1.60 mA | 1.60 mA |
| compression_max_gain_db | 0.06 dB, flat pair alone | 0.20 dB | 0.21 dB |
| compression_min_gain_db | 0.06 dB, flat pair alone | 0.078 dB | 0.079 dB |
| compression_db, worst over VSH | not predicted | 0.50 dB at 0.500 V | 0.52 dB at 0.500 V |

The hand value of vsh_mid_v is read from the shunt table in section Output shunt. The bench bisects for the VSH whose DC gain lies halfway in dB between the two ends, 6.83 dB under the maximum in the hand calculation, which asks for g_sh = 1.25 mS and falls between the table's rows at 0.2 V and 0.4 V.

A simulated figure that differs from the hand calculation by more than 20 % (for a figure in dB, a linear ratio outside 0.8 to 1.2) is a miss. There are two, both the bandwidth at VSH = 0:

- bw_zero_min_mhz, schematic: 10090 MHz against about 6800 MHz, a ratio of 1.48.
- bw_zero_min_mhz, extracted: 9378 MHz against about 6800 MHz, a ratio of 1.38.

The hand expression was set up around an output pole near 2 GHz and does not hold near 10 GHz. The flat pair's source-node zero at 10.8 GHz, which it leaves out, lifts the gain by 1.1 dB at 6.8 GHz. With that zero put in, the same expression gives 13.0 GHz, above both runs, so the parts that are still left out (the feed-forward through the gate-drain capacitances among them) take off the rest. The row core_bandwidth takes the smallest bandwidth over VSH, which lies at VSH = VDD, and there the schematic is within 1 % of the hand calculation.

The schematic's DC gains lie within 0.25 dB and its boosts within 0.1 dB of the hand figures. The extracted bandwidth at VSH = VDD is 14 % under the hand figure, which holds no wiring, and the extracted boost shift is 0.16 dB over it. Both are the output wiring (see Extraction).

Capacitance-only extraction should leave the DC gain alone, but the extracted core is 0.08 dB above the schematic at VSH = VDD and 0.52 dB below it at VSH = 0. The extracted devices carry no nrd and nrs, which the schematic sets to 0.29/W. With those two parameters taken out of the schematic netlist (a one-off edit of build/netlist/ctle_core.spice, run by `signoff sim signoff/ctle.toml core --schematic` at commit 92ee9e9), the schematic gives -2.755 dB, -17.234 dB and a gain range of 14.479 dB at tt, the extracted figures to the third decimal. Most of the difference lies at VSH = 0, where the shunt sets the gain, so the extracted gain range is 0.6 dB larger than the schematic's for want of diffusion resistance.

The hand figure for compression covers the flat pair alone. By the rule the ends of VSH are not misses, but at VSH = VDD the core compresses more than three times as much as the pair. The likely cause is the cross-coupled pair. At the peaks about 145 mV lies between its gates, a good part of its linear range at 37.5 uA per side. In square law its secant transconductance there is about 7 % under the small-signal value, which alone would take about 0.1 dB off the gain, most of the 0.14 dB between the core and the pair. At VSH = 0 the output swing is a fifth as large, and the core compresses little more than the pair.

## Extraction

`signoff run signoff/ctle.toml -v` at commit 92ee9e9 reports 309.6 fF and no resistors of wiring in `ctle_core`, because the sign-off extracts capacitance only, and a cell area of 4270.7 um^2. The first layout had 382.6 fF and 5604.8 um^2. After that run, `python3 layout/wiring.py build/signoff/ctle/netlists/ctle_core.spice` splits the wiring on each differential pair into the part to other nets and the part between the two sides. For differential signals the part between the sides counts twice, so the per-side figure is the first plus twice the second.

| Pair | To other nets | Between the sides | Per side, differential | First layout, per side |
|---|---|---|---|---|
| OUTP, OUTN | 16.90 fF, 17.33 fF | 4.07 fF | 25.03 fF, 25.47 fF | 58 to 60 fF |
| INP, INN | 17.25 fF, 15.79 fF | 1.77 fF | 20.79 fF, 19.32 fF | about 30 fF |
| GBP, GBN | 10.70 fF, 7.17 fF | 2.36 fF | 15.42 fF, 11.88 fF | about 32 fF |
| SFP, SFN | 11.65 fF, 12.49 fF | 1.24 fF | 14.14 fF, 14.98 fF | no such node |

The first layout's figures are from `signoff run signoff/ctle.toml` at commit 2dda967. The worse output carries 25.5 fF against the target of 30 fF, under half of the first layout's load, and the coupling between OUTP and OUTN fell from 11.6 fF to 4.07 fF. Each input also has 51.4 fF (INP) or 51.2 fF (INN) to its boost gate, in parallel with Cb, which the script leaves out of the per-side figures.

The output wiring, 25.3 fF per side on average, raises the output node at VSH = VDD from 151.2 fF to 176.5 fF and moves f_out from 2.21 GHz to 1.89 GHz (at VSH = 0 from 9.97 GHz to 8.62 GHz). Put into the hand calculation, it takes the bandwidth at zero boost-tail current from 1573 MHz to 1352 MHz, a factor of 0.859, against 1564 MHz to 1346 MHz (0.861) between the schematic and extracted runs at tt. The input and gate wiring move the hand figure by 0.2 %, to 1354 MHz. The source wiring moves the flat pair's source-node zero from 10.8 GHz to 8.0 GHz, which the hand calculation still leaves out.

With all of the wiring, the hand calculation gives -1.56 dB, 10.16 dB and 11.72 dB for the boost at zero and full boost-tail current and the boost range at VSH = VDD, against -1.55 dB, 10.10 dB and 11.65 dB extracted. Its boost shift over VSH becomes 0.48 dB against 0.54 dB extracted. The wiring lowers the output pole more at VSH = VDD than at VSH = 0, which is why the shift grows with extraction.

The gate wiring loads the Cb divider. With 15.4 fF more on GBP and 51.4 fF more across Cb, Cb/Cin at full boost-tail current and VSH = VDD falls from 18.3 to 15.4, D from -0.46 dB to -0.55 dB and fp from 208 MHz to 197 MHz, which puts fz at 49 MHz. GBN, with less wiring, has 16.1. The first layout's gate wiring had taken the first core to 8.5.

## Extracted core at the corners

The row figures are from the sign-off, `signoff run signoff/ctle.toml -v` at commit 92ee9e9, which extracts the core and runs both benches at tt, ss_hot_lowv and ff_cold_highv. The schematic column is from `signoff sim signoff/ctle.toml core large --schematic` at the same commit. Every row holds.

| Row | Limit | tt | ss_hot_lowv | ff_cold_highv | Margin, extracted | Worst, schematic |
|---|---|---|---|---|---|---|
| core_bandwidth | at least 900 MHz | 1346 MHz | 1138 MHz | 1572 MHz | 238 MHz (26 %) at ss_hot_lowv | 1322 MHz at ss_hot_lowv |
| core_boost_range | at least 8 dB | 11.65 dB | 11.61 dB | 11.46 dB | 3.46 dB at ff_cold_highv | 11.38 dB at ff_cold_highv |
| core_gain_range | at least 6 dB | 14.48 dB | 12.75 dB | 15.98 dB | 6.75 dB at ss_hot_lowv | 12.32 dB at ss_hot_lowv |
| core_boost_shift_vg | at most 1.5 dB | 0.54 dB | 0.76 dB | 0.39 dB | 0.74 dB at ss_hot_lowv | 0.58 dB at ss_hot_lowv |
| input_compression | at most 1 dB | 0.52 dB | 0.43 dB | 0.72 dB | 0.28 dB at ff_cold_highv | 0.69 dB at ff_cold_highv |

The per-setting figures below are from `signoff sim signoff/ctle.toml core large` at commit 92ee9e9, which gives the same row figures as the sign-off. idd_ma and boost_full_min_db are from the run logs of `signoff sim signoff/ctle.toml core`, as at tt.

| Figure | tt | ss_hot_lowv | ff_cold_highv |
|---|---|---|---|
| dc_gain_zero_max_db | -2.75 dB | -2.41 dB | -2.88 dB |
| dc_gain_zero_min_db | -17.23 dB | -15.16 dB | -18.86 dB |
| vsh_mid_v | 0.398 V | 0.325 V | 0.524 V |
| bw_zero_max_mhz | 1346 MHz | 1138 MHz | 1572 MHz |
| bw_zero_mid_mhz | 3090 MHz | 2382 MHz | 3888 MHz |
| bw_zero_min_mhz | 9378 MHz | 6432 MHz | 12617 MHz |
| boost_zero_max_db | -1.55 dB | -1.67 dB | -1.49 dB |
| boost_zero_min_db | -1.09 dB | -0.99 dB | -1.18 dB |
| boost_full_max_db | 10.10 dB | 9.94 dB | 9.98 dB |
| boost_full_min_db | 10.64 dB | 10.69 dB | 10.37 dB |
| vocm_v | 1.417 V | 1.183 V | 1.649 V |
| idd_ma | 1.60 mA | 1.54 mA | 1.63 mA |

- The bandwidth is smallest at VSH = VDD at every corner, and extraction takes it to 0.86 of the schematic's at all three corners, against 0.76 on the first core.
- The plan's schematic target for the bandwidth, 1.25 GHz at ss_hot_lowv with drawn areas, is met by 72 MHz.
- The boost range is smallest at VSH = VDD at every corner.
- The gain range is smallest at ss_hot_lowv, where the shunt has the least gate drive, and the boost shift is largest there, where the output pole is lowest.
- The supply current of the extracted core differs from the schematic's by -1.1 % at ss_hot_lowv and +1.6 % at ff_cold_highv (1.56 mA and 1.61 mA on the schematic), though the two agree at tt. The missing nrd and nrs do not account for it, because the schematic without them (the one-off run under Comparison at tt) draws the schematic's current at both corners. The cause is not known.

## Large-signal compression

The large bench sweeps VSH from 0 to VDD in equal steps of at most 25 mV (72 steps at 1.8 V, 65 at 1.62 V, 80 at 1.98 V). At each point it compares the secant gain between -200 mV and +200 mV of differential input with the gain of a 1 kHz `.ac`. The corners are from `signoff sim signoff/ctle.toml core large --schematic` and `signoff sim signoff/ctle.toml core large`, and the two crossings from the runs listed under Corner crossings, all at commit 92ee9e9.

| Corner | Worst, schematic | Worst, extracted | VSH = VDD, schematic and extracted | VSH = 0, schematic and extracted | vsh_mid_v, extracted |
|---|---|---|---|---|---|
| tt | 0.50 dB at 0.500 V | 0.52 dB at 0.500 V | 0.20 dB, 0.21 dB | 0.078 dB, 0.079 dB | 0.398 V |
| ss_hot_lowv | 0.42 dB at 0.399 V | 0.43 dB at 0.399 V | 0.16 dB, 0.17 dB | 0.112 dB, 0.117 dB | 0.325 V |
| ff_cold_highv | 0.69 dB at 0.668 V | 0.72 dB at 0.668 V | 0.27 dB, 0.28 dB | 0.076 dB, 0.067 dB | 0.524 V |
| ss, -40 C, 1.62 V | 0.66 dB at 0.150 V | 0.68 dB at 0.150 V | 0.29 dB, 0.31 dB | 0.30 dB, 0.31 dB | 0.122 V |
| ff, 125 C, 1.62 V | 0.42 dB at 0.648 V | 0.43 dB at 0.623 V | 0.18 dB, 0.18 dB | 0.094 dB, 0.090 dB | 0.476 V |

The worst point lies 0.03 V to 0.16 V above the mid-range VSH at every corner and crossing, near the shunt's threshold, where its conductance rises steeply with the voltage across it (S1). The ends of the sweep compress 0.07 dB to 0.31 dB, so a bench that visited only the ends would have read less than half the worst figure. Extraction adds 0.01 dB to 0.03 dB to the worst point.

The worst schematic figure is 0.69 dB at ff_cold_highv, 0.11 dB under the plan's schematic target of 0.8 dB, and the ss crossing at -40 C gives 0.66 dB. The sizing sweep, with 50 mV steps, had 0.69 dB at ff_cold_highv and 0.74 dB at ff, -40 C and 1.98 V with high R for this Rdeg (section Choice of sizes). After extraction the worst is 0.72 dB against the row's 1 dB. At the cold ss crossing the lowest gain is only -10.7 dB on the schematic, so the output swing at VSH = 0 stays large and that end compresses as much as the VSH = VDD end.

### Flat tail headroom

The large bench also prints flat_tail_min_v, the lowest of the two flat source nodes SFP and SFN over the +/-200 mV points of the whole VSH sweep, which is the headroom left to the flat tail mirrors at the largest input. The figures below are from the same commands at commit 23e3de0, which added the figure to the bench.

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 0.443 V | 0.445 V |
| ss_hot_lowv | 0.270 V | 0.271 V |
| ff_cold_highv | 0.642 V | 0.644 V |
| ss, -40 C, 1.62 V | 0.224 V | 0.225 V |
| ff, 125 C, 1.62 V | 0.357 V | 0.360 V |

At tt the hand calculation puts the lower source at 0.439 V at the peak (section Degenerated flat pair), 1 % under the bench. At ss, -40 C and 1.62 V the node sits at 0.273 V at rest on the schematic (the sizing sweep of section Choice of sizes), which meets the plan's budget of 0.25 V, and falls to 0.225 V at the 200 mV peak. The compression at that crossing, 0.68 dB extracted, includes whatever the tail loses there.

## Corner crossings

Two crossings were run once each, outside CI and outside the sign-off, each on the extracted core and with `--schematic`:

- ss at -40 C and 1.62 V with high R and C: `signoff sim signoff/ctle.toml core large --corner ss_hot_lowv --at temp=-40`
- ff at 125 C and 1.62 V with low R and C: `signoff sim signoff/ctle.toml core large --corner ff_cold_highv --at temp=125 --at vdd=1.62`

| Row | Limit | ss, -40 C, 1.62 V, schematic | extracted | ff, 125 C, 1.62 V, schematic | extracted |
|---|---|---|---|---|---|
| core_bandwidth | at least 900 MHz | 1370 MHz | 1179 MHz | 1750 MHz | 1508 MHz |
| core_boost_range | at least 8 dB | 12.50 dB | 12.45 dB | 10.25 dB | 10.31 dB |
| core_gain_range | at least 6 dB | 8.79 dB | 9.13 dB | 13.23 dB | 13.81 dB |
| core_boost_shift_vg | at most 1.5 dB | 0.48 dB | 0.64 dB | 0.31 dB | 0.41 dB |
| input_compression | at most 1 dB | 0.66 dB | 0.68 dB | 0.42 dB | 0.43 dB |
| vsh_mid_v | | 0.120 V | 0.122 V | 0.487 V | 0.476 V |

Every row holds at both crossings. The gain range at ss, -40 C and 1.62 V is the smallest of all runs, 8.79 dB on the schematic against the plan's schematic target of 8 dB, as the sizing sweep had found. The ff crossing at 125 C and 1.62 V has the smallest boost range, 10.25 dB on the schematic, which leaves 2.25 dB over the row.

## Wire resistance

`signoff sim signoff/ctle.toml core -D parasitics=rc --out build/signoff/rc_core` at commit 92ee9e9 extracts the core with wire and contact resistance as well (10115 resistors) and runs the core bench at the three corners. The large bench with this netlist takes about half an hour a corner, so it was run at ff_cold_highv only, the corner with the worst compression: `signoff sim signoff/ctle.toml large --corner ff_cold_highv -D parasitics=rc --out build/signoff/rc_large`, on a clone at commit 81d0f09 with the parasitics variable that commit 92ee9e9 added, whose layout, netlist and benches equal those of 92ee9e9. It gives 0.63 dB at VSH = 0.668 V against 0.72 dB with capacitance only, 0.25 dB at VSH = VDD and 0.063 dB at VSH = 0. The large bench was not run with wire resistance at the other corners.

| Figure | tt, C only | tt, RC | ss_hot_lowv, C only | ss_hot_lowv, RC | ff_cold_highv, C only | ff_cold_highv, RC |
|---|---|---|---|---|---|---|
| core_bandwidth | 1346 MHz | 1284 MHz | 1138 MHz | 1095 MHz | 1572 MHz | 1487 MHz |
| core_gain_range | 14.48 dB | 13.27 dB | 12.75 dB | 12.00 dB | 15.98 dB | 14.16 dB |
| core_boost_shift_vg | 0.54 dB | 0.60 dB | 0.76 dB | 0.82 dB | 0.39 dB | 0.44 dB |
| core_boost_range | 11.65 dB | 11.69 dB | 11.61 dB | 11.62 dB | 11.46 dB | 11.53 dB |
| dc_gain_zero_max_db | -2.75 dB | -3.13 dB | -2.41 dB | -2.71 dB | -2.88 dB | -3.32 dB |
| dc_gain_zero_min_db | -17.23 dB | -16.40 dB | -15.16 dB | -14.72 dB | -18.86 dB | -17.49 dB |

The four core rows still hold with wire resistance, and the bandwidth keeps 195 MHz of margin at ss_hot_lowv. The resistance takes 3.8 % to 5.4 % off the bandwidth. The DC gain at VSH = VDD falls by 0.30 dB to 0.45 dB, likely because the resistance of the shortened source stripes adds to the flat pair's degeneration. The DC gain at VSH = 0 rises by 0.44 dB to 1.37 dB, likely because the resistance of the shunt's shortened stripes lies in series with its channel. The gain range therefore drops by 0.7 dB to 1.8 dB, to 13.27 dB at tt, which is under the schematic's 13.87 dB. The sign-off's core_gain_range, from capacitance-only extraction without diffusion resistance, is thus about 0.75 dB more than the RC run gives at ss_hot_lowv.

## Layout

![Layout of ctle_core](figures/ctle_core_layout.png)

The picture is made by `make figures`, which renders the GDS with layout/render_png.py in KLayout.

The generator, layout/ctle_core.tcl, takes every W, L and nf from the sizing record sizing/ctle.json, so a new sizing gives a new layout without edits. It reads the schematic's netlist for the ports and device models, and stops if the netlist gives an instance another size than the record (by more than 1e-6 um), because LVS compares the layout with the netlist.

The generator is meant to draw any sizing within the ranges below. tests/test_layout_generator.py builds both ends of the ranges and the mixes that once broke the drawing, and checks that Magic finds no DRC error.

| Devices | Fingers | Finger width, length |
|---|---|---|
| XM1P, XM1N | 2 to 8, even | 3.6 um, 0.15 um |
| XM2P, XM2N, XM4P, XM4N | 4 to 12, even | 3.6 um, 0.15 um |
| XM3P, XM3N | 2 or 4 | 1.2 um, 0.25 um |
| XMTFP, XMTFN | 8 to 14 | 4 um, 0.5 um |
| XMTB, XMTD | 16 to 24 | 4 um, 0.5 um |
| XMTX | 2 to 4 | 4 um, 0.5 um |
| XMDF, XMDB, XMDD, XMDX | 1 | 4 um, 0.5 um |
| XMSH | 4 to 12, even | 3 um, 0.15 um |

The RL units range from 2.4 to 3.4 um in length, Rdeg and Rb from 0.8 to 2.5 um, and each Cb from 18 to 30 um a side.

The four pairs (flat, boost, dummy and cross-coupled) are placed in one horizontal line. Each pair is laid out ABBA with dummy fingers at both ends and has its own p+ guard ring. The cross-coupled pair is drawn in single-finger units, as ABBA ABBA when it has four fingers a side. The OUTP and OUTN metal2 tracks run straight along the line, with each pair's source track between them. The flat pair's ring also holds, below the pair, the diode XMDF, the tails XMTFP and XMTFN and Rdeg between them, with Rdeg's heads on the SFP and SFN tracks. The boost, dummy and cross-coupled tails share a ring of their own below the line, so no output track passes over a tail row. The shunt is placed at the right end of the line in its own n-well, with an n-tap ring to VDD. The RL units above it are ordered dummy, N, P, P, N, dummy as a common centroid and drop straight onto the output tracks. Rb is placed above the boost row and the two Cb capacitors above everything.

The metal1 on the transistor stripes is shortened, the drains by about 20 % at their track's end, the sources by 30 % about the centre and the shunt's stripes by 35 %. This halves the drain-to-source coupling and the shunt's coupling between OUTP and OUTN, at the cost of local-interconnect resistance that only the RC extraction sees (section Wire resistance).
