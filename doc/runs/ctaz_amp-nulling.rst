===========================
ctaz_amp nulling bench
===========================

1. Runs
=======

The figures of this report were made by the commands in the following table, from the repository root with ``PDK_ROOT=/opt/pdk``, all on the schematic, because no cell of the block but ``az_core`` has a layout.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - rows of the block at the five corners, 40 samples each
     - ``signoff run signoff/ctaz_amp.toml`` in a copy of the tree on 8 cores
     - f154d94
   * - run time of one nulling run and of the 40-sample group
     - ``taskset -c 0 signoff sim signoff/ctaz_amp.toml nulling --schematic --corner tt --samples 0``, then ``taskset -c 0,1`` with ``--samples 40``
     - f154d94
   * - choice of Cm, Cn and f_clk
     - ``bin/bobnul predict offset`` and ``predict startup`` on ``doc/examples/ctaz_amp_choice_ff_hot_low.txt`` and ``ctaz_amp_choice_ss_cold_low.txt``, and the same with fclk 50 kHz or Cm and Cn of 3 pF
     - f154d94

2. Bench
========

The block is a unity-gain follower with INN tied to OUT and 2 pF on OUT, INP at ``{vin}`` (0.6 V), IBIAS ``{iref}`` (1 µA) sourced from VDD through a source of 100 Mohm, CLK at ``{fclk}`` (20 kHz) rising at 0, and PD falling in 100 ns from 1 µs. The transient runs to 201 µs plus four periods (401 µs), with gear integration at a maximum step of 200 ns and one thread. The bench prints ``offset_uv`` (mean of OUT - INP over the last two periods), ``startup_uv`` (mean of \|OUT - INP\| over the period that ends 200 µs after release), ``idd_ua`` (VDD current over the last two periods), ``reset_open_us``, the levels of NH, NR, MH and MR 20 ns before the reset opens, VREFA and its change from then to the end (``vrefa_step_mv``), and the dead times of the first period after the reset. ``tests/nulling_bench.test`` holds every figure on a stand-in with a known error, including a window one microsecond early and the last period alone, which give other figures, and a stand-in without a reset net, which must fail.

3. Choice of Cm, Cn and f_clk
=============================

The predictions use the cells' figures at the two supply-low crossings (the ``main_amp_*`` example files), Cm = Cn = 5.01 pF, and as ``i_leak`` the difference of the gate currents of a hold node and its replica (BOBNUL Design Review, finding R6-1, scaled to 85 C). They are given in the following table.

.. list-table::
   :header-rows: 1

   * - case
     - offset, \|mean\| + 3σ (µV)
     - start-up, worst of 40 (µV)
     - loop zero G4/(2π α_m Cm), against GBW/10
   * - ff 85 C 1.14 V, 5 pF, 20 kHz
     - 91.80 (leakage of Cm binds)
     - 70.29
     - 178 kHz, against 332 kHz
   * - ff 85 C 1.14 V, 5 pF, 50 kHz
     - 65.06
     - 57.93
     - 178 kHz
   * - ff 85 C 1.14 V, 3 pF, 20 kHz
     - 149.19
     - 112.47
     - 298 kHz
   * - ss -40 C 1.14 V, 5 pF, 20 kHz
     - 50.58
     - 50.71
     - 244 kHz, against 478 kHz

Cm and Cn of 5 pF hold the offset with 58 µV to spare where 3 pF leaves 0.8 µV. The clock is 20 kHz, although 50 kHz predicts less leakage, because the run time of a nulling run is set by the clock edges inside its 401 µs (16 at 20 kHz, 28 at 50 kHz, where one run took about three times as long at the tolerances that held the count). Every rule of ``predict offset`` is met in all four cases.

4. Figures
==========

The figures at tt are given in the BOBNUL datasheet, section 3.5: offset 24.60 µV as \|mean\| + 3σ (mean 2.79 µV, σ 7.27 µV), start-up 25.41 µV at most, supply 49.12 µA to 54.13 µA, reset opening at 100.23 µs to 100.24 µs with the hold nodes at VREFA (0.7335 V to 0.7377 V), and dead times of 85.9 ns to 99.3 ns. At ss_hot, ff_cold, sf and fs 4 of the 160 runs stopped in ngspice on a time step too small at IBIAS near a clock edge, at trtol 7 with the 100 Mohm source and the 100 ns PD edge. Earlier settings stopped 14 (trtol 20), 8 (trtol 10) and 3 (2 ns PD edge) runs of 200 in the same way, and each stopped run ended at another setting. The cause is not found, and those rows are listed in ``signoff/pending``.

5. Numerical settings
=====================

At reltol 1e-4, abstol 1e-13 and vntol 1e-7 a run took 33 s, and at the default tolerances with trtol 20 about 11 s, with the offset of four samples within 0.3 µV of the tight run. The first two counts of the reset, with static flip-flops and with set-reset latches, lost or gained a state with no input in 27 of 200 and 66 of 135 runs at the faster settings, while the same circuits counted correctly at reltol 1e-5 and a 1 ns step, so the count was redrawn as two dynamic shift stages (ctaz_clock two-phase generator, section 1). The offset at two maximum steps was not compared on the final netlist.

6. Run time
===========

One nulling run at tt took 11.5 s on one core, and the 40-sample group 234 s on two cores (463 s of CPU). The sign-off runs 200 nulling runs (five corners, 40 samples), about 2300 s of CPU, so about 20 minutes of the 60 on two cores, against 1400 s planned for 7 s runs after extraction (BOBNUL Architecture, section 8). An extracted run is likely to take longer, and with the two offset faults (80 runs more) the budget would be exceeded. The proposal, which changes no limit, is to count the clock edges of the run window down (the clock bench already holds the count) by making the clock cell's delay elements cheaper to simulate, and to measure the extracted run before the layout issue adds the faults.

7. Not run
==========

The crossings other than ff and fs at 85 °C, where the block fails to null (BOBNUL datasheet, section 3.3), the ac, step and noise benches, extraction, the comparison of the predictions with the bench (issue of the predictions), the two maximum steps on the final netlist, and the cause of the stopped runs.
