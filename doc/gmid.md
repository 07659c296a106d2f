# gm/ID tables

The gm/ID tables describe the kit's 1.8 V transistors, nfet_01v8 and pfet_01v8, one finger at a time. Each finger has the width that the layout draws (1.2, 3.6 and 4.0 um for the nfet, 3.0 um for the pfet) and the source and drain diffusion of an inner finger. `lode-sizer tables` sweeps VGS and VDS from 0 to 1.8 V in 25 mV steps at nine lengths from 0.15 to 4 um and at VSB of 0, 0.2, 0.4 and 0.6 V, and stores one table per corner in build/gmid. Every table holds the current density, gm/ID, gds/ID, fT, the threshold and saturation voltages and the gate and drain capacitances per width. Sizing reads the tables through `Lookup`, either at a bias point or at a given gm/ID.

## Benchmark

A corner is swept in a single ngspice deck. All lengths and finger widths sit side by side in it, and the control script steps VSB and writes one rawfile per step. We timed this against one ngspice run per length and per VSB over the same grid, which is how pygmid's own sweep is organised. doc/calc/gmid_benchmark.py makes the tt_27 table both ways, one run after the other, and checks that the two results agree.

| Sweep | ngspice runs | Wall time |
|---|---|---|
| one deck, as `lode-sizer tables` runs it | 1 | 22.6 s |
| one deck per length and VSB | 36 | 310.2 s |

The per-length sweep took 13.75 times as long. Each of its runs took 8.6 s on average, and a deck holding only the model library and a resistor took 10.6 s in a single run on the same machine, so most of that time goes into reading the combined model library again for every run. The two tables agree to within 2.2e-10 of the largest value of each quantity.

Both times cover the same steps. The decks and their .spiceinit files are written, ngspice runs in batch mode with one thread, every rawfile is read and converted into the table's arrays, and the rawfiles are deleted. Neither time includes saving the table. The one-deck time is `gmid.sweep_corner` exactly as the command calls it, so it also includes one `ngspice -v` call for the table's metadata, and it can overstate the run by up to 0.5 s, because the tool polls the running ngspice at that interval. The per-length runs are started one after another and are not polled.

The figures come from a single run of the command below at commit f630f6d, with ngspice-45 on a machine of 8 cores that other work shared. Nothing else of ours ran meanwhile, and only one ngspice process of the benchmark ran at a time. The one-minute load average was 1.59 before the run and 1.00 after it.

```
make -C doc/calc gmid-benchmark
```

The target writes its report to build/calc/gmid_benchmark.txt.
