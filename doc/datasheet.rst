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

The supply current includes the 1 µA of IBIAS. The row ``core_aux_gain`` requires A'_on of at least 40 dB at every corner and is met, with 6.0 dB of margin at the worst corner (ss_hot), within the checks that the sign-off makes (section 3). α lies between 5.10 and 5.52, inside the range of 4 to 8.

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

Every box row is met, within the checks that the sign-off makes (section 3). The least figure, 41.80 dB, is at ff 85 C 1.14 V with the inputs at 0.62 V, where the window is 0.67 V to 0.82 V. With IBIAS at 0.8 µA and 1.2 µA and the box at the nominal centre, the two own rows ``core_aux_gain_box_ibias_*`` at ff and fs 85 C 1.14 V with the inputs at 0.62 V hold 40.80 dB and 40.81 dB, so all 39 box rows are met. The box rows are centred on the measured window centres, not on a generated VREFA. The earlier VREFA of 0.725 V of the BOBNUL Architecture gave 37.9 dB at ff 85 C 1.14 V on the second version of the cell (BOBNUL Design Review, finding R4-4), a miss of the 40 dB row, and the VREFA reference is listed in ``signoff/pending`` under ``bobnul:unbuilt:vrefa_tolerance``. The centres run from 0.690 V (ss -40 C 1.14 V) to 0.805 V (ff 85 C 1.26 V), and the VREFA reference of ``ctaz_amp`` must follow them. At 85 C and 1.14 V the top edge of every window is 0.82 V, set by the PMOS side, while the bottom edge moves with the NMOS corner and the input level. The figures of every row at every condition, with the levels at which each least figure occurs, are given in Crossings of az_core and main_amp, section 2.

1.6 Offset range
----------------

The raw input offset of the core, from the kit's Pelgrom coefficients (3.9 mV·µm for the NMOS and 2.2 mV·µm for the PMOS) and the drawn areas, each pair referred to the primary input by its gm over G1, is 1.09 mV (1σ) at tt and 1.14 mV at ff 85 C 1.14 V. The PMOS load mirror gives most of it (0.96 mV at tt). The hold node then moves by at most α (6σ + 3 mV), which is 49.8 mV at tt and 49.0 mV at ff 85 C 1.14 V, inside the ±60 mV of the box. These figures were printed by ``tclsh benches/az_core/handcalc.tcl`` and the same with ``--corner ff --temp 85 --vdd 1.14`` at commit 43388a9. The systematic input offset that the servo of the core bench needs is below 0.06 mV at every corner.

1.7 Layout
----------

The layout has an area of 10048 µm² (``az_core.area_um2``), with 501 fF of extracted wiring capacitance (``az_core.wiring_fF``), in the sign-off of commit 43388a9. The first version was 10581 µm², the second 6391 µm², 7372 µm² with the inputs matched and 10048 µm² with the NMOS cascodes at eight fingers. The primary pair is drawn as two common-centroid rows, ABBA over BAAB, and the auxiliary pair and the PMOS load mirror are each one ABBA row, each with a dummy at both ends, and every other row has end dummies too. The NMOS cascodes are drawn with eight fingers of 4 µm, the PMOS cascodes with four and the load units with two. The tracks under each pair are mirrored, the gate tracks of INP and INN included, and the two follower halves sit at mirrored places beside the primary tail units. The extracted wiring of INP and INN is 68.89 fF and 69.24 fF (0.50 % apart, against 30.09 fF and 48.22 fF before the gate tracks were mirrored), from ``signoff extract signoff/ctaz_amp.toml az_core`` and ``tclsh benches/az_core/net_caps.tcl`` at the layout of commit 43388a9; about 18 fF of each is the coupling between the two inputs. The NMOS devices are inside one closed ptap ring tied to VSS and the PMOS devices inside one closed ntap ring tied to VDD. Metal5 and TopMetal1 are left free for the MIM capacitors of ``ctaz_amp``. DRC and LVS are clean in that sign-off, within the checks that it makes. Antenna rules are not run, density rules are not run on the cell, and the extraction holds capacitance only (section 3).

2. main_amp
===========

2.1 Description
---------------

``main_amp`` is the main amplifier of ``ctaz_amp``: the four-port core of ``az_core`` sized for speed, a class-A output stage and Miller compensation. The primary pair (L = 3 µm) sits in moderate inversion so that its Vgs keeps the tail low enough for the NMOS stack at 85 C and 1.14 V, the NMOS and PMOS cascodes are short, and their gates come from replica stacks as in ``az_core``. The first stage turns from XM2's gate to O1 and the PMOS common-source stage XM11 turns again, so INP and AUXP are the non-inverting inputs. The compensation capacitor Cc is a ``cap_cmim`` of 44 µm by 44 µm (2.91 pF) in series with the triode NMOS XMZ, whose resistance above 1/gm of XM11 moves the zero of Cc into the left half plane. PD high pulls the NMOS bias gates to VSS and the PMOS bias gates to VDD, and with them the gates of the output devices, so OUT floats. Only ``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``cap_cmim`` are used, with 34 devices and one capacitor. The netlist is ``design/main_amp.spice``. The layout is not drawn yet.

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
     - primary input, non-inverting
   * - INN
     - input
     - primary input, inverting; also the gate of the replica follower XMRF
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

The devices of the signal path are given in the following table. Each current is that of one device at tt.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - W/L (µm)
     - m
     - current (µA)
   * - XM1, XM2
     - primary pair, 60 µm² each
     - 10/3
     - 2
     - 3.5
   * - XM3, XM4
     - auxiliary pair
     - 1/3
     - 2
     - 1.2
   * - XM5, XM6
     - NMOS cascodes
     - 12/1.55
     - 1
     - 3.5
   * - XM7, XM8
     - PMOS load mirror
     - 15.6/2
     - 2
     - 4.7
   * - XM9, XM10
     - PMOS cascodes
     - 20/1
     - 1
     - 3.5
   * - XM11
     - output PMOS, common source
     - 19.5/0.64
     - 2
     - 14
   * - XM12
     - output NMOS sink
     - 3.5/4
     - 8
     - 14
   * - XMZ
     - triode zero MOS, gate on VDD
     - 4.1/1
     - 1
     - none
   * - XCC
     - Miller capacitor, cap_cmim
     - 44/44
     - 1
     - none

2.4 Figures
-----------

The figures were measured with the main bench (``benches/main_amp/main.sp``) on the schematic, by the one ``signoff run signoff/ctaz_amp.toml`` of ``bash .ci/run`` in a clean clone of commit 43388a9, the runs that the rows of the sign-off hold on the schematic until the layout exists. The follower loop is closed at DC through 1 GH into INN, OUT drives 2 pF, AUXN sits at the window centre of ``az_core`` at each condition (section 1.5), and AUXP at that centre ± 60 mV. OUT sits at the input level for the gain, GBW and phase margin, and the swing gain is held with OUT at 0.35 V and at VDD - 0.35 V, with the inputs at 0.6 V. The least figure of the AUXP levels (and of the two OUT levels for the swing gain) at each condition is given in the following table.

.. csv-table::
   :header: condition, gain (dB), GBW (MHz), PM (°), swing gain (dB)

   tt, 88.93, 4.25, 81.1, 87.75
   ss_hot, 86.39, 3.29, 87.3, 85.12
   ff_cold, 91.93, 5.86, 75.9, 90.89
   sf, 89.13, 5.28, 99.9, 87.92
   fs, 88.61, 4.14, 71.9, 87.46
   tt_cold_low, 90.58, 5.17, 75.0, 89.77
   tt_cold_high, 92.48, 5.26, 78.6, 91.34
   tt_hot_low, 85.50, 3.63, 84.8, 84.35
   tt_hot_high, 87.46, 3.75, 88.5, 85.99
   ss_cold_low, 90.25, 4.66, 76.6, 89.45
   ss_cold_high, 92.15, 4.74, 80.0, 91.04
   ss_hot_low, 85.24, 3.25, 85.6, 84.16
   ss_hot_high, 87.31, 3.34, 89.1, 85.91
   ff_cold_low, 90.95, 5.80, 74.0, 90.09
   ff_cold_high, 92.78, 5.93, 77.8, 91.60
   ff_hot_low, 85.17, 4.13, 84.6, 83.80
   ff_hot_high, 86.85, 4.31, 88.6, 85.14
   sf_cold_low, 90.79, 5.97, 93.1, 89.96
   sf_cold_high, 92.54, 6.99, 100.2, 91.38
   sf_hot_low, 85.74, 4.59, 102.5, 84.51
   sf_hot_high, 87.43, 5.77, 107.3, 85.88
   fs_cold_low, 90.25, 5.10, 66.7, 89.45
   fs_cold_high, 92.35, 5.14, 68.6, 91.23
   fs_hot_low, 84.81, 3.49, 75.4, 83.78
   fs_hot_high, 87.29, 3.54, 77.6, 85.87
   ss_cap_bcs, 88.61, 4.60, 77.5, 87.47
   ff_cap_wcs, 89.17, 4.01, 85.6, 87.92
   tt_hot_low_vin_low, 85.80, 3.62, 84.9, not held
   tt_hot_low_vin_high, 85.14, 3.65, 84.7, not held
   ss_hot_low_vin_low, 85.59, 3.24, 85.7, not held
   ss_hot_low_vin_high, 84.78, 3.26, 85.5, not held
   ff_hot_low_vin_low, 85.41, 4.11, 84.7, not held
   ff_hot_low_vin_high, 84.89, 4.14, 84.5, not held
   sf_hot_low_vin_low, 85.98, 4.58, 102.6, not held
   sf_hot_low_vin_high, 85.48, 4.60, 102.3, not held
   fs_hot_low_vin_low, 85.32, 3.48, 75.5, not held
   fs_hot_low_vin_high, 83.20, 3.51, 75.4, not held

Every own row is met on the schematic at every condition, within the checks that the sign-off makes (section 3). The gain of at least 80 dB holds with 3.2 dB to spare at fs 85 C 1.14 V with the inputs at 0.62 V (1.4 dB with IBIAS at 1.2 µA, an own row), the swing gain with 3.8 dB at fs 85 C 1.14 V with OUT at 0.35 V, the GBW of at least 2.2 MHz with 1.0 MHz at ss 85 C 1.14 V with the inputs at 0.58 V (0.55 MHz with IBIAS at 0.8 µA, an own row), and the phase margin of at least 60° with 6.7° at fs -40 C 1.14 V. The least swing gain is at the bottom of the output range at every condition. The supply current with OUT at the input level is 31.0 µA to 31.2 µA at tt and at most 31.7 µA at any condition, and at most 33.3 µA with OUT at either end of its range, IBIAS included. The systematic input offset is -0.03 mV at tt. With PD asserted and IBIAS off the supply current is 0.45 nA to 11.4 nA over the five corners and the two crossings of the passives, against the stretch row of 200 nA. The repair that brought the gain at 85 C and 1.14 V above 80 dB, and the hand calculation that agrees with the bench within 4.1 % on the gain at fs 85 C 1.14 V, are given in main_amp main bench and hand check, sections 3 and 4.

3. Checks left out
==================

A row met or a layout called clean in this datasheet is met or clean only within the checks that signoff makes. The signoff command names what it leaves out in the notes of its report, and its manual (``signoff help drawn``) gives the drawn checks as not checking "antennas, voltages across devices, gates that float in the schematic too, and cells that are not listed". The notes that bear on the two cells are given in the following table, as printed by ``signoff run signoff/ctaz_amp.toml --only drc,lvs,pex,spec -v`` at commit e7a8ca8, whose cells, benches and rows are those of commit 43388a9.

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
   * - spec
     - mismatch was not simulated
     - mismatch, because no own row of either cell has mismatch samples, and every figure is that of the nominal devices at its corner
   * - drc, lvs, pex
     - not laid out, so not checked: main_amp, ctaz_amp
     - every layout check of ``main_amp``, whose rows are held on the schematic only
   * - spec
     - cells that no bench measured: ctaz_amp
     - the block, which is not built yet

The whole run, the same command without ``--only`` and ``-v`` at the same commit, ends with ``SIGNOFF OPEN``, because the rows of ``ctaz_amp`` and those of ``main_amp`` after extraction are listed in ``signoff/pending``, so no cell is signed off.
