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

The NMOS cascode gate VBN comes from a replica of the primary stack. The follower XMRF, a primary device at the primary current density with its gate on INN, sets TR at the primary tail level. The triode device XMRM adds the pair's margin at RR, and the diode XMRC, one 4 µm finger like those of the cascodes, sets VBN one cascode Vgs above RR. XR therefore follows the primary tail over input level, process and temperature. The PMOS cascode gate VBP comes from the triode device XMPT, which sets the load's source-drain voltage at PQ, and the diode XMPW, one finger of the PMOS cascode. The cascode replicas keep the fingers' width, because in this kit's models a narrow finger needs more Vgs than a wide one at the same current density, and a replica of another width would move XR by that difference.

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

Each box row of ``signoff/ctaz_amp.toml`` (``core_aux_gain_box_NAME``) holds one line of this table at 40 dB. Ten are met in CI, and the row with the inputs at 0.62 V misses by 0.39 dB and is listed in ``signoff/pending`` (section 6). The low edge of the window follows the input level, because XR follows the primary tail. The first version's rows over the hold range, ``core_aux_gain_hold``, ``core_aux_gain_ss_cold_hold`` and ``core_aux_gain_ff_hot_hold``, are replaced by these. With AUXN 60 mV from AUXP the servo moves INN by 12 mV at most, about 60 mV/α, and OUT stays within 0.13 mV of ``{vout}`` in every run of the sign-off.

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

No width holds both, so the committed width holds the form that matches the amplifier, and the sign-off row of the bench form stays listed with 39.60 dB. Wider cascodes at L = 12 µm and a wider XMPT (1.2 µm) were also tried at 0.6 µm and gave 38.03 dB and 39.44 dB in the split form.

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

The first version drew the auxiliary drains at XL and XR and biased VBN one diode above the auxiliary tail. Its bench tied OUT to AUXN, and its row ``core_aux_gain_ff_hot_hold`` (ff 85 C 1.14 V, OUT and the auxiliary inputs from 0.64 V to 0.76 V) gave 33.31 dB at 0.64 V and stood in ``signoff/pending``. Two attempts on that row were made on patched copies at commit dce6443 with ``signoff sim signoff/ctaz_amp.toml core --schematic --corner ff_cold --at temp=85 --at vdd=1.14 --at vaux=0.64,0.74``. They are given in the following table.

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

Neither widened the window, because the auxiliary pair needed XR above its input level less one threshold while the cascode needed XR below OUT less its saturation voltage. The third change, the auxiliary drains at PL and PR with the replica bias of section 2, mends it: the same crossing now has a window of 0.67 V to 0.82 V and its box row holds 41.12 dB, so that row is no longer listed.

9. Run times
============

The whole CI run at commit bd8349c took 25 s on 8 cores (``ci: build, tests and sign-off took 25 s``, in a clean clone with an empty HOME). The sign-off groups took 5.5 s (drc), 0.8 s (lvs), 0.8 s (pex) and 10.8 s (spec, 53 core runs, 18 main runs and 5 power-down runs), as its ``report.json`` records them. The window search runs one ``signoff sim`` call at a time, 71 levels and one box for each of eleven conditions, about 75 s a condition on an otherwise idle machine.
