=================================
main_amp main bench and hand check
=================================

1. Runs
=======

The figures of this report were made by the commands in the following table, from the repository root with ``PDK_ROOT=/opt/pdk``, at commit b0c7fa2, all on the schematic because the layout of ``main_amp`` is not drawn yet.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - main rows
     - ``signoff sim signoff/ctaz_amp.toml main --schematic``
   * - power-down current
     - ``signoff sim signoff/ctaz_amp.toml main_pd --schematic``
   * - hand calculation
     - ``tclsh benches/main_amp/handcalc.tcl``, and the same with ``--corner ss --temp -40 --vdd 1.14`` and ``--corner ff --temp 85 --vdd 1.14``
   * - window of AUXP
     - ``signoff sim signoff/ctaz_amp.toml main --schematic --corner ss_hot --at temp=-40 --at vdd=1.14 --at vauxn=0.695 --at vaux=...`` over the centre ± 200 mV in 10 mV steps, and the same at ``ff_cold``, 85 C, 1.14 V around 0.745 V
   * - correctable range
     - ``bin/bobnul predict offset doc/examples/main_amp_ss_cold_low.txt`` and ``doc/examples/main_amp_ff_hot_low.txt``

2. Design
=========

Before sizing, ``bin/bobnul predict offset doc/examples/baseline.txt`` gave the main amplifier's range rule as the rule with the least margin, 60 mV against 65 mV at α_m = 5 with a raw σ of 1.5 mV, so α_m was held near 5 (5.06 to 5.42 over the crossings). The main core keeps the topology of ``az_core``, with the auxiliary drains at the PMOS cascode sources and replica cascode bias. Its primary pair is 20/1.5 µm with two units, 60 µm² a device, so its raw offset stays small, and G1 is 111 µS at tt. The cascodes are short and narrow (6/1.55 µm and 10/1 µm), so the pole at the NMOS cascode source XR sits at 181 MHz, 30 times GBW. The output stage is a PMOS common source of 14 µA into an NMOS mirror, and its gate O1 sets the first stage's output level at VDD less its Vsg, 0.62 V at ss -40 C 1.14 V and 0.79 V at ff 85 C 1.14 V. The replica margins, the output stage, the zero MOS and Cc trade the gain at ff 85 C 1.14 V, the binding figure, against GBW and phase margin at the other conditions.

3. Hand calculation
===================

The figures are worked out from the operating point of the schematic. The first stage is that of ``az_core``, NMOS cascode XM6 over XM2 against PMOS cascode XM10 over XM8 and XM4. The second stage is gm11/(gds11 + gds12). GBW is G1/(2π Cc), the second pole gm11/(2π C_L) with C_L = 2 pF, the zero of Cc and the triode MOS 1/(2π Cc (1/gm11 - R_z)), and the pole of XR gm6/(2π C_XR) with the PSP capacitances of XM6's source and XM2's drain. The phase margin is 90° less the phases of the second pole and of the XR pole at GBW, plus that of the left-half-plane zero. The hand figures are held against the bench in the following table, and ``tests/main_handcalc.test`` holds them within 30 % at tt.

.. list-table::
   :header-rows: 1

   * - condition
     - gain, hand / bench
     - GBW (MHz), hand / bench
     - PM (°), hand / bench
   * - tt
     - 25920 / 24390 (5.9 %)
     - 6.09 / 5.59 (8.2 %)
     - 95.1 / 80.1 (15.8 %)
   * - ss -40 C, 1.14 V
     - 33310 / 31710 (4.8 %)
     - 7.62 / 6.76 (11.3 %)
     - 87.2 / 71.9 (17.6 %)
   * - ff 85 C, 1.14 V
     - 13540 / 12510 (7.6 %)
     - 5.18 / 4.97 (3.9 %)
     - 102.4 / 87.4 (14.7 %)

At tt the first stage gives 562 (55.0 dB) and the second 46.1 (33.3 dB). The second pole is at 23.8 MHz, the zero at -15.5 MHz (left half, R_z = 6.86 kΩ against 1/gm11 = 3.34 kΩ), and the XR pole at 181 MHz. The hand phase margin is about 15° high at every condition; the calculation leaves out the pole of O1 and the gate capacitance of XM11. Cc is 2.911 pF from the kit's area capacitance of 1.5 fF/µm² and edge capacitance of 40 aF/µm.

4. Figures over the conditions
==============================

The least gain, GBW and phase margin of the two AUXP levels at each condition are given in the datasheet, section 2.4. The worst are 81.60 dB at ff 85 C 1.14 V, 4.32 MHz at ss_hot and 68.8° at fs. At sf, where GBW is highest, the left-half-plane zero adds most phase, and the phase margin reaches 98.9°. The supply current is 32.0 µA to 32.9 µA with IBIAS included, and 0.47 nA to 11.5 nA with PD asserted and IBIAS off.

5. Correctable range
====================

AUXP moves the main output by α_m times less than INP, so the main amplifier holds its gain over a wide range of AUXP. A sweep of AUXP held 80 dB over the whole sweep of ± 200 mV around the centre at ss -40 C 1.14 V and at ff 85 C 1.14 V, so the distance to the nearer edge of the main window is at least 200 mV at both. ``bobnul predict offset`` on the two example files, which carry the main core's own areas, α and gm at each crossing with the nulling core's, gave the results in the following table.

.. list-table::
   :header-rows: 1

   * - condition
     - α_m
     - raw σ (mV)
     - α (6σ + V_sys) (mV)
     - distance (mV)
     - margin (mV)
   * - ss -40 C, 1.14 V
     - 5.42
     - 0.92
     - 30.2
     - at least 200
     - at least 170
   * - ff 85 C, 1.14 V
     - 5.06
     - 0.95
     - 29.2
     - at least 200
     - at least 171

The systematic offset is taken as 0.04 mV, the main bench's figure at tt. The main core keeps the range rule with a wide margin, so α_m of about 5 is not bound by it, and the rule binds the nulling core instead (34.4 mV against 75 mV at ff 85 C 1.14 V).

6. Not done
===========

The layout of ``main_amp`` is not drawn, so its rows are held on the schematic and listed in ``signoff/pending``. The 18 main runs and 5 power-down runs took part of the 10.8 s of the spec group in the CI run at commit bd8349c. No mismatch run of the raw offset has been made, and the phase-2 loss of phase margin and bandwidth that the nulling loop adds waits for the ac bench of ``ctaz_amp``.
