==================================
az_core core bench and hand check
==================================

1. Runs
=======

The figures of this report were made by the commands in the following table, from the repository root with ``PDK_ROOT=/opt/pdk``. No commit from 3d6dbde to dce6443 changes the netlist, the layout script or the core bench. The figures first made at 3d6dbde and 2840452 were made again at dce6443 and agreed to the digits first given, and the figures of dce6443 are given here. The sign-off ran in a clean clone with an empty HOME. Figures marked schematic come from ``--schematic``, all others from the netlist that signoff extracts from the layout. Extraction adds 252 fF of wiring capacitance (``az_core.wiring_fF``) and no resistance, so the low-frequency gains of the two netlists agree to 0.01 dB.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - sign-off
     - ``bash .ci/run`` (one ``signoff run signoff/ctaz_amp.toml``)
     - 3d6dbde
   * - every row of the core bench
     - ``signoff sim signoff/ctaz_amp.toml core``, and the same with ``--schematic``
     - dce6443
   * - layout checks and extraction
     - ``signoff run signoff/ctaz_amp.toml --only drc,lvs,pex``
     - dce6443
   * - hand calculation
     - ``tclsh benches/az_core/handcalc.tcl`` (tt, schematic)
     - dce6443
   * - window at ff 85 C
     - ``signoff sim signoff/ctaz_amp.toml core --corner ff_cold --at temp=85 --at vdd=1.14 --at vaux=0.64,0.68,0.70,0.72,0.74,0.76,0.78,0.80``
     - dce6443
   * - window at ss -40 C
     - ``signoff sim signoff/ctaz_amp.toml core --corner ss_hot --at temp=-40 --at vdd=1.14 --at vaux=0.64,0.68,0.72,0.76,0.80,0.84``
     - dce6443
   * - draft sizing (section 5)
     - ``signoff sim signoff/ctaz_amp.toml core --schematic``, and the same with ``--corner ff_cold --at temp=85 --at vdd=1.14``, on a copy with XM1 and XM2 at ``w=4u l=8u``
     - dce6443
   * - attempts on the listed row (section 6)
     - ``signoff sim signoff/ctaz_amp.toml core --schematic --corner ff_cold --at temp=85 --at vdd=1.14 --at vaux=0.64,0.74``, and ``signoff sim signoff/ctaz_amp.toml core --schematic`` for the corners, on patched copies
     - dce6443

2. Hand calculation at tt
=========================

The gains are worked out from the operating point of the schematic at tt, with the sources of the core bench. The output resistance is that of the right branch, NMOS cascode XM6 over the two pairs in parallel against PMOS cascode XM10 over the mirror output XM8, each as r_o + R_s + (g_m + g_mb) r_o R_s. A_on is the primary gm times the output resistance, A'_on the auxiliary gm times it, and α their ratio. The operating point is given in the following table.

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

The NMOS side gives 47.8 MΩ and the PMOS side 354 MΩ, so the output resistance is 42.1 MΩ and the NMOS cascode sets the gain. The hand figures are held against the bench in the following table. All three agree well inside the 30 % that ``tests/handcalc.test`` allows, which catches a factor of 2 or a swapped pair.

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

The core figures after extraction at the five corners of the specification, with the auxiliary inputs at 0.74 V, are given in the following table.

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

In the core bench the auxiliary loop holds OUT at the auxiliary level (``vaux``), as in phase 1. The NMOS stack below OUT holds the cascode XM6 and either input pair, whose tails sit one Vgs below their inputs. The cascode gate rides one diode above the auxiliary tail (XMC1), so the cascode sources follow the auxiliary level. At ff 85 C every Vgs is smallest, so both tails sit highest and the window is narrowest. The gains after extraction at ff 85 C 1.14 V over the auxiliary level are given in the following table, with the nodes that set the window.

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

At 0.74 V OUT sits at 0.741 V and the cascode sources at 0.575 V, and A'_on is 40.33 dB. A'_on holds 40 dB only from 0.72 V to 0.76 V, however. The nodes of the table show where the headroom goes. The auxiliary pair keeps 0.19 V across it (XR less TAILA) at every level, because the cascode gate follows the auxiliary tail. The NMOS cascode gets what is left between XR and OUT, 0.166 V at 0.74 V and 0.151 V at 0.64 V. The primary tail is held by the inputs at 0.6 V, so the drain-source voltage of the primary pair falls with XR as the level falls. Toward the low end the primary pair and the NMOS cascode therefore run out of drain-source voltage, and toward the high end OUT climbs into the PMOS cascode XM10 and the mirror.

The own row ``core_aux_gain_ff_hot_hold`` holds A'_on at this crossing over the hold range of 0.64 V to 0.76 V, where A'_on is 33.31 dB at 0.64 V. The row runs in CI and is listed in ``signoff/pending``. Its range is centred at 0.70 V, below the gain peak at 0.74 V, so a VREFA that falls at ff 85 C moves the hold range the wrong way for this core, and the VREFA generator must be sized with this table.

At ss -40 C 1.14 V A'_on stays between 47.30 dB and 49.87 dB from 0.64 V to 0.84 V, so the own row over the hold range there (0.72 V to 0.84 V) is met with margin. Both crossings at 1.26 V pass at 0.74 V (50.77 dB at ss -40 C and 40.80 dB at ff 85 C).

5. Sizing for A'_on
===================

The primary pair was resized once to bring A'_on to 40 dB at every corner and at both crossings with the auxiliary inputs at 0.74 V. The two sizings are given in the following table, each with α at tt, the worst A'_on at the five corners and A'_on at ff 85 C 1.14 V, all on the schematic.

.. list-table::
   :header-rows: 1

   * - sizing
     - primary pair XM1, XM2
     - α at tt
     - worst at the corners
     - ff 85 C 1.14 V
   * - draft
     - W = 4 µm, L = 8 µm (``w=4u l=8u``)
     - 4.97
     - 44.02 dB (ss_hot)
     - 38.88 dB
   * - committed
     - W = 5 µm, L = 16 µm (``w=5u l=16u``)
     - 4.20
     - 45.88 dB (ss_hot)
     - 40.33 dB

The draft is the committed netlist with the primary pair changed alone. It passes every corner but misses 40 dB at ff 85 C 1.14 V, and the longer primary pair of the committed sizing mends that crossing. Gain-boosted cascodes were not tried, because every corner and both crossings met 40 dB at 0.74 V with the committed sizing. They remain the next step for the hold-range case at ff 85 C, with a cascode bias that does not follow the auxiliary level down.

6. Attempts on core_aux_gain_ff_hot_hold
========================================

Two attempts were made on the listed row ``core_aux_gain_ff_hot_hold``, each on a patched copy of the netlist (section 1). They are the first two recorded attempts on this row. The results are given in the following table, on the schematic, with the committed design for reference.

.. list-table::
   :header-rows: 1

   * - attempt
     - patch
     - at 0.64 V
     - at 0.74 V
     - worst at the corners
   * - committed
     - none
     - 33.31 dB
     - 40.33 dB
     - 45.88 dB (ss_hot)
   * - 1
     - primary pair XM1, XM2 at ``w=10u`` and NMOS cascodes XM5, XM6 at ``w=32u`` (lower saturation voltages)
     - 29.38 dB
     - 35.58 dB
     - 45.38 dB (ss_hot)
   * - 2
     - PMOS mirror and cascodes XM7 to XM10 at ``w=32u``
     - 33.25 dB
     - 40.83 dB
     - 46.14 dB (ss_hot)

Neither widens the window, because the limit is the stack itself. With the inputs at 0.6 V the primary tail is fixed, and the primary pair and the NMOS cascode each need their saturation voltage above it, so OUT has a floor that widths alone do not move. Attempt 1 lowers the saturation voltages, but the wider cascode also has a smaller Vgs, so XR rises (0.545 V against 0.491 V at 0.64 V) and the cascode keeps only 0.097 V. Attempt 2 adds gain at the centre of the window and nothing at its low end, because the PMOS side does not set the floor. Below that floor the gain can only come back if the stage tolerates a cascode in triode, as gain-boosted cascodes do, or if the hold range is moved up. Gain boosting has not been tried. The row stays listed in ``signoff/pending`` with 33.3 dB as the best figure.

7. Run times
============

The whole CI run at commit 3d6dbde took 8 s on 8 cores (``bash .ci/run``, the ``real`` time of ``time``). The sign-off groups took 5.8 s (drc), 0.8 s (lvs), 0.8 s (pex) and 3.4 s (spec, 33 core runs), as its ``report.json`` records them. The layout script ran in 1.0 s (``make all`` after removing ``build/gds`` and ``build/mag``, at commit f704a6b, timed with GNU time).
