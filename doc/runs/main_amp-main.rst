==================================
main_amp main bench and hand check
==================================

1. Runs
=======

The figures of this report were made by the commands in the following table, from the repository root with ``PDK_ROOT=/opt/pdk``, all on the schematic because the layout of ``main_amp`` is not drawn yet.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - main rows at every condition
     - ``make check`` (one ``signoff run signoff/ctaz_amp.toml``), reported in ``doc/runs/crossings.rst``
     - 43388a9
   * - repair steps
     - ``signoff sim signoff/ctaz_amp.toml main --schematic --corner C --at temp=T --at vdd=V --at vin=0.6 --at vauxn=c --at vaux=c-0.06,c+0.06 --at vshift=0,-0.25,V-0.95`` at each of the 37 conditions of section 3, on copies with the netlist of each step
     - 93658d8 with each step's netlist
   * - hand calculation
     - ``tclsh benches/main_amp/handcalc.tcl``, and the same with ``--corner ss --temp -40 --vdd 1.14``, ``--corner ff --temp 85 --vdd 1.14`` and ``--corner fs --temp 85 --vdd 1.14``
     - 0d19f2e
   * - power-down current
     - ``signoff sim signoff/ctaz_amp.toml main_pd --schematic``
     - 2f861fa
   * - correctable range
     - ``bin/bobnul predict offset doc/examples/main_amp_ss_cold_low.txt`` and ``doc/examples/main_amp_ff_hot_low.txt``
     - ff49ddb

2. Design
=========

The main core keeps the topology of ``az_core``, with the auxiliary drains at the PMOS cascode sources and replica cascode bias. The primary pair is 7.5/4 µm with two units, 60 µm² a device, so its raw offset stays small, and G1 is 71 µS at tt (section 4). The pair sits in moderate inversion, so its Vgs keeps the primary tail low enough for both NMOS devices of the stack at 85 C and 1.14 V (section 3). The NMOS cascodes are 12/1.55 µm and the PMOS cascodes 20/1 µm. The auxiliary pair is 1/3 µm, and α_m is 3.70 to 3.89 at the four conditions of section 4, below 4. The output stage is a PMOS common source of 14 µA into an NMOS mirror, and its gate O1 sets the first stage's output level at VDD less its Vsg, from 0.62 V at ss -40 C 1.14 V to 0.90 V at ff 85 C 1.26 V. The bench prints Vds - Vdsat of the primary device XM2, the load XM8, both cascodes of each side and the output device XM11 (``m2_mv`` to ``m11_mv``), with Vdsat as the kit's PSP model gives it (``vdss``, about 0.125 V at 85 C even for a device that carries no current).

3. Repair at 85 C and 1.14 V
============================

At 85 C and 1.14 V the first stage must fit Vds of XM2, XM6, XM10 and XM8 between the primary tail and VDD, while O1 is fixed by the output device. In the version of commit b0c7fa2 at fs 85 C 1.14 V the tail sat at 0.451 V (Vgs of the fast 20/1.5 µm pair only 0.149 V), which left 0.689 V for four saturation voltages that add up to 0.605 V. The PMOS side held 111 mV of that margin (Vsd of the load 0.207 V, 53 mV above its Vdsat), while XM6 was 46 mV into triode and the gain was 75.2 dB. The window that the stack leaves for O1 was then 0.76 V to 0.77 V at every MOS corner, while O1 moves by 100 mV with the PMOS corner (0.685 V at ss, 0.784 V at ff), so no choice of the output device alone could place it.

The repair was made in steps, each held at all 37 conditions of the crossings report (the 5 corners, the 22 crossings and the inputs at 0.58 V and 0.62 V at the five crossings at 85 C and 1.14 V) with AUXP at both ends of the hold range and OUT at the input level, 0.35 V and VDD - 0.35 V. AUXN sat at the window centre of ``az_core`` where it was known at commit 93658d8 and at VDD - 0.45 V elsewhere, because the centres of every condition were found later. The steps are given in the following table, each keeping the ones above it unless it says rejected.

.. list-table::
   :header-rows: 1

   * - step
     - change
     - least gain (dB)
     - least swing gain (dB)
     - least GBW (MHz)
     - least PM (°)
   * - as built
     - commit 93658d8
     - 72.18 (fs 85 C 1.14 V, inputs 0.62 V)
     - 73.76 (fs 85 C 1.14 V)
     - 4.21
     - 62.5
   * - A, rejected
     - NMOS cascodes 24/1.55 µm with the replica diode XMRC 3.6/1.55 µm
     - 65.29
     - 66.21
     - 4.34
     - 61.2
   * - B, rejected
     - output device XM11 39/1.28 µm, the same W/L at twice the length
     - 55.36
     - 57.65
     - 3.73
     - 44.5
   * - C
     - primary pair 10/3 µm and the replica follower XMRF 10/3 µm
     - 80.67 (fs 85 C 1.14 V, inputs 0.62 V)
     - 79.57 (ff 85 C 1.14 V)
     - 3.15
     - 67.7
   * - D
     - PMOS cascodes 20/1 µm and their replica XMPW 2.2/1 µm
     - 80.92
     - 80.48
     - 3.16
     - 67.6
   * - E
     - PMOS load drop cut by the triode replica XMPT at 1.5/8 µm
     - 80.87
     - 80.74
     - 3.15
     - 67.3
   * - F
     - NMOS cascodes 12/1.55 µm, XMRC 1.8/1.55 µm and the margin device XMRM 0.9/4 µm
     - 83.12 (fs 85 C 1.14 V, inputs 0.62 V)
     - 83.35 (ff 85 C 1.14 V)
     - 3.22
     - 66.8
   * - G
     - replica tail XMRS 1.8/4 µm and XMRF 4/3 µm, which saves 1.1 µA
     - 82.97
     - 83.59
     - 3.22
     - 66.8
   * - H, committed
     - auxiliary pair 1/3 µm, α_m from 3.8 to 4.5
     - 83.22 (fs 85 C 1.14 V, inputs 0.62 V)
     - 83.80 (fs 85 C 1.14 V)
     - 3.24
     - 66.7

Step A widened the NMOS cascodes, but the triode margin device XMRM then saw less gate drive as VBN fell and raised XR by about 70 mV, so XM6 lost what its lower Vdsat gained. Step B lengthened XM11 for output resistance, but the longer PMOS has a higher threshold and O1 fell by about 100 mV. Step C moved the pair from weak into moderate inversion with its area kept, which raised Vgs2 and lowered the tail from 0.451 V to 0.390 V at fs 85 C 1.14 V, and was the step that mended the gain. Steps D and E cut the saturation voltage of the PMOS cascode and the drop across the load to the margins the other side needs (XM8 17 mV to 30 mV above its Vdsat at 85 C), and step F returned the excess to the NMOS cascode. The least GBW fell from 4.21 MHz to 3.24 MHz over the steps, because G1 fell from 111 µS to 84 µS at tt with Cc kept, and it still holds 2.2 MHz with 1 MHz to spare. The supply current with OUT at the input level is 31.0 µA to 31.2 µA at tt and at most 31.7 µA at any condition, and at most 33.3 µA with OUT at either end of its range, IBIAS included.

4. Hand calculation
===================

The figures are worked out from the operating point of the schematic. The first stage is that of ``az_core``, NMOS cascode XM6 over XM2 against PMOS cascode XM10 over XM8 and XM4. The second stage is gm11/(gds11 + gds12). GBW is G1/(2π Cc), the second pole gm11/(2π C_L) with C_L = 2 pF, the zero of Cc and the triode MOS 1/(2π Cc (1/gm11 - R_z)), and the pole of XR gm6/(2π C_XR) with the PSP capacitances of XM6's source and XM2's drain. The phase margin is 90° less the phases of the second pole and of the XR pole at GBW, plus that of the left-half-plane zero. The hand figures are held against the bench in the following table, with the auxiliary inputs at 0.745 V and OUT at the input level, from the four hand-calculation runs of section 1 at commit 0d19f2e. ``tests/main_handcalc.test`` holds them within 30 % at tt, and the gain within 30 % at fs 85 C 1.14 V, both on a recorded operating point and on a fresh run, and fails a bench gain twice or half the hand gain.

.. list-table::
   :header-rows: 1

   * - condition
     - gain, hand / bench
     - GBW (MHz), hand / bench
     - PM (°), hand / bench
   * - tt
     - 31520 / 30490 (3.3 %)
     - 3.90 / 3.86 (1.0 %)
     - 101.7 / 89.7 (11.8 %)
   * - ss -40 C, 1.14 V
     - 35690 / 34760 (2.6 %)
     - 4.78 / 4.55 (4.8 %)
     - 95.5 / 82.9 (13.2 %)
   * - ff 85 C, 1.14 V
     - 19110 / 18100 (5.3 %)
     - 3.32 / 3.46 (4.2 %)
     - 107.4 / 96.0 (10.6 %)
   * - fs 85 C, 1.14 V
     - 20730 / 19950 (3.8 %)
     - 3.29 / 3.08 (6.6 %)
     - 92.0 / 81.3 (11.6 %)

At tt G1 is 71.3 µS, the first stage gives 672 (56.5 dB) and the second 46.9 (33.4 dB). The second pole is at 24.2 MHz, the zero at -9.73 MHz (left half, R_z = 8.90 kΩ against 1/gm11 = 3.29 kΩ), and the XR pole at 234 MHz. G1 is 87.5 µS at ss -40 C 1.14 V, 60.7 µS at ff 85 C 1.14 V and 60.2 µS at fs 85 C 1.14 V, and α_m, G1 over gm of XM4, is 3.78, 3.89, 3.70 and 3.72 at the four conditions of the table. At fs 85 C 1.14 V the first stage gives 457 (53.2 dB) and the second 45.3 (33.1 dB). The hand GBW is 1.0 % to 6.6 % from the bench, and the hand phase margin is about 11° to 13° high at every condition, because the calculation leaves out the pole of O1 and the gate capacitance of XM11. Cc is 2.911 pF from the kit's area capacitance of 1.5 fF/µm² and edge capacitance of 40 aF/µm.

5. Figures over the conditions
==============================

The least gain, GBW and phase margin of the two AUXP levels, and the least gain with OUT at 0.35 V and at VDD - 0.35 V, at each of the 37 conditions are given in ``doc/runs/crossings.rst`` and in the datasheet, section 2.4. Every row is met at every condition. The least gain is 83.20 dB (fs 85 C 1.14 V, inputs at 0.62 V, AUXP at 0.80 V), the least swing gain 83.78 dB (fs 85 C 1.14 V, OUT at 0.35 V), the least GBW 3.24 MHz (ss 85 C 1.14 V, inputs at 0.58 V) and the least phase margin 66.7° (fs -40 C 1.14 V), in the sign-off run of commit 43388a9, with AUXN at the window centres of ``benches/az_core/centres.txt``. These agree within 0.05 dB, 0.01 MHz and 0.1° with the last repair step of section 3, whose AUXN levels were partly estimated. With IBIAS at 0.8 µA and 1.2 µA, own rows hold the gain at fs 85 C 1.14 V with the inputs at 0.62 V (least 81.41 dB, at 1.2 µA) and the GBW at ss 85 C 1.14 V with the inputs at 0.58 V (least 2.75 MHz, at 0.8 µA). The supply current with PD asserted and IBIAS off is 0.45 nA to 11.4 nA over the CI corners and the two passives crossings.

6. Correctable range
====================

AUXP moves the main output by α_m times less than INP. ``bobnul predict offset`` on the two example files, which carry the main core's own areas, α and gm at each crossing with the nulling core's and the measured steering limits, gave the results in the following table at commit ff49ddb. The range rule holds α (6σ + |V_sys|) against the box of ``az_core``, 60 mV either side of VREFA, and the steering rule holds 6σ + |V_sys| against half the measured limit. The steering limit of the auxiliary pair, I_tail,aux/G1, is 35.7 mV at tt at commit 0d19f2e (2.54 µA over 71.3 µS), and the sweeps of Steering limit of the auxiliary pairs, section 3, measured 35.3 mV at tt, 27.0 mV at ss -40 C 1.14 V and 42.7 mV at ff 85 C 1.14 V on the smaller side. A DC sweep of AUXP on the main bench, made in the independent review of the repaired cells (``doc/design_review.rst``, section 8, finding V3-4, with decks of the review that are not committed), found the correction to stop growing at -31.0 mV and +34.6 mV at tt, -23.5 mV and +27.0 mV at ss -40 C 1.14 V and -37.7 mV and +40.5 mV at ff 85 C 1.14 V at the primary input, on the sizing before commit 0d19f2e.

.. list-table::
   :header-rows: 1

   * - condition
     - α_m
     - raw σ (mV)
     - α (6σ + V_sys) (mV)
     - range margin (mV)
     - steering margin (mV)
   * - ss -40 C, 1.14 V
     - 3.89
     - 1.02
     - 23.9
     - 36.1
     - 7.3
   * - ff 85 C, 1.14 V
     - 3.70
     - 1.06
     - 23.6
     - 36.4
     - 15.0

7. Not done
===========

The layout of ``main_amp`` is not drawn, so its rows are held on the schematic and listed in ``signoff/pending``. The main bench reads the saturation margins by device name (``@n.xdut.xm6...``), which only the schematic has, so the bench must read them in another way before it can run on an extracted netlist. No bench of the project runs the raw offset over mismatch. The review of ``doc/design_review.rst``, section 8, ran 40 mismatch samples of the repaired sizing with decks of its own: σ of 1.04 mV at tt against 0.96 mV from the Pelgrom coefficients and the drawn areas, 1.02 mV at ss -40 C 1.14 V and 1.07 mV at ff 85 C 1.14 V. The main rows load OUT with 2 pF only, while the inputs of the nulling core and the switches add about 0.9 pF in the block, and the review found the least phase margin and GBW 3° and 0.6 MHz lower with that load and Cm of 2 pF in phase 2 (finding V3-2). That loss and the phase-2 peaking are held by the ac bench of ``ctaz_amp``.
