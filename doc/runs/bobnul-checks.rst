=========================
BOBNUL tool checks
=========================

1. Runs
=======

The equation core of BOBNUL is held by the own tests under ``tests/``, which ``make test`` runs and which ``.ci/run`` runs before the sign-off. The runs behind this report are given in the following table. Every test named below passes at the commit given, except the one listed miss of section 2.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - own tests
     - ``make test``
     - c7c2124
   * - Table II fault
     - ``signoff run signoff/ctaz_amp.toml`` (the ``alpha_n_inverted`` entry)
     - c7c2124
   * - mutations of section 4
     - the whole of ``tclsh tests/run.tcl`` on a copy of the work tree with one replacement applied
     - c7c2124
   * - own tests of section 7
     - ``tclsh tests/run.tcl`` on a clean copy
     - a5c9527
   * - mutations of section 7
     - the whole of ``tclsh tests/run.tcl`` on a clean copy with one replacement applied
     - a5c9527

2. Paper tables
===============

``tests/table2.test`` compares every cell of Table II, models 1 to 4, with the value recomputed from the copy of Table I, rounded at the printed cell's last significant digit (trailing zeros of a whole number count only up to two significant digits, so 294 agrees with a printed 290). Each cell is a test named after its figure and model. Every cell agrees except ``table2-held_n-4``, G5/2π Cn of model 4, which recomputes to 33.4 kHz against a printed 3.3k. That test fails, and it is listed in ``signoff/pending`` as ``bobnul:miss:table2-held_n-4``, because Table I gives Cn = 0.1 nF for model 4 and the printed cell is a factor of ten low. The test ``table2-held_n-4-discrepancy`` beside it holds the recomputed value within 1 % of 33.4 kHz and the printed cell as 3.3k.

The planted fault ``tests/faults/alpha_n_inverted.patch`` writes α_n as G5/G4. Its ``[[fault]]`` entry applies it to a copy and runs ``tclsh tests/run.tcl tests/table2.test``, which must print ``failed: table2-alpha_n-1``.

``tests/chopper.test`` compares every α and 1/α cell of the chopper table of Low Frequency Disturbances: Offset and Flicker Noise (N = 1, 3, 5 and 15) with the recomputed value, and holds α at N = 1 against 8/π². ``tests/fourport.test`` holds the four-port figures of model 1 against a hand calculation, f_b in both orders of its two terms and at equality, and both forms of f_b at model 3 (599.6 Hz and 408.9 Hz for equation (15)).

3. Noise model against hand values
==================================

The noise figures are held against values worked out by hand in ``tests/noise.test``, where the comments give each derivation. The image sums use model 1 with Cm = Cn = 198.9 pF at a 1 kHz clock, so that x0 = G5/(2π C f_clk) = 4, with white input noise of unit density and |x| ≤ 20. The hand values are given in the following table, each held within the tolerance given.

.. list-table::
   :header-rows: 1

   * - test
     - figure
     - hand value
     - tolerance
   * - ``noise-image-sum-odd``
     - odd images of the nulling noise, equation (20), at 100 Hz
     - 13.884
     - ±3 %
   * - ``noise-image-sum-even``
     - even images of the nulling noise, equation (22), at 100 Hz
     - 1.1320
     - ±3 %
   * - ``noise-image-sum-main-odd``
     - odd images of the main noise, equation (21), at 100 Hz
     - 2.0506
     - ±3 %
   * - ``noise-image-sum-main-even``
     - even images of the main noise, equation (23), at 100 Hz
     - 1.1320
     - ±3 %
   * - ``noise-image-sum-rolloff-odd``
     - odd images of the nulling noise at 1500 Hz, on the roll-off G5/(4π Cm) = 2 kHz
     - 8.9078
     - ±3 %
   * - ``noise-image-sum-rolloff-main``
     - odd images of the main noise at 1500 Hz
     - 1.3156
     - ±3 %
   * - ``noise-image-sum-rolloff-even``
     - even images of the nulling noise at 1500 Hz
     - 0.99307
     - ±3 %
   * - ``noise-foldover-ratio``
     - nulling sum over the AZ foldover estimate 2B/f_clk, and the baseband at 100 Hz
     - 1.1952 and 0.0031665
     - ±3 %
   * - ``noise-image-beta-half``
     - odd images of the nulling noise at β = 0.5
     - 55.535
     - ±3 %
   * - ``noise-term-shift``
     - image x = 1 at 250 Hz with f_k = 20 kHz, and its ratio to image x = -1
     - 66.569 and 1.6275
     - ±3 %
   * - ``noise-poles-d-e``
     - f_e and f_d of model 1, equations (18) and (17) as printed
     - 3.8929 Hz and 0.038929 Hz
     - ±0.01 %
   * - ``noise-baseband-levels``
     - |T_0|² of the nulling and main noise of model 3 at 1e-6 Hz (α_m ≠ α_n)
     - 1.1569e-5 and 1.5023e-5
     - ±0.1 %
   * - ``noise-baseband-feedback-pole``
     - |T_0|² of the main noise of model 1 at β f_f with β = 0.5
     - 2.0
     - ±3 %
   * - ``noise-eq27-model3``
     - equation (27), squared form, model 3 at 0.1 Hz
     - 1.0637e-15 V²/Hz
     - ±0.1 %

The run of ``tclsh tests/run.tcl tests/noise.test`` at commit c7c2124 printed 13.884 (odd), 1.132 (even), 0.0032 (baseband) and 15.019 in all, a ratio of 1.195 to the foldover estimate. The plot test ``noise-plot-current`` compares the committed PSD plot with what its script writes now. It is a regression check only, and no figure of this section rests on it.

4. Mutations of the noise module and the units
==============================================

Each replacement in the following table was applied alone to a copy of the work tree at commit c7c2124, and the whole own test suite was run on the copy. Each made at least one test fail other than the plot test, and the tests that failed are named.

.. list-table::
   :header-rows: 1

   * - replacement
     - tests that failed
   * - α_m and α_n swapped in equation (27)
     - ``noise-eq27-model3``
   * - the level of equation (13) with α_n/α_m swapped
     - ``noise-baseband-levels``
   * - the image scale 1/β written as β
     - ``noise-image-beta-half``
   * - the pole β f_f written as f_f/β
     - ``noise-baseband-feedback-pole``
   * - the odd-image roll-off 4π written as 2π
     - ``noise-image-sum-rolloff-odd``, ``noise-image-sum-rolloff-main``, ``command-sbb-squared-prefix``
   * - the sign of j/(xπ)
     - ``noise-image-sum-odd``, ``noise-image-sum-main-odd``, ``noise-image-sum-rolloff-odd``, ``noise-image-sum-rolloff-main``, ``noise-foldover-ratio``, ``noise-image-beta-half``, ``noise-term-shift``, ``command-sbb-squared-prefix``
   * - the shift f - x f_clk written as f + x f_clk
     - ``noise-term-shift``
   * - the prefix m read as 1e-6
     - ``units-prefix-milli``, ``units-si-mega-milli``
   * - the prefix p read as 1e-9
     - ``units-prefix-pico``, ``units-squared-pico``

The images x and -x have equal |T_x|² in equations (20) to (23), so a sum over both cannot see the sign of the shift. Only a single image with flicker noise can, which is why ``noise-term-shift`` calls the term of one image.

5. Units and bad input
======================

``tests/units.test`` reads every prefix on at least one key and compares the value with its literal to the last bit (``1fF``, ``100pF``, ``5nF``, ``500u``, ``500µS``, ``5mS``, ``1kHz``, ``20MOhm``, ``2GHz``, ``1TOhm``, ``20Meg``). It holds ``20m``, ``20M`` and ``0.5m`` refused as ambiguous, the squared prefix of V²/Hz, the densities in V/√Hz, and garbled values. ``tests/command.test`` runs ``bin/bobnul`` on each bad input of the manual (Errors section), just past each bound of the parameters and of the noise options and at each bound, and holds that each refused input names its key or option and value, exits 1 and writes nothing on standard output. It also holds the usage of ``help`` and ``--help``, the example parameter file against model 1 of Table I, the unit on every printed figure, and the message and exit code 2 of an error that is not the tool's own.

6. Test runner
==============

``tests/run.tcl`` runs each suite in its own tclsh and ends with the line ``N passed, N failed``. A suite fails as a whole, and no row of ``signoff/pending`` can excuse it, when it cannot run, exits with a nonzero status, has no tcltest totals line or more than one, has counts in that line that differ from the PASSED, FAILED and SKIPPED lines seen, has no test, or skips a test. A test name seen twice fails the run. A listed miss whose test was neither seen passing nor failing fails the full run, and is only reported when suites are named on the command line. ``tests/runner.test`` holds each of these cases on a small project of its own.

7. Offset and start-up models
=============================

7.1 Hand cases
--------------

``tests/offset.test`` and ``tests/startup.test`` hold the models of the BOBNUL manual, sections 8 and 9, against values worked out by hand in their comments. The cases keep α_m apart from α_n, τ1 apart from τ2, Cm apart from Cn and the two systematic offsets of opposite sign, so that a swap of any two of them changes the figure. The hand values are given in the following table. Every test named passes in ``tclsh tests/run.tcl`` on a clean copy of commit a5c9527 (560 passed, 0 failed, besides the listed miss of section 2).

.. list-table::
   :header-rows: 1

   * - test
     - case
     - hand value
   * - ``offset-equation-1``
     - σ_m = σ_n = 1.5 mV, α_m = α_n, A'_on = 100
     - σ = √2 × 1.5 mV/100 = 21.21 µV, |mean| + 3σ = 63.64 µV
   * - ``offset-alpha-order``
     - 1 mV with α_m = 5 and α_n = 4, then swapped
     - 12.5 µV and 8.0 µV
   * - ``offset-hand-unequal``
     - α_m = 4, α_n = 5, A'_on = 300, σ_m = 1.2 mV, σ_n = 0.9 mV, V_sys,m = +2 mV, V_sys,n = -0.6 mV
     - main 5.3333 µV (σ 3.2 µV), nulling -2.0 µV (σ 3.0 µV), |mean| + 3σ = 3.3333 + 3 × 4.3863 = 16.492 µV (23.83 µV with α swapped, 30.49 µV with the sign of V_sys,n lost)
   * - ``offset-hand-hold-*``
     - Cm = 4 pF against 4.004 pF, Cn = 8 pF against 8.016 pF, α_m = 4, α_n = 5, 0.2 fC with 5 % mismatch, 0.5 fF at 1.2 V, 1 pA at 50 kHz, 300 K
     - injection 12.488 nV and 9.980 nV (σ 0.625 µV and 0.25 µV), feedthrough 37.463 nV and 29.940 nV (σ 1.875 µV and 0.75 µV), leakage 0.625 µV and 0.25 µV, kT/C 11.374 µV and 6.4326 µV
   * - ``offset-hold-*``
     - 0.1 fC into 5 pF against 5.005 pF, α = 5, 20 kHz, 300 K
     - injection 4.0 nV (σ 0.4 µV), feedthrough 9.6 nV (σ 0.96 µV), leakage 0.2 µV, kT/C 8.14 µV
   * - ``offset-pelgrom-areas``
     - az_core areas and gm at tt
     - 0.436, 0.957, 0.262 and 1.084 mV
   * - ``offset-range-inside``, ``-past``
     - 5 × (6 × 1.5 mV + 3 mV) = 60 mV against 60.01 mV and 59.99 mV
     - met, missed
   * - ``offset-range-exact-equal``, ``-past``
     - 2 × (6 × 2^-8 V + 2^-7 V) = 2^-4 V against a distance of exactly 2^-4 V, and one step of the last bit past it
     - met, missed
   * - ``offset-range-vrefa-edge``, ``-outside``
     - VREFA on the window edge and 50 mV outside it, with raw σ of 1 µV
     - both range rules missed
   * - ``offset-steer-exact-equal``, ``-past``
     - 6 × 2^-8 V + 2^-7 V = 2^-5 V against half of 2^-4 V, and one step of the last bit past it
     - met, missed
   * - ``offset-steer-current``, ``-past``
     - 2.4 µA/85 µS = 28.235 mV and 1.2 µA/24.3 µS = 49.383 mV against 12 mV; the main tail halved
     - margin 2.118 mV, met; missed with the tail halved
   * - ``offset-limit-exact-equal``, ``-past``
     - a mean of 2^-13 V against a limit of 2^-13 V, then 1e-12 of it past
     - met, missed
   * - ``offset-loop-*``
     - crossover 0.1 % either side of GBW/3 and GBW/10
     - met, missed
   * - ``offset-binding-*``, ``offset-binding-tie``
     - two terms in both orders, and two equal shares in both orders
     - the larger share binds; of equal shares the first
   * - ``offset-least-*``
     - margins in volts in both orders, missed against met rules, ties, loop rules alone
     - a missed rule first, then the least margin, the first of equal margins; a missed loop rule only when no rule in volts is missed
   * - ``offset-command-vrefa-outside``
     - the baseline with VREFA at 0.9 V, 80 mV above the window of az_core (BOBNUL Design Review, finding R4-7)
     - ``missed = range_m range_n``, ``rule = range_m  least margin, -140.0000 mV``, exit code 3
   * - ``offset-report-units``
     - the 49 figures of one report against the result they were printed from, to half a unit of their last digit
     - every line carries its unit factor
   * - ``startup-decay-inside``
     - 3τ2 into the first phase 2, τ2 = 1 µs
     - 56.44 µV
   * - ``startup-phase-2-after-1``
     - 3τ2 into phase 2 after a phase 1
     - 50.74 µV
   * - ``startup-hand-unequal``
     - α_m = 4, α_n = 5, A'_on = 500, τ1 = 10 µs, τ2 = 0.4 µs, raw offsets 2 mV and 1 mV, phase 1 first
     - held 83.921 µV after phase 1, 182.357 µV at 3τ2 into phase 2, target 87.121 µV
   * - ``startup-carried-residual``
     - f_clk = 200 kHz, Cm = 10 pF, τ2 = 1.25 µs (T/2 = 2τ2), τ1 = 0.125 µs, one counted edge, raw offsets 1 mV and 0.4 mV
     - 370.09 µV at one τ2, 138.362 µV after cycle 1 (134.862 µV carried), 21.752 µV after cycle 2 (18.252 µV carried)
   * - ``startup-carried-figure``, ``-negative``
     - the same start, mean |error| over 10 µs to 15 µs, and with every offset negative
     - 100.083 µV both (a half period alone gives 138.362 µV or 61.805 µV)
   * - ``startup-carried-warning``, ``startup-warning-inside``, ``-past``
     - T/2 = 2τ2, and 3τ2 just below and just above T/2
     - warning, none, warning
   * - ``startup-droop-main``, ``-nulling``
     - 10 pA on 1 pF with α = 5 over a half period of 25 µs
     - +50 µV on each hold node, the offset model's leakage term
   * - ``startup-reset-opening``, ``-held``
     - two counted edges at 20 kHz, released at phase 0 and 0.25
     - the reset opens at 100 µs and 87.5 µs, the error holds 1 mV until then and is 50.74 µV 3τ2 into the first phase 2
   * - ``startup-release-second-half``
     - main offset 0, nulling offset 5 mV, τ2 = 20 µs, no counted edges
     - worst release phase 0.5, above ten times the worst of the first half
   * - ``startup-samples-residual``
     - 8 samples settled long before 200 µs without leakage
     - each figure equals the size of its own residual within 1e-6, with residuals of both signs
   * - ``startup-slew``, ``startup-slew-delays-decay``
     - 0.6 V at 0.6 V/µs after 2 µs of bias
     - 0.601 V, 0.301 V and 1 mV at 1, 2.5 and 3 µs; 56.44 µV at 6 µs
   * - ``startup-settle``
     - below 0.1 mV
     - 2.368 µs

7.2 Mutations
-------------

Each single-line replacement in the following table was applied alone to a clean copy of commit a5c9527, and the whole own test suite was run on the copy by a scratch script kept outside the repository. The list holds the mutations of BOBNUL Design Review, findings R4-6 and R4-8, and further ones on the rules and the start-up of sections 8.3 and 9 of the manual. The tests that failed are named, besides the plot test.

.. list-table::
   :header-rows: 1

   * - replacement
     - tests that failed
   * - α_m and α_n swapped between the hold terms of the two amplifiers (R4-8)
     - ``offset-hand-hold-feedthrough_m``, ``offset-hand-hold-feedthrough_n``, ``offset-hand-hold-injection_m``, ``offset-hand-hold-injection_n``, ``offset-hand-hold-ktc_m``, ``offset-hand-hold-ktc_n``, ``offset-hand-hold-leakage_m``, ``offset-hand-hold-leakage_n``
   * - ``<=`` written as ``<`` in the range rule (R4-8)
     - ``offset-command-baseline``, ``offset-range-exact-equal``
   * - ``<=`` written as ``<`` in the steering rule
     - ``offset-steer-exact-equal``
   * - the binding term's tie-break reversed (R4-8)
     - ``offset-binding-tie``
   * - the factor 1e3 dropped from the range line of the offset report (R4-8)
     - ``offset-report-units``
   * - the factor 1e6 dropped from the τ2 line of the start-up report
     - ``startup-command-baseline``, ``startup-report-units``
   * - τ1 computed with G4 (R4-6)
     - ``startup-hand-unequal``, ``startup-hand-unequal-constants``
   * - τ2 used for the phase-1 decay (τ1 and τ2 swapped, R4-6)
     - ``startup-carried-figure``, ``startup-carried-figure-negative``, ``startup-carried-residual``, ``startup-hand-unequal``, ``startup-release-second-half``
   * - τ1 used for the phase-2 decay (τ1 and τ2 swapped, R4-6)
     - ``startup-carried-figure``, ``startup-carried-figure-negative``, ``startup-carried-residual``, ``startup-hand-unequal``, ``startup-release-second-half``
   * - α_m and α_n swapped in the main share of equation (1), the residual the start-up settles to (R4-6)
     - ``offset-alpha-order``, ``offset-command-baseline``, ``offset-hand-unequal``, ``startup-hand-unequal``
   * - α_m and α_n swapped in the start-up's conversion of the main share to the raw offset
     - ``startup-hand-unequal``
   * - the figure averaged over half a period (R4-6)
     - ``startup-carried-figure``, ``startup-carried-figure-negative``
   * - the signed mean taken instead of the mean |error| (R4-6)
     - ``startup-carried-figure-negative``, ``startup-samples-residual``
   * - the slew time dropped (R4-6)
     - ``startup-slew-delays-decay``
   * - the sign of the droop of Cm flipped (R4-6)
     - ``startup-droop-main``
   * - the sign of the droop of Cn flipped (R4-6)
     - ``startup-droop-nulling``
   * - the worst sample's tie-break reversed
     - ``startup-worst-tie``
   * - the least-margin rule's tie-break reversed
     - ``offset-least-tie``, ``offset-least-tie-reverse``
   * - a tolerance of 1e-12 V added to the range rule
     - ``offset-range-exact-past``
   * - a missed rule in volts no longer named before a missed loop rule
     - ``offset-least-volt-first``
   * - margins compared as ratios again (the fault of R4-7)
     - ``offset-command-vrefa-outside``
   * - the σ of clock feedthrough dropped
     - ``offset-command-baseline``, ``offset-hand-hold-feedthrough_m``, ``offset-hand-hold-feedthrough_n``, ``offset-hold-feedthrough_m``
   * - the box of az_core left out of the hold range
     - ``offset-range-box``, ``offset-range-main-box``
   * - G4 taken for the main steering limit and G1 for the nulling one
     - ``offset-steer-current``
   * - the steering rule held at the whole limit instead of half
     - ``offset-steer-exact-past``, ``offset-steer-past``
   * - the counted reset edges ignored (R5-3)
     - ``startup-carried-figure``, ``startup-carried-figure-negative``, ``startup-carried-residual``, ``startup-reset-held``
   * - the main amplifier's start taken by size, dropping its sign (R4-6)
     - ``startup-carried-figure-negative``
   * - the hold terms of Cm dropped from the phase-2 target (R4-6)
     - ``startup-samples-residual``
   * - ``<=`` written as ``<`` in the loop-zero rule
     - ``offset-loop-exact-zero``
   * - the warning at T/2 < 2τ instead of 3τ (R4-6)
     - ``startup-carried-warning``, ``startup-warning-past``
   * - only the first half of the release phases searched (R4-6)
     - ``startup-release-second-half``

Every one of the 31 replacements made at least one test fail, so no mutation survives and none is listed in ``signoff/pending``. Two earlier replacements, on a copy of commit fb37385, had survived: the guard ``distance > 0`` of the range rule and the step that put missed rules first in the least-margin choice. Neither could change a result, because the excursion is never zero and a rule in volts is missed exactly when its margin is negative, so both guards were removed in commit 4251ab9 rather than kept untested.

7.3 Planted fault
-----------------

The planted fault ``tests/faults/startup_tau2_doubled.patch`` writes τ2 as 2 α_m Cm/G4. Its ``[[fault]]`` entry runs ``tclsh tests/run.tcl tests/startup.test`` on the patched copy, which must print ``failed: startup-decay-inside`` (228.6 µV against 56.44 µV). The patch was made again against the start-up module of commit fb37385, and on a copy of the work tree of that commit it made 13 start-up tests fail, ``startup-decay-inside`` among them.
