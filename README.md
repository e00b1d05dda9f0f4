# BOBNUL

On a fresh machine, from the repository root:

```
bash bin/baseline     # BOBNUL's offset and start-up predictions of the committed baseline block
bash .ci/run          # the own tests and the one sign-off, as CI runs them
```

Each installs the Debian packages it needs when they are missing (Tcl for the first, Tcl, tcllib and make for the second). The second also needs the machine image's Magic, netgen, KLayout, ngspice 45, the IHP SG13G2 kit and the `signoff` command, and its last sign-off line is the verdict: only `SIGNOFF PASS` is signed off.

BOBNUL (Bias Offset and Bandwidth for NULling) is a Tcl sizing tool for continuous-time auto-zeroed (CTAZ) amplifiers. It is built to encode how the nulling loop, the hold capacitors and the clock set residual offset, noise shape and start-up time, which a time-invariant sizing flow cannot see. Its predictions will be held against blocks drawn on IHP SG13G2 at 1.2 V with `sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim`, simulated in ngspice 45 before and after extraction.

The first block is `ctaz_amp`, a CTAZ output amplifier for an image-sensor readout chain, built after the amplifier of Fig. 1 of the Finvers paper (Noise Analysis of a Continuous-Time Auto-Zeroed Amplifier). Both of its amplifiers use one four-port topology: an NMOS primary pair under telescopic NMOS cascodes, a wide-swing PMOS cascode mirror with a single-ended output, and an NMOS auxiliary pair whose drains join the sources of the PMOS cascodes. The long-channel `az_core` is the input stage of the nulling amplifier, and the main amplifier will use a short-channel core of the same topology inside `main_amp`. `az_core` is drawn, run through sign-off and characterised on its own first, because every offset figure of the project rests on its gain ratio α = A_on/A'_on. The main amplifier `main_amp` follows as a cell of its own. Their datasheet is the BOBNUL datasheet (`doc/datasheet.rst`).

## 1. What BOBNUL does today

The BOBNUL command is `bin/bobnul`, run from the repository root. Today it reproduces the four-port model and the noise analysis of the Finvers paper and the chopper gain loss, and predicts the residual offset and the start-up error of a CTAZ amplifier from its four-port parameters. It sizes nothing yet. The commands that are built are given in the following table.

| command | result |
|---|---|
| `bin/bobnul table2 [TABLE_I_COPY]` | Table II of the Finvers paper recomputed from the copied Table I |
| `bin/bobnul fourport FILE` | gains, ratios, poles and zeros of one parameter file, one `key value` or `key = value` pair a line (model 1 of Table I is `doc/examples/model1.txt`) |
| `bin/bobnul noise MODEL\|FILE --freq LIST [--sbb S] [--fk F] [--range N]` | output noise PSD of equation (11) and low-frequency noise of equation (27) at each frequency, and the AZ and CDS foldover estimates, for a model of Table I (1 to 4) or a parameter file |
| `bin/bobnul chopper N ...` | chopper gain loss α and 1/α for each number of passed harmonics |
| `bin/bobnul predict offset FILE` | residual offset, term by term, with the hold range, the steering limits and the phase-2 loop, exit code 3 when a rule is missed (the baseline is `doc/examples/baseline.txt`) |
| `bin/bobnul predict startup FILE` | start-up error from the release of power-down for each of the row's 40 samples, drawn with a fixed seed from the offset terms, and the worst of them |
| `bin/bobnul help`, `bin/bobnul --help` | usage, with the unit and default of every option |

For example, `bin/bobnul noise 1 --freq 0.1,1,10` prints the output noise PSD of model 1 at three frequencies. The manual is the BOBNUL manual (`doc/bobnul.rst`).

## 2. Not built yet

The sizing, the noise prediction and the parameters measured on an extracted netlist are not built yet. They are given in the following table, and each is listed in `signoff/pending` under its `bobnul:unbuilt` key. The state of the cells is given in section 4.

| command or part | purpose | state |
|---|---|---|
| `bin/bobnul size` | sizing of `ctaz_amp`, committed as its sizing file | not built; the command says so and exits 1 |
| `bin/bobnul predict noise` | noise predicted from a sizing | not built; the command says so and exits 1 |
| four-port parameters from a netlist | A_on, A'_on, α, G5 and the noise fit measured at pins of an extracted netlist for `predict` | not built |
| `bin/bobnul report` | the datasheet tables, each figure with the run that made it | not built; the command says so and exits 1 |
| `bin/bobnul kit` | gm/Id tables of `sg13_lv_nmos` and `sg13_lv_pmos` at every corner | not built; the command says so and exits 1 |
| CDS model | kT/C sizing of the sampling capacitors and the CDS noise transfer | not built |

## 3. Make commands

The make commands are given in the following table. All run from the repository root.

| command | result |
|---|---|
| `make` | builds every layout from its Magic script into `build/gds/` (now `az_core`; `main_amp` has no layout yet) |
| `make test` | the own tests alone, ending with a line `N passed, M failed` |
| `make check` | the own tests, then `signoff run signoff/ctaz_amp.toml` exactly once |
| `make plots` | redraws the noise PSD plot in `doc/plots/`, run by hand and committed |
| `make shifts` | searches the `vshift` of the main bench that puts OUT at each end of the output range in each stacked case, `benches/main_amp/shifts.txt`, with `signoff sim` on the schematic, run by hand and committed after every change of `main_amp` |
| `make rows` | rewrites the own rows of both cells at every corner and crossing, `signoff/ctaz_amp.rows.toml`, from the window centres in `benches/az_core/centres.txt` and the shifts in `benches/main_amp/shifts.txt`, run by hand and committed |
| `make examples` | rewrites the example parameter file `doc/examples/model1.txt` from the copy of Table I, run by hand and committed |

A failing case listed in `signoff/pending` under `bobnul:miss:NAME` is reported by `make test` as a listed miss and does not fail the run. `.ci/run` installs what is missing, calls `make check` and prints `signoff/pending`.

## 4. Sign-off

The project needs the `signoff` command, which judges what the project has built: the kit's DRC and LVS, Magic extraction and the benches of `benches/` on the extracted netlists over the corners of the specification. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of unmet figures and unbuilt parts of the design. The specification's limits are the locked file `signoff/ctaz_amp.limits.toml`, which is copied from the project's lock and never edited here.

No cell is signed off. The state of each cell in the sign-off of commit 755dc24 (one `signoff run signoff/ctaz_amp.toml` by `bash .ci/run` in a clean clone, reported in Crossings of az_core and main_amp and the BOBNUL datasheet, sections 1.4 and 2.4) is given in the following table. The sign-off as a whole is `SIGNOFF OPEN`, because everything that fails in it is listed in `signoff/pending`. What signoff leaves out even where a row is met (antenna rules, density rules on unfinished cells, wire resistance under a capacitance-only extraction, mismatch) is listed in the BOBNUL datasheet, section 4.

| cell | built | own rows in the sign-off | listed in `signoff/pending` |
|---|---|---|---|
| `az_core` | netlist and layout | 41 own rows exist, four in `signoff/ctaz_amp.toml` (`core_aux_gain`, the box over 40 mismatch samples with `vrefa_ref` and the stretch rows `core_gain` and `core_alpha`, which are only printed) and 37 box rows in `signoff/ctaz_amp.rows.toml`, which run the box bench at the VREFA that `vrefa_ref` generates with IBIAS ±20 %. `core_aux_gain` is met after extraction at the seven corners of the configuration. The box rows are met on the schematic in the sign-off of commit 446697f (least 41.10 dB, and 40.08 dB over mismatch), and wait for the `vrefa_ref` layout. | `ctaz_amp:spec:core_aux_gain_box_*`: the box rows are held on the schematic until `vrefa_ref` is drawn (`bobnul:unbuilt:vrefa_ref_layout`). `bobnul:unbuilt:check_layout`: no own check reads the built layout yet. |
| `vrefa_ref` | netlist, no layout | no row of its own; it sets the level of the box rows of `az_core` (VREFA reference vrefa_ref) | `bobnul:unbuilt:vrefa_ref_layout` |
| `main_amp` | netlist, no layout | every own row on the schematic only: at the 37 conditions, at IBIAS ±20 % where gain and GBW are least, at 112 cases that stack IBIAS ±20 %, the input level and both output ends (each with a row that holds OUT within 5 mV of its end), over 40 mismatch samples at the failing case of finding R7-1 and at the least stacked gain, and into the block's load at the -40 °C 1.14 V crossings | `ctaz_amp:spec:main_*`: the rows after extraction wait for the layout (`bobnul:unbuilt:main_amp_layout`) |
| `ctaz_amp` | not built | none | the rows of the specification (`ctaz_amp:spec:*`) and the parts under `bobnul:unbuilt` |

## 5. Tools

The tools are listed in the following table.

| tool | use | installed by |
|---|---|---|
| ngspice 45 | benches and hand calculations | machine image |
| Magic 8.3 | layout scripts, extraction inside signoff | machine image |
| KLayout with the kit's decks | DRC and LVS inside signoff | machine image |
| netgen | LVS inside signoff | machine image |
| IHP SG13G2 kit | models, device generators, decks in `$PDK_ROOT/ihp-sg13g2` | machine image |
| signoff | the sign-off | machine image |
| Tcl 8.6 with tcllib | BOBNUL, scripts and tcltest | Debian `tcl` and `tcllib`, by `.ci/run` when missing |
| GNU make | the commands | Debian `make`, by `.ci/run` when missing |

## 6. Layout of the repository

The folders are listed in the following table.

| folder | contents |
|---|---|
| bobnul/, bin/ | the Tcl package and its command |
| design/ | SPICE netlists, one file for each cell, with literal sizes |
| layout/ | Magic Tcl scripts that draw each cell, and `lib/` with the procedures they share |
| benches/CELL/ | ngspice decks and their scripts |
| signoff/ | the configuration, the copied limits and `pending` |
| tests/ | tcltest suites, `cases/` (own inputs), `fixtures/` (copied), `faults/` (patches) |
| doc/ | datasheet, manual, review table, run reports under `runs/` and plots under `plots/` |

Built files go under `build/` and are never committed.
