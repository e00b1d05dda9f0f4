===========
BOBNUL tool
===========

1. Package
==========

BOBNUL is a Tcl 8.6 package (``package require bobnul`` with ``bobnul/`` on ``auto_path``) with the command ``bin/bobnul``. It uses the Tcl core and tcltest only. The modules built so far are listed in the following table.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``bobnul/units.tcl``
     - values with SI prefixes and units (``500u``, ``500uA/V``, ``20MOhm``, ``100nF``, ``1kHz``)
   * - ``bobnul/fourport.tcl``
     - the four-port model: parameters and their bounds, gains and ratios, effective offset, poles and zeros
   * - ``bobnul/tables.tcl``
     - Table I and Table II of the Finvers paper, read from their copies, and Table II recomputed
   * - ``bobnul/noise.tcl``
     - baseband and image transfer functions, the output PSD of equation (11), low-frequency noise (27), AZ and CDS foldover
   * - ``bobnul/chopper.tcl``
     - chopper gain loss α and 1/α against the number of passed harmonics, and the copied table of the lecture notes

The commands are listed in the following table.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``bobnul table2 [TABLE_I_COPY]``
     - Table II for models 1 to 4 recomputed from the copy of Table I, three significant digits
   * - ``bobnul fourport FILE``
     - gains, ratios, poles and zeros of one parameter set, one ``key value`` pair a line
   * - ``bobnul noise MODEL|FILE --freq LIST``
     - the output PSD and equation (27) at each frequency, and the AZ and CDS foldover estimates, for a model of Table I or a parameter file
   * - ``bobnul chopper N ...``
     - α and 1/α of the chopper for each N

2. Four-port model
==================

The model is that of Section II.B of Noise Analysis of a Continuous-Time Auto-Zeroed Amplifier (Fig. 5). Its parameters are given in the following table, with the bounds that the tool enforces. A value is given with an SI prefix and, if wished, its unit.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - unit
     - bounds
   * - R1, R2, R3
     - output resistances of the main first and second stage and of the nulling amplifier
     - Ohm
     - above zero
   * - G1, G2
     - main primary and auxiliary transconductance
     - A/V
     - above zero
   * - G3
     - main second-stage transconductance
     - A/V
     - above zero
   * - G4, G5
     - nulling primary and auxiliary transconductance
     - A/V
     - above zero
   * - Cm, Cn
     - hold capacitors of the main and nulling amplifier
     - F
     - above zero
   * - Csh
     - compensation capacitor of the main amplifier
     - F
     - above zero
   * - fclk
     - nulling clock
     - Hz
     - 1 Hz to 10 MHz
   * - beta
     - feedback factor
     - none
     - above zero, at most 1

The figures follow equations (5) to (10): A_om = G1 R1 G3 R2, A'_om = G2 R1 G3 R2, A_on = G4 R3, A'_on = G5 R3, α_m = G1/G2, α_n = G4/G5, and GBW = A_om/(2π R1 Csh). The effective offset follows equation (1), Vos,eff = Vos,m (α_m/α_n)/A'_on + Vos,n/A'_on. The poles and zeros follow equations (14) to (19), with the two exceptions of section 3.

A missing, unknown or garbled input (an unknown key, a unit that cannot be read, a value that is not a number, a resistance, conductance or capacitance that is not above zero, a clock outside its bounds, a Table I copy with a row missing or a cell that is not a number) stops the command. Its message names the key and the value as given (for example ``bobnul: fclk = '20MHz': above 1e7 Hz``), nothing is printed on standard output, and the exit code is 1.

3. Differences from the printed equations
=========================================

3.1 Nulling bandwidth f_b
-------------------------

Equation (15) of the paper combines the hold-capacitor bandwidth G5/(4π Cn) and the switched limit 4√2 f_clk/π of equation (30) as a sum of time constants. The project takes f_b as the lower of the two, which is what equations (28) to (30) describe in words. The two forms differ most where the terms are close. At model 3 of Table I (G5 = 21 µS, Cn = 1.3 nF, f_clk = 333 Hz) the terms are 1285.5 Hz and 599.6 Hz, so the project's f_b is 599.6 Hz and equation (15) gives 408.9 Hz. The test ``fourport-fb-against-eq15`` prints both values at that point, and the tests ``fourport-fb-held-lower``, ``fourport-fb-switched-lower`` and ``fourport-fb-equal`` hold the choice in both orders and at equality. The pole f_e of equation (18) is taken as printed.

3.2 Zero f_d
------------

Equation (17) is printed with two forms, f_e/(G2 G4 R3/G1) and f_b/(A'_on α_n/α_m). The two divisors are equal, since G2 G4 R3/G1 = A_on/α_m = A'_on α_n/α_m, but the numerators are f_e and f_b. The tool takes the first form, by analogy with f_a = f_b/A'_on of equation (14), where the zero of a transfer function is its pole over the same low-frequency gain. This is recorded as a documented discrepancy of the extracted text and has no test against a printed value, because the paper gives no f_d in a table.

4. Table II
===========

Table I and Table II are copied from the paper by ``make -C tests/fixtures`` (``sed -n`` on the paper's lines, found by its title) into ``tests/fixtures/finvers_table1.txt`` and ``finvers_table2.txt``. The copies are generated files and say so in their first line. The Table I reader takes a blank unit cell to have the unit of the row above (R_2 and R_3 in MΩ, G_2 to G_5 in µA/V, C_n and C_sh in nF), except for β, which has no unit. It drops the footnote mark after a clock value and takes ``-`` as an empty cell.

``tests/table2.test`` compares every cell of Table II, models 1 to 4, with the value recomputed from Table I, rounded at the printed cell's last significant digit (the trailing zeros of a whole number count only up to two significant digits, so 294 agrees with a printed 290 and a printed 100 is read to the tens). Every cell agrees, except the one below. The recomputed table, as ``bin/bobnul table2`` printed it at commit c115e1a, is given in the following table.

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
     - 10^6
   * - A'_om
     - 10.0
     - 10.0
     - 87.1
     - 87.1
     - 10^3
   * - A_on
     - 10.0
     - 10.0
     - 4.20
     - 4.20
     - 10^3
   * - A'_on
     - 100
     - 100
     - 294
     - 294
     -
   * - α_m
     - 100
     - 100
     - 16.3
     - 16.3
     -
   * - α_n
     - 100
     - 100
     - 14.3
     - 14.3
     -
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

The cell G5/2π Cn of model 4 recomputes to 21 µS/(2π × 0.1 nF) = 33.4 kHz, where Table II prints 3.3k, a factor of ten lower. Table I gives Cn = 0.1 nF for model 4 and 1.3 nF for model 3, whose cell (2.6k) agrees, so the printed cell is taken as the error. The test ``table2-held_n-4-discrepancy`` expects exactly this difference: the recomputed value within 1 % of 33.4 kHz and the printed cell 3.3k.

The planted fault ``tests/faults/alpha_n_inverted.patch`` writes α_n as G5/G4. The ``[[fault]]`` entry ``alpha_n_inverted`` of ``signoff/ctaz_amp.toml`` applies it to a copy and runs the Table II test, which must fail with ``failed: table2-alpha_n-1``. It does, in the sign-off of commit c115e1a.

5. Noise model
==============

5.1 Transfer functions and the output PSD
-----------------------------------------

The module ``bobnul/noise.tcl`` follows Section III of the Finvers paper. The baseband transfer functions of the nulling and main input noise are equations (12) and (13), built from the poles and zeros of section 2. The image transfer functions are equations (20) and (21) for odd x and (22) and (23) for even x. The output PSD is equation (11), the sum over -20 ≤ x ≤ 20 of |T_x(f)|² S(f - x f_clk) for both sources, where the range is a parameter counted in images. The input noise of each amplifier is S(f) = S_BB (1 + f_k/|f|) of Section II.A, and ``bobnul noise`` takes equation (26) (200 nV²/Hz with a 20 kHz corner) unless ``--sbb`` and ``--fk`` are given. A frequency on a clock multiple within the range is refused when f_k is not zero, because an image of the flicker term is infinite there.

The third term of equation (20) is printed with 2πn C_m in place of 2πx C_m. No n is defined there, so the tool reads it as x.

5.2 Low-frequency noise, equation (27)
--------------------------------------

As f tends to zero, (12) and (13) give |T_0|² = 1/(β A'_on)² for the nulling noise and 1/(β A'_on α_n/α_m)² for the main noise. The paper prints (27) as S_en/(β A'_on) + S_em/(β A'_on α_n/α_m), without the squares. The tool implements the squared form, which is consistent with (11) to (13), and records the difference as a documented discrepancy. The test ``noise-eq27-limit`` holds (27) equal to the baseband sum of (11) at 1e-7 Hz for model 1 within 1e-6, and ``noise-eq27-printed`` shows that the printed form is 100 times higher there (A'_on = 100).

5.3 Foldover estimates
----------------------

The lecture notes Low Frequency Disturbances: Offset and Flicker Noise estimate the residual noise below the clock as 2B/f_ck · S_BB for auto-zero and 4B/f_ck · S_BB for correlated double sampling, with B the noise bandwidth of the circuit that is sampled. For the nulling loop in phase 1, a first-order loop with its corner at G5/(2π Cn), the tool takes B = (π/2) G5/(2π Cn) = G5/(4 Cn).

The image sum is held against the estimate at one point: model 1 with Cm = Cn = 198.9 pF at a 1 kHz clock, so that x0 = G5/(2π C f_clk) = 4 and the nulling loop (2 kHz) is well above the clock, with white input noise, at f_clk/10. The hand calculation in ``tests/noise.test`` gives 13.92 for the odd images, 1.12 for the even images and 15.05 in all, against 2B/f_clk = 12.57, a ratio of 1.20. The test holds each within ±25 %, so a factor of 2 or a missing set of images fails. The run of ``tclsh tests/run.tcl tests/noise.test`` at commit 870543e printed 13.884 (odd), 1.132 (even), 0.0032 (baseband) and 15.019 in all, a ratio of 1.195.

5.4 PSD of model 1
------------------

The output PSD of model 1 with the input noise of equation (26) is plotted below at clocks of 100 Hz and 1 kHz (Table I gives both). The plot ``doc/plots/noise_psd_model1.svg`` is a generated file, written by ``make plots`` (``tclsh doc/plots/noise_psd.tcl``), and the test ``noise-plot-current`` fails when the committed plot differs from what the script writes.

.. image:: plots/noise_psd_model1.svg

6. Chopper gain loss
====================

The chopper modulator is a square wave m(t) with the Fourier coefficients |C_k| = 2/(π k) for odd k and zero for even k, as given in Low Frequency Disturbances: Offset and Flicker Noise, section "Chopper modulation: analysis in the frequency domain". An amplifier whose bandwidth B passes the harmonics up to N (B/f_ck rounded down) keeps the fraction α = Σ |C_k|² of its gain, summed over k = -N to N. Its input-referred broadband noise density rises by 1/α. At N = 1, α = 8/π² = 0.8106.

The procedures are listed in the following table.

.. list-table::
   :header-rows: 1

   * - procedure
     - result
   * - ``bobnul::chopper::alpha N``
     - α for one N
   * - ``bobnul::chopper::table {N ...}``
     - one list ``{N alpha inverse}`` for each N, in the order given, N in decimal and α and 1/α unrounded
   * - ``bobnul::chopper::report ROWS``
     - a header line and one line for each row of ``table``, α to four decimals and 1/α to three
   * - ``bobnul::chopper::printed FILE``
     - the copied table as printed, a dict from N to ``{alpha CELL inverse CELL}``

Because α lies between 0.81 and 1, three decimals of 1/α are its four significant digits, as in the notes. N must be a positive integer written in decimal digits, and leading zeros are ignored. An even N gives the α of N - 1, because the even coefficients are zero. Zero, a negative number, a fraction, a word and an empty value are refused (for example ``bobnul: N = '1.5': must be a positive integer``). Up to N = 1000 the terms are summed. Above that, the odd terms past N are taken from the asymptotic series of the trigamma function, with an error below 1e-20, so a large N costs no time.

The table of the notes for N = 1, 3, 5 and 15 is copied by ``make -C tests/fixtures chopper_table.txt`` into ``tests/fixtures/chopper_table.txt``. ``tests/chopper.test`` compares every α and 1/α cell with the recomputed value, rounded at the printed cell's last digit, and every cell agrees. A copy with a cell that is not a number, a row missing or a row short of cells is refused, and the message names the row and the value.
