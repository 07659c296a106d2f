# gm/ID tables of the 1.8 V transistors

The gm/ID tables describe the kit's 1.8 V transistors, nfet_01v8 and pfet_01v8, one finger at a time. Each finger has a width that the layout draws and the source and drain diffusion of an inner finger. `lode-sizer tables` sweeps every finger at every length of the grid in one ngspice deck per corner and stores one table per corner in build/gmid. Sizing reads the tables through `lode_sizer.gmid.Lookup`, either at a bias point or at a given gm/ID. `make` builds the tables and redraws the plots below.

## Sweep

| Axis | Values |
|---|---|
| Corner | tt, ss and ff at 27 C, ss at 125 C, ff at -40 C, ss at -40 C |
| Device and finger width | nfet_01v8 1.2, 3.6 and 4.0 um, pfet_01v8 3.0 um |
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 2, 4 um |
| VGS, VDS | 0 to 1.8 V in 25 mV steps |
| VSB | 0, 0.2, 0.4, 0.6 V |

The finger widths are those of the core's schematic (W/nf), because the kit's models are binned in the width of one finger. A test reads the netlisted core and fails if one of its devices has a finger width or length outside the grid. Every table instance has nf = 1, AD = AS = 0.145 W and PD = PS = W + 0.29 um, the half strips of 0.29 um on either side of an inner finger. An inner finger of the extracted core with W = 4 um reads exactly these values (ad=0.58, pd=4.29, in the netlist that `signoff run signoff/ctle.toml` extracted in CI at commit 7671767).

Each deck loads combined/sky130.lib.spice once and holds all 36 instances side by side. The nfet gates and drains share two sources, and each pfet sees the same voltages mirrored below ground through two controlled sources, with its source at 0 and its body at +VSB. A nested `.dc` over VDS and VGS fills every length at once. The control script steps VSB with `alter` and writes one binary rawfile per step, which the tool reads and deletes. The ss corner at -40 C is in the list because the corner crossings need it.

The corners run in parallel, one ngspice process with one thread and its own folder in build/gmid/run each. The command prints a line as each VSB step and each corner finishes. One corner takes about 30 s. In CI (`.ci/run` on a clean clone at commit 7671767) the six corners ran at once on 8 cores in 35 to 39 s each, and two at a time under `taskset -c 0,1` in 29 to 34 s each.

## Stored figures

Each figure is stored against (finger width, L, VGS, VDS, VSB), per um of finger width where it scales with width.

| Name | Unit | Figure | From the BSIM4 operating point |
|---|---|---|---|
| id_w | A/um | ID/W | id / W |
| gm_id | S/A | gm/ID | gm / id |
| gds_id | S/A | gds/ID | gds / id |
| ft | Hz | fT | gm / (2 pi Cgg) |
| vth | V | threshold voltage | vth |
| vdsat | V | saturation voltage | vdsat |
| cgg_w | F/um | Cgg / W | (cgg + cgso + cgdo) / W |
| cgd_w | F/um | Cgd / W | (cgdo - cgd) / W |
| cdd_w | F/um | Cdd / W | (cdd + cgdo + capbd) / W |

The operating-point capacitances leave out the overlap and junction parts, so the stored totals add them. ngspice reports cgd as dQg/dVd, which is the negative of the gate-drain capacitance, so it is subtracted from the overlap part. The pfet's id, vth and vdsat come out of BSIM4 as magnitudes and are stored as they are. At VDS = 0 the model leaves a current of about 1e-50 A, so gm/ID and gds/ID are NaN there.

A table is a NumPy .npz file named after its corner (tt_27.npz, ss_125.npz, ff_-40.npz). Besides the arrays and the four axes it holds a JSON record of the table format, the generator and its version, the corner, the temperature, the model file, the ngspice version, the finger widths, the finger geometry and the units. A table is written to a temporary file in the same folder and renamed into place, so an interrupted run leaves the previous table or none. A table that is cut short, garbled, of another format or short of an axis or a figure fails to load with an error that names the file.

## Look-up

```python
from lode_sizer.gmid import Lookup

nfet = Lookup("build/gmid/tt_27.npz", "nfet_01v8", width=3.6)
density = nfet.current_density(12, 0.15, vds=0.9)       # ID/W in A/um at gm/ID = 12 S/A
vgs = nfet.at_gm_id("vgs", 12, 0.15, vds=0.9, vsb=0.2)
ft = nfet.at_vgs("ft", 0.15, vgs=0.8, vds=0.9)
```

VGS, VDS and VSB are interpolated linearly between grid points. Between two lengths the figures follow powers of L (ID/W about 1/L, fT about 1/L^2), so positive figures are interpolated on the logarithms of L and of the figure. On straight lines ID/W at L = 1.5 and 3 um read 10 to 15 % high, in a one-off run of the deck of tests/test_gmid_length.py against the look-up of commit ff3601d, before the change. At a given gm/ID the VGS is found on the stretch at the top of the VGS sweep over which gm/ID falls steadily, and the figure is read at that VGS. A finger width must be one of the table's, because the models are binned in it.

The sizing reads currents through `Lookup.current(L, vgs, vds, vsb)`, which, between two VGS points, follows the cubic that matches ID and gm at both instead of a straight line. A gain taken over a few mV then keeps the slope of the device and not that of the chord of its 25 mV step, which moved the gm of the degenerated flat pair enough to put the predicted compression at tt 28 % over the bench (0.573 dB against 0.449 dB, `lode-sizer check ctle` on the sizing of commit 82103bf). With the cubic it lies within 5 % (sizing/ctle.md, section Agreement with ngspice at tt). `Lookup.curve` gives a figure over the whole VGS axis at one L, VDS and VSB.

A point outside the grid (L, VGS, VDS or VSB) fails with an error that names the axis and its range. A gm/ID outside the falling stretch fails with an error that gives the stretch's range at that L, VDS and VSB.

The pfet's gm/ID does not fall steadily from weak to strong inversion. At tt, VDS = 0.9 V and L = 0.15 um it falls from 24.0 S/A at VGS = 0 to 13.9 S/A at 0.4 V, rises to 15.1 S/A at 0.6 V and then falls again. The look-up takes only the stretch above that bump, so it refuses a pfet gm/ID above 15.1 S/A at L = 0.15 um and above 15.8 to 17.6 S/A at the other lengths. Only at L = 2 um does the curve fall steadily from 30.8 S/A. The nfet's curves fall steadily from VGS = 0 at every length. These figures are the second table that `build/venv/bin/python doc/calc/gmid_points.py build/gmid/tt_27.npz` prints (commit bfa1e8c). The plots below show the same stretches.

## Plots

`lode-sizer plots` draws three figures from the tt table at VDS = 0.9 V and VSB = 0, with the nfet at 3.6 um and the pfet at 3.0 um, one curve per length. The rule in the Makefile is their generator, and each names its table and bias on the figure. A redraw from the same table is byte-identical, so `make` leaves them unchanged when the table has not changed.

![gm/ID against ID/W](figures/gmid_id_w.png)

![fT against gm/ID](figures/gmid_ft.png)

![gm/gds against gm/ID](figures/gmid_gain.png)

Design points read from the tt table (`build/venv/bin/python doc/calc/gmid_points.py build/gmid/tt_27.npz` at commit 8f4b811, VDS = 0.9 V, VSB = 0):

| Device | L (um) | gm/ID (S/A) | VGS (V) | ID/W (uA/um) | fT (GHz) | gm/gds |
|---|---|---|---|---|---|---|
| nfet_01v8, 3.6 um | 0.15 | 8 | 0.890 | 41.96 | 41.9 | 17.6 |
| | 0.15 | 12 | 0.798 | 17.20 | 26.7 | 20.3 |
| | 0.15 | 16 | 0.720 | 5.87 | 12.7 | 22.1 |
| | 0.5 | 8 | 0.855 | 13.81 | 5.4 | 97.9 |
| | 0.5 | 12 | 0.764 | 5.71 | 3.4 | 126.0 |
| pfet_01v8, 3.0 um | 0.15 | 8 | 0.883 | 8.58 | 10.1 | 7.8 |
| | 0.15 | 12 | 0.758 | 2.55 | 4.8 | 7.9 |
| | 0.5 | 8 | 1.180 | 3.69 | 1.6 | 91.9 |
| | 0.5 | 12 | 1.074 | 1.30 | 0.9 | 118.2 |

## Agreement with single devices

tests/test_gmid_sim.py holds one grid point per length of every device and finger width at tt to a single device in a deck of its own, 36 points, with ID from the drain source's current, gm, gds, vth and vdsat from `.op`, and Cgg, Cgd and Cdd from the imaginary part of the gate or drain current at 10 MHz with the gate or the drain driven. At the other five corners it holds ID and gm at one point per device and checks the corner and temperature recorded in the table. The worst errors at tt (`build/venv/bin/python -m pytest -s tests/test_gmid_sim.py` at commit ff3601d):

| Figure | Tolerance | nfet_01v8 | pfet_01v8 |
|---|---|---|---|
| ID | 1 % | 0.011 % | 0.0001 % |
| gm, gds, vth, vdsat | 1 % | below 0.0001 % | below 0.0001 % |
| Cgg, fT | 10 % | 1.7 % | 2.5 % |
| Cgd | 10 % | 1.3 % | 53 % at one point, listed miss |
| Cdd | 10 % | 8.9 % (triode, L = 0.18 um) | 1.6 % |

The ID difference at the nfet is its substrate current from impact ionisation (isub, 0.16 uA of 1.52 mA at that point, W = 4 um, L = 0.15 um, VDS = 1.8 V), which the drain source carries and the model's id leaves out. At the other corners ID and gm agree within 0.013 %. The same test made the Cgd sign above visible. Before the fix the table added cgd to the overlap part, and on the tables of commit 534d6c3 the same test missed 12 of 27 nfet and 8 of 9 pfet points, some with a negative Cgd.

One pfet point stays a listed miss. At L = 0.15 um, VGS = 1.2 V and VDS = 0.9 V the gate-drain capacitance nearly cancels, and the table gives 0.0104 fF against 0.0223 fF from the AC current. The difference is 0.4 % of that point's Cgg (3.34 fF from the AC current, in a rerun of the same deck at commit b054af8). The other eight pfet points agree within 5.9 %.

The test also alters copies of the tables in memory and checks that each change is caught: ID times 2 or 1/2, fT times 2, 1/2, 2 pi or 1/(2 pi), Cgg 30 % low (without the overlap part), the nfet and pfet swapped, and another corner's data under the right corner's name.

Between grid lengths, tests/test_gmid_length.py sweeps single devices at L = 0.2, 0.3, 0.6, 1.5 and 3 um at tt with VDS = 0.9 V and reads VGS, ID/W and gm/gds at gm/ID = 6, 10 and 14 S/A off the simulated curves. The look-up's ID/W is held within 5 % and its VGS within 20 mV, and at every length they agree within 3.0 % and 16.6 mV (`build/venv/bin/python -m pytest -s tests/test_gmid_length.py` at commit 4ad5dac). gm/gds is held within 10 % and misses at three lengths, which stay listed: 16 to 25 % high for the nfet at L = 0.2 um, 7 to 14 % low for the nfet at 0.6 um, and 12 to 16 % low for the pfet at 0.2 um. gds follows the kit's length bins less smoothly than the current does, so an output resistance that matters should be sized at a grid length.

## Second opinion from pygmid

pygmid is not needed by the tool. The test extra installs it, and tests/test_gmid_pygmid.py writes the tt table of the nfet at 3.6 um and the pfet at 3.0 um into the dictionary that pygmid's `Lookup` reads, then compares the two look-ups. At bias points on grid lengths both interpolate linearly on the same grid and agree within 1e-9. At a given gm/ID on grid lengths pygmid fits a pchip curve of ID/W against gm/ID where we interpolate linearly in VGS, and the two agree within 5 %. pygmid fits its curve over the whole stretch right of the gm/ID peak, so at the pfet's bump (L = 0.15 um, 15 S/A) it reads another branch, 20 to 88 % away. Between grid lengths pygmid interpolates on straight lines in L at a fixed VGS. There the two differ by 10 to 14 % in ID/W at a given gm/ID and by up to 42 % at bias points (fT and ID/W at L = 3 um), as a run of the same file with `--runxfail` at commit 3ba2dac printed. Those cases stay listed as misses. The direct sweep above puts our ID/W at a given gm/ID within 5 % between lengths, but figures at a fixed VGS between lengths are not held to a direct sweep. The file passes 217 tests and lists 49 misses (`build/venv/bin/python -m pytest -q tests/test_gmid_pygmid.py` at commit 8f4b811). The tolerances were set after the first comparison was seen. The same test shows that the comparison fails for a doubled current and for swapped devices.

## Benchmark

A corner is swept in a single ngspice deck. All lengths and finger widths sit side by side in it, and the control script steps VSB and writes one rawfile per step. We timed this against one ngspice run per length and per VSB over the same grid, which is how pygmid's own sweep is organised. doc/calc/gmid_benchmark.py makes the tt_27 table both ways, one run after the other, and checks that the two results agree.

| Sweep | ngspice runs | Wall time |
|---|---|---|
| one deck, as `lode-sizer tables` runs it | 1 | 35.1 s |
| one deck per length and VSB | 36 | 361.6 s |

The per-length sweep took 10.3 times as long. Each of its runs took 10.0 s on average, and a deck holding only the model library and a resistor took 10.6 s in a one-off run on the same machine, so nearly all of that time goes into reading the combined model library again for every run. The two tables agree to within 2.2e-10 of the largest value of each quantity.

Both times cover the same steps. The decks and their .spiceinit files are written, ngspice runs in batch mode with one thread, every rawfile is read and converted into the table's arrays, and the rawfiles are deleted. Neither time includes saving the table. The one-deck time is `gmid.sweep_corner` exactly as the command calls it, so it also includes one `ngspice -v` call for the table's metadata, and it can overstate the run by up to 0.5 s, because the tool polls the running ngspice at that interval. The per-length runs are started one after another and are not polled.

The figures come from a single run of the command below at commit 8f4b811, with ngspice-45 on a machine of 8 cores. Nothing else of ours ran meanwhile, and only one ngspice process of the benchmark ran at a time. The one-minute load average was 0.49 before the run and 1.00 after it. The one-deck time varies more than we expected: an earlier run of the same script at commit f630f6d, on the same machine while other work was running, gave 22.6 s against 310.2 s (13.75 times), and `lode-sizer tables --corner tt_27` alone took 29 s including the save, right after the run above.

```
make -C doc/calc gmid-benchmark
```

The target writes its report to build/calc/gmid_benchmark.txt.

## Sizing speed

`lode-sizer size ctle` spends nearly all of its time in the large-signal solves of the compression scans, which read device currents from the tables. The solves of a scan now run side by side as rows of arrays: every VSH point of every compression corner at once for the small and the large input, while the rest points are still solved in order. Each row takes exactly the steps it would take alone, with its own Jacobian reuse, step limits and tolerances. The currents of a residual are read in one call through `lode_sizer.gmid.Bank`, a Jacobian column reads again only the currents that see the moved node, and each bias point is solved once. Every element is computed with the scalar look-up's operations in the same order, so the record's instances, device predictions and figures come out identical, not merely close. tests/test_gmid.py holds the array look-ups to the scalar ones, and tests/test_sizing_small.py the side-by-side solves to the point-by-point ones.

| Code | Median of 3 runs | Table look-ups |
|---|---|---|
| before, commit 47e7ea4 | 30.1 s | 998317 |
| after, commit 01638d7 | 5.0 s | 606960 |

The new code is 6.0 times faster. Both sized the committed design from the same tables, alternating, on one core (taskset) of an otherwise idle machine of 8 cores, and gave the same sizes and predictions. The one-minute load average was 0.56 before the run and 0.95 after it. A look-up is now one bias point read, so an array of n points counts n. The figures come from this command, which writes build/calc/size_benchmark.txt:

```
make -C doc/calc size-benchmark OLD=47e7ea4
```

An earlier run of the same command on the same two commits, right after a table sweep had loaded the machine, gave 30.6 s against 4.8 s (6.4 times).

About 2 s of the new time does not depend on the sizing. Under cProfile at commit b77c0b0 (`python -m cProfile -m lode_sizer size ctle` with the record, report and schematic copied to a scratch folder, on one core), reading the four tables took 1.33 s of the 4.46 s, 0.93 s of it in decompression, the compression scans 1.51 s and the plot 0.20 s. Starting Python and importing the tool, numpy and matplotlib took 0.55 to 0.79 s in three runs of `python -c "import lode_sizer.cli, matplotlib.figure, matplotlib.backends.backend_agg"` on the same core.
