# lode-sizer

lode-sizer is a gm/ID sizing tool for analog front-end cells on the sky130 PDK. It characterises the kit's 1.8 V transistors in batch ngspice into gm/ID tables, sizes a cell from those tables by the gm/ID method, writes the device parameters into the cell's xschem schematic and records what it predicts. We prove it on `ctle`, the line equalizer of a 1.25 Gb/s plastic-optical-fibre receiver, which is taken through layout and sign-off, and on a shunt-feedback TIA at schematic level.

## Building and testing

Two commands are used, both from the root of the repository:

```
make
make test
```

`make` builds, in this order:

| Step | Command | Output | When |
|---|---|---|---|
| Python environment | pip | build/venv, with the command build/venv/bin/lode-sizer | when missing or pyproject.toml changes |
| gm/ID tables of six corners | `lode-sizer tables` | build/gmid/*.npz | when missing or the sweep code changes |
| `res_high_po_1p41` and `cap_mim_m3_1` at their R and C corners | `lode-sizer passives` | build/gmid/passives.json | when missing or its code changes |
| sizing of the equalizer core | `lode-sizer size ctle` | sizing/ctle.json, sizing/ctle.md, sizing/ctle_compression.png and the sizes in xschem/ctle_core.sch | on every run |
| schematic netlists | xschem | build/netlist/{ctle_core,ctle_bias,ctle}.spice | when a schematic changes |
| layouts | Magic | build/layout/{ctle_core,ctle_bias,ctle}.gds | when a netlist, the sizing or a generator changes |
| gm/ID, fT and gain plots from the tt 27 C table | `lode-sizer plots` | doc/figures/gmid_*.png | when the tt table or the plot code changes |

It ends with a short list of what it built and where. `make test` also runs the sizing check, then pytest and the sign-off side by side, with the sign-off log (build/signoff.log) printed after pytest so that its verdict is the last line. The kit is `$PDK` under `$PDK_ROOT`, and sky130A when `$PDK` is not set. Every `lode-sizer` command takes it from there or from `--pdk` and `--pdk-root`, and stops with an error naming the kits it found if the kit is missing.

After `make`, the tool runs as `build/venv/bin/lode-sizer` (for example `build/venv/bin/lode-sizer --version`, or `build/venv/bin/lode-sizer size ctle --help`), or as plain `lode-sizer` after `. build/venv/bin/activate`. The install is editable, so it runs the code of this checkout. Run it from the root of the repository, because its default paths (designs/ctle.toml, build/gmid, sizing/) are relative to it.

The sizing reads its targets from designs/ctle.toml and writes the W, L and nf of every device of xschem/ctle_core.sch in place, the sizing record sizing/ctle.json, the report sizing/ctle.md and its compression plot. These files are committed. A re-size writes only the files whose bytes change, all of them or none, and prints every schematic attribute that it changed with its old and new value. A sizing that changes nothing leaves every file as it was, so `make` sizes on every run without touching the tree. The run time and the number of table look-ups go to the terminal only. Before any sizing, every figure of the design file is checked against its range, and each table is checked against its file name and the kit: a table whose recorded corner or temperature is not the one its name gives (build/gmid/ss_125.npz must hold ss at 125 C), or that was swept with another kit or model library, is refused with an error naming the file, and nothing is written. An interrupt (Ctrl-C) prints one line and exits with status 130 with every file either old or wholly new.

The core's layout generator, layout/ctle_core.tcl, draws every device at the size in the record, and stops with an error if the schematic's netlist gives any device another size. `lode-sizer check ctle` (`make check`) predicts each device's operating point again from the tables for the recorded sizes, simulates the netlisted schematic at tt in ngspice and fails when a device's gm or ID differs by more than 15 %, or when the DC gain, gain range, fp, fz, output pole, bandwidth or compression misses its bound. It writes the comparison into the last section of sizing/ctle.md.

The top cell `ctle` (xschem/ctle.sch) holds the core and its bias cell `ctle_bias` (xschem/ctle_bias.sch), whose sizes come from schematic simulations and not from lode-sizer: the constant-gm reference and start-up, the VC and VG converters, the common-mode replicas and power-down. doc/ctle.md describes it. `make netlist` writes build/netlist/ctle.spice with all three subcircuits, and `make layout` draws the bias with layout/ctle_bias.tcl and places it under the core with layout/ctle.tcl. The top cell's benches (op, pd, wake, ac, cmrr, noise and large_top) each have a body drawn as a testbench schematic, xschem/tb_ctle_NAME.sch, on .param names only, which `make bodies` netlists into build/bench, and a short-form wrapper, benches/ctle_NAME.sp, which sign-off runs. The large_top bench uses the name large in both file names. Two runs stay outside CI: `make ac-curves` runs the ac bench's long form at tt and redraws the boost and gain curves in doc/figures, and `make crossings` runs the op, pd and ac short forms at the corner crossings (signoff/ctle_outside.toml) into build/crossings.

The plots are committed, and a redraw from an unchanged table gives the same bytes. doc/gmid.md describes the tables, `lode_sizer.gmid.Lookup` that reads them and how they were checked, and `make -C doc/calc gmid-benchmark` times the table sweep against one ngspice run per length. `make figures` redraws the layout pictures in doc/figures, `make -C doc/calc` reruns the single-device decks behind the hand calculation in doc/ctle_core.md, and `make -C doc/calc sizing-model` prints the sizing tool's figures for the sizes of that hand calculation. After a sign-off run, `python3 layout/wiring.py build/signoff/ctle/netlists/ctle_core.spice` prints the extracted wiring capacitance of each differential pair of the core, per side. Only a last line of `SIGNOFF PASS` counts as signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

signoff/pending is the list of what is not met yet, a row per open item with its reason. CI (`.ci/run`) calls `make test` and prints the list after it, whatever the result.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, required |
| ngspice | transistor characterisation and testbenches |
| numpy, matplotlib | tables, sizing and plots, installed into build/venv |
| pygmid | a second reading of the tables in the tests only, installed into build/venv |
| xschem | schematics, symbols and netlisting |
| tclsh | the layout generator's reader of the sizing record, tested on its own |
| Magic | layout generation, DRC and extraction |
| KLayout | DRC and the guard-ring check |
| netgen | LVS |
| OpenVAF | compiling the Verilog-A model, not used yet |
| CACE | the characterisation datasheet, not used yet |

The sky130A PDK is expected under `$PDK_ROOT`. OpenVAF and CACE belong to later work, and nothing in the build calls them yet.

## Layout of the repository

| Path | Contents |
|---|---|
| lode_sizer/ | the Python package and the `lode-sizer` command |
| designs/ | design targets that `lode-sizer size` reads |
| sizing/ | sizing records and reports, written by `lode-sizer size` and `lode-sizer check` |
| xschem/ | schematics, symbols and testbenches |
| layout/ | Magic Tcl layout generators and the wiring measurement |
| benches/ | testbench decks that sign-off runs |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design notes and datasheets |
| tests/ | pytest suites, with our own inputs in tests/cases, inputs from elsewhere in tests/fixtures and fault patches in tests/faults |

Built files go to build/, which is not committed. GDS, waveforms and extraction output are never committed.
