================
BOBNUL datasheet
================

1. az_core
==========

1.1 Description
---------------

``az_core`` is the four-port input stage of the nulling amplifier of ``ctaz_amp``, and the main amplifier will use the same topology with short channels. An NMOS primary pair (INP, INN) sits under two telescopic NMOS cascodes, and a wide-swing PMOS cascode mirror folds both branches into the single-ended output OUT. The NMOS auxiliary pair (AUXP, AUXN) draws its current from the sources of the PMOS cascodes (PL, PR), so it has its own headroom and leaves the NMOS stack to the primary pair. The cascode gates come from replica stacks: VBN sits one cascode Vgs and a triode margin above a copy of the primary tail that follows the input level, and VBP keeps the PMOS load a triode drop below VDD. The 1 µA sunk into IBIAS is mirrored as 3.5 µA into the primary tail and 1.2 µA into the auxiliary tail. Only ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are used, with 23 devices. The netlist is ``design/az_core.spice`` and the layout is drawn by ``layout/az_core.tcl`` with the procedures of ``layout/lib/``.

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
     - primary input, non-inverting
   * - INN
     - input
     - primary input, inverting; also the gate of the replica follower XMRF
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
     - primary pair
     - 5/16
     - 1
     - 2
     - 1.75 each
   * - XM3, XM4
     - auxiliary pair
     - 0.5/16
     - 1
     - 2
     - 0.6 each
   * - XM5, XM6
     - NMOS cascodes
     - 16/8
     - 4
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
   * - XMRF
     - replica follower of a primary device, gate on INN
     - 5/16
     - 0.875
   * - XMRS
     - replica tail sink
     - 2.75/4
     - 1.375
   * - XMPS
     - source into the VBN replica
     - 1/4
     - 0.5
   * - XMRC
     - cascode replica diode, one 4 µm finger like the cascodes
     - 4/8
     - 0.5
   * - XMRM
     - margin device in triode
     - 0.55/8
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

The figures were measured with the core bench (``benches/az_core/core.sp``) on the netlist extracted from the layout, by the one ``signoff run signoff/ctaz_amp.toml`` of ``make check`` at commit b0c7fa2. The primary input INP sits at ``{vin}``, 0.6 V here, a servo through 1 GH into INN holds OUT at ``{vout}`` at DC, the auxiliary inputs are driven from sources at ``{vauxp}`` and ``{vauxn}``, all three levels are 0.745 V here, and OUT drives 5 pF. The gains are read at 1 Hz. The figures at each corner are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - A_on (dB)
     - A'_on (dB)
     - α
     - XR (V)
     - IDD (µA)
   * - tt
     - 62.10
     - 47.58
     - 5.33
     - 0.464
     - 9.03
   * - ss_hot
     - 60.28
     - 45.64
     - 5.39
     - 0.489
     - 8.91
   * - ff_cold
     - 64.07
     - 49.62
     - 5.28
     - 0.439
     - 9.17
   * - sf
     - 62.18
     - 47.46
     - 5.44
     - 0.458
     - 8.96
   * - fs
     - 61.93
     - 47.59
     - 5.21
     - 0.471
     - 9.09

The supply current includes the 1 µA of IBIAS. The row ``core_aux_gain`` requires A'_on of at least 40 dB at every corner, and the worst corner (ss_hot) has 5.6 dB of margin. α lies between 5.21 and 5.44, inside the range of 4 to 8.

1.5 Window and box
------------------

In the nulling amplifier OUT and the auxiliary inputs sit anywhere in the hold range around VREFA. The window is the range of one level on OUT, AUXP and AUXN together over which A'_on holds 40 dB, and its centre is where VREFA must sit. The windows found by ``tclsh benches/az_core/window.tcl --schematic`` at commit 026c315 (10 mV steps from 0.40 V to 1.10 V) are given in the following table, with the least A'_on over the box of OUT and AUXN at the centre ± 60 mV with AUXP at the centre, from the box rows of the sign-off at commit b0c7fa2 on the extracted netlist. The inputs sit at 0.6 V, and at ff 85 C 1.14 V also at 0.58 V and 0.62 V, because the low edge of the window follows the input level.

.. list-table::
   :header-rows: 1

   * - condition
     - window (V)
     - centre (V)
     - peak A'_on (dB)
     - least over the box (dB)
   * - tt
     - 0.58 to 0.92
     - 0.750
     - 47.58
     - 46.65
   * - ss_hot
     - 0.63 to 0.88
     - 0.755
     - 45.64
     - 44.44
   * - ff_cold
     - 0.53 to 0.97
     - 0.750
     - 49.62
     - 48.57
   * - sf
     - 0.58 to 0.92
     - 0.750
     - 47.46
     - 46.49
   * - fs
     - 0.59 to 0.92
     - 0.755
     - 47.61
     - 46.67
   * - ss -40 C, 1.14 V
     - 0.49 to 0.90
     - 0.695
     - 47.62
     - 46.32
   * - ss -40 C, 1.26 V
     - 0.49 to 1.03
     - 0.760
     - 49.01
     - 48.01
   * - ff 85 C, 1.14 V
     - 0.67 to 0.82
     - 0.745
     - 45.16
     - 41.12
   * - ff 85 C, 1.26 V
     - 0.68 to 0.95
     - 0.815
     - 47.04
     - 45.90
   * - ff 85 C, 1.14 V, inputs at 0.58 V
     - 0.66 to 0.82
     - 0.740
     - 45.59
     - 42.88
   * - ff 85 C, 1.14 V, inputs at 0.62 V
     - 0.69 to 0.82
     - 0.755
     - 44.69
     - 39.61, missed

Every box but the last is met. With the inputs 20 mV above 0.6 V at ff 85 C 1.14 V the box row reads 39.61 dB and is listed in ``signoff/pending``. The core bench emulates the core's offset by moving INN, which also moves the replica follower XMRF. With XMRF held at the input level, as in the amplifier, the same box holds 40.18 dB, which ``tests/handcalc.test`` checks. The centres run from 0.695 V (ss -40 C 1.14 V) to 0.815 V (ff 85 C 1.26 V), and the VREFA reference of ``ctaz_amp`` must follow them.

1.6 Offset range
----------------

The raw input offset of the core, from the kit's Pelgrom coefficients (3.9 mV·µm for the NMOS and 2.2 mV·µm for the PMOS) and the drawn areas, each pair referred to the primary input by its gm over G1, is 1.08 mV (1σ) at tt and 1.14 mV at ff 85 C 1.14 V. The PMOS load mirror gives most of it (0.95 mV and 1.01 mV). The hold node then moves by at most α (6σ + 3 mV), which is 50.0 mV at tt and 49.1 mV at ff 85 C 1.14 V, inside the ±60 mV of the box. These figures were printed by ``tclsh benches/az_core/handcalc.tcl`` and the same with ``--corner ff --temp 85 --vdd 1.14`` at commit b0c7fa2. The systematic input offset that the servo of the core bench needs is below 0.06 mV at every corner.

1.7 Layout
----------

The layout is 104.94 µm by 60.90 µm, an area of 6391 µm² (``az_core.area_um2``), with 351 fF of extracted wiring capacitance (``az_core.wiring_fF``), in the sign-off of commit b0c7fa2. The first version was 10581 µm². The primary pair, the auxiliary pair and the PMOS load mirror are each one common-centroid row (ABBA) with a dummy at both ends, and every other row has end dummies too. The cascodes are drawn with four fingers of 4 µm and the load units with two, so rows are 4 µm high and dummies one finger wide. The tracks under each pair are mirrored, and the extracted wiring of XL and XR is 15.80 fF and 14.94 fF (5.8 % apart), of PL and PR 21.48 fF and 21.99 fF, from ``signoff extract signoff/ctaz_amp.toml az_core`` at commit 026c315. The NMOS devices are inside one closed ptap ring tied to VSS and the PMOS devices inside one closed ntap ring tied to VDD. Metal5 and TopMetal1 are left free for the MIM capacitors of ``ctaz_amp``. DRC and LVS are clean in that sign-off.

2. main_amp
===========

2.1 Description
---------------

``main_amp`` is the main amplifier of ``ctaz_amp``: the four-port core of ``az_core`` sized for speed, a class-A output stage and Miller compensation. The primary pair is short (L = 1.5 µm) and wide, the NMOS and PMOS cascodes are narrow and short, and their gates come from replica stacks as in ``az_core``. The first stage turns from XM2's gate to O1 and the PMOS common-source stage XM11 turns again, so INP and AUXP are the non-inverting inputs. The compensation capacitor Cc is a ``cap_cmim`` of 44 µm by 44 µm (2.91 pF) in series with the triode NMOS XMZ, whose resistance above 1/gm of XM11 moves the zero of Cc into the left half plane. PD high pulls the NMOS bias gates to VSS and the PMOS bias gates to VDD, and with them the gates of the output devices, so OUT floats. Only ``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``cap_cmim`` are used, with 34 devices and one capacitor. The netlist is ``design/main_amp.spice``. The layout is not drawn yet.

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
     - 20/1.5
     - 2
     - 3.5
   * - XM3, XM4
     - auxiliary pair
     - 1/2
     - 2
     - 1.2
   * - XM5, XM6
     - NMOS cascodes
     - 6/1.55
     - 1
     - 3.5
   * - XM7, XM8
     - PMOS load mirror
     - 15.6/2
     - 2
     - 4.7
   * - XM9, XM10
     - PMOS cascodes
     - 10/1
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

The figures were measured with the main bench (``benches/main_amp/main.sp``) on the schematic, by ``signoff sim signoff/ctaz_amp.toml main --schematic`` at commit b0c7fa2, the same runs that the rows of the sign-off hold on the schematic until the layout exists. The follower loop is closed at DC through 1 GH into INN, OUT drives 2 pF, AUXN sits at the window centre of ``az_core`` at each condition, and AUXP at that centre ± 60 mV. The least figure of the two AUXP levels at each condition is given in the following table.

.. list-table::
   :header-rows: 1

   * - condition
     - gain (dB)
     - GBW (MHz)
     - PM (°)
     - IDD (µA)
   * - tt
     - 87.17
     - 5.45
     - 80.0
     - 32.3
   * - ss_hot
     - 84.34
     - 4.32
     - 87.4
     - 32.0
   * - ff_cold
     - 90.63
     - 7.46
     - 73.8
     - 32.7
   * - sf
     - 87.56
     - 7.94
     - 98.9
     - 32.3
   * - fs
     - 86.66
     - 5.19
     - 68.8
     - 32.3
   * - ss -40 C, 1.14 V
     - 89.47
     - 6.03
     - 74.4
     - 32.8
   * - ss -40 C, 1.26 V
     - 91.36
     - 6.17
     - 78.5
     - 32.9
   * - ff 85 C, 1.14 V
     - 81.60
     - 5.30
     - 84.0
     - 32.0
   * - ff 85 C, 1.26 V
     - 83.54
     - 5.67
     - 88.4
     - 32.1

Every own row is met on the schematic: the gain of at least 80 dB holds with 1.6 dB to spare at ff 85 C 1.14 V, the GBW of at least 2.2 MHz with 2.1 MHz at ss_hot, and the phase margin of at least 60° with 8.8° at fs. The supply current includes the 1 µA of IBIAS. The systematic input offset is −0.04 mV at tt. With PD asserted and IBIAS off the supply current is 0.47 nA to 11.5 nA over the five corners (``signoff sim signoff/ctaz_amp.toml main_pd --schematic`` at commit b0c7fa2), against the stretch row of 200 nA.
