================
BOBNUL datasheet
================

1. az_core
==========

1.1 Description
---------------

``az_core`` is the four-port input stage of the nulling amplifier of ``ctaz_amp``, and the main amplifier will use the same topology with short channels. An NMOS primary pair (INP, INN) sits under two telescopic NMOS cascodes, and a wide-swing PMOS cascode mirror folds both branches into the single-ended output OUT. The NMOS auxiliary pair (AUXP, AUXN) draws its current from the sources of the PMOS cascodes (PL, PR), so it has its own headroom and leaves the NMOS stack to the primary pair. The cascode gates come from replica stacks: VBN sits one cascode Vgs and a triode margin above a copy of the primary tail, made by two follower halves on INP and INN that follow the input common mode, and VBP keeps the PMOS load a triode drop below VDD. The 1 µA sunk into IBIAS is mirrored as 3.5 µA into the primary tail and 1.2 µA into the auxiliary tail. Only ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are used, with 24 devices. The netlist is ``design/az_core.spice`` and the layout is drawn by ``layout/az_core.tcl`` with the procedures of ``layout/lib/``.

1.2 Pins
--------

The pins are listed in the following table, in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate
   * - INP
     - input
     - primary input, non-inverting; also the gate of the replica follower half XMRFP
   * - INN
     - input
     - primary input, inverting; also the gate of the replica follower half XMRF
   * - AUXP
     - input
     - auxiliary input, non-inverting
   * - AUXN
     - input
     - auxiliary input, inverting
   * - OUT
     - output
     - single-ended output, high impedance
   * - IBIAS
     - input
     - bias current, 1 µA sunk into an NMOS diode

The internal nets XL, XR, YL, PL, PR, VBN, VBP, TAILP, TAILA, TR, RR and PQ are labelled in the top cell for benches.

1.3 Sizes
---------

The devices of the signal path are given in the following table. Widths are totals, and ``ng`` fingers of equal width make up each unit.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W/L (µm)
     - ng
     - m
     - current (µA)
   * - XM1, XM2
     - primary pair, two rows ABBA over BAAB
     - 2.5/16
     - 1
     - 4
     - 1.75 each
   * - XM3, XM4
     - auxiliary pair
     - 0.5/16
     - 1
     - 2
     - 0.6 each
   * - XM5, XM6
     - NMOS cascodes
     - 32/8
     - 8
     - 1
     - 1.75 each
   * - XM7, XM8
     - PMOS load mirror
     - 8/2
     - 2
     - 2
     - 2.35 each
   * - XM9, XM10
     - PMOS cascodes
     - 16/2
     - 4
     - 1
     - 1.75 each
   * - XMT, XMTA
     - primary and auxiliary tails
     - 3.5/4 and 1.2/4
     - 1
     - 2
     - 3.5 and 1.2

The bias devices are given in the following table.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W/L (µm)
     - current (µA)
   * - XMB, XMBP, XMPD
     - IBIAS diode, PMOS bias diode and its sink
     - 2/4
     - 1
   * - XMRFP, XMRF
     - replica follower halves, one primary unit each, gates on INP and INN
     - 2.5/16
     - 0.44 each
   * - XMRS
     - replica tail sink
     - 2.75/4
     - 1.375
   * - XMPS
     - source into the VBN replica
     - 1/4
     - 0.5
   * - XMRC
     - cascode replica diode, two 4 µm fingers like the cascodes
     - 8/8
     - 0.5
   * - XMRM
     - margin device in triode
     - 0.65/8
     - 0.5
   * - XMBC
     - sink of the VBP replica
     - 1/4
     - 0.5
   * - XMPW
     - PMOS cascode replica diode, one 4 µm finger
     - 4/2
     - 0.5
   * - XMPT
     - PMOS load margin in triode
     - 1/4
     - 0.5

1.4 Core figures
----------------

The figures were measured with the core bench (``benches/az_core/core.sp``) on the netlist extracted from the layout, by the one ``signoff run signoff/ctaz_amp.toml`` of ``bash .ci/run`` in a clean clone of commit 43388a9. The primary input INP sits at ``{vin}``, 0.6 V here, a servo through 1 GH into INN holds OUT at ``{vout}`` at DC, the auxiliary inputs are driven from sources at ``{vauxp}`` and ``{vauxn}``, all three levels are 0.745 V here, and OUT drives 5 pF. The gains are read at 1 Hz. The figures at each corner of the configuration are given in the following table.

.. csv-table::
   :header: corner, A_on (dB), A'_on (dB), α, XR (V), IDD (µA)

   tt, 62.49, 48.00, 5.31, 0.463, 9.00
   ss_hot, 60.64, 46.02, 5.38, 0.488, 8.89
   ff_cold, 64.50, 50.11, 5.24, 0.437, 9.15
   sf, 62.46, 47.78, 5.42, 0.456, 8.94
   fs, 62.46, 48.15, 5.20, 0.470, 9.07
   ss_cap_bcs, 62.30, 47.46, 5.52, 0.440, 8.83
   ff_cap_wcs, 62.64, 48.48, 5.10, 0.487, 9.18

The supply current includes the 1 µA of IBIAS. The row ``core_aux_gain`` requires A'_on of at least 40 dB at every corner and is met, with 6.0 dB of margin at the worst corner (ss_hot), within the checks that the sign-off makes (section 4). α lies between 5.10 and 5.52, inside the range of 4 to 8.

1.5 Window and box
------------------

In the nulling amplifier OUT and the auxiliary inputs sit anywhere in the hold range around VREFA. The window is the range of one level on OUT, AUXP and AUXN together over which A'_on holds 40 dB, and its centre is where VREFA must sit. The windows were found on the extracted netlist by ``tclsh benches/az_core/window.tcl`` (10 mV steps from 0.40 V to 1.10 V) at the sizing of commit 43388a9, and are recorded in ``benches/az_core/centres.txt`` with the commands that made them. Each box row holds OUT and AUXN at the centre ± 60 mV with AUXP at the centre. The 37 conditions are the five corners, the 20 crossings of each MOS corner with -40 C and 85 C and with 1.14 V and 1.26 V (named corner, temperature, supply, as ``fs_hot_low``), the two crossings of the passives, and the inputs at 0.58 V (``_vin_low``) and 0.62 V (``_vin_high``) at the five crossings at 85 C and 1.14 V, because the low edge of the window follows the input level. The windows are given in the following table, with the least A'_on of each box row in the sign-off of commit 43388a9.

.. csv-table::
   :header: condition, window (V), centre (V), least over the box (dB)

   tt, 0.560 to 0.920, 0.740, 47.03
   ss_hot, 0.610 to 0.880, 0.745, 44.87
   ff_cold, 0.510 to 0.970, 0.740, 49.02
   sf, 0.560 to 0.930, 0.745, 46.77
   fs, 0.570 to 0.920, 0.745, 47.13
   tt_cold_low, 0.490 to 0.910, 0.700, 47.50
   tt_cold_high, 0.500 to 1.030, 0.765, 49.12
   tt_hot_low, 0.630 to 0.820, 0.725, 43.48
   tt_hot_high, 0.640 to 0.940, 0.790, 46.16
   ss_cold_low, 0.470 to 0.910, 0.690, 46.72
   ss_cold_high, 0.480 to 1.030, 0.755, 48.37
   ss_hot_low, 0.610 to 0.820, 0.715, 43.46
   ss_hot_high, 0.620 to 0.940, 0.780, 45.84
   ff_cold_low, 0.510 to 0.910, 0.710, 48.15
   ff_cold_high, 0.520 to 1.030, 0.775, 49.76
   ff_hot_low, 0.660 to 0.820, 0.740, 42.95
   ff_hot_high, 0.660 to 0.950, 0.805, 46.35
   sf_cold_low, 0.490 to 0.910, 0.700, 47.11
   sf_cold_high, 0.490 to 1.030, 0.760, 48.76
   sf_hot_low, 0.630 to 0.820, 0.725, 43.46
   sf_hot_high, 0.630 to 0.950, 0.790, 46.03
   fs_cold_low, 0.500 to 0.910, 0.705, 47.74
   fs_cold_high, 0.500 to 1.030, 0.765, 49.42
   fs_hot_low, 0.640 to 0.820, 0.730, 43.13
   fs_hot_high, 0.640 to 0.940, 0.790, 46.22
   ss_cap_bcs, 0.540 to 0.920, 0.730, 46.52
   ff_cap_wcs, 0.590 to 0.920, 0.755, 47.43
   tt_hot_low_vin_low, 0.620 to 0.820, 0.720, 43.97
   tt_hot_low_vin_high, 0.650 to 0.820, 0.735, 42.65
   ss_hot_low_vin_low, 0.590 to 0.820, 0.705, 44.06
   ss_hot_low_vin_high, 0.630 to 0.820, 0.725, 42.78
   ff_hot_low_vin_low, 0.640 to 0.830, 0.735, 43.56
   ff_hot_low_vin_high, 0.670 to 0.820, 0.745, 41.80
   sf_hot_low_vin_low, 0.610 to 0.820, 0.715, 44.12
   sf_hot_low_vin_high, 0.640 to 0.820, 0.730, 42.96
   fs_hot_low_vin_low, 0.620 to 0.820, 0.720, 43.92
   fs_hot_low_vin_high, 0.660 to 0.820, 0.740, 42.17

Every box row is met, within the checks that the sign-off makes (section 4). The least figure, 41.80 dB, is at ff 85 C 1.14 V with the inputs at 0.62 V, where the window is 0.67 V to 0.82 V. With IBIAS at 0.8 µA and 1.2 µA and the box at the nominal centre, the two own rows ``core_aux_gain_box_ibias_*`` at ff and fs 85 C 1.14 V with the inputs at 0.62 V hold 40.80 dB and 40.81 dB, so all 39 box rows are met. In the sign-off of commit 755dc24, whose box figures are those above, the own row ``core_aux_gain_box_mismatch_ff_hot_low_vin_high`` holds at least 40.32 dB over 40 mismatch samples at ff 85 C 1.14 V with the inputs at 0.62 V, IBIAS at 1.2 µA, OUT at 0.805 V, AUXP at 0.745 V and AUXN at 0.685 V (mean 40.71 dB, σ 0.22 dB), and 40.95 dB with AUXN at 0.805 V (mean 41.44 dB, σ 0.25 dB). Since commit 446697f the box rows are held instead at the level that the reference ``vrefa_ref`` generates at each condition, with IBIAS at 0.8 µA, 1 µA and 1.2 µA, on the box bench with the schematic of the reference, and the least of them is 41.10 dB (VREFA reference vrefa_ref, section 3). The earlier VREFA of 0.725 V of the BOBNUL Architecture gave 37.9 dB at ff 85 C 1.14 V on the second version of the cell (BOBNUL Design Review, finding R4-4). The centres run from 0.690 V (ss -40 C 1.14 V) to 0.805 V (ff 85 C 1.26 V), and the VREFA reference of ``ctaz_amp`` must follow them. At 85 C and 1.14 V the top edge of every window is 0.82 V, set by the PMOS side, while the bottom edge moves with the NMOS corner and the input level. The figures of every row at every condition, with the levels at which each least figure occurs, are given in Crossings of az_core and main_amp, section 2.

1.6 Offset range
----------------

The raw input offset of the core, from the kit's Pelgrom coefficients (3.9 mV·µm for the NMOS and 2.2 mV·µm for the PMOS) and the drawn areas, each pair referred to the primary input by its gm over G1, is 1.09 mV (1σ) at tt and 1.14 mV at ff 85 C 1.14 V. The PMOS load mirror gives most of it (0.96 mV at tt). The hold node then moves by at most α (6σ + 3 mV), which is 49.8 mV at tt and 49.0 mV at ff 85 C 1.14 V, inside the ±60 mV of the box. These figures were printed by ``tclsh benches/az_core/handcalc.tcl`` and the same with ``--corner ff --temp 85 --vdd 1.14`` at commit 43388a9. The systematic input offset that the servo of the core bench needs is below 0.06 mV at every corner.

1.7 Layout
----------

The layout has an area of 10048 µm² (``az_core.area_um2``), with 501 fF of extracted wiring capacitance (``az_core.wiring_fF``), in the sign-off of commit 43388a9. The first version was 10581 µm², the second 6391 µm², 7372 µm² with the inputs matched and 10048 µm² with the NMOS cascodes at eight fingers. The primary pair is drawn as two common-centroid rows, ABBA over BAAB, and the auxiliary pair and the PMOS load mirror are each one ABBA row, each with a dummy at both ends, and every other row has end dummies too. The NMOS cascodes are drawn with eight fingers of 4 µm, the PMOS cascodes with four and the load units with two. The tracks under each pair are mirrored, the gate tracks of INP and INN included, and the two follower halves sit at mirrored places beside the primary tail units. The extracted wiring of INP and INN is 68.89 fF and 69.24 fF (0.50 % apart, against 30.09 fF and 48.22 fF before the gate tracks were mirrored), from ``signoff extract signoff/ctaz_amp.toml az_core`` and ``tclsh benches/az_core/net_caps.tcl`` at the layout of commit 43388a9; about 18 fF of each is the coupling between the two inputs. The NMOS devices are inside one closed ptap ring tied to VSS and the PMOS devices inside one closed ntap ring tied to VDD. Metal5 and TopMetal1 are left free for the MIM capacitors of ``ctaz_amp``. DRC and LVS are clean in that sign-off, within the checks that it makes. Antenna rules are not run, density rules are not run on the cell, and the extraction holds capacitance only (section 4).

2. main_amp
===========

2.1 Description
---------------

``main_amp`` is the main amplifier of ``ctaz_amp``: the four-port core of ``az_core`` sized for speed, a class-A output stage and Miller compensation. The primary pair, 7.5/4 µm with m = 2 (60 µm² per device), sits in moderate inversion so that its Vgs keeps the tail low enough for both NMOS devices of the stack at fs 85 C 1.14 V. The NMOS and PMOS cascodes are short, and their gates come from replica stacks as in ``az_core``. The VBN replica sits on two follower halves, XMRF on INN and XMRFP on INP, so it follows the input common mode and not the input difference that the auxiliary inputs set. Every PMOS finger is 10 µm wide or less, because the threshold of the kit's ``sg13_lv_pmos`` rises steeply once a finger is wider than about 15 µm and would set O1 by that edge of the model (main_amp main bench and hand check, section 3.1). The first stage inverts from XM2's gate to O1 and the PMOS common-source stage XM11 inverts again, so INP and AUXP are the non-inverting inputs. The compensation capacitor Cc is a ``cap_cmim`` of 44 µm by 44 µm (2.91 pF) in series with the triode NMOS XMZ, whose resistance above 1/gm of XM11 moves the zero of Cc into the left half plane. PD high pulls the NMOS bias gates to VSS and the PMOS bias gates to VDD, and with them the gates of the output devices, so OUT floats. Only ``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``cap_cmim`` are used, with 35 devices and one capacitor. The netlist is ``design/main_amp.spice``, at the sizing of commit 0d19f2e. The layout is not drawn yet.

2.2 Pins
--------

The pins are listed in the following table, in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - INP
     - input
     - primary input, non-inverting; also the gate of the replica follower half XMRFP
   * - INN
     - input
     - primary input, inverting; also the gate of the replica follower half XMRF
   * - AUXP
     - input
     - auxiliary input, non-inverting, from the hold capacitor Cm
   * - AUXN
     - input
     - auxiliary input, inverting, from the replica of Cm
   * - OUT
     - output
     - class-A output, high impedance while PD is asserted
   * - IBIAS
     - input
     - bias current, 1 µA sunk into an NMOS diode
   * - PD
     - input
     - power-down, active high

2.3 Sizes
---------

The devices of the signal path are given in the following table. Widths are totals, and ``ng`` fingers of equal width make up each unit, so the PMOS fingers are 7.8 µm in XM7 and XM8, 10 µm in XM9 and XM10 and 9.75 µm in XM11. Each current is the design value of one device at IBIAS 1 µA, set by the ratios of the bias mirrors, which commit 0d19f2e did not change.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W/L (µm)
     - ng
     - m
     - current (µA)
   * - XM1, XM2
     - primary pair, 60 µm² each
     - 7.5/4
     - 1
     - 2
     - 3.5
   * - XM3, XM4
     - auxiliary pair
     - 1/3
     - 1
     - 2
     - 1.2
   * - XM5, XM6
     - NMOS cascodes
     - 12/1.55
     - 1
     - 1
     - 3.5
   * - XM7, XM8
     - PMOS load mirror
     - 15.6/2
     - 2
     - 2
     - 4.7
   * - XM9, XM10
     - PMOS cascodes
     - 20/1
     - 2
     - 1
     - 3.5
   * - XM11
     - output PMOS, common source
     - 19.5/0.64
     - 2
     - 2
     - 14
   * - XM12
     - output NMOS sink
     - 3.5/4
     - 1
     - 8
     - 14
   * - XMZ
     - triode zero MOS, gate on VDD
     - 4.1/1
     - 1
     - 1
     - none
   * - XCC
     - Miller capacitor, cap_cmim
     - 44/44
     - none
     - 1
     - none

The devices of the cascode bias replicas are given in the following table.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W/L (µm)
   * - XMRF, XMRFP
     - replica follower halves, gates on INN and INP
     - 1.5/4 each
   * - XMRS
     - replica tail sink
     - 1.8/4
   * - XMRM
     - margin device in triode
     - 0.9/4
   * - XMRC
     - cascode replica diode, at the length of the NMOS cascodes
     - 1.8/1.55
   * - XMPS
     - source into the VBN replica
     - 1/4
   * - XMBC
     - sink of the VBP replica
     - 1/4
   * - XMPW
     - PMOS cascode replica diode
     - 2.2/1
   * - XMPT
     - PMOS load margin in triode
     - 2/8

2.4 Figures
-----------

The figures were measured with the main bench (``benches/main_amp/main.sp``) on the schematic, by the one ``signoff run signoff/ctaz_amp.toml`` of ``bash .ci/run`` in a clean clone of commit 755dc24 with an empty HOME on 8 cores, the runs that the rows of the sign-off hold on the schematic until the layout exists. The follower loop is closed at DC through 1 GH into INN, OUT drives 2 pF, IBIAS is 1 µA, AUXN sits at the window centre of ``az_core`` at each condition (section 1.5), and AUXP at that centre ± 60 mV. OUT sits at the input level for the gain, GBW and phase margin. The swing gain is held with the inputs at 0.6 V and the bench's ``{vshift}`` at -0.25 V and VDD - 0.95 V, which put OUT within 16.1 mV of 0.35 V and of VDD - 0.35 V (``out_v`` in the run logs). The least figure of the two AUXP levels (and of the two OUT levels for the swing gain) at each condition is given in the following table.

.. csv-table::
   :header: condition, gain (dB), GBW (MHz), PM (°), swing gain (dB)

   tt, 89.06, 3.79, 89.6, 87.85
   ss_hot, 86.43, 2.92, 95.0, 85.13
   ff_cold, 91.98, 5.28, 86.1, 90.89
   sf, 89.19, 6.99, 110.7, 87.94
   fs, 88.80, 3.59, 78.1, 87.62
   tt_cold_low, 90.50, 4.54, 83.7, 89.66
   tt_cold_high, 92.54, 4.70, 88.3, 91.37
   tt_hot_low, 85.46, 3.24, 92.6, 84.23
   tt_hot_high, 87.54, 3.42, 97.3, 86.00
   ss_cold_low, 89.98, 4.06, 84.8, 89.16
   ss_cold_high, 92.16, 4.19, 89.1, 91.03
   ss_hot_low, 85.18, 2.86, 92.9, 84.03
   ss_hot_high, 87.50, 2.99, 97.3, 86.06
   ff_cold_low, 90.98, 5.17, 83.6, 90.08
   ff_cold_high, 92.82, 5.42, 88.7, 91.59
   ff_hot_low, 84.58, 3.75, 93.4, 83.01
   ff_hot_high, 86.12, 4.05, 98.5, 84.20
   sf_cold_low, 90.69, 6.99, 107.8, 89.81
   sf_cold_high, 92.53, 13.56, 97.5, 91.33
   sf_hot_low, 85.47, 5.71, 112.4, 84.12
   sf_hot_high, 87.23, 10.98, 95.4, 85.56
   fs_cold_low, 90.20, 4.40, 73.3, 89.38
   fs_cold_high, 92.46, 4.45, 75.5, 91.32
   fs_hot_low, 85.14, 3.03, 81.3, 83.98
   fs_hot_high, 87.52, 3.09, 83.7, 86.07
   ss_cap_bcs, 88.63, 4.06, 85.8, 87.46
   ff_cap_wcs, 89.29, 3.63, 94.7, 87.97
   tt_hot_low_vin_low, 85.77, 3.22, 92.7, not held
   tt_hot_low_vin_high, 85.13, 3.25, 92.6, not held
   ss_hot_low_vin_low, 85.52, 2.85, 93.0, not held
   ss_hot_low_vin_high, 84.80, 2.87, 92.8, not held
   ff_hot_low_vin_low, 84.79, 3.74, 93.5, not held
   ff_hot_low_vin_high, 84.34, 3.76, 93.3, not held
   sf_hot_low_vin_low, 85.72, 5.74, 112.5, not held
   sf_hot_low_vin_high, 85.19, 5.69, 112.3, not held
   fs_hot_low_vin_low, 85.50, 3.02, 81.3, not held
   fs_hot_low_vin_high, 84.74, 3.04, 81.2, not held

Every own row is met on the schematic at every condition, within the checks that the sign-off makes (section 4). The gain of at least 80 dB holds with 4.34 dB to spare at ff 85 C 1.14 V with the inputs at 0.62 V and AUXP at 0.685 V, the swing gain with 3.01 dB at ff 85 C 1.14 V with OUT at the bottom of its range, the GBW of at least 2.2 MHz with 0.65 MHz at ss 85 C 1.14 V with the inputs at 0.58 V, and the phase margin of at least 60° with 13.3° at fs -40 C 1.14 V. The least swing gain is at the bottom of the output range at every condition. With IBIAS at 0.8 µA and 1.2 µA, the own row at fs 85 C 1.14 V with the inputs at 0.62 V holds a gain of at least 84.67 dB (at 1.2 µA), and the own row at ss 85 C 1.14 V with the inputs at 0.58 V a GBW of at least 2.45 MHz (at 0.8 µA). The stacked rows of section 2.5 hold the gain at IBIAS ±20 % at seven conditions.

The supply current, IBIAS included, is the bench's ``idd_ua`` in the run logs. At IBIAS 1 µA it is 30.87 µA to 31.11 µA at tt and at most 31.67 µA at any condition with OUT at the input level, and at most 33.19 µA with OUT at either end of its range, both at sf -40 C 1.26 V. At IBIAS 1.2 µA, which the rows hold at 1.14 V only, it is at most 36.56 µA with OUT at the input level and at most 38.37 µA with OUT at an end (ss -40 C 1.14 V, inputs at 0.62 V, OUT at 0.79 V). At IBIAS 0.8 µA it is at most 26.54 µA. Every run of the bench holds AUXP 60 mV from AUXN, so this sign-off gives no systematic input offset. It is taken instead from the steering sweep of the follower, as the correction INN - INP with AUXP at AUXN, INP at 0.6 V and IBIAS at 1 µA. The correction is 0.1 µV at tt, -4.8 µV at ss -40 C 1.14 V and 8.2 µV at ff 85 C 1.14 V in ``tclsh benches/lib/steer.tcl --cell main_amp --csv build/steer_three/steering.csv tt,27,1.2 ss,-40,1.14 ff,85,1.14`` at commit 2afaceb, whose ``main_amp`` netlist is that of commit 0d19f2e. The figures were read from the run logs with the driver's interpolation at zero, because its CSV rounds them to 0.01 mV (``corr0_mv``, Steering limit of the auxiliary pairs, section 3). With PD asserted and IBIAS off the supply current is 0.46 nA to 11.8 nA over the five corners and the two crossings of the passives, against the stretch row of 200 nA. The repair that brought the gain at 85 C and 1.14 V above 80 dB, the resize of commit 0d19f2e for the stacked cases and the hand calculation are given in main_amp main bench and hand check, sections 3, 3.1 and 4.

2.5 Stacked worst cases
-----------------------

Generated rows of the same run hold the gain where the worst cases stack. At the five crossings at 85 C and 1.14 V and at ss and fs -40 C 1.14 V, each with the inputs at 0.58 V and at 0.62 V, a row ``main_stack_*`` holds at least 80 dB at every combination of IBIAS 0.8 µA and 1.2 µA, AUXP at both edges of the hold range and OUT at 0.35 V and VDD - 0.35 V. Beside each, a row ``main_stack_out_*`` holds OUT within 5 mV of its end, because the shift that puts OUT there depends on the netlist (Crossings of az_core and main_amp, section 4). The least stacked gain of each condition and input level, the levels at which it occurs and the largest distance of OUT from its end over the eight OUT rows are given in the following table.

.. csv-table::
   :header: condition, inputs (V), least gain (dB), IBIAS (µA), AUXP (V), OUT (V), OUT off its end (µV)

   tt_hot_low, 0.58, 84.62, 0.8, 0.660, 0.35, 5.4
   tt_hot_low, 0.62, 83.90, 0.8, 0.675, 0.35, 4.7
   ss_hot_low, 0.58, 84.39, 0.8, 0.645, 0.35, 4.9
   ss_hot_low, 0.62, 83.60, 0.8, 0.665, 0.35, 3.5
   ff_hot_low, 0.58, 83.22, 1.2, 0.675, 0.35, 5.5
   ff_hot_low, 0.62, 82.71, 1.2, 0.685, 0.35, 4.0
   sf_hot_low, 0.58, 84.48, 0.8, 0.655, 0.35, 5.0
   sf_hot_low, 0.62, 83.86, 0.8, 0.670, 0.35, 5.9
   fs_hot_low, 0.58, 84.40, 0.8, 0.660, 0.35, 5.6
   fs_hot_low, 0.62, 83.59, 0.8, 0.680, 0.35, 4.5
   ss_cold_low, 0.58, 89.13, 1.2, 0.630, 0.79, 4.0
   ss_cold_low, 0.62, 88.45, 1.2, 0.630, 0.79, 5.0
   fs_cold_low, 0.58, 89.30, 1.2, 0.645, 0.79, 5.0
   fs_cold_low, 0.62, 88.61, 1.2, 0.645, 0.79, 3.0

Every stacked row and every OUT row is met. The least stacked gain is 82.71 dB, at ff 85 C 1.14 V with the inputs at 0.62 V, IBIAS at 1.2 µA, AUXP at 0.685 V and OUT at 0.35 V.

The rows ``main_load_pm_*`` hold the phase margin into the block's load, 3.03 pF on OUT and 5 pF through 1 GH on AUXP and AUXN, to at least 60° at the five crossings at -40 C and 1.14 V, with the inputs at 0.6 V, IBIAS 0.8 µA and 1.2 µA, both AUXP edges and both OUT ends. Each has its OUT row ``main_load_out_*``. The least phase margin of each condition is given in the following table, in the same form.

.. csv-table::
   :header: condition, least PM (°), IBIAS (µA), AUXP (V), OUT (V), OUT off its end (µV)

   tt_cold_low, 78.1, 1.2, 0.760, 0.79, 5.1
   ss_cold_low, 79.8, 1.2, 0.750, 0.79, 5.1
   ff_cold_low, 77.0, 1.2, 0.770, 0.79, 5.1
   sf_cold_low, 98.0, 1.2, 0.760, 0.79, 4.5
   fs_cold_low, 68.7, 0.8, 0.765, 0.35, 3.9

Every load row and its OUT row is met. The least phase margin into the block's load is 68.7°, at fs -40 C 1.14 V with IBIAS at 0.8 µA, AUXP at 0.765 V and OUT at 0.35 V.

Three rows run over 40 mismatch samples, with the kit's mismatch libraries and seeds 1 to 40. The main gain is held at the failing case of BOBNUL Design Review, finding R7-1 (fs 85 C 1.14 V with the inputs at 0.62 V, IBIAS at 1.2 µA, AUXP at 0.80 V, AUXN at 0.74 V and OUT at 0.79 V) and at the case of the least stacked gain (ff 85 C 1.14 V with the inputs at 0.62 V, IBIAS at 1.2 µA, AUXP at 0.685 V, AUXN at 0.745 V and OUT at 0.35 V), and the box of ``az_core``, on the extracted netlist, at ff 85 C 1.14 V with the inputs at 0.62 V, IBIAS at 1.2 µA, OUT at 0.805 V and AUXP at 0.745 V. The second main row was added in commit 07796cb, and its figures come from ``bash .ci/run`` in a clean clone of that commit on two cores, whose figures of every other row equal those of commit 755dc24. The figures are given in the following table, with σ the standard deviation of the 40 samples.

.. list-table::
   :header-rows: 1

   * - row
     - level
     - nominal (dB)
     - worst (dB)
     - mean (dB)
     - σ (dB)
   * - ``main_stack_mismatch_fs_hot_low_vin_high_iref_high_aux_high_out_high``
     - as above
     - 85.23
     - 84.73
     - 85.19
     - 0.17
   * - ``main_stack_mismatch_ff_hot_low_vin_high_iref_high_aux_low_out_low``
     - as above
     - 82.71
     - 82.07
     - 82.66
     - 0.25
   * - ``core_aux_gain_box_mismatch_ff_hot_low_vin_high``
     - AUXN at 0.685 V
     - 40.80
     - 40.32
     - 40.71
     - 0.22
   * - ``core_aux_gain_box_mismatch_ff_hot_low_vin_high``
     - AUXN at 0.805 V
     - 41.53
     - 40.95
     - 41.44
     - 0.25

Every sample of the three rows is met. The case of finding R7-1 was chosen before the resize of commit 0d19f2e, and at this sizing its nominal gain is 2.51 dB above the least stacked gain, which the second main row holds over mismatch.

3. ctaz_amp
===========

3.1 Description
---------------

``ctaz_amp`` is the continuous-time auto-zeroed output amplifier: ``main_amp`` stays in the signal path, and ``az_core`` is the nulling amplifier, which zeroes itself in phase 1 and the main amplifier in phase 2 (Finvers, Noise Analysis of a Continuous-Time Auto-Zeroed Amplifier, Fig. 1). The nulling amplifier's output is held on Cn at its own inverting auxiliary input AUXN in phase 1, and on Cm at the non-inverting auxiliary input AUXP of ``main_amp`` in phase 2. Each auxiliary pair is pseudo-differential: its second input sits on a replica capacitor that a switch of the same size ties to VREFA on the same phase, so the injected charge is common mode on the pair. The block holds four cells, each instantiated once: ``main_amp``, ``az_core``, the VREFA reference ``vrefa_ref`` and the clock generator ``ctaz_clock``. The one IBIAS pin feeds an NMOS diode, which is mirrored once to a PMOS diode, and a 1 µA copy of it is sourced into the IBIAS diode of each of the three biased cells. Only ``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``cap_cmim`` are used. The netlist is ``design/ctaz_amp.spice``, and no layout is drawn yet.

3.2 Pins
--------

The pins are listed in the following table, in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - INP
     - input
     - non-inverting input of the main amplifier, and in phase 2 of the nulling amplifier, driven from a low-impedance source as in the nulling bench, because the switched input of the nulling amplifier draws a mean current from INP, and a high-impedance or capacitive source turns that current into offset
   * - INN
     - input
     - inverting input of both amplifiers, tied to OUT in the follower
   * - OUT
     - output
     - output of ``main_amp``, high impedance while PD is asserted
   * - CLK
     - input
     - nulling clock, 50 % square wave, 20 kHz
   * - PD
     - input
     - power-down, active high
   * - IBIAS
     - input
     - bias current, 1 µA sunk into an NMOS diode

The nets VREFA, NH and NR (the hold node on Cn and its replica), MH and MR (the hold node on Cm and its replica), NO (the nulling output), P1, P2 and RST are named in the top cell so that benches can probe them.

3.3 Phases and switches
-----------------------

``ctaz_clock`` makes the phases P1 (CLK high) and P2 (CLK low) from CLK with a dead time between them, and the reset RST. The switch positions are given in the following table.

.. list-table::
   :header-rows: 1

   * - state
     - input NIP of the nulling amplifier
     - nulling output NO
     - Cn (NH) and replica (NR)
     - Cm (MH) and replica (MR)
   * - phase 1
     - INN, through a transmission gate
     - to NH
     - NH on NO, NR on VREFA
     - held
   * - phase 2
     - INP, through a transmission gate
     - to MH
     - held
     - MH on NO, MR on VREFA
   * - dead time
     - held
     - open
     - held
     - held
   * - PD asserted and reset
     - held
     - open
     - both on VREFA
     - both on VREFA

The inverting input of the nulling amplifier is wired to INN. PD forces both phases low and RST high. Two dynamic shift stages count the reset after PD falls (ctaz_clock two-phase generator, section 1). The reset opens at the second rising edge of CLK after PD falls, and phase 1 starts as it opens, only while the nodes held by the stages keep their level through a phase. With fast NMOS at 85 °C (ff and fs), a held node leaks away within one phase at 20 kHz. RST then opens early and rises again in every period, the hold capacitors are reset, and the block does not null (``ctaz_clock:miss:count_hot_fast`` in ``signoff/pending``).

3.4 Sizes
---------

The devices of the top cell are given in the following table. The hold capacitors are ``cap_cmim`` units of 28.9 µm by 28.9 µm, four to each of Cm, Cn and their replicas (5.01 pF each, 20.0 pF in all), because the kit's model ignores ``m``.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - type
     - W/L (µm)
   * - XS1, XS1R, XS2, XS2R
     - hold switches of NH, NR, MH and MR
     - PMOS
     - 1/0.13
   * - XD1, XD1R, XD2, XD2R
     - half-size dummies, drain and source on the hold node, gate on the opposite phase
     - PMOS
     - 0.5/0.13
   * - XRNH, XRNR, XRMH, XRMR
     - reset of the hold nodes to VREFA
     - PMOS
     - 1/0.13
   * - XT1N, XT1P, XT2N, XT2P
     - input transmission gates of the nulling amplifier, to INN in phase 1 and INP in phase 2
     - NMOS, PMOS
     - 0.5/0.13, 1/0.13
   * - XCM1 to XCM4, XCR1 to XCR4, XCN1 to XCN4, XCQ1 to XCQ4
     - Cm, its replica, Cn and its replica
     - ``cap_cmim``
     - 28.9/28.9 each
   * - XNB, XNM
     - IBIAS diode and its copy
     - NMOS
     - 2/4
   * - XPB, XPM, XPN, XPR
     - PMOS diode and the 1 µA copies into ``main_amp``, ``az_core`` and ``vrefa_ref``
     - PMOS
     - 2/4
   * - XIPP, XIPN
     - PD inverter
     - PMOS, NMOS
     - 1/0.5, 0.5/0.5
   * - XSB, XSP, XSN, XSR
     - power-down of the IBIAS diode, the PMOS mirror and the IBIAS nets of ``az_core`` and ``vrefa_ref``
     - NMOS, PMOS
     - 0.5/0.5

Cm, Cn and f_clk were chosen with ``bin/bobnul predict``, with the loop zero G4/(2π α_m Cm) below a tenth of the unity-gain frequency (ctaz_amp nulling bench, section 3). ``vrefa_ref`` is described in VREFA reference vrefa_ref, section 1, and ``ctaz_clock`` in ctaz_clock two-phase generator, section 1.

3.5 Figures at tt
-----------------

The figures were measured with the nulling bench (``benches/ctaz_amp/nulling.sp``) on the schematic, by one ``signoff run signoff/ctaz_amp.toml`` at commit f154d94 in a copy of the tree on 8 cores. The block is a unity-gain follower with INN tied to OUT, INP at 0.6 V, 2 pF on OUT, IBIAS 1 µA sourced from VDD, CLK at 20 kHz rising at 0 and PD released at 1 µs, and the run lasts 401 µs. Each row holds 40 mismatch samples with seeds 1 to 40. The figures at tt are given in the following table, with σ the standard deviation of the samples.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - at tt
   * - ``offset``
     - mean of OUT - INP over the last two periods, \|mean\| + 3σ
     - at most 150 µV
     - 24.60 µV (mean 2.79 µV, σ 7.27 µV)
   * - ``startup``
     - mean \|OUT - INP\| over the period that ends 200 µs after release, every sample
     - at most 150 µV
     - 25.41 µV at most
   * - ``supply``
     - VDD current over the last two periods, IBIAS included, every sample
     - at most 60 µA
     - 49.12 µA to 54.13 µA
   * - ``reset_release`` (own)
     - time at which the counted reset opens
     - 100 µs to 101 µs
     - 100.23 µs to 100.24 µs

The hold nodes and their replicas sit at VREFA, 0.7335 V to 0.7377 V over the samples, 20 ns before the reset opens, and VREFA then differs from its mean over the last two periods by -0.57 mV to 0.37 mV, so bias and reference have settled when the loops start. The dead times of the first clock period after the reset are 85.9 ns to 99.3 ns. At the other four corners every run that ended met the limits (offset 23.39 µV to 28.07 µV as \|mean\| + 3σ over the runs that ended, start-up 29.41 µV at most, supply 57.27 µA at most at ff_cold), but 4 of the 160 runs stopped in ngspice on a time step too small at IBIAS near a clock edge, so those rows have no figure and are listed in ``signoff/pending``. With PD asserted and IBIAS off the supply current is 9.4 nA (ff_cold) to 54.7 nA (ss_hot) at the five corners and ff_cap_wcs. At ss_cap_bcs the operating point of the sign-off run came from ngspice's transient fallback, which ended in no state of the block, so that run gives no figure there. Every row is held on the schematic only, because the block has no layout. The block fails to null at ff and fs at 85 °C (section 3.3), and the other crossings are not run. The choice of Cm, Cn and f_clk, the run times and the numerical settings are given in ctaz_amp nulling bench, sections 3 to 6.

4. Checks left out
==================

A row met or a layout called clean in this datasheet is met or clean only within the checks that signoff makes. The signoff command names what it leaves out in the notes of its report, and its manual (``signoff help drawn``) gives the drawn checks as not checking "antennas, voltages across devices, gates that float in the schematic too, and cells that are not listed". The notes that bear on the two cells are given in the following table, as printed by the one ``signoff run signoff/ctaz_amp.toml`` of ``bash .ci/run`` in a clean clone of commit 755dc24 and recorded in its report.

.. list-table::
   :header-rows: 1

   * - check
     - note
     - what is left out
   * - drc
     - antenna rules are not run
     - the antenna rules of the kit on ``az_core``
   * - drc
     - density rules run only on cells with density = true
     - density and fill on ``az_core``, which is not marked as a finished tile
   * - pex
     - wire resistance is extracted only where parasitics = "rc"
     - wire resistance, because ``az_core`` is extracted with capacitance only (500.6 fF and 0 resistors of wiring), so the rows after extraction see no wire resistance
   * - drc, lvs, pex, lef
     - not laid out, so not checked: main_amp, ctaz_amp
     - every layout check of ``main_amp``, whose rows are held on the schematic only
   * - spec
     - main_gain_tt is measured only at tt: CI corner tt, tt at 27 C and 1.2 V, AUXN at the window centre of az_core there
     - the other corners of a row, with one such note for each of 483 rows, because every generated row and IBIAS row holds only the condition it names
   * - spec
     - core_aux_gain_box_mismatch_ff_hot_low_vin_high: crossing of the ranges, ff at 85 C and 1.14 V, inputs 20 mV above 0.6 V, IBIAS 20 % high, where the box of az_core is least
     - mismatch everywhere else in ``az_core``, because this is its only row with samples
   * - spec
     - main_stack_mismatch_fs_hot_low_vin_high_iref_high_aux_high_out_high: crossing of the ranges, fs at 85 C and 1.14 V, inputs 20 mV above 0.6 V, IBIAS, input level and output end stacked, over mismatch (and the same for ``main_stack_mismatch_ff_hot_low_vin_high_iref_high_aux_low_out_low`` at ff), as the run of commit 07796cb prints it
     - mismatch everywhere else in ``main_amp``, because these are its only rows with samples
   * - spec
     - cells that no bench measured: ctaz_amp
     - the block, which is not built yet

Mismatch is simulated only in the three rows with samples (section 2.5), so every other figure of this datasheet is that of the nominal devices at its corner. The note "mismatch was not simulated", which the run at commit e7a8ca8 printed, is not printed by this run. The run ends with ``SIGNOFF OPEN``, because the rows of ``ctaz_amp`` and those of ``main_amp``, which wait for its layout, are listed in ``signoff/pending``, so no cell is signed off.
