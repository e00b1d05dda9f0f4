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

``tests/offset.test`` and ``tests/startup.test`` hold the models of the manual's sections 8 and 9 against values worked out by hand in their comments. The hand values are given in the following table. They pass in ``make test`` at commit e5b51cd.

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
   * - ``offset-hold-*``
     - 0.1 fC into 5 pF against 5.005 pF, α = 5, 20 kHz, 300 K
     - injection 4.0 nV (σ 0.4 µV), feedthrough 9.6 nV, leakage 0.2 µV, kT/C 8.14 µV
   * - ``offset-pelgrom-areas``
     - az_core areas and gm at tt
     - 0.436, 0.957, 0.262 and 1.084 mV
   * - ``offset-range-inside``, ``-past``
     - 5 × (6 × 1.5 mV + 3 mV) = 60 mV against 60.01 mV and 59.99 mV
     - met, missed
   * - ``offset-loop-*``
     - crossover 0.1 % either side of GBW/3 and GBW/10
     - met, missed
   * - ``offset-binding-*``
     - two terms in both orders
     - the larger share binds
   * - ``startup-decay-inside``
     - 3τ2 into the first phase 2, τ2 = 1 µs
     - 56.44 µV
   * - ``startup-phase-2-after-1``
     - 3τ2 into phase 2 after a phase 1
     - 50.74 µV
   * - ``startup-settle``
     - below 0.1 mV
     - 2.368 µs

The planted fault ``tests/faults/startup_tau2_doubled.patch`` writes τ2 as 2 α_m Cm/G4. Its ``[[fault]]`` entry runs ``tclsh tests/run.tcl tests/startup.test`` on the patched copy, which must print ``failed: startup-decay-inside`` (228.6 µV against 56.44 µV), and ``signoff run signoff/ctaz_amp.toml --only faults`` passed it at commit e5b51cd. A copy with the two phases swapped (``position < 0.5 ? 2 : 1``), run once by hand at the same commit, failed ``startup-decay-inside``, ``startup-one-phase``, ``startup-phase-1-first``, ``startup-phase-2-after-1`` and ``startup-settle``.
