================
BOBNUL datasheet
================

1. az_core
==========

1.1 Description
---------------

``az_core`` is the four-port input stage of the nulling amplifier of ``ctaz_amp``, and the main amplifier will use the same topology with short channels. An NMOS primary pair (INP, INN) and an NMOS auxiliary pair (AUXP, AUXN) share their drains at the sources of two telescopic NMOS cascodes. A wide-swing PMOS cascode mirror folds the two branches into the single-ended output OUT. By the device ratios of the netlist, the 1 µA sunk into IBIAS is mirrored as 3.5 µA into the primary tail and 1.7 µA into the auxiliary tail, of which 0.5 µA feeds the cascode-gate diode. The cascode gate sits one long diode above the auxiliary tail, so the cascode sources follow the auxiliary input level, and the PMOS cascode gate is a weak PMOS diode below VDD. Only ``sg13_lv_nmos`` and ``sg13_lv_pmos`` are used, with 19 devices. The netlist is ``design/az_core.spice`` and the layout is drawn by ``layout/az_core.tcl``.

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
     - primary input, inverting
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

The internal nets XL, XR, YL, VBN, VBP, TAILP and TAILA are labelled in the top cell for benches.

1.3 Core figures
----------------

The figures were measured with the core bench (``benches/az_core/core.sp``) on the netlist extracted from the layout, by the one ``signoff run signoff/ctaz_amp.toml`` of ``bash .ci/run`` at commit 3d6dbde, and again by ``signoff sim signoff/ctaz_amp.toml core`` at commit dce6443 with the same figures. The primary inputs sit at 0.6 V, the auxiliary inputs at 0.74 V, the auxiliary loop is closed at DC through 1 GH and 1 F, and OUT drives 5 pF. The figures at each corner are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - A_on (dB)
     - A'_on (dB)
     - α
   * - tt
     - 60.08
     - 47.61
     - 4.20
   * - ss_hot
     - 58.30
     - 45.88
     - 4.18
   * - ff_cold
     - 61.94
     - 49.33
     - 4.27
   * - sf
     - 60.89
     - 48.31
     - 4.25
   * - fs
     - 59.09
     - 46.69
     - 4.17

The row ``core_aux_gain`` requires A'_on of at least 40 dB at every corner, and the worst corner (ss_hot) has 5.9 dB of margin. The supply current is 8.6 µA to 8.8 µA with IBIAS included.

1.4 Crossings and hold range
----------------------------

The crossings of the ranges are own rows of the sign-off, and their figures come from the same two runs. They are given in the following table. The auxiliary inputs are at 0.74 V unless a range is given.

.. list-table::
   :header-rows: 1

   * - condition
     - A'_on (dB)
     - state
   * - ss -40 C, 1.14 V
     - 49.83
     - met
   * - ss -40 C, 1.26 V
     - 50.77
     - met
   * - ff 85 C, 1.14 V
     - 40.33
     - met
   * - ff 85 C, 1.26 V
     - 40.80
     - met
   * - every corner, 0.68 V to 0.80 V
     - 44.22 (ss_hot, 0.68 V)
     - met
   * - ss -40 C, 1.14 V, 0.72 V to 0.84 V
     - 47.46 (0.84 V)
     - met
   * - ff 85 C, 1.14 V, 0.64 V to 0.76 V
     - 33.31 (0.64 V)
     - missed, listed in ``signoff/pending``

The hold range at ff 85 C 1.14 V is the condition of the own row ``core_aux_gain_ff_hot_hold`` (0.64 V to 0.76 V). That case and the attempts behind the sizing are in the report az_core core bench and hand check (``doc/runs/az_core-core.rst``), sections 4 to 6.

1.5 Layout
----------

The layout script prints a bounding box of 105.50 µm by 101.11 µm (``make all`` at commit dce6443). The sign-off gives an area of 10581 µm² (``az_core.area_um2``) and 252 fF of extracted wiring capacitance (``az_core.wiring_fF``), from ``signoff run signoff/ctaz_amp.toml --only drc,lvs,pex`` at commit dce6443. The primary and auxiliary pairs are each one common-centroid row (ABBA) with a dummy at both ends, and every other row has end dummies too. The NMOS devices are inside one closed ptap ring tied to VSS and the PMOS devices inside one closed ntap ring tied to VDD, with tap strips across each ring between rows. Metal5 and TopMetal1 are left free for the MIM capacitors of ``ctaz_amp``. DRC and LVS are clean in the sign-off of commit 3d6dbde and in the partial run at dce6443 named above.
