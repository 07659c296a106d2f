# Equalizer top cell, bias and power-down

The top cell `ctle` holds the core `ctle_core` (Equalizer core, hand calculation and simulation) and its bias cell `ctle_bias`. The bias cell makes the four unit currents that the core's tail mirrors take (IBF, IBB, IBD, IBX), the common mode of the boost gates (VCM) and the shunt gate (VSH), from the control pins VC and VG, and it switches everything off when PD is high.

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, ground and substrate |
| INP, INN | input | common mode VDD - 0.40 V |
| OUTP, OUTN | output | common mode VDD - 0.40 V at tt, 100 fF load each |
| VC | input | boost, 0 for the least and VDD for the most |
| VG | input | gain, 0 for the least and VDD for the most |
| PD | input | power-down, high is off |

The bias is sized by hand. lode-sizer sizes the core only. The schematic is xschem/ctle_bias.sch, drawn from the netlist that the design runs used (tests/cases/ctle_bias_reference.spice, which the schematic's netlist is held to device by device in tests/test_bias_schematic.py).

## Reference and start-up

A beta multiplier sets the unit current. MNA (4/0.5 um) is the diode and MNB (four such fingers) carries RS, one `res_high_po_1p41` unit of L = 9.1 um (2374 ohm at tt), in its source. The pfet mirror MPA/MPB and every pfet output of the unit are five fingers of 4/0.5 um, so each output is one unit. In square law the loop sets gm(MNA) RS = 2 (1 - 1/sqrt(4)) = 1, and the core's pairs, which mirror the same current in the same kind of device, follow 1/R as the load resistors do.

The devices sit in moderate inversion, so the product comes out lower, but it holds its value over the corners. The figures are from one `.op` at VC = VG = VDD/2 of the schematic netlist with the corner's models, before the sign-off benches existed.

| Corner | Unit current | gm(MNA) | RS | gm(MNA) RS |
|---|---|---|---|---|
| tt | 37.75 uA | 361.9 uS | 2374 ohm | 0.859 |
| ss_hot_lowv | 38.49 uA | 302.4 uS | 2828 ohm | 0.855 |
| ff_cold_highv | 38.39 uA | 439.1 uS | 1991 ohm | 0.874 |
| ff, 125 C, 1.98 V, low R | 61.68 uA | 398.0 uS | 2158 ohm | 0.859 |

The last row is the case of design review R8. The current is 1.63 times that at tt, as the plan expected (about 1.6), because it goes as 1/(mu R^2).

The start-up injects current into NG from VDD through MS1 while SU is high. MS3 (pfet 0.42/1 um, on while PD is low) pulls SU up, and MS2, a unit nfet on NG, pulls it down once the reference runs, which turns MS1 off. The first version took MS1's current out of PG. The design review of the change (doc/design_review.rst) found that this held the reference in a second state at sf, -40 C and 1.62 V, with PG and NG tied together and 0.8 uA flowing, and the cell never woke. With MS1 fed from VDD the same case wakes in about 60 ns.

## Power-down

PD high stops every current path. PDB, its inverse, drives the pfet switches.

- PG is pulled to VDD and NG to VSS, which stops the reference and every mirror.
- MS4 holds SU low, so the start-up cannot restart the reference.
- IBF, IBX, IBB and IBD, the converter diodes DA and DB and the VG pair's sources SGA and SGB are pulled to VSS. Without the last two the pd bench's operating point had no solution at ff, -40 C and 1.98 V (design review of the change, F3).
- The VC converter's pfet mirrors take their supply through MSQ, which PD opens, and their gates are pulled to VSS. The lvt mirrors leak about 0.4 uA at fs, 125 C and 1.98 V when their supply stays on.
- The two reference dividers open their series switch (MSWC, MSWG), and so does the shunt-gate divider (MSWT). The VC and VG pins then see only gates, so the loops of the next release can hold them on their filter capacitors, and no converter conducts whatever VC and VG are (R9).
- VSH is pulled to VDD, so the shunt is off and carries nothing with both outputs at VDD.

Every pfet in the bias has L of at least 0.35 um, except MREP, which must match the shunt (L = 0.15 um). In power-down its source VOR and its drain VT1 both rise to VDD, because its resistor leg is open, so it has no voltage across it, which is the reason the plan gives for the shunt.

## Common-mode replicas

VCM, the boost-gate bias, is two strings of eleven load units (`res_high_po_1p41`, L = 3 um, 968.8 ohm at tt) from VDD, sunk by two nfet units. Each string carries one unit, so it drops 11 x 968.8 ohm x 37.5 uA = 0.400 V, as the loads drop 22 units through 484.4 ohm. Two strings halve the node's resistance, which charges the 2.4 pF of the two Cb through Rb in wake. The `.op` above gives VCM = 1.384 V at tt, 16 mV under the calculation, because the sink at 1.38 V of drain voltage carries a few percent more than the diode it mirrors.

VOR, the replica of the output common mode for the shunt-gate converter, is one string of ten units sunk by one unit plus the replica current of MREP, about 4 uA at tt. The `.op` gives 1.399 V at tt against the output common mode of 1.417 V.

## VC converter

An nfet_01v8_lvt pair compares VC with 2/3 VDD from a switched divider of `res_xhigh_po_0p35`. Its common tail is one unit, and RCA and RCB (`res_high_po_1p41`, L = 16 um) degenerate it. The VC side's drain current goes through a pfet_01v8_lvt mirror to IBB (boost tail) and the other side's to IBD (dummy tail), so IBB + IBD is one unit at every VC and the load current does not move. At VC = 0 the boost tail is off, and at VC = VDD the dummy tail is off.

The pair is lvt because at ss, -40 C and 1.62 V an nfet_01v8 at 2/3 VDD leaves its tail under 0.1 V, and the mirrors are lvt because the pfet_01v8 threshold of about 1.1 V there would pull their gates under the pair's sources.

## VG converter and the gain law

The plan's converter set the replica's current from VG. A constant-gm current does not scale with the overdrive that the shunt has at VSH = 0, which grows from about 0.7 V at ss_hot_lowv to 1.0 V at ff_cold_highv, so VG = VDD/2 landed between 0.10 and 0.47 of the gain range in dB over the corners, or between 0.46 and 0.84 with a larger replica. The converter built here takes the overdrive as a fraction of what is available.

- MREP, a pfet_01v8 of 1/0.15 um like the shunt's fingers, has its source at VOR and its gate and drain at VT1, which therefore sits near VOR - |Vt| of the shunt.
- VSH is the tap of RT1 (L = 10 um) and RT2 (L = 22 um), `res_xhigh_po_0p35`, from VT1 to VSS. With no steering the shunt's overdrive is then a fixed fraction, about 0.3, of (VOR - |Vt|).
- VG steers current into the tap through a pfet_01v8_lvt pair against VDD/2, with split tails of two fingers (15 uA at tt) and RGS (`res_xhigh_po_0p35`, L = 8.3 um) between the sources. The VG side's current is mirrored to sink from VSH, which lowers the gain, and the other side's is mirrored twice to source into VSH. At VG = VDD/2 the two cancel.

At VG = 0 VSH falls to about 0.1 V, where the shunt is fully on, and at VG = VDD it rises to VT1, where the shunt is off. The own rows vg_mid_position_min and vg_mid_position_max hold VG = VDD/2 in the middle third of the gain range in dB at every corner (S3).

The top quarter to third of the VG range sits within 0.1 dB of the highest gain, because the upward steering drives VSH past VT1 before VG reaches VDD (design review of the change, F6). Limiting the upward current alone moved the middle of the law off VDD/2, so the law was left as it is.

## Results

RESULTS_PLACEHOLDER

## Layout

![Layout of ctle](figures/ctle_layout.png)

The bias cell is drawn by layout/ctle_bias.tcl from the schematic's netlist and placed under the core by layout/ctle.tcl. Its resistors stand in one kit array with a shorted dummy at each end, tied to VSS. A floating dummy left a node that no operating point could solve, and every bench on the extracted netlist fell back to ngspice's transient start. The nfets stand in one row and the pfets in one n-well, with p-tap strips under the nfet rows for the latch-up rule. The seven links between the cells run on metal3 in a channel between them, and VSH stays clear of the output tracks.
