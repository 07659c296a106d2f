Design review findings
======================

The plan (lode-sizer architecture) was examined in one round before any design
work, by reading, hand calculation and one-line ngspice checks of single
numbers. Twelve findings, R1 to R12, remained after checking and are listed in
Design review of the plan. Each one changed the plan, and no requirement was
eased. After the first core the plan changed its flat path and its gain
control, and the change was examined again against the requirements, this time
with simulation at drawn diffusion areas and the R and C corners. Four more
findings, S1 to S4, remained (Design review of the plan, section Change after
the first core), and each one changed the plan. This note is our record of the
findings, of the test or run that is to cover each one, and of where that
coverage stands in this repository.

State of the repository
-----------------------

The equalizer's top cell ``ctle`` holds the core ``ctle_core`` and its bias
cell ``ctle_bias``, and both are drawn in xschem, laid out and run through
sign-off on the extracted top cell (Equalizer top cell, bias and power-down).
The core's flat pair has split tails
with the degeneration resistor Rdeg between its sources, and a pfet shunt
across the outputs, whose gate is the port VSH, sets the gain. The boost,
dummy and cross-coupled pairs, the RL loads, Cb and Rb and the tail mirrors
complete it. It is drawn in xschem, laid out by the Magic generator
``layout/ctle_core.tcl`` and taken through DRC, LVS and extraction by
``signoff run signoff/ctle.toml``. The short-form bench
``benches/ctle_core_ac.sp`` runs on ideal bias with VSH driven directly and
prints DC gain, bandwidth and boost at zero and at full boost-tail current, at
VSH = VDD, mid-range and 0, at every corner. ``benches/ctle_core_large.sp``
prints the DC gain compression at 400 mV peak-to-peak, worst over VSH from 0 to
VDD in 25 mV steps. The core note (Equalizer core, hand calculation and
simulation) predicts the tt figures from a hand calculation and compares them
with the runs.
The core's sizes are written into its schematic by ``lode-sizer size ctle``
from the targets in designs/ctle.toml, and ``lode-sizer check ctle`` holds the
predictions to ngspice at tt (sizing/ctle.md). The tool gives every transistor
its hand size and moves RL, Rdeg, Rb and Cb by a few percent (core note,
section Sizing by lode-sizer). Rows of our own hold the core at every corner.
The worst figure of the extracted, tool-sized core is given with each, from
``signoff run signoff/ctle.toml -v`` at commit 34cf38d:

- ``core_bandwidth``, at least 900 MHz (1107 MHz at ss_hot_lowv)
- ``core_boost_range``, at least 8 dB (11.49 dB at ff_cold_highv)
- ``core_gain_range``, at least 6 dB (12.74 dB at ss_hot_lowv)
- ``core_boost_shift_vg``, at most 1.5 dB (0.77 dB at ss_hot_lowv)
- ``input_compression``, at most 1 dB (0.72 dB at ff_cold_highv)

In that run the core has no DRC violation, its 27 devices and 12 ports match
in LVS, extraction finds 314.7 fF of wiring, and the fault tables_swapped is
caught. The hand-sized core before it had 309.6 fF, and ``layout/wiring.py``
put 25.5 fF per side on its worse output, against the layout's target of
30 fF (commit 92ee9e9).
The top cell's own benches (op, pd, wake, ac, cmrr, noise and large_top) run
on the extracted top cell at every corner, and at -40, 27 and 125 C where a
row asks for it. ``signoff run signoff/ctle.toml -v`` at commit 4653cfb meets
supply, supply_current (3.565 mA at most), boost_range (11.55 dB at least),
gain_range (10.96 dB), bandwidth (1104 MHz), dc_gain_shift_vc (0.49 dB),
boost_shift_vg (0.74 dB), pd_current (10.3 nA), wake (76.0 ns),
wake_equalized (104.0 ns), input_compression (0.69 dB) and the gain-law rows,
and prints the stretch rows cmrr (50.29 dB least over 20 samples),
input_noise (356.4 uV) and gain_range_12 (missed, 10.96 dB). Its verdict is
SIGNOFF OPEN, with the top cell's LEF listed as pending. Figures of the
first core are kept below where they explain a finding, each with the run and
commit it came from.

The gm/ID tables are made by ``lode-sizer tables`` at six corners (gm/ID
tables of the 1.8 V transistors). The top cell's bench bodies are testbench
schematics (``xschem/tb_ctle_NAME.sch``). The full ac bench, the cmrr bench
with 20 mismatch samples and the noise bench run in sign-off, and the ac, op
and pd short forms have run once at the six corner crossings outside CI
(Equalizer top cell, sections Results and Corner crossings). The eye bench,
the TIA, the CACE datasheet, the layout faults and the guard-ring check are
not built yet.

The core sizes follow the fixes of R1 to R5, S1 and S2. The table gives the
hand sizing, which the tool reproduces (see above). The hand figures in
the table are from the core note, whose decks ran by ``make -C doc/calc`` at
commit 69c605f. The simulated figures are from commit 92ee9e9, the schematic
ones from ``signoff sim signoff/ctle.toml core large --schematic`` and the
extracted ones from ``signoff run signoff/ctle.toml -v``.

.. list-table::
   :header-rows: 1
   :widths: 25 60 15

   * - Quantity
     - Core
     - Finding
   * - gm3 RL at tt
     - 0.176 by the hand calculation (cross-coupled devices at L = 0.25 um),
       with the gain factor taken as 1/(1 - gm3 RL). The first cut at
       L = 0.15 um had 0.211 and was lengthened.
     - R1
   * - RL per side
     - about 480 ohm, two 960 ohm ``res_high_po`` units in parallel, in the
       hand sizing. The sizing tool picks RL between 380 and 485 ohm and takes
       484.4 ohm, the largest with 22 bias units per side, because it meets
       the bandwidth and output-pole targets at ss_hot_lowv.
     - R2, S2
   * - Load drop split
     - 0.198 V flat (412.5 uA per side on split tails), 0.180 V boost or dummy
       (375 uA per side) and 0.018 V cross-coupled, 0.396 V in all. The split
       of R3 (about 0.09 V, 0.29 V and 0.02 V) became about 0.19 V, 0.19 V and
       0.02 V in the plan, because the degenerated flat pair needs about twice
       the current. r is 3.04 by the hand calculation.
     - R3
   * - Cb
     - 24 um x 24 um ``cap_mim_m3_1``, 1.17 pF, 18.3 times the Miller-loaded
       Cin at full boost-tail current by the hand calculation, with the boost
       pair at 28.8 um, and 15.4 times with the extracted gate wiring. The
       first core's 43.2 um boost pair gave 10.5 times, and the first cut at
       23 um had 9.8 times and was enlarged.
     - R4, R5
   * - Rb
     - about 623 ohm (``res_high_po_1p41``, L = 1.5 um), which puts fp at
       208 MHz at full boost-tail current, with fz = fp/(1 + r) at 51 MHz
     - R5
   * - Rdeg
     - about 700 ohm (``res_high_po_1p41``, L = 1.83 um) between the flat
       sources, chosen against the worst shunt gate voltage. The worst
       compression over VSH is 0.69 dB on the schematic and 0.72 dB extracted,
       both at ff_cold_highv.
     - S1
   * - Boost and dummy pairs
     - 28.8 um / 0.15 um in eight fingers at 375 uA per side. The bandwidth at
       ss_hot_lowv is 1322 MHz on the schematic and 1138 MHz extracted.
     - S2
   * - Output shunt
     - ``pfet_01v8``, 24 um / 0.15 um in eight fingers, gate on VSH. The gain
       range is 13.65 dB at tt by the hand calculation and 13.87 dB on the
       schematic. The width was set by the weakest corner crossing against the
       8 dB schematic target, and the schematic gives 8.79 dB there (ss,
       -40 C, 1.62 V).
     - S2

Findings and fixes
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 38 32

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
   * - R1
     - Cross-coupled pair counted at half its effect
     - high
     - Each device's gate sits on the opposite output, so each output sees
       1/RL - gm3 and not 1/RL - gm3/2. At the old limit gm3 RL/2 = 0.3 the
       real factor 1 - gm3 RL is 0.4. Ideal ngspice at tt gave a DC gain of
       1.75 and 505 MHz where 1.0 and 884 MHz were expected.
     - DC gain scales by 1/(1 - gm3 RL) and the output pole by 1 - gm3 RL,
       with gm3 RL at most 0.2, in the plan and in the sizing equations.
   * - R2
     - Output-pole budget open at ss_hot_lowv
     - high
     - RL of 700 ohm with 180 fF gives 1.26 GHz at tt, already under the
       plan's 1.3 GHz. ``res_high_po`` rises about 21 % at the high corner and
       125 C, which takes the pole to about 1.05 GHz before the cross-coupled
       division and 0.4 to 0.74 GHz after it, against 900 MHz. Wiring was
       counted twice.
     - RL about 480 ohm (1.5 GHz at tt and 1.15 GHz at ss_hot_lowv after the
       division), load current about 1.7 mA, wiring counted once, from
       extraction.
   * - R3
     - Boost split did not fit the 0.40 V load drop
     - high
     - The whole drop went to the flat and boost pairs at DC gm RL. The
       cross-coupled share, the Cb divider and the high-pass loss were left
       out. At gm/ID 11 the boost at VC = VDD was 7.95 dB before corners.
     - Split taken from a boost ratio r = Ab D / Af of 3, about 0.09 V flat
       (Af about 1), 0.29 V boost and 0.02 V cross-coupled. The tool rejects a
       solution whose shares exceed the drop.
   * - R4
     - Table capacitances without overlap and junction parts
     - high
     - For nfet 10/0.15 at tt the operating-point cgg is 7.5 fF against
       12.4 fF from an AC gate current, cgd 0.006 fF against 2.46 fF and cdd
       about 0 against 3.6 fF. fT came out at 47 GHz instead of 29 GHz.
       Cb = 5 Cgg was really 3 Cgg, with 2.5 to 4.3 dB of divider loss, and the
       solver missed 30 to 45 fF on the output node.
     - Tables store Cgg = cgg + cgso + cgdo, Cgd = cgd + cgdo and
       Cdd = cdd + cgdo + capbd, with the drawn AD, AS, PD and PS.
       Cin = Cgg + (1 + A) Cgd and Cb is at least 10 Cin.
   * - R5
     - Boost-path pole taken for the zero
     - medium
     - With H = Af (1 + s tau (1 + r)) / (1 + s tau), 1/(2 pi Rb Cb) is the
       pole. At r = 2.9 the real zero was at 51 MHz, 3.9 times under the
       predicted 200 MHz, and the pole and zero check would fail at every VC
       above 0.
     - Predict fp = 1/(2 pi Rb (Cb + Cin)) and fz(VC) = fp/(1 + r), with fp
       budgeted at 150 to 250 MHz. Low boost serves the 10 m fibre.
   * - R6
     - One bench cannot serve as both sign-off deck and CACE template
     - medium
     - A netlist holding CACE{vc} is an ngspice error in sign-off and voids
       every run. A deck on {vdd} that prints "name = value" gives CACE no
       placeholders and no .data file.
     - One bench body, included on ``.param`` names, with a thin sign-off
       wrapper and a thin CACE wrapper.
   * - R7
     - Dummy TIA without current leaves half the swing as offset
     - medium
     - A differential output of -I RF from 0 to -200 mV has a mean of
       -100 mV. This compresses the DC-coupled flat pair and moves the input
       common mode by 50 mV. The equalizer benches use a zero-mean source and
       cannot see it.
     - The dummy TIA is fed the mean photocurrent from an average detector
       that is reset at wake. One eye case runs through the TIA models, and the
       long-form eye adds a 20 mV input offset case.
   * - R8
     - Supply current peaks where no corner runs
     - high
     - The constant-gm reference gives I proportional to 1/(mu R^2), about 1.6
       times tt at ff, 125 C and low R. 3.5 mA at tt becomes about 5.5 mA. The
       named corners pair hot with high R and cold with low R, and show the
       least current.
     - The supply_current row also runs at -40, 27 and 125 C at each corner. A
       locked test condition was added and the limit is unchanged. The tt
       budget is 3.1 mA.
   * - R9
     - VC and VG converters conduct in power-down
     - high
     - A converter whose input gate is the VG pin carries about 59 uA at ff,
       125 C and 1.98 V with VG = VDD and PD high. A pd bench at VC = VG = 0
       hides it.
     - A series switch opened by PD in each converter's resistor leg. The pd
       bench prints the largest current over VC and VG at 0, VDD/2 and VDD.
   * - R10
     - Guard-ring check blind to the boost pair's gates
     - medium
     - The boost gates reach no port through conductors, only through Cb and
       Rb. A check that traces from INP and INN sees only the flat pair, and
       one that looks inside rings finds nothing once a ring is removed, and
       passes.
     - The generator labels the boost gate nets. The check counts gate
       fingers on the four gate nets against nf in ``sizing/ctle.json`` and
       fails on a shortfall. The fault removes the boost pair's ring.
   * - R11
     - CI budget assumed 8 cores
     - medium
     - About 50 bench runs at about 8 s of model load each, plus six faults,
       came to about 113 min on 2 cores against 60 min. The 8-core sum was
       46, not 45.
     - Budget in CPU minutes (about 59). Settings stay inside one deck with
       ``alterparam``, and the short-form eye is one PRBS7 period with both
       fibres in one run.
   * - R12
     - Swapped-table fault had no passing check to turn
     - medium
     - With R4 open the clean design already failed ``lode-sizer check ctle``
       on its poles, so planting the swap changed nothing.
     - The check must pass on the clean design before the fault is added.
       This follows from the fixes of R1, R4 and R5.

Coverage today
--------------

Steps refer to the list in lode-sizer architecture, section Order of work.
"Partly, at core level" means the core bench or the hand calculation in the
core note shows part of the fix with ideal bias. The binding check of such a
row comes with the top-level cell.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Covering test or run
     - Status
   * - R1
     - ``lode-sizer check ctle`` holds the predicted DC gain and output pole
       to the tt AC run. The bandwidth row holds at every corner.
     - Yes for the check, partly for the row. ``lode-sizer check ctle``
       predicts the DC gain (VSH = VDD and 0) and the output pole with the
       full factor 1/(1 - gm3 RL) and holds them to the tt runs of the
       netlisted schematic within 1 dB and 20 %. It runs in ``make test``;
       at commit 230e2c8 they agree within 0.04 dB and 3.5 %. The output pole
       is read from the differential output impedance. The core bench prints
       DC gain and bandwidth at every corner, and the binding bandwidth row
       comes with the top-level cell.
   * - R2
     - The bandwidth row after extraction at every corner. The sizing report
       shows the predicted ss_hot_lowv pole.
     - Partly, at core level. The row ``core_bandwidth`` holds the extracted
       core at every corner, smallest over VSH. On the first core the least
       was 998 MHz at ss_hot_lowv (``signoff run signoff/ctle.toml`` at commit
       2dda967). On the new core it is 1138 MHz at ss_hot_lowv
       (``signoff run signoff/ctle.toml -v`` at commit 92ee9e9), with 25.5 fF
       of output wiring per side. With wire and contact resistance extracted
       as well it is 1095 MHz (``signoff sim signoff/ctle.toml core -D
       parasitics=rc``, same commit, one run outside CI). The tool-sized core
       gives 1107 MHz (commit 34cf38d), and sizing/ctle.md predicted 1101 MHz
       there with the last layout's wiring and the output pole at 1.47 GHz.
       The binding row comes with the top-level cell (steps 5 and 6).
   * - R3
     - The boost_range row at every corner. A sizing test whose drop budget
       is just exceeded must be rejected.
     - Partly, at core level. The row ``core_boost_range`` holds the
       extracted core at every corner, smallest over VSH. On the first core
       the least was 10.95 dB at ff_cold_highv (same run as R2). On the new
       core it is 11.46 dB at ff_cold_highv (same run as R2 at commit
       92ee9e9), and 10.31 dB at the crossing of ff, 125 C and 1.62 V
       (``signoff sim signoff/ctle.toml core large --corner ff_cold_highv --at
       temp=125 --at vdd=1.62``, one run). ``lode-sizer size`` rejects
       shares that add to more than the 0.40 V drop, and
       ``tests/test_sizing_record.py`` and ``tests/test_sizing_small.py``
       hold that shares of 0.401 V are refused and 0.399 V and 0.400 V pass.
       The solver also refuses a rounded split of bias units that exceeds the
       drop. boost_range over VC and
       VG through the converters comes with the top-level cell (steps 4
       to 6).
   * - R4
     - A table test holds one point per length to an AC-measured capacitance
       within 10 %.
     - Yes, for the tables. ``tests/test_gmid_sim.py`` holds one point per
       length of both devices at every finger width at tt to a single device
       in a second deck, with Cgg, Cgd and Cdd from the AC gate and drain
       currents at 10 MHz. At commit ff3601d the worst Cgg and fT errors are
       1.7 % (nfet) and 2.5 % (pfet), Cdd 8.9 % (nfet, triode point) and
       1.6 % (pfet), Cgd 1.3 % (nfet). That test found the sign of the
       operating-point cgd, which is dQg/dVd, so the table stores
       Cgd = cgdo - cgd, and not cgd + cgdo as the fix reads. One pfet point
       stays a listed miss: at L = 0.15 um in saturation Cgd nearly cancels,
       and the table gives 0.0104 fF against 0.0223 fF from the AC current.
       ``lode-sizer size ctle`` sizes Cb at 15 times the boost gate node
       from the tables' Cgg and Cgd with the Miller term and the last layout's
       gate wiring, 15.6 times at commit 230e2c8. The hand sizing set Cb from
       a hand estimate with the Miller term and the overlap parts read from
       the device's operating point (core note, section Boost path). With the smaller boost
       pair Cb is 18.3 times Cin at full boost-tail current without wiring.
       On the first core it was 10.5 times, and extraction at commit 2dda967
       added about 32 fF to each boost gate and brought it to 8.5 times. On
       the new core the extracted gate wiring at commit 92ee9e9 is 15.4 fF on
       the worse gate, with 51.4 fF across Cb, which brings it to 15.4 times
       and the divider to -0.55 dB in the hand calculation.
   * - R5
     - ``lode-sizer check ctle`` holds fp and fz at two VC settings to the tt
       AC run.
     - Yes, at tt. ``lode-sizer check ctle`` predicts fp = 1/(2 pi Rb (Cb +
       Cin)) and fz = fp/(1 + r) at half and full boost-tail current. The
       simulation reads fp from the boost gate's high-pass corner and fits a
       zero and a pole to the gain at each setting over the gain at zero
       boost-tail current. Each is held within 20 %, and a test swaps the two
       and fails. At commit 230e2c8 fp, fz at half and fz at full agree within
       0.6 %.
   * - R6
     - Sign-off runs every bench, and the CACE run of the datasheet reads the
       same body.
     - Partly. The top cell's op, pd, wake, ac, cmrr, noise and large_top
       benches each have one body, a testbench schematic
       (``xschem/tb_ctle_NAME.sch``) that make netlists into an include on
       ``.param`` names (``build/bench/tb_ctle_NAME.spice``), and a thin
       sign-off wrapper (``benches/ctle_NAME.sp``) that includes it. Sign-off
       writes the body into its run deck in place of the include. The core's
       two benches are still single decks, and the CACE wrapper and datasheet
       come with step 7.
   * - R7
     - The TIA bench output offset, and the eye case through the TIA models.
     - Not built yet (step 9 for the TIA and dummy TIA, step 5 for the eye
       bench).
   * - R8
     - The supply_current row at 125 C on ff_cold_highv.
     - Yes. The supply_current row runs at -40, 27 and 125 C at every corner.
       ``signoff run signoff/ctle.toml -v`` at commit 5146737 gives 3.565 mA
       on the extracted top cell at ff_cold_highv taken to 125 C (ff, low R,
       1.98 V), 1.73 times the 2.065 mA of tt, the largest of all nine runs
       (Equalizer top cell, section Results).
   * - R9
     - The pd_current row over the VC and VG grid at 125 C.
     - Yes. The pd bench prints the largest VDD current with PD high over VC
       and VG at 0, VDD/2 and VDD. At 125 C it is 10.3 nA at ff_cold_highv,
       8.0 nA at tt and 6.5 nA at ss_hot_lowv, the same at all nine settings
       (same run as R8). Each converter's divider has a series switch that PD
       opens, the VC converter's mirrors take their supply through one more,
       and the review of the bias change (below) found no setting of VC and
       VG under which anything conducts.
   * - R10
     - The guard_ring_removed fault, and a ring-with-gap case and a
       missing-GDS case that must both fail.
     - Not built yet (step 6, guard-ring check and layout faults).
   * - R11
     - ``.ci/run`` prints nproc and the elapsed time of each step, and CI ends
       within 60 min.
     - Partly. ``.ci/run`` prints nproc and the time of each step. Runs on a
       clean clone with an empty HOME took 67 s on 8 cores and 81 s on 2
       cores under ``taskset -c 0,1`` (commit 619e515, with the core and large
       benches over VSH and 99 tests). With the six gm/ID tables and their
       tests they took 227 s on 8 cores and 284 s on 2 cores (commit
       7671767, 493 tests passed and 53 listed misses). The budget concerns the full set of
       benches and faults, which can only be timed once they exist.
   * - R12
     - The tables_swapped fault in sign-off's faults check.
     - Yes. ``lode-sizer check ctle`` passes on the clean design and predicts
       the recorded sizes again from the tables. The patch
       tests/faults/tables_swapped.patch makes every look-up read the other
       polarity's table, and the check then fails on the agreement of gm and
       ID with ngspice, which the faults check of ``signoff run
       signoff/ctle.toml`` caught at commit 34cf38d.

Cases from the second review
----------------------------

A second pass over the plan and the specification found three more cases by
reading alone. Each case that holds is kept as a row of our own sign-off
configuration or folded into a locked pending row, so that it stays printed
until its bench or fix exists.

.. list-table::
   :header-rows: 1
   :widths: 16 34 14 36

   * - Row
     - Case
     - Holds for the plan
     - Rule and status
   * - ``wake_equalized`` (own spec row, pending as
       ``ctle:spec:wake_equalized``)
     - The dummy pair holds the output common mode whatever the split, so a
       slow VC converter or boost-gate replica (settling in about 1 us) never
       shows in a wake measurement that watches only the common mode. The
       receiver must equalize within 200 ns of wake.
     - Yes. The wake row ends at the output common mode within 1 %, so it can
       pass while gain and boost are still settling.
     - The wake bench drives a small differential pattern through wake at
       each VC and VG setting and prints ``t_equalized_ns``, the time until the
       output pattern is within 1 dB of its settled amplitude, held to 200 ns
       at -40, 27 and 125 C. Not built yet (step 4).
   * - ``lode:corners:crossings`` (locked pending row, reason extended)
     - The corner crossings run only the op bench, which cannot see lost gain
       or boost. At ss, -40 C and 1.62 V a tail can leave saturation while the
       supply current falls as well. The gm/ID tables held no ss data at
       -40 C.
     - Yes, for the crossings and the table axes as planned.
     - Every crossing also runs the ac bench over the short-form VC and VG
       settings against the binding limits, and the tables gain ss at -40 C.
       The tables have held ss at -40 C since commit 534d6c3. The crossing
       benches are not built yet (step 10). As the shortest run that serves, the
       extracted first core was run with ideal bias at ss, -40 C and 1.62 V
       with high R and C (``signoff sim signoff/ctle.toml core --corner
       ss_hot_lowv --at temp=-40`` at commit 0ea4fde). It gave 1052 MHz and
       an 11.4 dB boost range, so its own tails and pairs kept their gain
       there. The new core was run once at this crossing and once at ff,
       125 C and 1.62 V, extracted and on the schematic, with ideal bias
       (core note, section Corner crossings, at commit 92ee9e9). Every core
       row held at both. At ss, -40 C and 1.62 V the gain range was the
       smallest of all runs, 8.79 dB on the schematic and 9.13 dB extracted,
       and the extracted bandwidth was 1179 MHz. The large bench prints the
       lowest flat source node over the +/-200 mV points since commit 23e3de0.
       At this crossing it is 0.225 V extracted at the peak, against
       0.273 V at rest on the schematic (``make -C doc/calc sweep`` at commit
       066fc44) and the plan's 0.25 V budget (core note, section Flat tail
       headroom). The case stays open for the
       real bias, which is not built, and one run is not a closed crossing.
   * - ``input_compression`` (own spec row)
     - The inputs may carry 400 mV peak-to-peak differential. A linear pair at
       gm/ID 12 would need 12 x 0.2 = 2.4 ID of current swing against a tail
       of 2 ID, and at reduced VG (gm/ID about 16) 3.2 ID.
     - Yes. On the first core, which had no degeneration,
       ``benches/ctle_core_large.sp`` measured the DC gain compression at
       +/-200 mV at full and at a quarter flat-tail current. After extraction
       it was 3.9 to 6.9 dB over the three corners, worst at ff_cold_highv and
       a quarter of the current, against the row's 1 dB (``signoff run
       signoff/ctle.toml`` at commit d04f670).
     - The schematic now has split flat tails with Rdeg of about 700 ohm
       between the sources, sized against the worst shunt gate voltage (S1).
       VG no longer moves a tail current, so the quarter-current case is
       dropped. The row now takes the worst compression over VSH from 0 to VDD
       in 25 mV steps, against the small-signal gain of a low-frequency
       ``.ac`` (S1, S4). The extracted core compresses at most 0.72 dB, at
       ff_cold_highv with VSH = 0.668 V (``signoff run signoff/ctle.toml -v``
       at commit 92ee9e9), and the schematic 0.69 dB at the same point
       (``signoff sim signoff/ctle.toml core large --schematic``, same
       commit). The row is met and is no longer pending.

Findings after the first core
-----------------------------

The first core compressed too much at the largest input, so the plan now
degenerates the flat pair between split tails and sets the gain with a pfet
shunt across the outputs, which leaves every tail current alone. A feasibility
sweep of the plan had visited the shunt gate only at its two ends, without
drawn diffusion areas and at nominal R. The change was examined against the
requirements with those gaps closed, and four findings remained.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 38 32

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix in the plan
   * - S1
     - Compression peaks at a middle shunt gate voltage that the sweep never
       visited
     - high
     - Near threshold a small rise of the voltage across the shunt raises its
       current more than in proportion. With Rdeg = 300 ohm at ff, -40 C and
       1.98 V the compression was 0.66 dB at VG = VDD and 0.43 dB at VG = 0,
       but 1.32 dB at VG = 0.65 V, and a second deck with tight tolerances
       gave 1.60 dB at 0.6 V. The short form's VDD/2 point read 0.67 dB, so
       sign-off would have passed a failing row.
     - Rdeg is sized against the worst shunt gate voltage, found by a sweep
       over the whole range in steps of at most 50 mV (about 500 ohm held
       0.9 dB there, for about 2 dB less DC gain). The schematic target is
       0.8 dB. The quarter-tail-current case is dropped, because no state of
       the new core stands for it.
   * - S2
     - Bandwidth after extraction would land near 900 MHz at ss_hot_lowv
     - high
     - With drawn diffusion areas and the R corner, ss_hot_lowv gave 1198 MHz
       where the sweep had 1585 MHz. The first core's extraction ratio of
       0.76 takes that to about 915 MHz, and the plan's 27 % to 875 MHz. The
       shunt accounts for 4.8 % and the degenerated pair's higher output
       resistance for 3.7 %.
     - The boost and dummy pairs shrink to their new current (28.8 um,
       1280 MHz, 0.6 dB less boost range). The shunt is no wider than the gain
       range needs and adds no coupling between the output trunks. The output
       wiring stays under 30 fF per side, and the sizing tool picks RL between
       380 and 480 ohm with more current. The schematic target is 1.25 GHz at
       ss_hot_lowv with drawn areas.
   * - S3
     - Most of the VG range does nothing, and the working window moves by
       about 1 V between corners
     - medium
     - With the shunt gate on VSS-referred VG, 32 to 78 % of the range lies
       within 0.1 dB of maximum gain, and the steepest slope is 17 to
       36 dB/V. VG = VDD/2 is within 0.03 dB of maximum gain at all three
       corners, so every row taken over the VG range would be signed off at
       two settings. The gain follows the supply at 27 dB/V.
     - The shunt gate is driven from VG through a converter referred to a
       replica pfet at the output common mode, so VG sets the shunt's
       overdrive. PD opens the converter, and it settles within the wake
       budget.
   * - S4
     - Compression at minimum gain lies under the simulator's tolerance
     - medium
     - At -12 to -16 dB of gain a 1 mV DC step gives about 0.4 mV at the
       output, under ngspice's default tolerance. At ff_cold_highv with
       VG = 0 the default settings read 2.83 dB and tight ones 0.43 dB, and at
       ff, 125 C and 1.62 V they read -3.79 dB against 0.25 dB.
     - The small-signal gain comes from a low-frequency ``.ac`` at the
       operating point, and the large-signal step runs with reltol 1e-6 and
       vntol 1e-9.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Covering test or run
     - Status
   * - S1
     - The large bench takes the worst compression over VSH in steps of at
       most 50 mV at every corner, and over VG at the top level.
     - Built at core level. ``benches/ctle_core_large.sp`` sweeps VSH from 0
       to VDD in 25 mV steps at every corner, and the row
       ``input_compression`` takes the worst point. Rdeg was chosen against
       the worst VSH at schematic level (core note, section Choice of sizes).
       At commit 92ee9e9 the worst point lies 0.03 to 0.16 V above the
       mid-range VSH at every corner and crossing, and is at least twice the
       compression at either end. On the schematic the worst is 0.50 dB
       at tt, 0.42 dB at ss_hot_lowv and 0.69 dB at ff_cold_highv (``signoff
       sim signoff/ctle.toml core large --schematic``), under the 0.8 dB
       target, and 0.66 dB at ss, -40 C and 1.62 V (one run). Extracted it is
       0.52 dB, 0.43 dB and 0.72 dB (``signoff run signoff/ctle.toml -v``).
       Over VG at the top level the bench large_top sweeps VG from 0 to VDD in
       steps of at most 25 mV at VC = 0, and the row input_compression now
       reads it: 0.53 dB at tt, 0.44 dB at ss_hot_lowv and 0.69 dB at
       ff_cold_highv, extracted (``signoff run signoff/ctle.toml -v`` at
       commit 5146737). The core's own row is kept as core_compression.
   * - S2
     - The core bench's bandwidth at every corner after extraction. The
       sizing report shows the predicted ss_hot_lowv pole.
     - Built at core level. The row ``core_bandwidth`` holds the extracted
       core at every corner, smallest over VSH, and the boost and dummy pairs
       are 28.8 um. The layout's target for the output wiring is 30 fF per
       side. At commit 92ee9e9 the schematic gives 1322 MHz at ss_hot_lowv
       (``signoff sim signoff/ctle.toml core large --schematic``), 72 MHz over
       the 1.25 GHz target, and the extracted core 1138 MHz (``signoff run
       signoff/ctle.toml -v``). The output wiring is 25.5 fF per side on the
       worse output, and extraction keeps 0.86 of the schematic bandwidth at
       every corner, against 0.76 on the first core. Wire resistance, which
       the sign-off does not extract, takes it to 1095 MHz (``signoff sim
       signoff/ctle.toml core -D parasitics=rc``, one run). The sizing
       report, which is also to pick RL, is not built yet (step 3), so RL
       keeps its first-core value.
   * - S3
     - The top-level ac bench: VG = VDD/2 lands in the middle third of the
       gain range in dB at every corner.
     - Yes. The top cell's ac bench prints the DC gain at VC and VG at 0,
       VDD/2 and VDD, and the own rows vg_mid_position_min and
       vg_mid_position_max hold (G(VDD/2) - G(0)) / (G(VDD) - G(0)) within
       1/3 and 2/3 at every corner. ``signoff run signoff/ctle.toml -v`` at
       commit 5146737 gives 0.530 to 0.551 at tt, 0.485 to 0.518 at
       ss_hot_lowv and 0.530 to 0.553 at ff_cold_highv on the extracted top
       cell. The VG converter takes the shunt's gate from a divider under a
       replica pfet at the output common mode, so the overdrive at VG = VDD/2
       is a fixed fraction of what the shunt has at VSH = 0 (Equalizer top
       cell, section VG converter). Over 135 schematic corners the review of
       the bias change found 0.32 to 0.58 before RT2 was lengthened. The top
       quarter to third of the VG range still lies within 0.1 dB of the
       highest gain (F6 below, open). On the core alone, with VSH driven
       directly, the halfway VSH moves by 0.40 V between corners and lies
       0.33 to 0.69 V under VDD/2 (commit 92ee9e9), which is what the
       converter removes.
   * - S4
     - A test that the minimum-gain point repeats and agrees with the
       ``.ac`` gain.
     - Built with the large bench. Its small-signal gain comes from a
       low-frequency ``.ac``, its DC runs use reltol 1e-6 and vntol 1e-9, and
       a test checks that the minimum-gain point repeats. At commit 92ee9e9
       the VSH = 0 end reads 0.067 to 0.117 dB on the extracted core at the
       three corners (``signoff sim signoff/ctle.toml core large``) and 0.090
       and 0.31 dB at the two crossings (one run each), with no negative or
       outsize value. At ff_cold_highv it is 0.067 dB and at ff, 125 C and
       1.62 V 0.090 dB, the two points where default tolerances had read
       2.83 dB and -3.79 dB in the failing case above.

Review of the bias, controls and power-down
-------------------------------------------

The bias departs from the plan's wording in three places. The VC converter is
a differential pair whose two drains feed the boost and dummy tails, not a
single-ended V-to-I converter. The VG converter takes the shunt's gate from a
divider under the replica pfet and steers current into it from VG, where the
plan had VG set the replica's current. lvt devices stand where the stack has no
headroom at 1.62 V and -40 C, and the replica pfet is 0.15 um long like the
shunt. One reviewer, who had only the requirements, the plan and a note of
the change with its netlist, hunted faults in it with simulations of the
schematic over 135 corners (tt, ss, ff, sf and fs, three R corners, -40, 27
and 125 C, 1.62, 1.8 and 1.98 V). The netlist changed during the review, so
the first findings hold for the version described in the note. The reviewer's
runs were schematic runs outside the repository and are not committed. Six
findings were made, and each was mended as noted or is listed as open.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 38 32

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
   * - F1
     - The reference has a second stable state, and the start-up holds it
     - high
     - At sf, -40 C and 1.62 V, at all three R corners, the bias settled with
       PG and NG 6 mV apart, SU at 1.44 V and 0.8 uA in the reference, and the
       outputs stayed at 1.614 V for 20 us. The start-up device tied PG to NG,
       and its pull-down of SU carried exactly what the pull-up supplied. A
       DC operating point finds the normal state, so a bench that starts from
       one cannot see this.
     - The start-up device takes its current from VDD, not from PG, and its
       pull-up and width were raised (MS3 0.42/1 um, MS1 4/0.5 um). The case
       wakes in about 60 ns.
   * - F2
     - Start-up and mirror settling over the plan's 50 ns budget
     - medium
     - 124.6 ns to the output common mode at ss, -40 C, 1.62 V with high R,
       and 33 of 132 corners over 50 ns.
     - With the new start-up the schematic wakes in 50.7 ns at ss, -40 C,
       1.62 V (``signoff sim signoff/ctle.toml wake --schematic --corner
       ss_hot_lowv --at temp=-40`` at commit 2a5e00e), and the extracted cell
       in 76.0 ns (Equalizer top cell, section Results). The 50 ns budget is
       missed after extraction, so the finding stays open.
   * - F3
     - The VG pair's sources float in power-down
     - medium
     - At ff, low R, -40 C, 1.98 V with VC = VG = 0 the pd bench's operating
       point reported SGB = -561 V and 2466 uA.
     - SGA and SGB are pulled to VSS by PD, as the other nfet mirror nodes are.
   * - F4
     - The lvt pfet outputs of the VC mirrors set the power-down current
     - low
     - 181 nA each at fs, 125 C, 1.98 V, 72 % of the 0.5 uA leakage budget.
     - The VC mirrors take their supply through MSQ, which PD opens, and their
       gates are pulled to VSS instead of VDD. The extracted cell's power-down
       current is at most 10.3 nA, at ff_cold_highv taken to 125 C
       (``signoff run signoff/ctle.toml -v`` at commit 5146737).
   * - F5
     - VG = VDD/2 just under the middle third at one crossing
     - low
     - 0.323 at fs, 125 C, 1.62 V, low R.
     - RT2 lengthened from 20 to 22 um, which gave 0.35 there in a schematic
       run during the design, outside the repository and not committed.
   * - F6
     - The top quarter to third of the VG range does nothing
     - low
     - Within 0.1 dB of the highest gain for VG at and above 0.67 VDD at ss,
       -40 C, 1.62 V, and 0.75 VDD at tt.
     - Open. Weaker upward steering alone moved the middle of the law off
       VDD/2. It is noted in Equalizer top cell, section VG converter.

The reviewer also found two thin margins on the schematic, which belong to the
rows of the full ac bench: a DC gain shift over VC of 0.76 dB at ss, low R,
125 C, 1.62 V and VG = 0 (limit 1 dB), because the VC tail's drain swings and
IBB + IBD moves with it, and a gain range of 8.09 dB at the same corner against
the 8 dB schematic target. On the extracted cell at that crossing they are
0.68 dB and 8.45 dB (``make crossings`` at commit f7ca6b2). Supply current, power-down current over a 7 x 7
control grid, the converters' end points, the boost range and the boost shift
over VG held at every one of the 135 corners. Extraction, mismatch, noise and
the compression row were not part of the review.
