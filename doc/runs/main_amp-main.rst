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
   * - main rows at every condition, stacked rows, rows over mismatch, power-down current
     - ``bash .ci/run`` in a clean clone with an empty HOME, which calls ``make check`` and so one ``signoff run signoff/ctaz_amp.toml``, reported in Crossings of az_core and main_amp
     - 755dc24
   * - repair steps of section 3
     - ``signoff sim signoff/ctaz_amp.toml main --schematic --corner C --at temp=T --at vdd=V --at vin=0.6 --at vauxn=c --at vaux=c-0.06,c+0.06 --at vshift=0,-0.25,V-0.95`` at each of the 37 conditions of section 3, on copies with the netlist of each step
     - 93658d8 with each step's netlist
   * - fault of section 3.1
     - ``signoff sim signoff/ctaz_amp.toml main --corner fs --schematic --samples 20 --at temp=85 --at vdd=1.14 --at vin=0.62 --at vaux=0.8 --at vauxn=0.74 --at iref=1.2u --at vshift=0.1567``
     - affaf52
   * - repair steps of section 3.1
     - a driver outside the repository that runs the main bench's deck in ngspice with the kit's libraries at the 112 stacked cases and 20 mismatch seeds, on the netlist of each step
     - affaf52 with each step's netlist
   * - shifts of the stacked rows
     - ``make shifts`` (``tclsh benches/main_amp/shifts.tcl --write benches/main_amp/shifts.txt``), which calls ``signoff sim ... main --schematic`` for each case
     - the netlist and bench of 0d19f2e, with the script of 755dc24
   * - hand calculation
     - ``tclsh benches/main_amp/handcalc.tcl``, and the same with ``--corner ss --temp -40 --vdd 1.14``, ``--corner ff --temp 85 --vdd 1.14`` and ``--corner fs --temp 85 --vdd 1.14``
     - 0d19f2e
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

3.1 Worst cases stacked
-----------------------

The first repair held the gain at every condition with IBIAS at 1 µA, and at IBIAS ±20 % only with OUT at the input level. With three worst cases stacked (BOBNUL Design Review, finding R7-1), ``main_amp`` at fs 85 C 1.14 V with the inputs at 0.62 V, AUXP at 0.80 V, AUXN at 0.74 V, IBIAS 1.2 µA and OUT at 0.79 V gave 80.10 dB, and 7 of 20 mismatch samples fell below 80 dB (worst 79.45 dB, ``signoff sim signoff/ctaz_amp.toml main --corner fs --schematic --samples 20`` with those levels and ``vshift`` 0.1567 V at commit affaf52). XM6 sat 27.6 mV into triode, because XM11 needed 0.441 V of Vsg at 20.6 µA and held O1 at 0.699 V.

Three effects close the stack there. The room between the primary tail and O1, Vds2 + Vds6 less their saturation voltages, was only 3.4 mV, while the PMOS side above O1 had 138 mV, because the slow PMOS corner raises Vsg11 and the fast NMOS corner raises the tail. At ff 85 C 1.14 V the sides are reversed, with 54 mV below VDD for XM10 and XM8 and 73 mV above the tail, so O1 cannot be moved by the same amount at every corner. Second, the replica follower XMRF had its gate on INN alone, and AUXP 60 mV from AUXN puts about 13 mV between INN and INP, which moved VBN and so XR by that much, taking 28 mV of margin from XM6 at one AUXP edge and from XM2 at the other. Third, the threshold of the kit's ``sg13_lv_pmos`` rises steeply once a finger is wider than about 15 µm. At fs 85 C and L = 0.64 µm it is 0.349 V at 10 µm, 0.351 V at 15 µm, 0.373 V at 19.5 µm, 0.437 V at 26 µm and 0.526 V at 40 µm a finger, and at L = 1 µm the 20 µm fingers of XM9 and XM10 sat 22 mV above the replica device XMPW (0.399 V against 0.376 V at fs 85 C 1.14 V). XM11 was drawn with 19.5 µm fingers, so its Vsg, and with it O1, was set 24 mV low by that edge of the model.

The repair steps are given in the following table. Each was run at the 112 stacked cases of the own rows (the five 85 C 1.14 V crossings and ss and fs at -40 C 1.14 V, inputs at 0.58 V and 0.62 V, IBIAS 0.8 µA and 1.2 µA, AUXP at both edges of the hold range around the window centre of ``az_core``, OUT at 0.35 V and at VDD - 0.35 V), with the shift of each case searched so that OUT sat within 0.5 mV of its end, and with 20 mismatch samples at the case of finding R7-1. These runs used a driver outside the repository that runs the deck of the main bench in ngspice with the kit's corner and mismatch libraries and seeds 1 to 20, as ``signoff sim`` does. On the netlist of commit affaf52 it gave the same 80.101 dB and the same worst sample of 79.450 dB as ``signoff sim``. The margins are Vds - Vdsat in mV, the least over the 112 cases except XM6, which is given at the case of finding R7-1. Each step keeps the ones above it unless it says rejected.

.. list-table::
   :header-rows: 1

   * - step
     - change
     - least gain (dB)
     - XM6 at the case (mV)
     - least XM2 (mV)
     - least XM10 (mV)
     - least GBW (MHz)
     - worst of 20 samples (dB)
   * - as built
     - commit affaf52
     - 80.10
     - -27.6
     - 1.1
     - 8.1
     - 2.74
     - 79.45
   * - I
     - replica follower split into XMRF on INN and XMRFP on INP, 2/3 µm each
     - 81.52
     - -14.9
     - -0.6
     - 8.1
     - 2.73
     - 81.02
   * - J, rejected
     - XM11 units of 26/0.64 µm on one finger each (``m=2``), for a lower Vsg
     - 74.60
     - -55.9
     - -3.1
     - 50.4
     - 2.66
     - 74.03
   * - K
     - XM11 in fingers of 9.75 µm (``ng=2``), the same area
     - 82.51
     - 8.4
     - 0.4
     - -14.9
     - 2.88
     - 83.85
   * - L, rejected
     - VBN lowered by the margin device XMRM at 1.1/4 µm, with XM9 and XM10 in fingers of 10 µm
     - 80.91
     - 20.9
     - -10.1
     - -31.9
     - 2.86
     - 83.32
   * - M
     - primary pair 7.5/4 µm and follower halves 1.5/4 µm, the pair's area kept
     - 82.22
     - 29.7
     - 0.6
     - -15.3
     - 2.43
     - 84.84
   * - N, rejected
     - primary pair 5/6 µm and follower halves 1/6 µm
     - 80.80
     - 64.1
     - -3.8
     - -15.9
     - 1.82
     - 84.45
   * - O
     - XM9 and XM10 in fingers of 10 µm, and XMPT at 2/8 µm, which lifts PR back by the drop the fingers took
     - 82.68
     - 29.8
     - 0.7
     - -2.5
     - 2.43
     - 84.81
   * - P, committed
     - XM7 and XM8 in fingers of 7.8 µm, so every PMOS finger is 10 µm or less
     - 82.71
     - 29.8
     - 0.7
     - -2.5
     - 2.43
     - 84.78

Step I centred the replica on the common mode and moved 13 mV of the AUXP edge effect out of VBN. Step J widened XM11 on one finger, but the finger crossed the edge of the model and O1 fell by 45 mV, so the lower Vsg that the width should give was lost. Step K kept the width and cut the fingers, which raised O1 by 24 mV at every corner and took XM10 below its saturation voltage at ff 85 C 1.14 V. Step L moved margin from XM2 to XM6 without adding room, and step N lowered the tail further but left the GBW at 0.8 µA below 2.2 MHz. Step M lowered the tail by 32 mV (0.405 V to 0.373 V at the case of finding R7-1) with the pair's W/L at 3.75 and its area at 60 µm², at the cost of 16 % of G1 (71.3 µS at tt) and of the GBW. Step O brought XM9 and XM10 within 4 mV of the replica's threshold, so PR fell by 18 mV, and the wider XMPT cut the triode drop of the replica and put PR 30 mV higher again (0.948 V at the case of finding R7-1), which moved margin from XM8 to XM10. Step P moved no figure by more than 0.05 dB and keeps every PMOS finger inside the range where the model's threshold is flat.

At the case of finding R7-1 the committed sizing puts XM6 29.8 mV and XM2 20.8 mV into saturation, with O1 at 0.723 V and XM11 194.7 mV above its saturation voltage (194.0 mV before), and the worst of 40 mismatch samples is 84.73 dB in the sign-off (section 5). The least XM10 margin, -2.5 mV, is at ff 85 C 1.14 V with IBIAS 1.2 µA and OUT at 0.35 V, where the gain is 82.68 dB and the worst of 20 mismatch samples 82.26 dB. α_m fell from 4.4 to 4.6 to 3.70 to 3.89 with G1 (section 4), below the 4 to 8 of the baseline operating point of the BOBNUL Architecture, section 3.4, which lowers the residual offset of equation (1) and raises the steering limit (section 6).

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

The least gain, GBW and phase margin of the two AUXP levels, and the least gain with OUT at 0.35 V and at VDD - 0.35 V, at each of the 37 conditions are given in Crossings of az_core and main_amp and in the BOBNUL datasheet, section 2.4. Every own row of ``main_amp`` is met on the schematic at every condition in the sign-off of commit 755dc24, with AUXN at the window centres of ``benches/az_core/centres.txt``, and in that of commit 07796cb (``bash .ci/run`` in a clean clone on two cores), which added the second row over mismatch and left every other figure as it was. The least figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - rows
     - least figure
     - condition
   * - gain, OUT at the inputs
     - 84.34 dB
     - ff 85 C 1.14 V, inputs at 0.62 V, AUXP at 0.685 V
   * - swing gain, OUT at the range ends
     - 83.01 dB
     - ff 85 C 1.14 V, OUT at 0.35 V, AUXP at 0.680 V
   * - GBW
     - 2.85 MHz
     - ss 85 C 1.14 V, inputs at 0.58 V
   * - phase margin into 2 pF
     - 73.3°
     - fs -40 C 1.14 V
   * - stacked gain, 112 rows
     - 82.71 dB
     - ff 85 C 1.14 V, inputs at 0.62 V, IBIAS 1.2 µA, AUXP at 0.685 V, OUT at 0.35 V
   * - OUT of the stacked and load rows
     - within 0.006 mV of its range end
     - every case
   * - stacked gain over 40 mismatch samples
     - 84.73 dB, mean 85.19 dB, σ 0.17 dB
     - fs 85 C 1.14 V, inputs at 0.62 V, IBIAS 1.2 µA, AUXP at 0.80 V, AUXN at 0.74 V, OUT at 0.79 V
   * - stacked gain over 40 mismatch samples, the row of commit 07796cb
     - 82.07 dB, mean 82.66 dB, σ 0.25 dB
     - ff 85 C 1.14 V, inputs at 0.62 V, IBIAS 1.2 µA, AUXP at 0.685 V, AUXN at 0.745 V, OUT at 0.35 V
   * - phase margin into the block's load, 40 rows
     - 68.7°
     - fs -40 C 1.14 V, IBIAS 0.8 µA, AUXP at 0.765 V, OUT at 0.35 V
   * - gain and GBW at IBIAS ±20 %, the hand-written rows
     - 84.67 dB and 2.45 MHz
     - fs 85 C 1.14 V with the inputs at 0.62 V, and ss 85 C 1.14 V with the inputs at 0.58 V

At sf the open-loop gain runs nearly flat just above 0 dB from a few MHz to above 10 MHz, because the left-half-plane zero of Cc and XMZ lies near the unity-gain frequency when the PMOS devices are fast. At sf -40 C 1.26 V with AUXP at 0.82 V the gain was 5.4 dB at 3 MHz and 0.9 dB at 10 MHz on the committed netlist, against 5.6 dB and -1.8 dB on the netlist of commit affaf52 (one run of the driver of section 3.1 each), so the 0 dB crossing on that shelf, and with it the GBW, moved from 6.99 MHz to 13.56 MHz in the sign-off for a small change of the curve. The phase margin there is 97.5°, and no row is near its limit at sf.

The block's load is 2 pF with 0.93 pF of the extracted ``az_core`` input and 0.1 pF of switches on OUT (``cload`` of 3.03 pF), and Cm of 5 pF through 1 GH on AUXP and on AUXN (``lhold`` and ``chold``). With that load at the 112 stacked cases the least GBW was 2.40 MHz (ss 85 C 1.14 V, inputs at 0.58 V, IBIAS 0.8 µA) and the least phase margin 68.4° (fs -40 C 1.14 V, inputs at 0.62 V, IBIAS 0.8 µA), in one run of the driver of section 3.1 on the committed netlist, against 2 MHz and 55°. On the netlist of commit affaf52 the same load gave 61.4° at fs -40 C 1.14 V with IBIAS 0.8 µA and OUT at 0.35 V, where a reviewer found 61.3° (BOBNUL Design Review, section 11).

In the rows of the sign-off the supply current, IBIAS included, is at most 33.19 µA at IBIAS 1 µA (sf -40 C 1.26 V, OUT at 0.91 V) and at most 38.37 µA at 1.2 µA (ss -40 C 1.14 V, inputs at 0.62 V, OUT at 0.79 V), and every row at 1.2 µA runs at 1.14 V. At 1.26 V and 1.2 µA the driver of section 3.1 gave at most 39.15 µA (sf -40 C 1.26 V, OUT at 0.91 V). With ``az_core`` at 10.95 µA (ff 85 C 1.26 V, IBIAS 1.2 µA, ``signoff sim signoff/ctaz_amp.toml core --corner ff_cold --at temp=85 --at vdd=1.26 --at vin=0.6 --at iref=1.2u --at vout=0.77 --at vauxn=0.77 --at vauxp=0.77`` on the extracted netlist of commit affaf52, whose ``az_core`` is unchanged), the two cells draw at most about 50.1 µA against the 60 µA of the supply row. The supply current with PD asserted and IBIAS off is 0.46 nA to 11.8 nA over the CI corners and the two passives crossings.

The own rows stack IBIAS, the input level and the output ends only at the seven conditions above. One run of the driver of section 3.1 on the committed netlist stacked them at all 27 corners and crossings at 0.6 V of the centres file: the inputs at 0.58 V, 0.6 V and 0.62 V, IBIAS at 0.8 µA, 1 µA and 1.2 µA, AUXP at both hold edges around the 0.6 V window centre, and OUT at the inputs and, with a searched shift, at both range ends, 1458 runs with 2 pF and again with the block's load. The least gain was 82.72 dB (82.66 dB with the block's load) at ff 85 C 1.14 V, inputs at 0.62 V, IBIAS 1.2 µA, OUT at 0.35 V, the least GBW 2.43 MHz (2.40 MHz) at ss 85 C 1.14 V, inputs at 0.58 V, IBIAS 0.8 µA, the least phase margin 64.9° into 2 pF at sf -40 C 1.26 V with OUT at 0.35 V and 68.6° into the block's load at fs -40 C 1.14 V, and the supply current at most 39.15 µA. Twenty mismatch samples at the case of the least gain gave a worst of 82.34 dB (mean 82.69 dB, σ 0.24 dB).

6. Correctable range
====================

AUXP moves the main output by α_m times less than INP. ``bobnul predict offset`` on the two example files, which carry the main core's own areas, α and gm at each crossing with the nulling core's and the measured steering limits, gave the results in the following table at commit ff49ddb. The range rule holds α (6σ + \|V_sys\|) against the box of ``az_core``, 60 mV either side of VREFA, and the steering rule holds 6σ + \|V_sys\| against half the measured limit. The steering limit of the auxiliary pair, I_tail,aux/G1, is 35.7 mV at tt at commit 0d19f2e (2.54 µA over 71.3 µS), and the sweeps of Steering limit of the auxiliary pairs, section 3, measured 35.3 mV at tt, 27.0 mV at ss -40 C 1.14 V and 42.7 mV at ff 85 C 1.14 V on the smaller side. A DC sweep of AUXP on the main bench, made in the independent review of the repaired cells (``doc/design_review.rst``, section 8, finding V3-4, with decks of the review that are not committed), found the correction to stop growing at -31.0 mV and +34.6 mV at tt, -23.5 mV and +27.0 mV at ss -40 C 1.14 V and -37.7 mV and +40.5 mV at ff 85 C 1.14 V at the primary input, on the sizing before commit 0d19f2e.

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

The layout of ``main_amp`` is not drawn, so its rows are held on the schematic and listed in ``signoff/pending``. The main bench reads the saturation margins by device name (``@n.xdut.xm6...``), which only the schematic has, so the bench must read them in another way before it can run on an extracted netlist. No bench of the project runs the raw offset over mismatch. The review of the repaired cells (BOBNUL review table, section 8) ran 40 mismatch samples of the sizing before commit 0d19f2e with decks of its own: σ of 1.04 mV at tt against 0.96 mV from the Pelgrom coefficients and the drawn areas, 1.02 mV at ss -40 C 1.14 V and 1.07 mV at ff 85 C 1.14 V. The pair's area is unchanged by the resize, and this σ was not run again. The rows into the block's load hold the phase margin with the auxiliary inputs on their hold capacitors, not driven by the nulling amplifier, so the loss of phase 2 (finding V3-2) and its peaking are still held only by the ac bench of ``ctaz_amp``, which is not built. The stacked cases ran at the five 85 C 1.14 V crossings and at ss and fs -40 C 1.14 V, as the own rows stand, and at the -40 C 1.14 V crossings for the block's load; at the other crossings no row stacks IBIAS ±20 % with the output ends. One run of the driver of section 3.1 on the committed netlist held the levels of the 1 µA rows at all 37 conditions with IBIAS at 0.8 µA and at 1.2 µA (OUT at the inputs and shifted from them by -0.25 V and by VDD - 0.95 V, without a searched shift): the least gain was 84.14 dB, the least swing gain 82.83 dB, the least GBW 2.45 MHz and the least phase margin 73.2°.
