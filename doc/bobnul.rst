=============
BOBNUL manual
=============

1. Model
========

BOBNUL models a continuous-time auto-zeroed (CTAZ) amplifier as two four-port amplifiers, after Fig. 1, 3 and 5 of Noise Analysis of a Continuous-Time Auto-Zeroed Amplifier. The main amplifier stays in the signal path. The nulling amplifier zeroes its own offset onto the hold capacitor Cn in phase 1 and the offset of the main amplifier onto Cm in phase 2. Each amplifier has a primary input and an auxiliary input, and the ratio of their gains, α, sets how far an offset is corrected. The residual offset follows equation (1), Vos,eff = Vos,m (α_m/α_n)/A'_on + Vos,n/A'_on.

The small-signal model of Section II.B (Fig. 5) has the parameters in the following table. Every value has a lower and an upper bound, so that every figure the tool prints is a finite number.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - unit
     - bounds
   * - R1, R2
     - output resistances of the main first and second stage
     - Ohm
     - 1 to 1e15
   * - R3
     - output resistance of the nulling amplifier
     - Ohm
     - 1 to 1e15
   * - G1, G2
     - main primary and auxiliary transconductance
     - A/V
     - 1e-15 to 10
   * - G3
     - main second-stage transconductance
     - A/V
     - 1e-15 to 10
   * - G4, G5
     - nulling primary and auxiliary transconductance
     - A/V
     - 1e-15 to 10
   * - Cm, Cn
     - hold capacitors of the main and nulling amplifier
     - F
     - 1e-18 to 1
   * - Csh
     - compensation capacitor of the main amplifier
     - F
     - 1e-18 to 1
   * - fclk
     - nulling clock
     - Hz
     - 1 to 1e7
   * - beta
     - feedback factor
     - none
     - 1e-6 to 1

The gains follow equations (5) to (10): A_om = G1 R1 G3 R2, A'_om = G2 R1 G3 R2, A_on = G4 R3, A'_on = G5 R3, α_m = G1/G2, α_n = G4/G5, and GBW = A_om/(2π R1 Csh). Gains print in V/V, the ratios α in S/S (a ratio of transconductances) and GBW in Hz. The poles and zeros of the baseband transfer functions follow equations (14) to (19), with the two readings of section 6.

2. Worked example
=================

Model 1 of Table I of the paper is a low-bandwidth nulling amplifier at a 100 Hz clock. Its parameter file, ``doc/examples/model1.txt``, is generated from the copy of Table I by ``make examples``. Its first lines are as follows.

.. code-block:: text

   R1    = 20MOhm     # main first-stage output resistance
   R2    = 200kOhm    # main second-stage output resistance
   R3    = 20MOhm     # nulling output resistance
   G1    = 500uA/V    # main primary transconductance

The four-port figures of model 1, as ``bin/bobnul fourport doc/examples/model1.txt`` printed them at commit c7c2124, are the following.

.. code-block:: text

   A_om     = 1e+06 V/V
   A'_om    = 10000 V/V
   A_on     = 10000 V/V
   A'_on    = 100 V/V
   alpha_m  = 100 S/S
   alpha_n  = 100 S/S
   GBW      = 7.9577e+05 Hz
   f_a      = 0.039789 Hz
   f_b      = 3.9789 Hz
   f_c      = 3.9789 Hz
   f_d      = 0.038929 Hz
   f_e      = 3.8929 Hz
   f_f      = 7.9577e+05 Hz
   f_b_eq15 = 3.8929 Hz  form of equation (15), printed for comparison with f_b

A'_on = 100 means that the offset of the nulling amplifier reaches the output divided by 100, and with α_m = α_n the main offset is divided by the same factor. The nulling loop is held below its clock (f_b = 3.98 Hz, from G5/(4π Cn)), so the auto-zeroing removes low-frequency noise only up to a few hertz.

The output noise of model 1 with the input noise of equation (26), as ``bin/bobnul noise 1 --freq 0.1,1,10`` printed it at commit c7c2124, is the following.

.. code-block:: text

   f (Hz)       psd (V^2/Hz)   eq27 (V^2/Hz)
   0.1          2.0779e-13     8.0000e-15
   1            6.1138e-13     8.0004e-16
   10           4.1523e-13     8.0040e-17
   B        = 12.5 Hz  nulling noise bandwidth G5/(4 Cn)
   az_fold  = 5e-17 V^2/Hz
   cds_fold = 1e-16 V^2/Hz

The column eq27 is the baseband alone at the low-frequency limit, which falls as 1/f with the flicker noise. The column psd adds the images of equation (11), and those dominate at every frequency shown, because the slow nulling loop folds the noise near the clock down to baseband.

3. Commands
===========

The command is ``bin/bobnul``, run from anywhere. Its commands are listed in the following table.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``table2 [TABLE_I_COPY]``
     - Table II for models 1 to 4 recomputed from a copy of Table I (by default ``tests/fixtures/finvers_table1.txt``), three significant digits
   * - ``fourport FILE``
     - gains, ratios, poles and zeros of one parameter file
   * - ``noise MODEL|FILE --freq LIST [options]``
     - the output PSD of equation (11) and the low-frequency noise of equation (27) at each frequency, and the AZ and CDS foldover estimates, for model 1 to 4 of Table I or a parameter file
   * - ``chopper N [N ...]``
     - the chopper gain loss α and 1/α for each number of passed harmonics
   * - ``predict offset FILE``
     - the residual offset of section 8, term by term, with the hold range, the steering limits and the phase-2 loop, and exit code 3 when a rule is missed
   * - ``predict startup FILE``
     - the start-up error of section 9 for each of the row's samples at its worst release phase, the worst sample, the mean and the time to settle
   * - ``predict noise``, ``size``, ``report``, ``kit``
     - not built yet; each says so and exits with code 1
   * - ``help``, ``--help``
     - the usage, with every option's unit and default

The options of ``noise`` are listed in the following table. An option may be given once.

.. list-table::
   :header-rows: 1

   * - option
     - unit
     - bounds
     - default
   * - ``--freq``
     - Hz
     - 1e-9 to 1e10, a comma-separated list
     - none, required
   * - ``--sbb``
     - V²/Hz, or a density in V/√Hz
     - 1e-30 to 1 V²/Hz
     - 200e-18 (200 nV²/Hz, equation (26))
   * - ``--fk``
     - Hz
     - 0 to 1e9
     - 2e4 (equation (26))
   * - ``--range``
     - images on each side of the baseband
     - 0 to 1000
     - 20

4. Parameter files and units
============================

A parameter file holds one pair a line, as ``key value`` or ``key = value``, and ``#`` starts a comment. Every key of section 1 that a command needs must be given, no key may be given twice, and the file must be UTF-8 text. A value may carry an SI prefix and its unit, with or without a space between the number and the unit (``500u``, ``500uA/V``, ``500 uS``, ``20MOhm``, ``100nF``, ``1kHz``).

The prefixes are those of the following table.

.. list-table::
   :header-rows: 1

   * - prefix
     - factor
   * - f, p, n
     - 1e-15, 1e-12, 1e-9
   * - u, µ
     - 1e-6
   * - m
     - 1e-3, only with a unit after it (``5mS``)
   * - k
     - 1e3
   * - M
     - 1e6, only with a unit after it (``20MOhm``)
   * - Meg (also meg, MEG)
     - 1e6
   * - G, T
     - 1e9, 1e12

SPICE reads M as milli and SI reads it as mega, so a bare ``M`` or ``m`` with no unit after it is refused as ambiguous (``R1 20M`` and ``R1 20m`` both fail). ``Meg`` is mega as in SPICE, and ``MOhm`` and ``mS`` follow SI. A key without a unit (``beta``) takes a plain number.

A noise density in V²/Hz takes its prefix squared with the volt, so ``200nV^2/Hz`` is 200e-18 V²/Hz (``V2/Hz`` and ``V²/Hz`` are read alike). A density in V/√Hz (``4nV/rtHz``, ``4nV/sqrtHz``, ``4nV/√Hz``) is read as its square, 16e-18 V²/Hz.

5. Errors
=========

A missing, unknown or garbled input stops the command with a message that names the key or option and the value as given in the file, for example ``bobnul: fclk = '20MHz': above 1e7 Hz``. Where two keys conflict, the message names the one that is out of its range for the command: a clock whose period is longer than ``t_startup`` names ``fclk`` (``bobnul: fclk = '1kHz': its period of 1000 us is longer than t_startup (200 us), ...``). Nothing is printed on standard output, and the exit code is 1. The inputs refused are the following: an unknown key or option, a key or option given twice, a unit that cannot be read, a value outside its bounds or too large for a number, a folder or an unreadable file given as a file, a byte that is not UTF-8, a model number other than 1 to 4, a frequency on a multiple of the clock while the flicker term is on, and a copy of a table with a row missing, a row given twice or a cell that is not a number. A computed figure that comes out infinite or not a number is refused in the same way. Any other error is reported as ``bobnul: COMMAND: unexpected error: ...`` with exit code 2. ``predict offset`` prints its whole report on standard output and exits with code 3 when one of its rules is missed. A missing or unknown command is named ahead of the usage on standard error (``bobnul: xyz: unknown command``), and a missing or unknown sub-command of ``predict`` is named alone (``bobnul: predict: unknown sub-command 'xyz', must be offset or startup``), both with exit code 1.

6. Readings of the printed equations
====================================

6.1 Nulling bandwidth f_b
-------------------------

Equation (15) combines the hold-capacitor bandwidth G5/(4π Cn) and the switched limit 4√2 f_clk/π of equation (30) as a sum of time constants. The tool takes f_b as the lower of the two, which is what equations (28) to (30) describe in words, and prints the form of equation (15) as ``f_b_eq15`` for comparison. The two differ most where the terms are close. At model 3 of Table I (G5 = 21 µS, Cn = 1.3 nF, f_clk = 333 Hz) the terms are 1285.5 Hz and 599.6 Hz, so f_b is 599.6 Hz and equation (15) gives 408.9 Hz. The pole f_e of equation (18) is taken as printed.

6.2 Zero f_d
------------

Equation (17) is printed with two forms, f_e/(G2 G4 R3/G1) and f_b/(A'_on α_n/α_m). The two divisors are equal, but the numerators are f_e and f_b. The tool takes the first form, by analogy with f_a = f_b/A'_on of equation (14), where the zero of a transfer function is its pole over the same low-frequency gain. The paper gives no f_d in a table.

6.3 Equation (20)
-----------------

The third term of equation (20) is printed with 2πn C_m in place of 2πx C_m. No n is defined there, so the tool reads it as x.

6.4 Low-frequency noise, equation (27)
--------------------------------------

As f tends to zero, equations (12) and (13) give |T_0|² = 1/(β A'_on)² for the nulling noise and 1/(β A'_on α_n/α_m)² for the main noise. The paper prints (27) as S_en/(β A'_on) + S_em/(β A'_on α_n/α_m), without the squares. The tool implements the squared form, which is consistent with (11) to (13). For model 1 (A'_on = 100) the printed form is 100 times higher.

7. Noise model
==============

The baseband transfer functions of the nulling and main input noise are equations (12) and (13). The image transfer functions are equations (20) and (21) for odd x and (22) and (23) for even x. The output PSD is equation (11), the sum over -N ≤ x ≤ N of |T_x(f)|² S(f - x f_clk) for both sources, with N set by ``--range``. The input noise of each amplifier is S(f) = S_BB (1 + f_k/|f|) of Section II.A.

The lecture notes Low Frequency Disturbances: Offset and Flicker Noise estimate the residual noise below the clock as 2B/f_ck · S_BB for auto-zero and 4B/f_ck · S_BB for correlated double sampling, where B is the noise bandwidth of the sampled circuit. For the nulling loop in phase 1, a first-order loop with its corner at G5/(2π Cn), the tool takes B = (π/2) G5/(2π Cn) = G5/(4 Cn). With the nulling loop well above the clock (model 1 with Cm = Cn = 198.9 pF at 1 kHz), the image sum of equation (11) is 1.195 times that estimate at f_clk/10, as ``tclsh tests/run.tcl tests/noise.test`` printed it at commit c7c2124.

The output PSD of model 1 with the input noise of equation (26) is plotted below at clocks of 100 Hz and 1 kHz. The plot is generated by ``make plots``.

.. image:: plots/noise_psd_model1.svg

8. Offset model
===============

8.1 Terms
---------

``bobnul predict offset`` adds up the residual input offset of the amplifier in the unity-gain follower. Every term is given as a mean and a σ at the input, and the figure is |mean| + 3σ, which the offset row of the specification holds against 150 µV (``offset_limit``). The terms are given in the following table.

.. list-table::
   :header-rows: 1

   * - term
     - mean
     - σ
   * - main_raw
     - V_sys,m (α_m/α_n)/A'_on
     - σ_m (α_m/α_n)/A'_on
   * - nulling_raw
     - V_sys,n/A'_on
     - σ_n/A'_on
   * - injection_X
     - q (1/C_X - 1/C_replica,X)/α_X
     - q δq/C_X/α_X
   * - feedthrough_X
     - C_ov V_clk (1/C_X - 1/C_replica,X)/α_X
     - C_ov V_clk δq/C_X/α_X
   * - leakage_X
     - I_leak/(2 f_clk C_X)/α_X
     - none
   * - ktc_X
     - none
     - √(kT (1/C_X + 1/C_replica,X))/α_X

The first two terms are equation (1) of Noise Analysis of a Continuous-Time Auto-Zeroed Amplifier with α_m and α_n kept apart, the systematic offsets giving the mean and the raw σ of each amplifier the spread. X is m for the main amplifier's hold capacitor Cm and n for the nulling amplifier's Cn. Each hold term is an error of a hold node and is referred to the input of the amplifier whose auxiliary input it moves, through that amplifier's α. An error on Cn offsets the nulling amplifier, which then nulls the main amplifier to it, so it reaches the input whole. The injected charge q is that of one hold switch. Its replica on the other auxiliary gate cancels it except for the difference of the two capacitors, and δq (``q_mismatch``) is the σ of the difference between the charges of a switch and of its replica's switch, as a fraction. The same fraction sets the σ of clock feedthrough through the switch overlap C_ov. Leakage is taken as one-sided droop over half a clock period, without cancellation. The kT/C noise is sampled on the hold capacitor and on its replica.

Each term's share of the figure is its |mean| plus 3σ_i²/σ. The shares add up to the figure when the means share a sign, and the term with the largest share binds. Of equal shares, the first in the table binds.

8.2 Raw offset
--------------

The raw σ of an amplifier is given as ``sigma_X``, or it is worked out from the areas: the primary pair, the load mirror referred to the primary input through gm_load/gm of the primary device, and the auxiliary pair referred through 1/α. Each pair's σ is √2 A_VT/√(W L m) with the Pelgrom coefficient A_VT of the kit. BOBNUL reads ``sg13g2_lv_nmos_delvto_mm`` and ``sg13g2_lv_pmos_delvto_mm`` from the kit's ``sg13g2_moslv_mismatch.lib`` under ``PDK_ROOT`` (3.9 mV·µm and 2.2 mV·µm). The kit's models use them as the σ of one device's threshold, delvto_mm/√(W L m), so a pair's difference has √2 times that. The current-factor mismatch is left out.

8.3 Rules
---------

Both hold nodes are driven by the output of the nulling core, ``az_core``, which holds A'_on ≥ 100 only inside its box around VREFA. The hold range of either amplifier is therefore the box (``box_half`` either side of VREFA), cut by the window in which ``az_core`` holds its gain (``window_low_n``, ``window_high_n``), as BOBNUL Architecture, section 3.6, gives it. The rules of the prediction are given in the following table.

.. list-table::
   :header-rows: 1

   * - rule
     - holds when
     - margin
   * - offset
     - |mean| + 3σ ≤ ``offset_limit``
     - the limit less the figure, at the input
   * - range_m, range_n
     - α_X (6σ_X + |V_sys,X|) ≤ d, with d > 0, where d is the distance from VREFA to the nearer edge of the hold range
     - d less the excursion, at the hold node
   * - steer_m, steer_n
     - 6σ_X + |V_sys,X| ≤ L_X/2, where L_X is the steering limit
     - L_X/2 less the offset, at the primary input
   * - loop_ringing
     - G4/(2π α_m Cm) ≤ GBW/3
     - in hertz
   * - loop_zero
     - G4/(2π α_m Cm) ≤ GBW/10
     - in hertz

A VREFA outside the window of ``az_core``, or on its edge, leaves d ≤ 0, so both range rules are missed however small the offsets are. The steering limit L_X is the primary-input offset at which the auxiliary pair is fully steered. It is given as measured (``steer_m``, ``steer_n``, in volts at the primary input) or as the auxiliary tail current over the primary gm (``i_aux_m``/G1, ``i_aux_n``/G4), and a file gives one of the two for each amplifier. Half the limit is kept as margin for the spread of the tail current and the compression of the pair near full steering.

In phase 2 the nulling amplifier drives Cm, and the loop crosses unity near G4/(2π α_m Cm), which also places the zero it adds to the main amplifier. The crossover must stay below a third of the main GBW, or the loop rings, and below a tenth of it, or the zero costs phase margin. GBW is that of the four-port model, G1 G3 R2/(2π Csh), so a Miller-compensated main amplifier is given with Csh = Cc G3 R2.

The report lists every missed rule and then names one rule. A missed rule is named before any rule that holds. Among the rules in volts the least margin in millivolts is named, the first of the table on a tie. A missed loop rule is named only when no rule in volts is missed, ringing before the zero, since the loop rules are in hertz. Margins are never divided by their distance, because a distance turns negative when VREFA leaves the window. The offset rule's margin is at the input and below 0.15 mV, so it is often the one named when every rule holds. ``predict offset`` exits with code 3 when any rule is missed.

8.4 Baseline
------------

``doc/examples/baseline.txt`` holds the baseline: the main amplifier at the operating point of BOBNUL Architecture, section 3.4 (G1 = 85 µS, α_m = 5, Cc = 4 pF, a raw σ of 1.5 mV and 3 mV of systematic offset, as in section 3.6), ``az_core`` at tt as the nulling amplifier (G4 = 24.3 µS, α_n = 5.26, A'_on = 235, its raw σ from its areas), 5 pF hold capacitors, a 20 kHz clock, the box of ±60 mV around a VREFA of 0.745 V inside the window of ``az_core`` at ff 85 °C 1.14 V with the inputs at 0.62 V (0.67 V to 0.82 V, BOBNUL datasheet, section 1.5), and the auxiliary tails of the two cells as drawn (2.4 µA and 1.2 µA at 1 µA of IBIAS). ``bin/bobnul predict offset doc/examples/baseline.txt`` printed the following at commit fb37385.

.. code-block:: text

   term              mean (uV)   sigma (uV)   share (uV)
   main_raw             12.151        6.076       20.262
   nulling_raw           0.213        4.620        4.902
   injection_m           0.004        0.400        0.039
   feedthrough_m         0.010        0.960        0.212
   leakage_m             0.200        0.000        0.200
   ktc_m                 0.000        8.139       14.554
   injection_n           0.004        0.380        0.036
   feedthrough_n         0.009        0.913        0.192
   leakage_n             0.190        0.000        0.190
   ktc_n                 0.000        7.737       13.152
   mean     = 12.781 uV
   sigma    = 13.653 uV
   offset   = 53.740 uV  |mean| + 3 sigma, limit 150.0 uV, margin 96.260 uV, met
   binds    = main_raw  largest share
   hold     = 0.6850 V to 0.8050 V  box of az_core around VREFA inside its window, 60.00 mV from VREFA to the nearer edge
   range_m  = 60.00 mV  alpha 5.000 x (6 x 1.500 mV + |V_sys|), against 60.00 mV, margin 0.00 mV, met
   range_n  = 34.48 mV  alpha 5.260 x (6 x 1.084 mV + |V_sys|), against 60.00 mV, margin 25.52 mV, met
   steer_m  = 12.000 mV  6 sigma + |V_sys|, against half of 28.235 mV (i_aux_m/G1), margin 2.118 mV, met
   steer_n  = 6.555 mV  6 sigma + |V_sys|, against half of 49.383 mV (i_aux_n/G4), margin 18.136 mV, met
   loop     = 1.547e+05 Hz  G4/(2 pi alpha_m Cm), against GBW/3 = 1.124e+06 Hz (met) and GBW/10 = 3.371e+05 Hz (met)
   missed   = none
   rule     = range_m  least margin, 0.0000 mV

The baseline keeps 96.3 µV of margin on the offset row. The main amplifier's raw offset binds, and the kT/C of the two hold capacitors comes next. Its main amplifier fills the box exactly: α_m (6σ_m + |V_sys,m|) = 5 × 12 mV = 60 mV against 60 mV, so the range rule holds with no margin, and the main steering limit of 2.4 µA/85 µS = 28.2 mV leaves 2.1 mV. The built ``main_amp`` has a raw σ near 1 mV, a systematic offset below 0.01 mV and α_m of 3.70 (ff 85 C 1.14 V) to 3.89 (ss -40 C 1.14 V), below 4 since its primary pair became 7.5/4 µm in commit 0d19f2e, so its own files (``doc/examples/main_amp_ff_hot_low.txt``, ``main_amp_ss_cold_low.txt``) keep 36 mV of margin on the main range and 7.3 mV (ss -40 C 1.14 V) to 15.0 mV (ff 85 C 1.14 V) on the main steering rule, with the steering limits measured in Steering limit of the auxiliary pairs, section 3 (``bin/bobnul predict offset`` on those files at commit ff49ddb). Before the repairs of BOBNUL Design Review, findings R4-3 and R4-7 (commit e7a8ca8), the same baseline held the main range against a window of its own of ±65 mV, had no steering rule and printed 53.547 µV; the σ of clock feedthrough adds 0.19 µV.

8.5 What the model leaves out
-----------------------------

The model is static. It leaves out the ripple of the clock, the offset of a loop that has not settled, the current-factor mismatch of the devices, the dependence of the injected charge on the input level, and the leakage of the replica, which would cancel part of the droop. It takes the raw offsets of the two amplifiers as independent. The steering limit from the tail current is a first-order figure: the pair compresses before it is fully steered, which is why only half of it is used.

9. Start-up model
=================

``bobnul predict startup`` follows the error of the follower from the release of power-down, for each sample of the start-up row. The module draws ``samples`` samples (40, as the row has) with the fixed ``seed`` from the means and σ's of the terms of section 8.1, hold terms included, with a Park-Miller generator and the Box-Muller transform, so the same file gives the same samples on every host. Each sample has its own raw offsets, from which its two amplifiers start, and its own residual, the sum of its terms, towards which it settles with every sign kept.

Power-down resets every hold capacitor to VREFA, and the reset stays closed after release for ``reset_edges`` clock periods counted by the clock generator, until bias and VREFA have settled (BOBNUL Architecture, sections 3.6 and 3.7). It opens at the start of a phase 1, between (N - 1)/f_clk and N/f_clk after release for N counted periods, and ``reset_edges = 0`` opens it at release. The bias settles within ``t_bias`` and the output slews to the input level at ``slew_rate`` over ``slew_step``. The loops start when both the reset has opened and the slew has ended. In phase 1 the nulling amplifier settles onto Cn with τ1 = Cn/G5 towards its share of the residual plus the hold terms of Cn, while Cm droops by the leakage. In phase 2 the main error decays with τ2 = α_m Cm/G4 towards the held nulling error plus the main share and the hold terms of Cm, while Cn droops. The decay in each phase is e^(-T/(2τ)), and what is left at the end of a phase is carried into the next. When T/2 is below 3τ1 or 3τ2 the report warns that each phase leaves a residual. Leakage droops each open hold node at I_leak/(α C), which over half a period is the leakage term of section 8.1. Settled, a sample's figure is therefore the size of its residual, less part of the leakage terms, which the offset model counts whole (a quarter of the nulling term and three quarters of the main term when both loops settle fast).

The start-up figure of a sample is that of the specification, the mean of |error| over the clock period that ends 200 µs after release (``t_startup``), worked out on 256 points of the period. The release is tried at 16 phases of the clock period for every sample, and the worst is kept. The row's figure is the worst sample, and the report also gives the mean of the samples' figures and the largest |error| within the period of the worst sample, with the time for that sample to fall below ``settle_level``. A clock whose period is longer than ``t_startup`` is refused on ``fclk``, a ``t_startup`` longer than 2000 clock periods is refused on ``t_startup``, and ``samples`` above 1000 is refused on ``samples``. The state is carried to the first point of the last period in closed form: the phase under way is run to its edge, the whole periods go as one power of the period's affine map (at most 23 products for 2000 periods), and the rest of the way phase by phase. Only the 256 points of the last period are then stepped one by one. The time to settle is found phase by phase, from the two end points of each phase and a bisection, because the error is monotonic within a phase. A start-up therefore takes at most samples × 16 × 264 phases and samples × 16 × 256 points, plus two phases and about four points a clock period for the settle time, whatever the clock. Before this bound (BOBNUL Design Review, finding R7-2) every phase up to the last period was stepped. ``time bin/bobnul predict startup`` on the baseline with ``fclk = 10MHz`` took 12.5 s at commit 2afaceb and 0.9 s at commit 0b90733, and with ``samples = 1000`` 35.7 s and 12.8 s, on one core of the 8-core development machine, with the same printed figures. Note that a phase before the last period is taken whole, so the droop of Cn during phase 2 does not reach the main error that enters that period, while within the last period it does between points. With the baseline's 0.2 pA this is below the 0.19 µV leakage term of the nulling amplifier, but with 10 pA on 1 pF the figure is half of what every phase stepped at a finer grid gives. This is a listed miss (``startup-droop-carried`` in ``signoff/pending``). ``bin/bobnul predict startup doc/examples/baseline.txt`` printed the following at commit fb37385 (the sample table is cut after two of its 40 lines).

.. code-block:: text

   samples  = 40  drawn with seed 1 from the means and sigmas of the offset terms
   tau1     = 1.082 us  Cn/G5
   tau2     = 1.029 us  alpha_m Cm/G4
   t_start  = 3 us  bias and slew
   t_open   = 50 us to 100 us  the reset opens at the start of phase 1 after 2 clock periods
   sample      main (mV) nulling (mV)  residual (uV)    phase   startup (uV)   largest (uV)
   1              7.9279      -0.7344        25.1130   0.5625        24.9144        25.1037
   2              2.2329       1.0607        12.4011   0.5625        12.2025        12.3918
   startup  = 49.1339 uV  worst of 40 samples, sample 13 at release phase 0.5625, mean |error| over the period ending at 200 us
   mean     = 16.5944 uV  mean of the samples' figures
   largest  = 49.3232 uV  largest |error| in that period, worst sample
   settle   = 97.85 us  to below 1000 uV, worst sample at its release phase

Both time constants are near 1 µs, so every sample has settled long before 200 µs, and the figure is the residual of the worst of the 40 samples, 49.1 µV against the limit of 150 µV. The reset opens 50 µs to 100 µs after release, each start begins with a phase 1, and the error falls below 1 mV early in the first phase 2 after the reset opens. Before the repairs of BOBNUL Design Review, findings R4-6 and R5-3 (commit e7a8ca8), the model settled every start towards |V_sys| + 6σ of both amplifiers with both systematic offsets of one sign and no hold terms, and printed 76.6089 µV for the same file, above its own offset prediction of 53.5 µV. The model leaves out the clock ripple, the bias and slew dynamics beyond their stated times, and any non-linear settling of the loops. The tests and runs behind sections 8 and 9 are in ``doc/runs/bobnul-checks.rst``, section 7.

10. Chopper gain loss
=====================

The chopper modulator is a square wave with the Fourier coefficients |C_k| = 2/(π k) for odd k and zero for even k, as given in Low Frequency Disturbances: Offset and Flicker Noise, section "Chopper modulation: analysis in the frequency domain". An amplifier whose bandwidth passes the harmonics up to N keeps the fraction α = Σ |C_k|² of its gain, summed over k = -N to N, and its input-referred broadband noise density rises by 1/α. At N = 1, α = 8/π² = 0.8106. N must be a positive integer, and an even N gives the α of N - 1. Up to N = 1000 the terms are summed, and above that the odd terms past N are taken from the asymptotic series of the trigamma function, with an error below 1e-20.

11. Table II
============

Table I and Table II are copied from the paper by ``make -C tests/fixtures`` into ``tests/fixtures/``. A blank unit cell of Table I takes the unit of the row above, except for β, which has no unit. Table II recomputed from Table I, as ``bin/bobnul table2`` printed it at commit c7c2124, is given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - model 1
     - model 2
     - model 3
     - model 4
     - unit
   * - A_om
     - 1.00
     - 1.00
     - 1.42
     - 1.42
     - 10^6 V/V
   * - A'_om
     - 10.0
     - 10.0
     - 87.1
     - 87.1
     - 10^3 V/V
   * - A_on
     - 10.0
     - 10.0
     - 4.20
     - 4.20
     - 10^3 V/V
   * - A'_on
     - 100
     - 100
     - 294
     - 294
     - V/V
   * - α_m
     - 100
     - 100
     - 16.3
     - 16.3
     - S/S
   * - α_n
     - 100
     - 100
     - 14.3
     - 14.3
     - S/S
   * - GBW
     - 0.796
     - 0.796
     - 0.836
     - 0.836
     - MHz
   * - G5/2π Cm
     - 7.96
     - 884
     - 22.3
     - 22.3
     - Hz
   * - G5/2π Cn
     - 7.96
     - 884
     - 2.57k
     - 33.4k
     - Hz

Every cell agrees with the printed one after rounding at its last printed digit, except G5/2π Cn of model 4. It recomputes to 21 µS/(2π × 0.1 nF) = 33.4 kHz where Table II prints 3.3k. Table I gives Cn = 0.1 nF for model 4 and 1.3 nF for model 3, whose cell (2.6k) agrees, so the printed cell is taken as a factor of ten low and recorded as a documented discrepancy. The comparison with the printed cell stays a failing test, listed in ``signoff/pending``. The tests and runs behind this manual are in ``doc/runs/bobnul-checks.rst``.
