# BOBNUL

BOBNUL (Bias Offset and Bandwidth for NULling) is a Tcl sizing tool for continuous-time auto-zeroed (CTAZ) amplifiers. It encodes how the nulling loop, the hold capacitors and the clock set residual offset, noise shape and start-up time, which a time-invariant sizing flow cannot see. Its predictions are held against blocks drawn on IHP SG13G2 at 1.2 V with `sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim`, simulated in ngspice 45 before and after extraction.

The first block is `ctaz_amp`, a CTAZ output amplifier for an image-sensor readout chain, built after the amplifier of Fig. 1 of the Finvers paper (Noise Analysis of a Continuous-Time Auto-Zeroed Amplifier). Both of its amplifiers use one four-port input stage, `az_core`: an NMOS primary pair and an NMOS auxiliary pair that share telescopic NMOS cascodes, a wide-swing PMOS cascode mirror and a single-ended output. `az_core` is drawn, signed off and characterised on its own first, because every offset figure of the project rests on its gain ratio α = A_on/A'_on. Its datasheet is `doc/datasheet.rst`.

## 1. Commands

The two commands are given in the following table. Both run from the repository root.

| command | result |
|---|---|
| `make` | builds every layout from its Magic script into `build/gds/` (now `az_core`) |
| `make check` | the own tests (`make test`), then `signoff run signoff/ctaz_amp.toml` exactly once |

The BOBNUL command is `bin/bobnul`. `bin/bobnul table2` recomputes Table II of the Finvers paper from its copied Table I, `bin/bobnul fourport FILE` prints the gains, ratios, poles and zeros of one set of four-port parameters, `bin/bobnul noise 1 --freq 0.1,1,10` the output noise PSD of model 1, and `bin/bobnul chopper 1 3 5 15` the chopper gain loss. The tool is described in `doc/bobnul.rst`.

`make test` runs the own tests alone and ends with a line `N passed, N failed`. A failing case listed in `signoff/pending` under `bobnul:miss:NAME` is reported as a listed miss and does not fail the run. `.ci/run` installs what is missing, calls `make check` and prints `signoff/pending`.

## 2. Sign-off

The project needs the `signoff` command, which judges what the project has built: the kit's DRC and LVS, Magic extraction and the benches of `benches/` on the extracted netlists over the corners of the specification. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of unmet figures and unbuilt parts of the plan. The specification's limits are the locked file `signoff/ctaz_amp.limits.toml`, which is copied from the project's lock and never edited here.

## 3. Tools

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

## 4. Layout of the repository

The folders are listed in the following table.

| folder | contents |
|---|---|
| bobnul/, bin/ | the Tcl package and its command |
| design/ | SPICE netlists, one file for each cell, with literal sizes |
| layout/ | Magic Tcl scripts that draw each cell |
| benches/CELL/ | ngspice decks and their scripts |
| signoff/ | the configuration, the copied limits and `pending` |
| tests/ | tcltest suites, `cases/` (own inputs), `fixtures/` (copied), `faults/` (patches) |
| doc/ | datasheet, review table and run reports under `runs/` |

Built files go under `build/` and are never committed.
