==============================
ctaz_clock two-phase generator
==============================

1. Design
=========

``ctaz_clock`` (``design/ctaz_clock.spice``) derives the two non-overlapping phases of ``ctaz_amp`` from CLK and holds the reset of the hold capacitors for a counted number of clock edges after PD is released (BOBNUL Architecture, sections 3.2, 3.6 and 3.7). It is drawn with ``sg13_lv_nmos`` and ``sg13_lv_pmos`` only, needs no bias current and has no layout yet. Its pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - CLK
     - input
     - nulling clock, 50 % square wave of 10 kHz to 200 kHz. At 10 kHz and 20 kHz the count fails at ff and fs at 85 °C (section 3).
   * - PD
     - input
     - power-down, active high
   * - P1, P1B
     - output
     - phase 1 (CLK high) and its complement
   * - P2, P2B
     - output
     - phase 2 (CLK low) and its complement
   * - RST, RSTB
     - output
     - reset of the hold capacitors and its complement

The phases come from two cross-coupled 3-input NOR gates. The NOR of phase 1 takes the inverted CLK, F2 and PD, and the NOR of phase 2 takes the buffered CLK, F1 and PD. Each NOR drives a delay element, whose output E1 or E2 is the inverse of the free phase F1 or F2. A free phase can therefore rise only after the other has fallen and one delay element has passed, and the dead time is that delay at both edges. The outputs are P1 = NOR(E1, RST) and P2 = NOR(E2, RST), each followed by a driver for its complement, so both phases stay low while RST is high.

The delay element is bias-free. It is two inverters of 0.15/10 µm (NMOS) and 0.4/10 µm (PMOS), each loaded by a 2.4/3 µm MOS gate, followed by a 0.15/1 µm and 0.3/1 µm inverter that squares the slow edge so the output inverter draws little crossover current. The first slow node is high and the second low while PD is asserted, so the first is loaded by a PMOS gate to VDD and the second by an NMOS gate to VSS. Both loads then sit at zero bias, which removes their gate leakage from the power-down current.

The count is kept by two dynamic shift stages in series, the first with D tied to VDD. Each stage is a transmission gate on phase 2 into a node M, an inverter, a transmission gate on phase 1 into a node S and a second inverter, so its output takes D after one phase 2 and the next phase 1. M and S each carry 13.5 fF of ``cap_cmim`` to hold their level between phases. PD clears M to 0 and S to 1, and RST is the inverse of the second stage's output. The first stage takes its 1 in the first phase 2 after PD falls, or in what is left of it, so RST falls at the second rising edge of CLK after PD falls, and phase 1 starts first. The stages hold no state by static feedback, and D stays at VDD, so every phase refreshes them after the count, but only while M and S keep their level from one refresh to the next. The off clear transistor of M (gate on PD) and the junctions on M discharge it, and with fast NMOS at 85 °C they empty it within one phase at the 20 kHz clock of ``ctaz_amp`` (section 3). A first version of the count used two static master-slave flip-flops, and a second a chain of four set-reset latches. In nulling runs of ``ctaz_amp`` over mismatch (gear, trtol = 20) ngspice set or lost a state with no input to do so: 27 of 200 runs with the flip-flops never opened the reset, and with the latches, at reltol 1e-4, the reset opened at 1 µs to 75 µs instead of 100 µs in 66 of the 135 runs that finished before the sign-off was stopped. The latches alone at reltol 1e-5 and a 1 ns maximum step counted correctly, so the circuit was right and the simulation of its static state was not. The shift stages counted correctly in 24 mismatch samples and at three corners of the cell alone (gear, trtol = 20, default reltol), and in every nulling run of section 3.

Logic gates use L = 0.2 µm. Longer gates raised the power-down current in a trial (5.85 nA at tt and 98 nA at ff 85 °C 1.14 V with L = 0.3 µm, against 4.92 nA and 76 nA at 0.2 µm), so only the delay element is long. Every PMOS is 2.4 µm wide or less. At rest with CLK at either level every gate has one side off, so the cell draws only leakage.

2. Bench
========

``benches/ctaz_amp/clock.sp`` (bench ``clock``) drives CLK at ``{fclk}`` (50 kHz by default) from ``{vdd}`` with 2 ns edges, its first rising edge a quarter period after the start, and holds PD high until 1 µs. Each output is loaded by 50 fF, about the gates of the switches of one phase. The run lasts 4.5 periods at a maximum step of 10 ns with gear integration. The bench prints the figures in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``dead_rise_ns``
     - P2 falling to P1 rising, both at VDD/2, in the last period
   * - ``dead_fall_ns``
     - P1 falling to P2 rising, in the last period
   * - ``rst_release_us``
     - time at which RST falls through VDD/2
   * - ``edges_to_release``
     - CLK rising edges after PD falls and before RST falls
   * - ``first_phase``
     - 1 when P1 rises before P2 after RST falls, else 2
   * - ``overlap_ns``
     - time with P1 and P2 both above VDD/2 after PD falls
   * - ``skew_p1_ns``, ``skew_p2_ns``
     - P1B falling after P1 rising, P2B falling after P2 rising
   * - ``idd_ua``
     - VDD current averaged over the last two periods
   * - ``ipd_na``
     - VDD current averaged from 0.5 µs to 0.95 µs, PD high and CLK low

A phase that never rises leaves its measures without a crossing, so ngspice fails them and the run is void and no dead time is printed. This was shown once with P1 held low in a copy of the cell (direct ngspice run at tt). The own rows of ``signoff/ctaz_amp.toml`` on the cell are listed in the following table.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``clock_dead_rise``, ``clock_dead_fall``
     - ``dead_rise_ns``, ``dead_fall_ns``
     - 30 ns to 400 ns
   * - ``clock_overlap``
     - ``overlap_ns``
     - at most 0
   * - ``clock_release``
     - ``edges_to_release``
     - exactly 2
   * - ``clock_first_phase``
     - ``first_phase``
     - exactly 1
   * - ``clock_ipd``
     - ``ipd_na``
     - stretch, at most 20 nA

3. Results
==========

The figures of the following table come from the clock bench in ``signoff run signoff/ctaz_amp.toml`` at commit f154d94 (schematic, the cell with the shift-stage count), at the five corners and the two crossings of the passives. At every condition two rising edges were counted, RST fell at 25.18 µs to 25.31 µs (the second rising edge of CLK after PD falls at 1 µs, plus the dead time), phase 1 started first and the overlap was 0.

.. csv-table::
   :header: condition, dead rise (ns), dead fall (ns), supply at 50 kHz (µA), PD current (nA)

   tt, 93.39, 93.11, 0.070, 4.33
   ss_hot, 125.05, 125.90, 0.062, 2.49
   ff_cold, 67.80, 68.33, 0.083, 7.79
   sf, 97.68, 97.47, 0.068, 3.38
   fs, 89.90, 90.01, 0.078, 7.42
   ss_cap_bcs, 101.97, 102.04, 0.055, 1.11
   ff_cap_wcs, 87.46, 87.55, 0.108, 17.23

Every clock row is met on the schematic at those seven conditions, and the stretch row of 20 nA with PD asserted too. The figures of the earlier flip-flop count at 200 kHz, at ss -40 °C 1.14 V and at ff 85 °C 1.14 V (commit 2aed123) were not run again for the shift stages. In the nulling runs of ``ctaz_amp`` at the same commit the dead times were 85.9 ns to 99.3 ns at tt and 63.4 ns to 131.5 ns over the five corners, and the reset opened at the counted edge in every run that ended (ctaz_amp nulling bench, section 4).

The count fails at ff and fs at 85 °C with CLK at 10 kHz and 20 kHz. The high level written on M of the first stage in phase 2 leaks below the threshold of the inverter that follows it before phase 1 ends, so the output of that stage falls back to 0. RST then opens before the second rising edge of CLK and rises again in every later period, and ``ctaz_amp`` resets its hold capacitors in every period and does not null (``ctaz_clock:miss:count_hot_fast`` in ``signoff/pending``). The benches did not show this failure for two reasons. The clock bench runs at 50 kHz, where a phase lasts 10 µs instead of 25 µs. The clock and nulling benches run only at the five corners and the passive crossings, whose one hot condition, ss_hot, has slow NMOS.

4. Not run
==========

The following were not run on the shift-stage count: a layout, extraction and LVS of the cell, mismatch on the cell alone beyond 24 samples at tt, the crossings other than ff and fs at 85 °C, where the count fails (section 3), CLK at 10 kHz at the other conditions, the supply at rest with CLK held high, the supply at 200 kHz at corners other than tt, and the output loads of the real switches of ``ctaz_amp``. The stuck-phase check was a direct ngspice run, not a signoff run.
