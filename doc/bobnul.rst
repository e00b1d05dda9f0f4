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

The commands are listed in the following table.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``bobnul table2 [TABLE_I_COPY]``
     - Table II for models 1 to 4 recomputed from the copy of Table I, three significant digits
   * - ``bobnul fourport FILE``
     - gains, ratios, poles and zeros of one parameter set, one ``key value`` pair a line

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

``tests/table2.test`` compares every cell of Table II, models 1 to 4, with the value recomputed from Table I, rounded at the printed cell's last significant digit (the trailing zeros of a whole number are not significant, so 294 agrees with a printed 290). Every cell agrees, except the one below. The recomputed table, as ``bin/bobnul table2`` printed it at commit c115e1a, is given in the following table.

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
