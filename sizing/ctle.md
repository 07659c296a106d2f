# Sizing of the equalizer core

Written by `lode-sizer size ctle` (lode-sizer 0.1.0 size ctle) from designs/ctle.toml and the gm/ID tables ff_-40, ss_-40, ss_125, tt_27. Every figure below is a prediction of the tool. The devices are predicted at tt with ideal bias currents, as the core bench drives them.

## Sizes

| Instance | Model | W (um) | L (um) | nf |
|---|---|---|---|---|
| M1P | nfet_01v8 | 14.4 | 0.15 | 4 |
| M1N | nfet_01v8 | 14.4 | 0.15 | 4 |
| M2P | nfet_01v8 | 28.8 | 0.15 | 8 |
| M2N | nfet_01v8 | 28.8 | 0.15 | 8 |
| M4P | nfet_01v8 | 28.8 | 0.15 | 8 |
| M4N | nfet_01v8 | 28.8 | 0.15 | 8 |
| M3P | nfet_01v8 | 2.4 | 0.25 | 2 |
| M3N | nfet_01v8 | 2.4 | 0.25 | 2 |
| MTFP | nfet_01v8 | 44.0 | 0.5 | 11 |
| MTFN | nfet_01v8 | 44.0 | 0.5 | 11 |
| MTB | nfet_01v8 | 80.0 | 0.5 | 20 |
| MTD | nfet_01v8 | 80.0 | 0.5 | 20 |
| MTX | nfet_01v8 | 8.0 | 0.5 | 2 |
| MDF | nfet_01v8 | 4.0 | 0.5 | 1 |
| MDB | nfet_01v8 | 4.0 | 0.5 | 1 |
| MDD | nfet_01v8 | 4.0 | 0.5 | 1 |
| MDX | nfet_01v8 | 4.0 | 0.5 | 1 |
| MSH | pfet_01v8 | 24.0 | 0.15 | 8 |
| RLP1 | res_high_po_1p41 |  | 3.0 |  |
| RLP2 | res_high_po_1p41 |  | 3.0 |  |
| RLN1 | res_high_po_1p41 |  | 3.0 |  |
| RLN2 | res_high_po_1p41 |  | 3.0 |  |
| RDEG | res_high_po_1p41 |  | 1.85 |  |
| RBP | res_high_po_1p41 |  | 1.36 |  |
| RBN | res_high_po_1p41 |  | 1.36 |  |
| CBP | cap_mim_m3_1 | 24.5 | 24.5 |  |
| CBN | cap_mim_m3_1 | 24.5 | 24.5 |  |

RL is 484.4 ohm per side, Rdeg 704.0 ohm, Rb 591.1 ohm and Cb 1215.2 fF at tt. Each side carries 22 bias units (11 in each flat tail, 20 in the boost or dummy tail and 2 in the cross-coupled tail). The widths settled to 1 % in 4 iterations.

## Predicted operating points at tt

| Instance | Role | Setting | ID | gm | gm/ID | VGS | VDS | VSB |
|---|---|---|---|---|---|---|---|---|
| M1P | flat | zero | 397.7 uA | 3.986 mS | 10.02 | 0.907 V | 0.920 V | 0.493 V |
| M1N | flat | zero | 397.7 uA | 3.986 mS | 10.02 | 0.907 V | 0.920 V | 0.493 V |
| M2P | boost | full | 364.5 uA | 4.919 mS | 13.49 | 0.848 V | 0.862 V | 0.552 V |
| M2N | boost | full | 364.5 uA | 4.919 mS | 13.49 | 0.848 V | 0.862 V | 0.552 V |
| M4P | dummy | zero | 364.5 uA | 4.919 mS | 13.49 | 0.848 V | 0.862 V | 0.552 V |
| M4N | dummy | zero | 364.5 uA | 4.919 mS | 13.49 | 0.848 V | 0.862 V | 0.552 V |
| M3P | cross | zero | 36.03 uA | 371.2 uS | 10.30 | 0.943 V | 0.943 V | 0.470 V |
| M3N | cross | zero | 36.03 uA | 371.2 uS | 10.30 | 0.943 V | 0.943 V | 0.470 V |
| MTFP | flat_tail | zero | 397.7 uA | 3.863 mS | 9.71 | 0.809 V | 0.493 V | 0.000 V |
| MTFN | flat_tail | zero | 397.7 uA | 3.863 mS | 9.71 | 0.809 V | 0.493 V | 0.000 V |
| MTB | boost_tail | full | 729.1 uA | 7.082 mS | 9.71 | 0.809 V | 0.552 V | 0.000 V |
| MTD | dummy_tail | zero | 729.1 uA | 7.082 mS | 9.71 | 0.809 V | 0.552 V | 0.000 V |
| MTX | cross_tail | zero | 72.05 uA | 699.7 uS | 9.71 | 0.809 V | 0.470 V | 0.000 V |
| MDF | diode | zero | 37.5 uA | 363.4 uS | 9.69 | 0.809 V | 0.809 V | 0.000 V |
| MDX | diode | zero | 37.5 uA | 363.4 uS | 9.69 | 0.809 V | 0.809 V | 0.000 V |
| MDD | diode | zero | 37.5 uA | 363.4 uS | 9.69 | 0.809 V | 0.809 V | 0.000 V |
| MDB | diode | full | 37.5 uA | 363.4 uS | 9.69 | 0.809 V | 0.809 V | 0.000 V |
| MSH | shunt | zero, VSH = 0 | 0 | conductance 4.863 mS | | 1.413 V | 0 | 0.387 V |

## Predicted figures

| Figure | tt | ss_hot_lowv |
|---|---|---|
| DC gain, VSH = VDD and VSH = 0 | -2.77 dB, -16.65 dB | |
| output pole, without and with the last layout's wiring | 2.192 GHz, 1.874 GHz | 1.712 GHz, 1.472 GHz |
| bandwidth at zero boost, without and with wiring | 1.542 GHz, 1.326 GHz | 1.276 GHz, 1.101 GHz |
| boost at 625 MHz, zero and full boost-tail current | -1.50 dB, 10.20 dB | -1.58 dB, 10.14 dB |
| boost range, with wiring | 11.67 dB | 11.68 dB |
| fp, without and with wiring | 210.7 MHz, 200.2 MHz | |
| fz at half and full boost-tail current | 74.14 MHz, 52.25 MHz | |
| gain range | 13.88 dB | 12.37 dB |

- The boost ratio r at full boost-tail current is 3.03, Cb is 15.6 times the boost gate node with its wiring, and gm3 RL is 0.176.
- The load drop of 0.3996 V is shared as 0.1998 V flat, 0.1817 V boost or dummy and 0.0182 V cross-coupled. The output common mode is 1.413 V and the core draws 1.597 mA at tt.
- The flat tail node sits at 0.275 V at rest at ss, -40 C and 1.62 V.
- Some tail nodes, at rest or at the largest input, sit above the tables' highest VSB of 0.6 V and are read there (ff_cold_highv up to 0.758 V, ff_cold_highv_high_r up to 0.756 V), which leaves out that part of their body effect.
- The gain range at ss, -40 C, 1.62 V with high R is 8.79 dB, and 15.08 dB at ff_cold_highv.

The compression at 400 mV peak-to-peak, worst over VSH in 25 mV steps, is solved on the tables' ID(VGS) curves:

| Corner | Compression | At VSH |
|---|---|---|
| tt | 0.485 dB | 0.525 V |
| ss_hot_lowv | 0.423 dB | 0.374 V |
| ff_cold_highv | 0.737 dB | 0.693 V |
| ss_cold_lowv | 0.723 dB | 0.174 V |
| ff_cold_highv_high_r | 0.748 dB | 0.569 V |

ss_cold_lowv is ss at -40 C and 1.62 V with high R and C, and ff_cold_highv_high_r is ff at -40 C and 1.98 V with high R and C.

![Predicted compression over VSH](ctle_compression.png)

## Agreement with ngspice at tt

From `lode-sizer check ctle`, which simulates build/netlist/ctle_core.spice with ngspice at tt. gm and ID must agree within 15 %. The shunt carries no current, so its conductance at VSH = 0 stands for its gm.

| Instance | Quantity | Predicted | Simulated | Error |
|---|---|---|---|---|
| M1P | id | 397.7 uA | 397.6 uA | +0.0 % |
| M1P | gm | 3.986 mS | 3.968 mS | +0.4 % |
| M1N | id | 397.7 uA | 397.6 uA | +0.0 % |
| M1N | gm | 3.986 mS | 3.968 mS | +0.4 % |
| M2P | id | 364.5 uA | 364.5 uA | +0.0 % |
| M2P | gm | 4.919 mS | 4.907 mS | +0.2 % |
| M2N | id | 364.5 uA | 364.5 uA | +0.0 % |
| M2N | gm | 4.919 mS | 4.907 mS | +0.2 % |
| M4P | id | 364.5 uA | 364.5 uA | +0.0 % |
| M4P | gm | 4.919 mS | 4.907 mS | +0.2 % |
| M4N | id | 364.5 uA | 364.5 uA | +0.0 % |
| M4N | gm | 4.919 mS | 4.907 mS | +0.2 % |
| M3P | id | 36.03 uA | 36.02 uA | +0.0 % |
| M3P | gm | 371.2 uS | 368.5 uS | +0.7 % |
| M3N | id | 36.03 uA | 36.02 uA | +0.0 % |
| M3N | gm | 371.2 uS | 368.5 uS | +0.7 % |
| MTFP | id | 397.7 uA | 397.6 uA | +0.0 % |
| MTFP | gm | 3.863 mS | 3.854 mS | +0.2 % |
| MTFN | id | 397.7 uA | 397.6 uA | +0.0 % |
| MTFN | gm | 3.863 mS | 3.854 mS | +0.2 % |
| MTB | id | 729.1 uA | 729 uA | +0.0 % |
| MTB | gm | 7.082 mS | 7.067 mS | +0.2 % |
| MTD | id | 729.1 uA | 729 uA | +0.0 % |
| MTD | gm | 7.082 mS | 7.067 mS | +0.2 % |
| MTX | id | 72.05 uA | 72.04 uA | +0.0 % |
| MTX | gm | 699.7 uS | 698.1 uS | +0.2 % |
| MDF | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDF | gm | 363.4 uS | 362.7 uS | +0.2 % |
| MDX | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDX | gm | 363.4 uS | 362.7 uS | +0.2 % |
| MDD | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDD | gm | 363.4 uS | 362.7 uS | +0.2 % |
| MDB | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDB | gm | 363.4 uS | 362.7 uS | +0.2 % |
| MSH | gds | 4.863 mS | 4.864 mS | -0.0 % |

| Figure | Predicted | Simulated | Error | Bound |
|---|---|---|---|---|
| dc_gain_max_db | -2.769 | -2.792 | +0.02 dB | 1 dB |
| dc_gain_min_db | -16.650 | -16.689 | +0.04 dB | 1 dB |
| gain_range_db | 13.882 | 13.898 | -0.02 dB | 1 dB |
| fp_hz | 2.107e+08 | 2.116e+08 | -0.4 % | 20 % |
| fz_half_hz | 7.414e+07 | 7.461e+07 | -0.6 % | 20 % |
| fz_full_hz | 5.225e+07 | 5.251e+07 | -0.5 % | 20 % |
| output_pole_tt_hz | 2.192e+09 | 2.117e+09 | +3.5 % | 20 % |
| bandwidth_tt_hz | 1.542e+09 | 1.516e+09 | +1.7 % | 20 % |
| compression_tt_db | 0.4846 | 0.5062 | -4.3 % | 25 % |

Misses: none.
