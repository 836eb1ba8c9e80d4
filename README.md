# dowel-rack

dowel-rack is a library of Magic Tcl generators for the SKY130 process (sky130A) that draws analog primitives from parameters, and the blocks built only from them. The primitives are an inverter cell, tap rings, routing helpers, res_xhigh_po strings and interleaved resistor arrays, and cap_mim_m3_1 arrays placed by a common-centroid map. The first block is the inverter-based fully differential OTA of the Kitami paper on an active RC polyphase filter (Section 5), which the six polyphase sections and their cascade will use. The six polyphase sections, each with its resistor and capacitor arrays, two OTAs in tap rings and a replica inverter on a vcm port, are drawn and signed off (the active RC polyphase filter and section passives datasheets in doc/), and their extracted cascade carries the filter's image rejection rows over the 13 corners and 40 mismatch samples. Its power-up transient is signed off at three corners in CI and studied at all 13. The 8-bit SAR converter has begun with its capacitor DAC, a 16 by 16 common-centroid MiM array whose weights, DNL and INL are signed off on the extracted netlist and over 20 mismatch samples (the SAR converter datasheet in doc/). Its comparator, sampling switch and converter come next, and a PNP bias cell, a filter tile and a 10-bit DAC come after it.

Every block is regenerated from the committed source and parameters, so each copy passes the same DRC, LVS and post-extraction benches over the 13 corners of its specification.

## 1 Commands

On a fresh machine with the tools below, two commands are needed.

| Command | Does |
|---|---|
| `make` | makes the pinned Python venv (.venv) from requirements.txt when it is missing, then builds the device units (build/units.tcl), every layout (build/gds/), schematic netlist (build/spice/), the section table and the centroid maps (build/arcpf/) and the benches' replica include (build/benches/) from source; a missing tool stops it with one line that names the tool |
| `make test` | runs the unit tests (under Magic and in plain tclsh), the user's flow of the dowel library datasheet, the calculator and ideal-cascade tests, the bench code on known waveforms, loops and ideal stand-in sections, `signoff run` on each configuration in signoff/, the own case double_cp6_all on the extracted cascade, the centroid check of the six capacitor arrays and of the SAR DAC, the SAR DAC's bit 7 against the unit fit, the tap-ring check of the six sections, the stand-in for the capacitor value row and the met-rows check, prints signoff/pending, and ends with `tests: N passed, N failed` |

`.ci/run` installs the Debian packages that are missing, then calls `make test`, and prints its wall time and processor time. On clean clones of project commit 5baa9e6, with an empty HOME and CI=true, the run took 15.8 minutes on this machine's eight cores (66.2 processor-minutes) and 35.2 minutes limited to two cores with `taskset -c 0,1` (60.7 processor-minutes), and both gave 1263 passed, 0 failed. Most of it is the sign-off runs. The SAR converter datasheet, Section 7, lists them beside earlier runs, and the dowel library datasheet, Section 15, names a run in which the OTA's THD bench timed out on a slower day.

A configuration can end SIGNOFF OPEN while `make test` passes, because SIGNOFF OPEN means that every failing item stands as a row in signoff/pending, which `make test` prints at its end. Those rows are the figures not met yet and the cells not built yet, and nothing is signed off until the list is empty.

## 2 Using the library

The generators are the Tcl package `dowel` in generators/, run inside Magic with the kit's sky130A magicrc. A script of one's own puts generators/ on `auto_path`, calls `package require dowel` and sources build/units.tcl (made by `make build/units.tcl`), and each primitive then draws one cell from named options in um. doc/dowel.md is the library's datasheet: loading, units and grids, every procedure's options, pins and returned dict, and how to check one's own cells. Its examples are taken from tests/cases/user_flow/, which `make test` runs, so they stay in step with the code. Note that Magic exits 0 after a Tcl error in a script, so a flow must check that each GDS file it expects was written, and that DRC of a MiM array is run on its written GDS in a second Magic process.

## 3 Tools

The project needs the following tools on PATH and the sky130A kit under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| Magic 8.3 | layout generation and extraction |
| netgen 1.5 | LVS, through `signoff` |
| KLayout 0.30 | DRC, through `signoff` |
| ngspice 45 | simulation |
| tclsh 8.6 with tcltest | unit tests and the met-rows check |
| Python 3.11 with venv, and scipy, matplotlib and pytest from PyPI | the time-constant calculator, its tests and the datasheet plots (design/), in the venv that `make` makes |
| `signoff` | the sign-off command of this machine |

`signoff run signoff/NAME.toml` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which `make test` prints. A row that leaves signoff/pending adds its key to signoff/met, and `make test` fails while a pending row covers a met key.

## 4 Layout

The folders follow the data.

| Path | Holds |
|---|---|
| generators/ | Tcl package `dowel` (primitives, routing, rule look-up) |
| blocks/ota/ | OTA schematic and layout script |
| blocks/arcpf/ | the generated section table sections.csv, the scripts that plan and draw the sections and their arrays, and their generated schematic netlists |
| blocks/sar/ | the SAR DAC's plan, its layout and netlist scripts, and its generated schematic netlist |
| benches/ | ngspice decks, one a bench, their shared include files, and the Tcl driver of the DAC weights bench |
| checks/ | the project's own checks (met rows, capacitor centroids, tap rings around the OTAs, capacitor values less the plate overlap) |
| design/ | the time-constant calculator (polyphase.py), the section table as ngspice parameters (sections_param.py) and the plot scripts for the datasheets |
| signoff/ | configurations, copies of the locked limits, the open items (pending) and the met rows (met); signoff/study/ holds configurations that are run outside CI |
| tests/ | tcltest files, the stand-in cases of the benches, the user's flow of the library (cases/user_flow), cases, fixtures and fault patches |
| doc/ | datasheets (dowel.md for the library), their figures and the design review table (design_review.rst) |

The locked specification is copied into signoff/ with `rsync -rl --exclude pending ../shared/lock/ .` and never edited.
