# Sizing of the equalizer core

Written by `lode-sizer size ctle` (lode-sizer 0.1.0 size ctle) from designs/ctle.toml and the gm/ID tables ff_-40, ss_-40, ss_125, tt_27. Every figure below is a prediction of the tool. The devices are predicted at tt with ideal bias currents, as the core bench drives them.

## Sizes

| Instance | Model | W (um) | L (um) | nf |
|---|---|---|---|---|
| M1P | nfet_01v8 | 14.4 | 0.15 | 4 |
| M1N | nfet_01v8 | 14.4 | 0.15 | 4 |
| M2P | nfet_01v8 | 21.6 | 0.15 | 6 |
| M2N | nfet_01v8 | 21.6 | 0.15 | 6 |
| M4P | nfet_01v8 | 21.6 | 0.15 | 6 |
| M4N | nfet_01v8 | 21.6 | 0.15 | 6 |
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
| RDEG | res_high_po_1p41 |  | 2.42 |  |
| RBP | res_high_po_1p41 |  | 2.14 |  |
| RBN | res_high_po_1p41 |  | 2.14 |  |
| CBP | cap_mim_m3_1 | 21.5 | 21.5 |  |
| CBN | cap_mim_m3_1 | 21.5 | 21.5 |  |

RL is 484.4 ohm per side, Rdeg 835.2 ohm, Rb 770.7 ohm and Cb 937.4 fF at tt. Each side carries 22 bias units (11 in each flat tail, 20 in the boost or dummy tail and 2 in the cross-coupled tail). The widths settled to 1 % in 4 iterations.

## Predicted operating points at tt

| Instance | Role | Setting | ID | gm | gm/ID | VGS | VDS | VSB |
|---|---|---|---|---|---|---|---|---|
| M1P | flat | zero | 397.8 uA | 3.991 mS | 10.03 | 0.906 V | 0.920 V | 0.494 V |
| M1N | flat | zero | 397.8 uA | 3.991 mS | 10.03 | 0.906 V | 0.920 V | 0.494 V |
| M2P | boost | full | 363.6 uA | 4.474 mS | 12.30 | 0.867 V | 0.881 V | 0.533 V |
| M2N | boost | full | 363.6 uA | 4.474 mS | 12.30 | 0.867 V | 0.881 V | 0.533 V |
| M4P | dummy | zero | 363.6 uA | 4.474 mS | 12.30 | 0.867 V | 0.881 V | 0.533 V |
| M4N | dummy | zero | 363.6 uA | 4.474 mS | 12.30 | 0.867 V | 0.881 V | 0.533 V |
| M3P | cross | zero | 36.03 uA | 371.9 uS | 10.32 | 0.943 V | 0.943 V | 0.471 V |
| M3N | cross | zero | 36.03 uA | 371.9 uS | 10.32 | 0.943 V | 0.943 V | 0.471 V |
| MTFP | flat_tail | zero | 397.8 uA | 3.869 mS | 9.73 | 0.809 V | 0.494 V | 0.000 V |
| MTFN | flat_tail | zero | 397.8 uA | 3.869 mS | 9.73 | 0.809 V | 0.494 V | 0.000 V |
| MTB | boost_tail | full | 727.3 uA | 7.075 mS | 9.73 | 0.809 V | 0.533 V | 0.000 V |
| MTD | dummy_tail | zero | 727.3 uA | 7.075 mS | 9.73 | 0.809 V | 0.533 V | 0.000 V |
| MTX | cross_tail | zero | 72.06 uA | 700.9 uS | 9.73 | 0.809 V | 0.471 V | 0.000 V |
| MDF | diode | zero | 37.5 uA | 364 uS | 9.71 | 0.809 V | 0.809 V | 0.000 V |
| MDX | diode | zero | 37.5 uA | 364 uS | 9.71 | 0.809 V | 0.809 V | 0.000 V |
| MDD | diode | zero | 37.5 uA | 364 uS | 9.71 | 0.809 V | 0.809 V | 0.000 V |
| MDB | diode | full | 37.5 uA | 364 uS | 9.71 | 0.809 V | 0.809 V | 0.000 V |
| MSH | shunt | zero, VSH = 0 | 0 | conductance 4.46 mS | | 1.414 V | 0 | 0.386 V |

## Predicted figures

| Figure | tt | ss_hot_lowv |
|---|---|---|
| DC gain, VSH = VDD and VSH = 0 | -3.56 dB, -18.16 dB | |
| output pole, without and with the last layout's wiring | 2.264 GHz, 1.923 GHz | 1.777 GHz, 1.517 GHz |
| bandwidth at zero boost, without and with wiring | 1.743 GHz, 1.486 GHz | 1.427 GHz, 1.222 GHz |
| boost at 625 MHz, zero and full boost-tail current | -1.22 dB, 10.50 dB | -1.31 dB, 10.44 dB |
| boost range, with wiring | 11.69 dB | 11.70 dB |
| fp, without and with wiring | 210 MHz, 196.6 MHz | |
| fz at half and full boost-tail current | 72.28 MHz, 51.9 MHz | |
| gain range | 14.59 dB | 12.84 dB |

- The boost ratio r at full boost-tail current is 3.05, Cb is 15.3 times the boost gate node with its wiring, and gm3 RL is 0.176.
- The load drop of 0.3996 V is shared as 0.1998 V flat, 0.1817 V boost or dummy and 0.0182 V cross-coupled. The output common mode is 1.414 V and the core draws 1.595 mA at tt.
- The flat tail node sits at 0.275 V at rest at ss, -40 C and 1.62 V.
- The gain range at ss, -40 C, 1.62 V with high R is 9.08 dB, and 16.09 dB at ff_cold_highv.

The compression at 400 mV peak-to-peak, worst over VSH in 25 mV steps, is solved on the tables' ID(VGS) curves:

| Corner | Compression | At VSH |
|---|---|---|
| tt | 0.573 dB | 0.500 V |
| ss_hot_lowv | 0.492 dB | 0.374 V |
| ff_cold_highv | 0.784 dB | 0.668 V |
| ss_cold_lowv | 0.510 dB | 0.174 V |
| ff_cold_highv_high_r | 0.701 dB | 0.569 V |

ss_cold_lowv is ss at -40 C and 1.62 V with high R and C, and ff_cold_highv_high_r is ff at -40 C and 1.98 V with high R and C.

## Benchmark

`lode-sizer size ctle` took 53.8 s and made 561689 table look-ups on the run that wrote this file.

## Agreement with ngspice at tt

From `lode-sizer check ctle`, which simulates build/netlist/ctle_core.spice with ngspice at tt. gm and ID must agree within 15 %. The shunt carries no current, so its conductance at VSH = 0 stands for its gm.

| Instance | Quantity | Predicted | Simulated | Error |
|---|---|---|---|---|
| M1P | id | 397.8 uA | 397.6 uA | +0.0 % |
| M1P | gm | 3.991 mS | 3.969 mS | +0.6 % |
| M1N | id | 397.8 uA | 397.6 uA | +0.0 % |
| M1N | gm | 3.991 mS | 3.969 mS | +0.6 % |
| M2P | id | 363.6 uA | 363.5 uA | +0.0 % |
| M2P | gm | 4.474 mS | 4.448 mS | +0.6 % |
| M2N | id | 363.6 uA | 363.5 uA | +0.0 % |
| M2N | gm | 4.474 mS | 4.448 mS | +0.6 % |
| M4P | id | 363.6 uA | 363.5 uA | +0.0 % |
| M4P | gm | 4.474 mS | 4.448 mS | +0.6 % |
| M4N | id | 363.6 uA | 363.5 uA | +0.0 % |
| M4N | gm | 4.474 mS | 4.448 mS | +0.6 % |
| M3P | id | 36.03 uA | 36.02 uA | +0.0 % |
| M3P | gm | 371.9 uS | 368.5 uS | +0.9 % |
| M3N | id | 36.03 uA | 36.02 uA | +0.0 % |
| M3N | gm | 371.9 uS | 368.5 uS | +0.9 % |
| MTFP | id | 397.8 uA | 397.6 uA | +0.0 % |
| MTFP | gm | 3.869 mS | 3.854 mS | +0.4 % |
| MTFN | id | 397.8 uA | 397.6 uA | +0.0 % |
| MTFN | gm | 3.869 mS | 3.854 mS | +0.4 % |
| MTB | id | 727.3 uA | 727.1 uA | +0.0 % |
| MTB | gm | 7.075 mS | 7.048 mS | +0.4 % |
| MTD | id | 727.3 uA | 727.1 uA | +0.0 % |
| MTD | gm | 7.075 mS | 7.048 mS | +0.4 % |
| MTX | id | 72.06 uA | 72.05 uA | +0.0 % |
| MTX | gm | 700.9 uS | 698.1 uS | +0.4 % |
| MDF | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDF | gm | 364 uS | 362.7 uS | +0.4 % |
| MDX | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDX | gm | 364 uS | 362.7 uS | +0.4 % |
| MDD | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDD | gm | 364 uS | 362.7 uS | +0.4 % |
| MDB | id | 37.5 uA | 37.5 uA | +0.0 % |
| MDB | gm | 364 uS | 362.7 uS | +0.4 % |
| MSH | gds | 4.46 mS | 4.869 mS | -8.4 % |

| Figure | Predicted | Simulated | Error | Bound |
|---|---|---|---|---|
| dc_gain_max_db | -3.565 | -3.563 | -0.00 dB | 1 dB |
| dc_gain_min_db | -18.157 | -17.574 | -0.58 dB | 1 dB |
| gain_range_db | 14.592 | 14.011 | +0.58 dB | 1 dB |
| fp_hz | 2.1e+08 | 2.097e+08 | +0.1 % | 20 % |
| fz_half_hz | 7.228e+07 | 7.252e+07 | -0.3 % | 20 % |
| fz_full_hz | 5.19e+07 | 5.202e+07 | -0.2 % | 20 % |
| output_pole_tt_hz | 2.264e+09 | 2.186e+09 | +3.6 % | 20 % |
| bandwidth_tt_hz | 1.743e+09 | 1.719e+09 | +1.4 % | 20 % |
| compression_tt_db | 0.5734 | 0.4492 | +27.7 % | 40 % |

Misses: none.
