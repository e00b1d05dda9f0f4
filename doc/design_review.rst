=====================
BOBNUL review table
=====================

1. Findings of the design review
================================

Every finding of the BOBNUL Design Review is listed in this document by its label, with its failing case, its severity, the fix, the test or run that shows it and its state. The failing cases and fixes are those of the review, in short. The severity says what the failing case would cost if it went unseen: high when a row of the specification or an own row would be missed, or a check would pass a wrong design, medium when a figure or a check is weakened but a later test would catch it, and low for cost, time or clarity. The state is one of three words. A finding is open while its test or run does not exist or has not been run on the part concerned. It is shown when that test or run has been made and holds on the current commit, or when the miss it shows is listed in ``signoff/pending`` under its own key. It is mended when a built part failed that test or run, was changed because of it, and now holds.

The findings of the BOBNUL Design Review, sections 2 to 4 (limits, errors and mode changes, budgets, ordinary operation), are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 23 7 23 26 14

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - L1
     - ``make check`` ran ``signoff run`` and ``.ci/run`` ran it again, and the CI budget left out the rebuild and re-extraction of each fault copy
     - low
     - ``make check`` runs the own tests and then one ``signoff run``, ``.ci/run`` calls ``make check`` only, and the fault rebuilds are in the budget
     - ``tests/make_check.test`` (``make -n check`` names ``signoff run`` once and ``.ci/run`` never). The measured nulling run time comes with the nulling bench (``bobnul:unbuilt:ctaz_amp_benches``).
     - shown, open for the nulling run time
   * - L2
     - a cut of W alone on an auxiliary pair already near the minimum width leaves the residual offset under the 150 µV row, so the planted fault survives
     - high
     - the patch cuts W/L in the schematic and the layout script together, to an α that BOBNUL predicts breaks the offset row
     - ``bobnul predict offset`` gives the residual of any sizing, with α and the raw σ apart (``tests/offset.test``); the faulted sizing and its 40 samples wait for ctaz_amp (``bobnul:unbuilt:fault_aux_pair_shrunk``)
     - open for the fault, the model part shown
   * - L3
     - a crossing miss listed under a key of the specification (``ctaz_amp:spec:gain``) is a pending row under which nothing fails, which signoff rejects
     - high
     - a crossing that fails becomes an own ``[[spec]]`` row with ``corners`` and ``at``, listed under its own key while unmet
     - the crossing and box rows of the core bench in ``signoff/ctaz_amp.toml``, each with ``corners`` and ``at``. The first version's failing row was listed as ``ctaz_amp:spec:core_aux_gain_ff_hot_hold`` (section 4 below). The crossings of ``ctaz_amp`` are ``bobnul:unbuilt:crossings``.
     - shown for az_core, open for ctaz_amp
   * - L4
     - the auxiliary pair corrects at most its tail current over G1 and the hold node can move little above VREFA, so at α = 20 the correctable range covers too few σ of raw offset
     - high
     - α = 5 (range 4 to 8), a moderate-inversion auxiliary pair, and the range rule α·(6σ + V_sys) ≤ the distance from VREFA to the nearer window edge, at both supply-low crossings
     - the range rule of ``bobnul predict offset`` with cases just inside and just past it (``offset-range-inside``, ``offset-range-past``), and az_core's own figure in ``doc/runs/az_core-core.rst``, section 7; the nulling run with a 6σ offset waits for ctaz_amp
     - shown for the model, open for the nulling run
   * - L5
     - a cut of all four hold capacitors keeps the replica cancellation and moves the loop poles, so the fault fails by ringing, not by injection
     - medium
     - the fault cuts Cm and Cn only, keeps the replicas, and is sized from the uncancelled injection
     - the injection term q (1/C - 1/C_replica)/α with a stated charge mismatch (``offset-hold-injection_m``); the one-seed sweep of the cut waits for ctaz_amp (``bobnul:unbuilt:fault_hold_cap_cut``)
     - shown for the model, open for the sweep
   * - B1
     - A'_on of 200 is out of reach of a telescopic core at the planned α, so equation (1) gives a residual offset above the row
     - high
     - α falls to 5, the primary pair and cascodes are drawn at L ≥ 4 µm, the own row ``core_aux_gain`` holds A'_on ≥ 100 (40 dB) at every corner after extraction, and gain-boosted cascodes are the fallback
     - the core bench at every corner after extraction against the hand calculation at tt (``tests/handcalc.test``, ``doc/runs/az_core-core.rst``, sections 3 and 4), then the 40-seed nulling run at tt and ss_hot against ``bobnul predict offset``
     - shown for the core bench, open for the nulling run
   * - B2
     - a small cut of all four hold capacitors moves the offset far less than the row, so the fault cannot be caught
     - high
     - as L5, and if no cut above the auxiliary gate capacitance breaks the row, the fault stays a listed miss with that analysis
     - the fault entry, or its listed miss with the sweep (``bobnul:unbuilt:fault_hold_cap_cut``)
     - open
   * - B3
     - at ff 85 C 1.14 V the auxiliary pair drains take most of the headroom on the cascode sources, so the first stage loses its gain
     - high
     - a headroom table at both supply-low crossings, a cascode bias that tracks the threshold, L ≥ 4 µm, and a VREFA generated in the block
     - the core bench at ff 85 C 1.14 V (``core_aux_gain_ff_hot_low``) and its box row ``core_aux_gain_box_ff_hot_low`` (41.12 dB over 0.685 V to 0.805 V in the sign-off of commit b0c7fa2), with the window table in ``doc/runs/az_core-core.rst``, section 5. The ac bench with the real bias waits for ctaz_amp.
     - mended for az_core, open for ctaz_amp
   * - B4
     - the first work item and the ctaz_amp layout item each held several flows and were far over three hours
     - low
     - the layout check is its own item, and the ctaz_amp layout is split into device arrays, MIM and routing, and extraction with the rows and faults
     - each issue's closing note records its flow run times, and ``doc/runs/az_core-core.rst``, section 9, those of az_core
     - shown
   * - O1
     - the start-up comparison at 200 µs comes after the decay has ended, so a model wrong by 2× in τ or with the phases swapped still agrees
     - high
     - the predicted error is compared against time inside the decay within ±30 %, with one case at T/2 near 2τ
     - ``startup-decay-inside`` three τ2 into the first phase 2, and the planted fault ``startup_tau2_doubled`` caught by signoff; the comparison with the nulling bench waveform waits for ctaz_amp
     - shown for the model, open for the bench
   * - O2
     - as Cm is cut the unity crossing of the nulling loop approaches the main GBW, so the hold-capacitor fault breaks the row by instability while the injection stays small
     - medium
     - the replicas are kept, BOBNUL predicts which term crosses the row first, and a case where instability comes first is a listed miss whose patch names only what really breaks
     - the loop rules of ``bobnul predict offset`` (crossover against GBW/3 and GBW/10, ``offset-loop-*``) beside the injection term, so the term that crosses first is named; the sweep of Cm waits for ctaz_amp
     - shown for the model, open for the sweep
   * - O3
     - ``.ci/run`` ran ``make check``, which holds the sign-off, and then ``signoff run`` again
     - low
     - as L1
     - ``tests/make_check.test``
     - shown
   * - O4
     - ``make`` re-ran ``bobnul size`` and rewrote the committed sizing on a landing that touched no circuit, and a fault build that ran ``make`` undid its own patch
     - medium
     - ``make size`` is run by hand and its output committed, builds write the sizing only under ``build/sizing/``, a test fails when the two differ, and fault builds remake only what their patch touches
     - after touching a model file, ``make`` leaves ``design/`` clean in ``git status`` (``bobnul:unbuilt:size``)
     - open
   * - O5
     - the extracted netlist is flat with renumbered devices, so the operating-point parameters of named transistors cannot be read from it
     - medium
     - the four-port parameters are measured at pins and labelled nets in each held phase, or taken from the schematic with ``--schematic``, and the report says which
     - ``bobnul predict noise`` on the netlist of ``signoff extract`` (``bobnul:unbuilt:predict``). The core bench already measures at pins and labelled nets only.
     - open

2. Cases of the second review of the plan
=========================================

The cases C1 to C3 come from the second review of the plan, which the BOBNUL Architecture cites by case in section 6. The column circuit and ctaz_amp are not built yet, so each rule stands in the description of the pending row named. The cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 23 7 23 26 14

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - C1
     - the crossings ran only the shortest bench, so the nulling loop was never run at ff 85 C and 1.26 V was never run
     - high
     - the crossings run the core, main, nulling (40 samples) and ac benches at ss -40 C and ff 85 C, each at 1.14 V and 1.26 V, on the schematic and after extraction
     - az_core: the core bench at both crossings, at 1.14 V and 1.26 V, and its box rows there, as own rows in CI. ctaz_amp: ``bobnul:unbuilt:crossings``.
     - shown for az_core, open for ctaz_amp
   * - C2
     - stopped-clock benches leave the hold and replica nets to gmin, so the ac gain is measured at a false bias point
     - high
     - the ac and noise benches feed each open hold and replica net through 1 GH from the level that a nulling transient left on it, and fail when the operating point moves by more than 5 mV
     - ``bobnul:unbuilt:ac_held_gates``. The core bench drives both auxiliary gates from sources and holds OUT by a servo into INN.
     - open
   * - C3
     - a signal step late in phase 2 is stored on Cm as a false offset
     - high
     - INP steps early in phase 1 and settles before phase 2, and the pixel and CDS timing derive from CLK
     - the step bench (``bobnul:unbuilt:step_bench``)
     - open

3. Second round and the revised plan
====================================

The findings of the BOBNUL Design Review, section 6 (second round, on the first landed core) and section 7 (review of the revised plan), are given in the following table. Each is open until the issue that builds the part named in its state shows it.

.. list-table::
   :header-rows: 1
   :widths: 7 23 7 23 26 14

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - R2-1
     - the core bench ties OUT to AUXN and so measures only phase 1 of the nulling amplifier, and with OUT set apart from the auxiliary level A'_on falls far below 40 dB at both supply-low crossings where the tied bench passes
     - high
     - the core bench sets OUT by a servo into INN and drives AUXP and AUXN from sources, and the box rows hold OUT and AUXN at the window centre ± 60 mV, AUXP at the centre, at every corner and crossing
     - the nine box rows ``core_aux_gain_box_*`` after extraction, met in the sign-off of commit b0c7fa2 at the nine conditions of the plan (least 41.12 dB at ff 85 C 1.14 V), and ``tests/core_bench.test`` (``core_bench-levels``) on a stand-in
     - mended
   * - R2-2
     - with the auxiliary drains at the NMOS cascode sources, the auxiliary pair and the NMOS cascode cannot both keep their saturation voltage over the hold range at ff 85 C 1.14 V, whatever the cascode bias
     - high
     - the auxiliary drains join the PMOS cascode sources, and VREFA follows the measured window centre
     - the window at ff 85 C 1.14 V (0.67 V to 0.82 V, centre 0.745 V) and its box row (41.12 dB), ``doc/runs/az_core-core.rst``, sections 5 and 8, and the row of section 4 below. VREFA itself waits for ctaz_amp.
     - mended for az_core, open for the VREFA reference
   * - R2-3
     - the long-L core gives too little G1 for the GBW of the main amplifier, and a smaller Cc costs phase margin through the excess phase of the core itself
     - high
     - one topology sized twice, the long az_core for the nulling amplifier and a short main core in a new cell main_amp with its own gain, GBW and PM rows
     - the main bench (``benches/main_amp/main.sp``) at every corner and crossing with AUXP at both ends of the hold range, all 27 rows met on the schematic (worst 81.60 dB, 4.32 MHz and 68.8°), and ``benches/main_amp/handcalc.tcl`` within 30 % at tt (``doc/runs/main_amp-main.rst``). The rows after extraction wait for the main_amp layout.
     - mended on the schematic, open for the layout
   * - R2-4
     - the PMOS load mirror, the largest mismatch contributor, is a plain AB pair, the metal3 tracks load XL and XR unequally, and full-size dummies leave little of the cell as gate area
     - medium
     - a common-centroid load mirror, mirrored tracks under each pair, fingers for wide devices, and the shared procedures in a layout library
     - the layout of commit b0c7fa2: ABBA rows for both pairs and the load mirror, fingered cascodes, ``layout/lib/``, and extracted wiring of 15.80 fF on XL and 14.94 fF on XR (5.8 % apart). ``check_layout.tcl`` on every pair comes with the main_amp layout (``bobnul:unbuilt:check_layout``).
     - mended for az_core, open for ``check_layout.tcl``
   * - R2-5
     - VBN referred to the auxiliary tail leaves the auxiliary pair below its saturation voltage at every corner and puts the main cascode into triode at ss -40 C 1.14 V, and VBP leaves the PMOS cascode in triode at ff 85 C
     - high
     - each VBN is referred to its own primary tail by a replica stack, and VBP to a PMOS replica
     - the box rows, and the print of Vds - Vdsat of every stack device over the box at ff 85 C 1.14 V by ``benches/az_core/handcalc.tcl --box`` (``doc/runs/az_core-core.rst``, section 6, every device above its saturation voltage). The main rows wait for main_amp.
     - mended for az_core, open for main_amp
   * - R3-1
     - a fast main core with a pair of about 3 µm² has a raw σ that drives the hold excursion past the window at ff 85 C 1.14 V
     - high
     - the main pair keeps W·L near 30 µm² with Cc near 4 pF, the range rule bounds α for each amplifier with its own σ, and the headroom table gives the output floor of each core
     - the range rule of the offset model with cases just inside and past it (``offset-range-*``), and ``bobnul predict offset`` on the main core's own areas, α and gm at ss -40 C 1.14 V and ff 85 C 1.14 V: 30.2 mV and 29.2 mV against at least 200 mV (``doc/runs/main_amp-main.rst``, section 5). The nulling run with a 6σ offset waits for ctaz_amp.
     - mended for the main core, open for the nulling run
   * - R3-2
     - in phase 2 the nulling path adds a pole near zero frequency and a zero near G4/(2π α_m Cm), which cost phase margin and unity-gain frequency, so a main_amp that just meets 55° and 2 MHz fails the rows of the specification in phase 2
     - high
     - the own rows of main_amp hold 60° and 2.2 MHz, and BOBNUL keeps the zero below a tenth of the unity-gain frequency when it picks Cm
     - the zero rule G4/(2π α_m Cm) below a tenth of the GBW (``offset-loop-zero-*``); the ac bench of ctaz_amp in phase 2 waits for it (``bobnul:unbuilt:ctaz_amp_benches``)
     - shown for the model, open for the ac bench

4. Listed rows
==============

An own row that is measured and unmet is listed in ``signoff/pending`` under its own key. The one row listed so far is given in the following table. Its first figure comes from ``signoff sim signoff/ctaz_amp.toml core --corner ff_cold --at temp=85 --at vdd=1.14 --at vaux=0.64,0.68,0.70,0.72,0.74,0.76,0.78,0.80`` at commit dce6443, on the extracted netlist of the first version.

.. list-table::
   :header-rows: 1
   :widths: 7 23 7 23 26 14

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - ``core_aux_gain_ff_hot_hold``
     - at ff 85 C 1.14 V over the hold range of 0.64 V to 0.76 V, A'_on of the first version is 33.31 dB at 0.64 V against 40 dB
     - high
     - two sizing attempts did not move the floor on OUT. The second version moves the auxiliary drains to PL and PR (R2-2), and the row is replaced by ``core_aux_gain_box_ff_hot_low``.
     - the box row in CI, met with 41.12 dB in the sign-off of commit b0c7fa2, and ``doc/runs/az_core-core.rst``, sections 5 and 8
     - mended, no longer listed

5. Equation core
================

The checks of the equation core that the BOBNUL Design Review, section 5, found right are held by tests. The failing case of each is the error that its test would catch. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 23 7 23 26 14

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - E1
     - a cell of Table II recomputed from Table I differs from the printed cell
     - high
     - none needed, the review found every cell right. The model-4 cell (33.4 kHz against a printed 3.3k) is recorded as a difference in the BOBNUL manual, section 11, and its comparison is the listed miss ``table2-held_n-4``.
     - ``tests/table2.test`` on the copied tables, and the ``alpha_n_inverted`` fault caught by signoff
     - shown
   * - E2
     - f_b taken as the sum of time constants that equation (15) prints, not as the lower of its two terms
     - medium
     - none needed. The lower term is kept, as equations (28) to (30) describe it, and both forms are printed at model 3.
     - ``tests/fourport.test`` (both orders, equality, and both forms at model 3)
     - shown
   * - E3
     - a chopper α for N = 1 other than 8/π², or off the table of the lecture notes
     - medium
     - none needed
     - ``tests/chopper.test``
     - shown
   * - E4
     - equation (27) taken as printed, without the squares that (11) to (13) imply
     - medium
     - none needed. The squared form is implemented and the printed form is a recorded difference.
     - ``tests/noise.test`` (``noise-eq27-limit`` and ``noise-eq27-printed``)
     - shown
   * - E5
     - equation (31) gives the wrong hold capacitor for the lowest low-frequency noise
     - medium
     - none needed
     - the sizing module (``bobnul:unbuilt:size``)
     - open

6. Review of the second version of az_core
==========================================

The second version of ``az_core`` (auxiliary drains at PL and PR, replica cascode bias) was reviewed once by a reviewer who had no part in it, with short ngspice runs on copies at the worst condition, ff 85 C 1.14 V. The findings are given in the following table in the same form. The reviewer also found right, with runs, the replica bias against IBIAS of ±20 % (least box 41.56 dB and 40.38 dB), its mismatch (40 seeds of the kit's ff mismatch corner, XR σ 4.3 mV, none below 40 dB), its start-up from a ramped supply and bias (one state only), the follower's load on INN (common-mode gain −0.8 dB), twelve conditions that the rows leave out (least 41.05 dB, fs 85 C 1.14 V), and the bench's read-out (the gain flat within 0.04 dB from 0.1 Hz to 100 Hz).

.. list-table::
   :header-rows: 1
   :widths: 7 23 7 23 26 14

   * - label
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - state
   * - V2-1
     - XR follows the input level at about 0.8 V/V, so the low edge of the window at ff 85 C 1.14 V rises with it. With the box fixed at 0.745 V the least figure was 40.02 dB at 0.61 V and 37.33 dB at 0.625 V, while the rows ran at 0.6 V only.
     - high
     - the core bench takes the input level ``{vin}``, and two box rows at ff 85 C 1.14 V hold the inputs 20 mV below and above 0.6 V (the step of the step bench), each centred on its own window. Beyond about ±20 mV the window becomes narrower than the box, and the plan gives no range of input level for the nulling amplifier (``bobnul:unbuilt:input_level_range``).
     - ``core_aux_gain_box_ff_hot_low_vin_low`` and ``_vin_high`` in CI, and the window table of ``doc/runs/az_core-core.rst``, section 5
     - mended at 0.58 V and at 0.62 V in the amplifier's form, the row of the bench form at 0.62 V listed (39.61 dB), open for the plan's range
   * - V2-2
     - the box rows are centred on each measured window, not on the VREFA the design will make. At ff 85 C 1.14 V the box holds for a centre of about 0.74 V to 0.76 V at nominal IBIAS and about 0.74 V to 0.745 V at 1.2 µA, and the plan's VREFA of 0.725 V there gives 37.89 dB.
     - medium
     - none in az_core. The VREFA reference of ctaz_amp must land within that tolerance, and the box rows then move to the level it generates (``bobnul:unbuilt:vrefa_tolerance``).
     - box rows at the generated VREFA with IBIAS ±20 %, with the ctaz_amp schematic
     - open
   * - V2-3
     - the core bench emulates the core's offset by moving INN, which also moves the replica follower XMRF, so a row can read high or low by about 0.5 dB. With XMRF held at the input level the least box figure at ff 85 C 1.14 V was 40.92 dB against the row's 41.51 dB, and 39.74 dB against 40.15 dB with the inputs at 0.62 V (XMRM at 0.6 µm).
     - medium
     - a check of the hand calculation on a netlist copy with XMRF's gate on a source at the input level. The replica margin device XMRM was narrowed from 0.6 µm to 0.55 µm, which brings that form at 0.62 V to 40.18 dB, while the bench form of the row there falls to 39.60 dB; no width holds both (``doc/runs/az_core-core.rst``, section 6).
     - ``tests/handcalc.test`` (``handcalc-split-box-centre``, ``-high``, ``-low``), run by ``make test``, and the listed row ``core_aux_gain_box_ff_hot_low_vin_high``
     - mended in the amplifier's form, the bench form at 0.62 V listed
