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
     - 0.6/8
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

The figures were measured with the core bench (``benches/az_core/core.sp``) on the netlist extracted from the layout, by the one ``signoff run signoff/ctaz_amp.toml`` of ``make check`` at commit a24afa7. The primary input INP sits at 0.6 V, a servo through 1 GH into INN holds OUT at ``{vout}`` at DC, the auxiliary inputs are driven from sources at ``{vauxp}`` and ``{vauxn}``, all three levels are 0.745 V here, and OUT drives 5 pF. The gains are read at 1 Hz. The figures at each corner are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - A_on (dB)
     - A'_on (dB)
     - α
     - XR (V)
     - PR (V)
     - IDD (µA)
   * - tt
     - 61.70
     - 47.19
     - 5.31
     - 0.456
     - 1.054
     - 9.03
   * - ss_hot
     - 59.74
     - 45.13
     - 5.38
     - 0.479
     - 1.038
     - 8.91
   * - ff_cold
     - 63.85
     - 49.41
     - 5.27
     - 0.433
     - 1.071
     - 9.17
   * - sf
     - 61.89
     - 47.19
     - 5.44
     - 0.450
     - 1.058
     - 8.96
   * - fs
     - 61.38
     - 47.07
     - 5.19
     - 0.463
     - 1.050
     - 9.09

The supply current includes the 1 µA of IBIAS. The row ``core_aux_gain`` requires A'_on of at least 40 dB at every corner, and the worst corner (ss_hot) has 5.1 dB of margin. α lies between 5.19 and 5.44, inside the range of 4 to 8.

1.5 Window and box
------------------

In the nulling amplifier OUT and the auxiliary inputs sit anywhere in the hold range around VREFA. The window is the range of one level on OUT, AUXP and AUXN together over which A'_on holds 40 dB, and its centre is where VREFA must sit. The windows found by ``tclsh benches/az_core/window.tcl --schematic`` at commit b29b94b (10 mV steps from 0.40 V to 1.10 V) are given in the following table, with the least A'_on over the box of OUT and AUXN at the centre ± 60 mV with AUXP at the centre. Extraction adds only capacitance, and the box rows of the sign-off at commit a24afa7 gave the same least figures on the extracted netlist to 0.01 dB.

.. list-table::
   :header-rows: 1

   * - condition
     - window (V)
     - centre (V)
     - peak A'_on (dB)
     - least over the box, extracted (dB)
   * - tt
     - 0.58 to 0.92
     - 0.750
     - 47.21
     - 46.29
   * - ss_hot
     - 0.63 to 0.88
     - 0.755
     - 45.13
     - 43.99
   * - ff_cold
     - 0.52 to 0.97
     - 0.745
     - 49.41
     - 48.39
   * - sf
     - 0.57 to 0.92
     - 0.745
     - 47.19
     - 46.27
   * - fs
     - 0.58 to 0.92
     - 0.750
     - 47.12
     - 46.10
   * - ss -40 C, 1.14 V
     - 0.48 to 0.90
     - 0.690
     - 47.42
     - 46.18
   * - ss -40 C, 1.26 V
     - 0.49 to 1.03
     - 0.760
     - 48.90
     - 47.89
   * - ff 85 C, 1.14 V
     - 0.67 to 0.82
     - 0.745
     - 44.54
     - 41.51
   * - ff 85 C, 1.26 V
     - 0.67 to 0.94
     - 0.805
     - 46.57
     - 45.64

Every box is met. The narrowest window is at ff 85 C 1.14 V, where the box of ±60 mV holds 41.51 dB at its low corner (OUT and AUXN at 0.685 V) with 1.5 dB to spare. The centres run from 0.690 V (ss -40 C 1.14 V) to 0.805 V (ff 85 C 1.26 V), and the VREFA reference of ``ctaz_amp`` is sized to follow them. Every window of the table contains 0.685 V to 0.805 V, the box around 0.745 V, but that box was run only where 0.745 V is the centre.

1.6 Offset range
----------------

The raw input offset of the core, from the kit's Pelgrom coefficients (3.9 mV·µm for the NMOS and 2.2 mV·µm for the PMOS) and the drawn areas, each pair referred to the primary input by its gm over G1, is 1.08 mV (1σ) at tt and 1.14 mV at ff 85 C 1.14 V. The PMOS load mirror gives most of it (0.96 mV and 1.02 mV). The hold node then moves by at most α (6σ + 3 mV), which is 50.0 mV at tt and 49.1 mV at ff 85 C 1.14 V, inside the ±60 mV of the box. These figures were printed by ``tclsh benches/az_core/handcalc.tcl`` and the same with ``--corner ff --temp 85 --vdd 1.14`` at commit a24afa7. The systematic input offset that the servo of the core bench needs is below 0.06 mV at every corner.

1.7 Layout
----------

The layout is 104.94 µm by 60.90 µm, an area of 6391 µm² (``az_core.area_um2``), with 351 fF of extracted wiring capacitance (``az_core.wiring_fF``), in the sign-off of commit a24afa7. The first version was 10581 µm². The primary pair, the auxiliary pair and the PMOS load mirror are each one common-centroid row (ABBA) with a dummy at both ends, and every other row has end dummies too. The cascodes are drawn with four fingers of 4 µm and the load units with two, so rows are 4 µm high and dummies one finger wide. The tracks under each pair are mirrored, and the extracted wiring of XL and XR is 15.80 fF and 14.94 fF (5.8 % apart), of PL and PR 21.48 fF and 21.99 fF, from ``signoff extract signoff/ctaz_amp.toml az_core`` at commit a24afa7. The NMOS devices are inside one closed ptap ring tied to VSS and the PMOS devices inside one closed ntap ring tied to VDD. Metal5 and TopMetal1 are left free for the MIM capacitors of ``ctaz_amp``. DRC and LVS are clean in that sign-off.
