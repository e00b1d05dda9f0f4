==================================
az_core core bench and hand check
==================================

1. Runs
=======

The figures of this report were made by the commands in the following table, from the repository root with ``PDK_ROOT=/opt/pdk``. Figures marked schematic come from ``--schematic`` or from the hand calculation, all others from the netlist that signoff extracts from the layout. Extraction adds only wiring capacitance, so the gains read at 1 Hz of the two netlists agree to 0.01 dB.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - sign-off
     - ``make check`` (one ``signoff run signoff/ctaz_amp.toml``), and ``bash .ci/run`` in a clean clone with an empty HOME for the run times
     - b0c7fa2
   * - window and box
     - ``tclsh benches/az_core/window.tcl --schematic`` (schematic)
     - 026c315
   * - hand calculation at tt
     - ``tclsh benches/az_core/handcalc.tcl`` (schematic)
     - b0c7fa2
   * - hand calculation at ff 85 C 1.14 V
     - ``tclsh benches/az_core/handcalc.tcl --corner ff --temp 85 --vdd 1.14`` (schematic)
     - b0c7fa2
   * - margins over the box
     - ``tclsh benches/az_core/handcalc.tcl --corner ff --temp 85 --vdd 1.14 --box 0.745`` (schematic)
     - b0c7fa2
   * - replica follower at the input level
     - the same with ``--vin 0.6``, ``0.58`` or ``0.62``, the box around that window's centre and ``--split 1`` (schematic)
     - b0c7fa2
   * - attempts on the replica margin device
     - the last command on copies with XMRM at ``w=0.6u``, ``w=0.575u`` and ``w=0.59u``, with and without ``--split 1``
     - 99b2d70
   * - wiring of the nets
     - ``signoff extract signoff/ctaz_amp.toml az_core``, capacitors summed for each net
     - 026c315
   * - first version
     - ``signoff sim signoff/ctaz_amp.toml core`` with the first bench and its ``vaux`` levels, and patched copies (section 8)
     - dce6443

2. Circuit
==========

The second version moves the drains of the auxiliary pair XM3, XM4 from the NMOS cascode sources XL, XR to the PMOS cascode sources PL, PR. The auxiliary current is summed near VDD, where the pair keeps 0.33 V to 0.43 V above its saturation voltage over the box at ff 85 C 1.14 V (section 6), and XL, XR carry the primary current alone. The sign of the correction is kept, because a rise of AUXP draws more current from PL, which lowers YL and raises OUT, as a rise of INP does.

The NMOS cascode gate VBN comes from a replica of the primary stack. The follower halves XMRFP and XMRF, each one primary unit with its gate on INP and INN respectively, set TR at the primary tail level (section 10). The triode device XMRM adds the pair's margin at RR, and the diode XMRC, one 4 µm finger like those of the cascodes, sets VBN one cascode Vgs above RR. XR therefore follows the primary tail over input level, process and temperature. The PMOS cascode gate VBP comes from the triode device XMPT, which sets the load's source-drain voltage at PQ, and the diode XMPW, one finger of the PMOS cascode. The cascode replicas keep the fingers' width, because in this kit's models a narrow finger needs more Vgs than a wide one at the same current density, and a replica of another width would move XR by that difference.

The sizes are given in the datasheet, section 1.3.

3. Hand calculation at tt
=========================

The gains are worked out from the operating point of the schematic at tt with the core bench's sources at 0.745 V. The output resistance is that of the right branch: the NMOS cascode XM6 over the primary device XM2, against the PMOS cascode XM10 over the mirror output XM8 in parallel with the auxiliary device XM4, each as r_o + R_s + (g_m + g_mb) r_o R_s. A_on is the primary gm times the output resistance, A'_on the auxiliary gm times it, and α their ratio. The NMOS cascode still sets the output resistance, and the hand figures are held against the bench in the following table. ``tests/handcalc.test`` holds them within 30 %.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - bench
     - difference
   * - A_on
     - 1295
     - 1274
     - 1.6 %
   * - A'_on
     - 245.7
     - 239.2
     - 2.7 %
   * - α
     - 5.269
     - 5.327
     - 1.1 %

At ff 85 C 1.14 V the same calculation gives A_on 931.8 against 909.2 (2.4 %), A'_on 186.3 against 180.4 (3.2 %) and α 5.00 against 5.04.

4. Corners
==========

The core figures after extraction at the five corners of the specification, with OUT and both auxiliary inputs at 0.745 V and the inputs at 0.6 V, are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - A_on (dB)
     - A'_on (dB)
     - α
     - XR (V)
     - VBN (V)
     - TAILP (V)
     - IDD (µA)
   * - tt
     - 62.10
     - 47.58
     - 5.33
     - 0.464
     - 0.761
     - 0.264
     - 9.03
   * - ss_hot
     - 60.28
     - 45.64
     - 5.39
     - 0.489
     - 0.791
     - 0.255
     - 8.91
   * - ff_cold
     - 64.07
     - 49.62
     - 5.28
     - 0.439
     - 0.734
     - 0.273
     - 9.17
   * - sf
     - 62.18
     - 47.46
     - 5.44
     - 0.458
     - 0.771
     - 0.251
     - 8.96
   * - fs
     - 61.93
     - 47.59
     - 5.21
     - 0.471
     - 0.752
     - 0.277
     - 9.09

The four crossings at 0.745 V gave 47.40 dB (ss -40 C 1.14 V), 48.99 dB (ss -40 C 1.26 V), 45.13 dB (ff 85 C 1.14 V) and 46.78 dB (ff 85 C 1.26 V).

5. Window and box
=================

The window search sets one level on OUT, AUXP and AUXN together, in 10 mV steps from 0.40 V to 1.10 V, and takes the run of levels around the highest A'_on that hold 40 dB. Its centre is the middle of the two end levels. The box is then run at its four corners, OUT and AUXN each at the centre ± 60 mV with AUXP at the centre. The results are given in the following table, with the least box figure of the sign-off on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - condition
     - window (V)
     - centre (V)
     - box, schematic (dB)
     - box row, extracted (dB)
   * - tt
     - 0.58 to 0.92
     - 0.750
     - 46.65 to 47.68
     - 46.65
   * - ss_hot
     - 0.63 to 0.88
     - 0.755
     - 44.44 to 45.79
     - 44.44
   * - ff_cold
     - 0.53 to 0.97
     - 0.750
     - 48.57 to 49.67
     - 48.57
   * - sf
     - 0.58 to 0.92
     - 0.750
     - 46.48 to 47.58
     - 46.49
   * - fs
     - 0.59 to 0.92
     - 0.755
     - 46.67 to 47.71
     - 46.67
   * - ss -40 C, 1.14 V
     - 0.49 to 0.90
     - 0.695
     - 46.32 to 47.74
     - 46.32
   * - ss -40 C, 1.26 V
     - 0.49 to 1.03
     - 0.760
     - 48.01 to 48.98
     - 48.01
   * - ff 85 C, 1.14 V
     - 0.67 to 0.82
     - 0.745
     - 41.12 to 44.16
     - 41.12
   * - ff 85 C, 1.26 V
     - 0.68 to 0.95
     - 0.815
     - 45.90 to 47.18
     - 45.90
   * - ff 85 C, 1.14 V, inputs at 0.58 V
     - 0.66 to 0.82
     - 0.740
     - 42.88 to 45.31
     - 42.88
   * - ff 85 C, 1.14 V, inputs at 0.62 V
     - 0.69 to 0.82
     - 0.755
     - 39.60 to 43.11
     - 39.61

At commit 026c315 each box row (``core_aux_gain_box_NAME``) held one line of this table at 40 dB. Ten were met in CI, and the row with the inputs at 0.62 V missed by 0.39 dB and was listed in ``signoff/pending`` (section 6) until the change of section 10. The rows are now generated for 37 conditions from the centres of section 12. The low edge of the window follows the input level, because XR follows the primary tail. The first version's rows over the hold range, ``core_aux_gain_hold``, ``core_aux_gain_ss_cold_hold`` and ``core_aux_gain_ff_hot_hold``, are replaced by these. With AUXN 60 mV from AUXP the servo moves INN by 12 mV at most, about 60 mV/α, and OUT stays within 0.13 mV of ``{vout}`` in every run of the sign-off.

6. Margins at the worst condition
=================================

The narrowest window is at ff 85 C 1.14 V. Vds - Vdsat of every device of the stack there, at the centre and at the four corners of the box (OUT/AUXN), is given in the following table in millivolts, from the PSP operating-point values ``vds`` and ``vdss``.

.. list-table::
   :header-rows: 1

   * - device
     - centre
     - 0.685/0.685
     - 0.685/0.805
     - 0.805/0.685
     - 0.805/0.805
   * - XMT
     - 133
     - 139
     - 128
     - 139
     - 128
   * - XM1
     - 31
     - 42
     - 20
     - 42
     - 20
   * - XM2
     - 29
     - 25
     - 30
     - 29
     - 33
   * - XM5
     - 133
     - 121
     - 145
     - 121
     - 145
   * - XM6
     - 64
     - -3
     - 12
     - 115
     - 130
   * - XM7
     - 16
     - 19
     - 13
     - 19
     - 13
   * - XM8
     - 17
     - 14
     - 21
     - 13
     - 20
   * - XM9
     - 13
     - 11
     - 15
     - 11
     - 15
   * - XM10
     - 83
     - 145
     - 141
     - 25
     - 22
   * - XMTA
     - 148
     - 124
     - 175
     - 124
     - 175
   * - XM3
     - 385
     - 389
     - 380
     - 389
     - 380
   * - XM4
     - 384
     - 432
     - 334
     - 433
     - 335

The table above was printed at commit b0c7fa2. The primary pair in 2.5 µm units (commit 78598e3) and the wider NMOS cascodes with XMRM at 0.65 µm (commit 43388a9) moved the NMOS side by up to 15 mV since. The same command at commit 0b90733 prints the following table, which ``tests/handcalc.test`` holds as printed (A'on in dB).

.. list-table::
   :header-rows: 1

   * - device
     - centre
     - 0.685/0.685
     - 0.685/0.805
     - 0.805/0.685
     - 0.805/0.805
   * - XMT
     - 124
     - 129
     - 119
     - 129
     - 119
   * - XM1
     - 42
     - 48
     - 37
     - 48
     - 37
   * - XM2
     - 40
     - 32
     - 45
     - 36
     - 49
   * - XM5
     - 143
     - 136
     - 150
     - 136
     - 150
   * - XM6
     - 74
     - 12
     - 17
     - 130
     - 135
   * - XM7
     - 17
     - 20
     - 13
     - 20
     - 13
   * - XM8
     - 17
     - 14
     - 21
     - 14
     - 20
   * - XM9
     - 13
     - 11
     - 15
     - 11
     - 15
   * - XM10
     - 83
     - 145
     - 141
     - 25
     - 22
   * - XMTA
     - 148
     - 124
     - 175
     - 124
     - 175
   * - XM3
     - 385
     - 389
     - 380
     - 389
     - 380
   * - XM4
     - 384
     - 432
     - 334
     - 433
     - 335
   * - A'on
     - 45.77
     - 44.17
     - 45.74
     - 42.52
     - 43.44

At the present sizing XM6 keeps 12 mV at OUT 0.685 V and XM10 22 mV at OUT 0.805 V, so the window's low edge has moved below the box. The paragraph that follows describes the sizing of commit b0c7fa2.

The low edge of the window is set by the NMOS cascode XM6, which is 3 mV below its saturation voltage at OUT 0.685 V, and the high edge by the PMOS cascode XM10 (22 mV at OUT 0.805 V). The primary pair and the PMOS load keep 11 mV to 42 mV, and the auxiliary pair about 0.33 V to 0.43 V, which the first version lacked. The stack leaves little room at this condition, because four saturation voltages sit on top of a primary tail that the input level fixes, and the box takes 0.12 V of what is left.

The core bench emulates the core's offset by moving INN, and XMRF's gate is on INN, so the bench also moves the replica bias, which the amplifier does not. The hand calculation therefore runs the box at ff 85 C 1.14 V on a copy of the netlist in which XMRF's gate sits on a source at the input level (``--split 1``), and ``tests/handcalc.test`` holds it at 40 dB. The two forms of the box are given in the following table as the least A'_on over its four corners.

.. list-table::
   :header-rows: 1

   * - inputs
     - box centre (V)
     - bench form (dB)
     - XMRF at the input level (dB)
   * - 0.58 V
     - 0.740
     - 42.88
     - 42.33
   * - 0.60 V
     - 0.745
     - 41.12
     - 41.51
   * - 0.62 V
     - 0.755
     - 39.60
     - 40.18

The margin device XMRM sets the pair's margin against the cascode's, and at 0.62 V each form favours a different width. The attempts on copies are given in the following table, each as bench form and XMRF at the input level at 0.62 V.

.. list-table::
   :header-rows: 1

   * - XMRM width
     - bench form (dB)
     - XMRF at the input level (dB)
   * - 0.55 µm, committed
     - 39.60
     - 40.18
   * - 0.575 µm
     - 39.94
     - 40.10
   * - 0.59 µm
     - 40.08
     - 39.89
   * - 0.6 µm
     - 40.15
     - 39.74

No width holds both, so the width of 0.55 µm held the form that matches the amplifier, and the sign-off row of the bench form was listed with 39.60 dB until the follower was split (section 10). Wider cascodes at L = 12 µm and a wider XMPT (1.2 µm) were also tried at 0.6 µm and gave 38.03 dB and 39.44 dB in the split form.

7. Offset range
===============

The raw input offset is worked out from the kit's Pelgrom coefficients (``delvto_mm`` of 3.9 mV·µm for the NMOS and 2.2 mV·µm for the PMOS, read from the kit's mismatch library) and the drawn areas, each pair's difference referred to the primary input by its gm over G1. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - condition
     - primary pair (mV)
     - PMOS load (mV)
     - auxiliary pair (mV)
     - total σ (mV)
     - α (6σ + 3 mV) (mV)
   * - tt
     - 0.44
     - 0.95
     - 0.26
     - 1.08
     - 50.0
   * - ff 85 C, 1.14 V
     - 0.44
     - 1.01
     - 0.28
     - 1.14
     - 49.1

The hold node moves by at most 50 mV from VREFA, inside the 60 mV half-width of every box, so the core keeps the range rule with α of 5.0 to 5.4. ``bobnul predict offset`` gives the same rule for the nulling core from its areas (``doc/examples/baseline.txt``). The PMOS load gives most of the raw offset, because its units carry the primary and the auxiliary current and its gm is 1.7 times G1. The estimate leaves out the current-factor mismatch and has not been held against a mismatch run, which comes with the nulling bench.

8. First version
================

The first version of ``az_core`` drew the drains of the auxiliary pair at the NMOS cascode sources XL and XR and biased VBN one diode above the auxiliary tail. Its core bench tied OUT to AUXN, and its own row ``core_aux_gain_ff_hot_hold`` held A'_on at ff 85 C 1.14 V with OUT and the auxiliary inputs over the hold range of 0.64 V to 0.76 V. The row missed with 33.31 dB at 0.64 V and was listed in ``signoff/pending``.

Two sizing attempts on that row were run on patched copies of commit dce6443 with ``signoff sim signoff/ctaz_amp.toml core --schematic --corner ff_cold --at temp=85 --at vdd=1.14 --at vaux=0.64,0.74``. A'_on of the first version and of each attempt at the two levels is given in the following table.

.. list-table::
   :header-rows: 1

   * - attempt
     - patch
     - at 0.64 V
     - at 0.74 V
   * - first version
     - none
     - 33.31 dB
     - 40.33 dB
   * - 1
     - primary pair XM1, XM2 at ``w=10u`` and NMOS cascodes XM5, XM6 at ``w=32u``
     - 29.38 dB
     - 35.58 dB
   * - 2
     - PMOS mirror and cascodes XM7 to XM10 at ``w=32u``
     - 33.25 dB
     - 40.83 dB

Neither attempt widened the window. The auxiliary pair needed XR above its input level less one threshold, while the cascode needed XR below OUT less its saturation voltage. The second version (auxiliary drains at PL and PR with the replica bias of section 2) had a window of 0.67 V to 0.82 V at the same crossing in the window search on the schematic at commit 026c315, and its box row held 41.12 dB on the extracted netlist in the sign-off of commit b0c7fa2 (section 5). ``core_aux_gain_ff_hot_hold`` was replaced by that box row and is no longer listed.

The attempts were run on the schematic only, at two levels of the hold range (0.64 V and 0.74 V) and at ff 85 C 1.14 V only.

9. Run times
============

The whole CI run at commit bd8349c took 25 s on 8 cores (``ci: build, tests and sign-off took 25 s``, in a clean clone with an empty HOME). The sign-off groups took 5.5 s (drc), 0.8 s (lvs), 0.8 s (pex) and 10.8 s (spec, 53 core runs, 18 main runs and 5 power-down runs), as its ``report.json`` records them. The window search runs one ``signoff sim`` call at a time, 71 levels and one box for each of eleven conditions, about 75 s a condition on an otherwise idle machine.

10. Box at ff 85 C 1.14 V with the inputs at 0.62 V
=====================================================

With the follower XMRF on INN, the box row ``core_aux_gain_box_ff_hot_low_vin_high`` (box centre 0.755 V) gave 39.60 dB on the schematic and 39.61 dB extracted. The row is now met with 40.88 dB extracted. The follower is split into two halves of one primary unit each, XMRFP on INP and XMRF on INN, both with their sources on TR, so that VBN follows the input common mode and each input carries 40 µm² of follower gate. The primary pair is drawn as four 2.5 µm units a side (``w=2.5u l=16u m=4``, the same total width and length as before), in two rows for the matched input wiring of section 11, and the follower halves keep that finger width. The runs of this section were made on copies of the tree at commit 93658d8 with the changes of sections 10 and 11, which were not yet committed, using the commands in the following table (``C`` is the box centre).

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - box at the condition
     - ``signoff sim signoff/ctaz_amp.toml core [--schematic] --corner ff_cold --at temp=85 --at vdd=1.14 --at vin=0.62 --at vout=C-0.06,C+0.06 --at vauxn=C-0.06,C+0.06 --at vauxp=C``
   * - every row of the core bench
     - ``signoff sim signoff/ctaz_amp.toml core [--schematic]``
   * - box in the split form of the hand calculation
     - ``tclsh benches/az_core/handcalc.tcl --corner ff --temp 85 --vdd 1.14 --box C --vin VIN [--split 1]`` (schematic)

Each lever was tried on its own copy of the netlist. The least of the four box figures at 0.755 V on the schematic is given for each attempt in the following table.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - least box figure (dB)
   * - 0
     - none, XMRF ``w=5u`` on INN
     - 39.60
   * - 1
     - follower split into XMRFP on INP and XMRF on INN, ``w=2.5u l=16u`` each
     - 40.14
   * - 2
     - attempt 1 with the margin device XMRM at ``w=0.50u``, ``0.52u``, ``0.53u``, ``0.54u``, ``0.56u``, ``0.57u``
     - 39.92, 40.13, 40.19, 40.21, 39.99, 39.84
   * - 3
     - attempt 1 with the PMOS replica XMPT at ``w=0.9u``, ``1.1u``, ``1.2u``, at ``l=3.5u``, ``4.5u``, and XMPW at ``w=3u``, ``5u``, ``6u``, at ``l=2.5u``
     - 40.00, 39.99, 39.73, 39.83, 39.92, 40.11, 40.13, 40.09, 40.12
   * - 4
     - attempt 1 with XMRM at ``w=0.52u`` and XMPT at ``w=0.9u``, the best pair of a grid over both
     - 40.31
   * - 5
     - attempt 4 with the box centre at 0.750 V and 0.760 V
     - 39.39, 39.73
   * - 6
     - attempt 1 with the primary pair as ``w=2.5u m=4`` on each side, XMRM and XMPT as before
     - 40.87

Attempts 2 to 5 move XR or PR along the stack, and the margin gained at one edge of the box is lost at the other, so none reaches 40.2 dB with a useful margin. A follower half of 2.5 µm beside primary units of 5 µm needs more Vgs than the primary device at the same current density, which sets TR and with it XR low. With primary units of the follower's finger width the replica tracks the pair again, and attempt 6 gains 0.73 dB over attempt 1 with XMRM and XMPT unchanged. It is the change adopted. The box figures of the row on the extracted netlist, before and after, are given in the following table (OUT/AUXN in volts, AUXP at 0.755 V).

.. list-table::
   :header-rows: 1

   * - OUT/AUXN
     - before (dB)
     - after (dB)
   * - 0.695/0.695
     - 39.61
     - 41.62
   * - 0.815/0.695
     - 40.95
     - 40.88
   * - 0.695/0.815
     - 43.11
     - 44.09
   * - 0.815/0.815
     - 41.72
     - 42.00

On the extracted netlist the least box figure at this condition is 39.97 dB with the centre at 0.745 V, 40.85 dB at 0.750 V, 40.88 dB at 0.755 V and 40.28 dB at 0.760 V. Every row of the core bench holds on the extracted netlist. The least figures of the box rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - row
     - least figure (dB)
   * - ``core_aux_gain_box_tt``
     - 46.68
   * - ``core_aux_gain_box_ss_hot``
     - 44.49
   * - ``core_aux_gain_box_ff_cold``
     - 48.62
   * - ``core_aux_gain_box_sf``
     - 46.58
   * - ``core_aux_gain_box_fs``
     - 46.61
   * - ``core_aux_gain_box_ss_cold_low``
     - 46.48
   * - ``core_aux_gain_box_ss_cold_high``
     - 48.19
   * - ``core_aux_gain_box_ff_hot_low``
     - 42.13
   * - ``core_aux_gain_box_ff_hot_high``
     - 45.87
   * - ``core_aux_gain_box_ff_hot_low_vin_low``
     - 42.81
   * - ``core_aux_gain_box_ff_hot_low_vin_high``
     - 40.88

The core bench moves INN to emulate the core's offset, and now moves one follower half with it. The split form of the hand calculation holds XMRF, the half on INN, at the input level, while XMRFP is on INP and stays there. On the schematic the least box figure in the bench form and in the split form is 42.81 dB and 42.51 dB with the inputs at 0.58 V (centre 0.740 V), 42.13 dB and 41.82 dB at 0.60 V (0.745 V), and 40.87 dB and 40.59 dB at 0.62 V (0.755 V).

11. Input loads
===============

INP and INN are a mirrored pair of the layout, like the drain nets, so each gate track of INP is the mirror image of one of INN. The follower halves sit at mirrored places in the bottom row, beside the two XMT units, and their gate tracks share one level of that channel. The primary pair is drawn in two rows, ABBA over BAAB. Its gate tracks cannot share a level, because the outer units of a row reach past the inner ones, so each row's INP and INN tracks take two levels, and the layout library gives the lower level to INP in one row and to INN in the other. Both inputs then see the same neighbours above and below. The cell grew from 6391 µm² to 7372 µm² with the second row of the pair and the longer bottom row.

The wiring capacitance of each input is the sum of every extracted capacitor on that net, the 18.32 fF between INP and INN counting for both. It is given in the following table, before and after. The device gates are not part of these figures.

.. list-table::
   :header-rows: 1

   * - net
     - before (fF)
     - after (fF)
   * - INP
     - 30.09
     - 68.92
   * - INN
     - 48.22
     - 68.76
   * - difference
     - 60.27 %
     - 0.23 %

The figures after the change were made with ``make build/gds/az_core.gds``, ``signoff extract signoff/ctaz_amp.toml az_core`` and ``tclsh benches/az_core/net_caps.tcl``, which reads ``build/extracted/az_core.spice`` and fails when the two nets differ by more than 10 % of the smaller. The sum was compared once with ngspice: a deck holding only the capacitor lines of the extracted netlist, with one input driven by 1 V AC and every other net held at AC ground by a 0 V source, run with ``ngspice -b``, gave an input current of 2π f C V with C of 68.92 fF (INP) and 68.76 fF (INN) at 1 MHz, equal to the sums. The before figures come from the same commands on the layout of commit 93658d8, where the script reports 30.09 fF and 48.22 fF and fails.

``signoff run signoff/ctaz_amp.toml --only drc,lvs,pex`` passed drc, lvs and pex (``SIGNOFF PARTIAL``, since the other groups were not run), with ``az_core.area_um2=7371.8``. Its notes say that ``main_amp`` and ``ctaz_amp`` are not laid out and so not checked, that density rules run only on cells with ``density = true``, that antenna rules are not run, and that wire resistance is extracted only where ``parasitics = "rc"``.

12. Window centres at every condition
=====================================

The window search was run on the extracted netlist, at the sizing of commit 43388a9 (the cascodes of section 13), at every condition of the specification's corners and crossings: the five corners, the 20 crossings of the MOS corners with −40 C and 85 C and with 1.14 V and 1.26 V, the two crossings of the passives, and the inputs at 0.58 V and 0.62 V at the five crossings at 85 C and 1.14 V, 37 conditions in all. A crossing runs at the corner of its MOS process (ss_hot for ss, ff_cold for ff) with the temperature and supply given. Nine copies of the tree each ran a part of the list with ``tclsh benches/az_core/window.tcl --write build/window/partN.txt NAME ...``, and ``tclsh benches/az_core/window.tcl --merge benches/az_core/centres.txt build/window/part1.txt ... build/window/part9.txt`` joined them into ``benches/az_core/centres.txt``, whose head lists the exact commands. The results are given in the following table, the box figure being the least of its four corners.

.. csv-table::
   :header: condition, corner, temperature (C), VDD (V), inputs (V), window (V), centre (V), box (dB)

   tt, tt, 27, 1.2, 0.6, 0.560 to 0.920, 0.740, 47.03
   ss_hot, ss_hot, 85, 1.2, 0.6, 0.610 to 0.880, 0.745, 44.87
   ff_cold, ff_cold, -40, 1.2, 0.6, 0.510 to 0.970, 0.740, 49.02
   sf, sf, 27, 1.2, 0.6, 0.560 to 0.930, 0.745, 46.77
   fs, fs, 27, 1.2, 0.6, 0.570 to 0.920, 0.745, 47.13
   tt_cold_low, tt, -40, 1.14, 0.6, 0.490 to 0.910, 0.700, 47.50
   tt_cold_high, tt, -40, 1.26, 0.6, 0.500 to 1.030, 0.765, 49.12
   tt_hot_low, tt, 85, 1.14, 0.6, 0.630 to 0.820, 0.725, 43.48
   tt_hot_high, tt, 85, 1.26, 0.6, 0.640 to 0.940, 0.790, 46.16
   ss_cold_low, ss_hot, -40, 1.14, 0.6, 0.470 to 0.910, 0.690, 46.72
   ss_cold_high, ss_hot, -40, 1.26, 0.6, 0.480 to 1.030, 0.755, 48.37
   ss_hot_low, ss_hot, 85, 1.14, 0.6, 0.610 to 0.820, 0.715, 43.46
   ss_hot_high, ss_hot, 85, 1.26, 0.6, 0.620 to 0.940, 0.780, 45.84
   ff_cold_low, ff_cold, -40, 1.14, 0.6, 0.510 to 0.910, 0.710, 48.15
   ff_cold_high, ff_cold, -40, 1.26, 0.6, 0.520 to 1.030, 0.775, 49.77
   ff_hot_low, ff_cold, 85, 1.14, 0.6, 0.660 to 0.820, 0.740, 42.95
   ff_hot_high, ff_cold, 85, 1.26, 0.6, 0.660 to 0.950, 0.805, 46.35
   sf_cold_low, sf, -40, 1.14, 0.6, 0.490 to 0.910, 0.700, 47.11
   sf_cold_high, sf, -40, 1.26, 0.6, 0.490 to 1.030, 0.760, 48.76
   sf_hot_low, sf, 85, 1.14, 0.6, 0.630 to 0.820, 0.725, 43.46
   sf_hot_high, sf, 85, 1.26, 0.6, 0.630 to 0.950, 0.790, 46.03
   fs_cold_low, fs, -40, 1.14, 0.6, 0.500 to 0.910, 0.705, 47.74
   fs_cold_high, fs, -40, 1.26, 0.6, 0.500 to 1.030, 0.765, 49.42
   fs_hot_low, fs, 85, 1.14, 0.6, 0.640 to 0.820, 0.730, 43.13
   fs_hot_high, fs, 85, 1.26, 0.6, 0.640 to 0.940, 0.790, 46.22
   ss_cap_bcs, ss_cap_bcs, 27, 1.2, 0.6, 0.540 to 0.920, 0.730, 46.52
   ff_cap_wcs, ff_cap_wcs, 27, 1.2, 0.6, 0.590 to 0.920, 0.755, 47.43
   tt_hot_low_vin_low, tt, 85, 1.14, 0.58, 0.620 to 0.820, 0.720, 43.97
   tt_hot_low_vin_high, tt, 85, 1.14, 0.62, 0.650 to 0.820, 0.735, 42.65
   ss_hot_low_vin_low, ss_hot, 85, 1.14, 0.58, 0.590 to 0.820, 0.705, 44.05
   ss_hot_low_vin_high, ss_hot, 85, 1.14, 0.62, 0.630 to 0.820, 0.725, 42.78
   ff_hot_low_vin_low, ff_cold, 85, 1.14, 0.58, 0.640 to 0.830, 0.735, 43.56
   ff_hot_low_vin_high, ff_cold, 85, 1.14, 0.62, 0.670 to 0.820, 0.745, 41.80
   sf_hot_low_vin_low, sf, 85, 1.14, 0.58, 0.610 to 0.820, 0.715, 44.12
   sf_hot_low_vin_high, sf, 85, 1.14, 0.62, 0.640 to 0.820, 0.730, 42.96
   fs_hot_low_vin_low, fs, 85, 1.14, 0.58, 0.620 to 0.820, 0.720, 43.92
   fs_hot_low_vin_high, fs, 85, 1.14, 0.62, 0.660 to 0.820, 0.740, 42.17

13. Box with IBIAS ±20 %
========================

The VREFA reference of ``ctaz_amp`` must hold the box of ±60 mV inside the window with IBIAS 20 % either side of 1 µA. With the cascodes of section 10 (four 4 µm fingers) the box at ff 85 C 1.14 V with the inputs at 0.62 V held 40.84 dB at 1 µA but missed 40 dB at 1.2 µA for every centre, at best 39.83 dB at 0.750 V, with OUT at 0.81 V and AUXN at 0.69 V. At 1.2 µA every current of the stack rises, PR falls by about 11 mV, and the top edge of the window with it. The levers were tried on the schematic with the core bench, which now takes IBIAS as ``{iref}``, by ``signoff sim signoff/ctaz_amp.toml core --schematic --corner C --at temp=85 --at vdd=1.14 --at vin=0.62 --at vout=X-0.06,X+0.06 --at vauxn=X-0.06,X+0.06 --at vauxp=X --at iref=0.8u,1u,1.2u`` for centres X 5 mV apart, at ff (corner ff_cold) and fs, on copies of commit b9ac671 with each netlist. The least box figure at the best centre of each IBIAS set is given in the following table.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ff, inputs 0.62 V (dB), centre, 1 µA / 1.2 µA
     - fs, inputs 0.62 V (dB), centre, 1 µA / 1.2 µA
   * - 0
     - as at commit b9ac671
     - 0.750 V, 40.84 / 39.83
     - 0.740 V, 41.23 / 40.42
   * - 1
     - NMOS cascodes XM5 and XM6 at eight 4 µm fingers (32/8 µm), the replica diode XMRC at two fingers (8/8 µm)
     - 0.750 V, 40.61 / 40.19
     - 0.740 V, 41.45 / 41.09
   * - 2
     - attempt 1 with the margin device XMRM at 0.5 µm
     - 0.755 V, 39.99 / 39.40
     - 0.745 V, 40.84 / 40.30
   * - 3
     - attempt 1 with XMRM at 0.6 µm
     - 0.745 V, 40.92 / 40.66
     - 0.740 V, 42.44 / 41.04
   * - 4
     - attempt 1 with XMRM at 0.65 µm, adopted
     - 0.745 V, 41.80 / 40.80 (41.76 at 0.8 µA)
     - 0.740 V, 42.17 / 40.81 (42.87 at 0.8 µA)
   * - 5
     - attempt 1 with XMRM at 0.7 µm
     - 0.745 V, 41.99 / 40.56
     - 0.740 V, 41.80 / 40.51

The wider cascodes have a lower saturation voltage, which lowers the bottom edge of the window, and XMRM at 0.65 µm moves XR up by as much as the lower Vgs of the wider cascodes took away from it. The cascode row of the layout is twice as long, and the cell grew from 7372 µm² to 10048 µm². DRC, LVS and extraction pass, and the extracted wiring of INP and INN is 68.89 fF and 69.24 fF (0.50 % apart), from ``signoff run signoff/ctaz_amp.toml --only drc,lvs,pex``, ``signoff extract signoff/ctaz_amp.toml az_core`` and ``tclsh benches/az_core/net_caps.tcl``. The window centres of section 12 were found again at this sizing.

On the extracted netlist in the sign-off of commit 43388a9, the box at ff 85 C 1.14 V with the inputs at 0.62 V holds 41.80 dB at 1 µA, and the own rows at IBIAS of 0.8 µA and 1.2 µA with the box at the nominal centre hold 40.80 dB there and 40.81 dB at fs with the inputs at 0.62 V. ``signoff sim signoff/ctaz_amp.toml core --corner ff_cold --at temp=85 --at vdd=1.14 --at vin=0.62 --at vout=X-0.06,X+0.06 --at vauxn=X-0.06,X+0.06 --at vauxp=X --at iref=0.8u,1u,1.2u`` at that commit gave the least box figure over the centre X in the following table, so the VREFA reference must land between 0.740 V and 0.750 V there.

.. csv-table::
   :header: centre (V), 0.8 µA (dB), 1 µA (dB), 1.2 µA (dB)

   0.735, 39.98, 40.02, 39.89
   0.740, 40.90, 40.94, 40.82
   0.745, 41.76, 41.80, 40.80
   0.750, 42.53, 41.81, 40.12
   0.755, 42.62, 41.26, 39.35
   0.760, 42.20, 40.62, 38.51
