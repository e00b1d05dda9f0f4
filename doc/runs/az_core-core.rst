==================================
az_core core bench and hand check
==================================

1. Runs
=======

Every figure below was made at commit 3d6dbde, in a clean clone with an empty HOME, by the commands in the following table. Figures marked schematic come from ``--schematic``, all others from the netlist that signoff extracts from the layout. Extraction adds 252 fF of wiring capacitance and no resistance, so the low-frequency gains of the two netlists agree to 0.01 dB.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - sign-off
     - ``bash .ci/run`` (one ``signoff run signoff/ctaz_amp.toml``)
   * - hand calculation
     - ``tclsh benches/az_core/handcalc.tcl`` (tt, schematic)
   * - window at ff 85 C
     - ``signoff sim signoff/ctaz_amp.toml core --corner ff_cold --at temp=85 --at vdd=1.14 --at vaux=0.64,0.68,0.70,0.72,0.74,0.76,0.78,0.80``
   * - window at ss -40 C
     - ``signoff sim signoff/ctaz_amp.toml core --corner ss_hot --at temp=-40 --at vdd=1.14 --at vaux=0.64,0.68,0.72,0.76,0.80,0.84``

2. Hand calculation at tt
=========================

The gains are worked out from the operating point of the schematic at tt, with the core bench's sources. The output resistance is that of the right branch, NMOS cascode XM6 over the two pairs in parallel against PMOS cascode XM10 over the mirror output XM8, each as r_o + R_s + (g_m + g_mb) r_o R_s. A_on is the primary gm times the output resistance, A'_on the auxiliary gm times it, and α their ratio. The operating point is given in the following table.

.. list-table::
   :header-rows: 1

   * - device
     - gm (µS)
     - gds (µS)
     - gmb (µS)
   * - XM1
     - 24.43
     - 0.5336
     - 2.794
   * - XM2
     - 24.43
     - 0.5346
     - 2.794
   * - XM3
     - 5.814
     - 0.3509
     - 0.6834
   * - XM4
     - 5.810
     - 0.3643
     - 0.6831
   * - XM6
     - 43.45
     - 1.156
     - 4.155
   * - XM8
     - 41.94
     - 0.4549
     - 7.952
   * - XM10
     - 41.95
     - 0.3104
     - 7.207

The NMOS side gives 47.8 MΩ and the PMOS side 354 MΩ, so the output resistance is 42.1 MΩ and the NMOS cascode sets the gain, as planned. The hand figures are held against the bench in the following table. All three agree well inside the 30 % that ``tests/handcalc.test`` allows, which catches a factor of 2 or a swapped pair.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - bench
     - difference
   * - A_on
     - 1028
     - 1009 (60.08 dB)
     - 1.9 %
   * - A'_on
     - 244.7
     - 240.1 (47.61 dB)
     - 1.9 %
   * - α
     - 4.203
     - 4.203
     - 0.0 %

α agrees exactly because both gains share the one output resistance, so the bench ratio is the transconductance ratio.

3. Corners
==========

The core figures after extraction at the five corners of the specification are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - A_on (dB)
     - A'_on (dB)
     - α
     - XR (V)
     - VBN (V)
     - IDD (µA)
   * - tt
     - 60.08
     - 47.61
     - 4.20
     - 0.515
     - 0.796
     - 8.71
   * - ss_hot
     - 58.30
     - 45.88
     - 4.18
     - 0.519
     - 0.801
     - 8.60
   * - ff_cold
     - 61.94
     - 49.33
     - 4.27
     - 0.511
     - 0.791
     - 8.83
   * - sf
     - 60.89
     - 48.31
     - 4.25
     - 0.505
     - 0.799
     - 8.67
   * - fs
     - 59.09
     - 46.69
     - 4.17
     - 0.525
     - 0.792
     - 8.74

4. Crossings and the output window
==================================

In the core bench the auxiliary loop holds OUT at the auxiliary level (``vaux``, 0.74 V), as in phase 1. The NMOS stack below OUT holds the cascode (XM6) and either input pair, whose tails sit at the input level less one Vgs. The cascode gate rides one diode above the auxiliary tail (XMC1), so the cascode sources follow the auxiliary level. At ff 85 C every Vgs is smallest, so the two tails sit highest and the window is narrowest. A'_on after extraction at ff 85 C 1.14 V over the auxiliary level is given in the following table, with the nodes that set the window.

.. list-table::
   :header-rows: 1

   * - vaux (V)
     - OUT (V)
     - XR (V)
     - TAILA (V)
     - A_on (dB)
     - A'_on (dB)
   * - 0.64
     - 0.642
     - 0.491
     - 0.300
     - 45.71
     - 33.31
   * - 0.68
     - 0.681
     - 0.524
     - 0.333
     - 50.76
     - 38.37
   * - 0.70
     - 0.701
     - 0.541
     - 0.350
     - 51.84
     - 39.49
   * - 0.72
     - 0.721
     - 0.558
     - 0.367
     - 52.42
     - 40.09
   * - 0.74
     - 0.741
     - 0.575
     - 0.384
     - 52.64
     - 40.33
   * - 0.76
     - 0.761
     - 0.592
     - 0.401
     - 52.42
     - 40.14
   * - 0.78
     - 0.780
     - 0.609
     - 0.417
     - 51.52
     - 39.27
   * - 0.80
     - 0.800
     - 0.626
     - 0.434
     - 49.73
     - 37.50

At 0.74 V the output (0.741 V) is inside the window of 0.61 V to 0.89 V that the plan gives for this crossing, and the cascode sources (0.575 V) are above the 0.51 V the auxiliary pair needs. A'_on holds 40 dB only from 0.72 V to 0.76 V, however. An operating point of the schematic, run with plain ngspice in a scratch deck that was not kept, shows why (drain-source voltage against the model's saturation voltage). At 0.64 V both pairs and the NMOS cascode XM6 sit below their saturation voltage, because the primary tail stays at 0.33 V with the inputs at 0.6 V. At 0.80 V the PMOS cascode XM10 (0.125 V against 0.153 V) and the auxiliary pair are the ones below it. The plan's hold range there is 0.64 V to 0.76 V (VREFA of 0.70 V plus or minus 60 mV), and at 0.64 V A'_on is 33.3 dB. The row ``core_aux_gain_ff_hot_hold`` holds this case in CI and is listed in ``signoff/pending``. It also shows that a VREFA that falls to 0.70 V at ff 85 C moves the hold range the wrong way for this core, and the VREFA generator must be sized with this table.

At ss -40 C 1.14 V A'_on stays between 47.3 dB and 49.9 dB from 0.64 V to 0.84 V, so the hold range there (0.72 V to 0.84 V) is met with margin. Both crossings at 1.26 V pass at 0.74 V (50.8 dB and 40.8 dB).

5. Attempts on A'_on
====================

The sizing was changed three times to bring A'_on to 40 dB at every corner and crossing. The attempts are given in the following table, each with the worst A'_on at the CI corners and at ff 85 C 1.14 V with the auxiliary inputs at 0.74 V.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - worst at the corners
     - ff 85 C 1.14 V
   * - 1
     - first draft: pairs and cascodes at L = 4 µm, cascode gate from two stacked NMOS diodes
     - 35.6 dB (ss_hot)
     - 23.8 dB
   * - 2
     - pairs and cascodes at L = 8 µm, wide PMOS load, cascode gate one diode above the auxiliary tail
     - 44.0 dB (ss_hot)
     - 38.9 dB
   * - 3
     - primary pair at W = 5 µm, L = 16 µm (α falls from 5.0 to 4.2)
     - 45.9 dB (ss_hot)
     - 40.3 dB

Attempt 1 was run with plain ngspice in a scratch folder before the first commit, and its netlist was not kept. Attempt 2 is the netlist of commit 3d6dbde with XM1 and XM2 at ``w=4u l=8u``, run with ``signoff sim signoff/ctaz_amp.toml core --schematic`` on a patched copy. Attempt 3 is the committed design. Gain-boosted cascodes were not tried, because every corner and both crossings met 40 dB at 0.74 V after attempt 3. They remain the next step for the hold-range case at ff 85 C, with a cascode bias that does not follow the auxiliary level down.

The hold-range case at ff 85 C 1.14 V was tried twice more on patched copies of commit 2840452, with ``signoff sim signoff/ctaz_amp.toml core --schematic --corner ff_cold --at temp=85 --at vdd=1.14 --at vaux=0.64,0.74``. The results are given in the following table, with the committed design for reference.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - at 0.64 V
     - at 0.74 V
     - worst at the corners
   * - committed
     - as attempt 3 above
     - 33.3 dB
     - 40.3 dB
     - 45.9 dB (ss_hot)
   * - 4
     - primary pair at W = 10 µm and NMOS cascodes at W = 32 µm (lower saturation voltages)
     - 29.4 dB
     - 35.6 dB
     - 45.4 dB (ss_hot)
   * - 5
     - PMOS mirror and cascodes at W = 32 µm
     - 33.3 dB
     - 40.8 dB
     - 46.1 dB (ss_hot)

Neither widens the window, because the limit is the stack itself. With the inputs at 0.6 V the primary tail sits at 0.33 V at ff 85 C, and the primary pair and the NMOS cascode each need about 0.16 V to 0.17 V, so OUT must stay above about 0.66 V whatever the bias. Below that level the gain can only come back if the stage tolerates a cascode in triode, as gain-boosted cascodes do, or if the hold range is moved up. Gain boosting has not been tried. The row stays listed in ``signoff/pending`` with 33.3 dB as the best figure.

6. Run times
============

The whole CI run took 8 s on 8 cores (``bash .ci/run``, ``real`` of ``time``). The sign-off groups took 5.8 s (drc), 0.8 s (lvs), 0.8 s (pex) and 3.4 s (spec, 33 core runs), as ``report.json`` records them. The layout script ran in 1.0 s (``make all`` after removing ``build/gds`` and ``build/mag``, at commit f704a6b, timed with GNU time).
