=====================================
Steering limit of the auxiliary pairs
=====================================

1. Runs
=======

The auxiliary pair of each four-port cell can null a primary-input offset only until it is fully steered, at about I_tail,aux/G1 in ``main_amp`` and I_tail,aux/G4 in ``az_core``. This report measures that limit with a DC sweep of the auxiliary input and holds it against I_tail,aux/G from the operating point of the same netlist. The figures were made by the commands in the following table, from the repository root with ``PDK_ROOT=/opt/pdk``, on the schematics of both cells. The sweeps were first run on the netlists of commit e7a8ca8 with the new decks, driver and test, and run again on a clean copy of commit f946f71, which committed them, where the driver wrote the same CSV lines. After ``main_amp`` was resized in commit 0d19f2e (split replica follower, primary pair 7.5/4 µm), the same sweep command was run again at that commit, whose decks, driver and ``az_core`` netlist were unchanged. The ``az_core`` rows came out the same, and the ``main_amp`` rows of section 3 are those of that run.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - sweeps at three conditions
     - ``tclsh benches/lib/steer.tcl --csv doc/runs/steering.csv tt,27,1.2 ss,-40,1.14 ff,85,1.14``
   * - own test
     - ``tclsh tests/run.tcl tests/steering.test``
   * - tail current and primary gm at AUXP - AUXN of ±600 mV, tt only
     - operating points of the two decks at the ends of the sweep, run once outside the driver and not committed

The driver writes ``doc/runs/steering.csv`` and keeps the output of each run in ``build/steer``. The test holds the plateau rule on synthetic curves, reads recorded outputs and runs the ``main_amp`` sweep at tt afresh.

2. Benches
==========

Both cells run at DC with INP at 0.6 V and IBIAS at 1 µA. ``main_amp`` is a unity-gain follower with OUT on INN. In ``az_core`` a servo moves INN so that OUT sits at the hold level, as in the core bench. Its range is 200 mV against the core bench's 50 mV, so it never limits the sweep, and OUT stayed within 0.2 mV of the hold level in every run. AUXN, and OUT of ``az_core``, sit at the window centre of ``az_core`` at the condition (az_core core bench and hand check, section 12): 0.740 V at tt and at ff 85 C 1.14 V, and 0.690 V at ss -40 C 1.14 V. AUXP is swept in 1 mV steps from AUXN - 400 mV to AUXN + 400 mV for ``main_amp`` and from AUXN - 600 mV to AUXN + 600 mV for ``az_core``, whose auxiliary pair (0.5/16 µm) needs up to 0.5 V to be fully steered. The correction is INN - INP, the offset that the auxiliary pair puts in at the primary input.

The operating point with AUXP at AUXN gives I_tail,aux, the drain current of the auxiliary tail device XMTA, and G, the mean gm of the primary devices XM1 and XM2 with both units of each (G1 for ``main_amp``, G4 for ``az_core``). The slope of the correction at zero agrees with gm of the auxiliary device over G within 2.1 % in every run.

The measured limit on each side is the correction at which its slope over a 1 mV step has fallen to 10 % of the slope at zero, interpolated between steps. At that point a pair on the tanh law of weak inversion carries 95 % of its tail in one device (sech² = 0.1 where tanh = 0.949), and a pair in stronger inversion more, while the slope left once the pair is steered is at most 6.2 % of the slope at zero and stays below the threshold. A sweep that does not reach the threshold on both sides fails the run.

3. Results
==========

The figures of each cell and condition are given in the following table. Both sides are given as magnitudes, and the ratio is that of the smaller side to I_tail,aux/G.

.. list-table::
   :header-rows: 1

   * - cell
     - condition
     - I_tail,aux (µA)
     - G (µS)
     - I_tail,aux/G (mV)
     - AUXP below AUXN (mV)
     - AUXP above AUXN (mV)
     - ratio
   * - ``main_amp``
     - tt 27 C 1.2 V
     - 2.544
     - 71.26
     - 35.70
     - 35.31
     - 37.96
     - 0.989
   * - ``main_amp``
     - ss -40 C 1.14 V
     - 2.415
     - 87.46
     - 27.61
     - 26.95
     - 29.12
     - 0.976
   * - ``main_amp``
     - ff 85 C 1.14 V
     - 2.601
     - 60.70
     - 42.85
     - 42.66
     - 45.80
     - 0.996
   * - ``az_core``
     - tt 27 C 1.2 V
     - 1.130
     - 24.19
     - 46.72
     - 44.68
     - 51.10
     - 0.956
   * - ``az_core``
     - ss -40 C 1.14 V
     - 0.989
     - 29.57
     - 33.45
     - 31.64
     - 36.30
     - 0.946
   * - ``az_core``
     - ff 85 C 1.14 V
     - 1.223
     - 20.68
     - 59.16
     - 56.80
     - 64.64
     - 0.960

The side with AUXP below AUXN is the smaller at every condition, and the correction with AUXP at AUXN is below 0.1 mV. That side is reached with AUXP at 0.31 V or more, inside the supply. The other side of ``az_core`` at ff 85 C 1.14 V lies at AUXP of 1.238 V, above VDD, so it can be reached in the bench only. ``tests/steering.test`` holds the smaller side within 15 % of I_tail,aux/G on a fresh ``main_amp`` run at tt, and fails with G doubled or halved.

4. Comparison
=============

The measured limit and I_tail,aux/G agree within 5.4 % at every condition. Three effects account for the difference. The rule reads 2.4 % (``main_amp``) and 1.5 % (``az_core``) below the correction at the end of the sweep, at every condition of section 3. When the pair is fully steered, the device that is on carries the whole tail at a larger Vgs, so TAILA falls and XMTA carries 1.7 % (``main_amp``) and 3.5 % (``az_core``) less at AUXP - AUXN of -600 mV. The primary pair's differential gm, 2 gm1 gm2 / (gm1 + gm2), falls by 7.5 % and 5.0 % as the pair unbalances, so the primary input needs more voltage than ΔI/G. The last two were measured at tt on the sizing of commit f946f71 and were not run again, so the gm figure of ``main_amp`` is that of its former 10/3 µm pair, while XMTA and the auxiliary pair are as drawn then. In ``main_amp`` the three nearly cancelled at that sizing (0.987 to 1.016), and with the 7.5/4 µm pair of commit 0d19f2e the limit lies 0.4 % to 2.4 % below I_tail,aux/G1. ``az_core``, whose auxiliary pair sits in stronger inversion, is left 4 % to 5 % short.

The side with AUXP above AUXN is 7 % to 8 % larger in ``main_amp`` and 14 % to 15 % larger in ``az_core``. A rising AUXP lifts TAILA, and XMTA carried 14 % more current at +600 mV in both cells because of its output conductance, on the operating points of commit f946f71.

The review of the repaired cells gave -31.0 mV and +34.6 mV at tt, -23.5 mV and +27.0 mV at ss -40 C 1.14 V and -37.7 mV and +40.5 mV at ff 85 C 1.14 V for ``main_amp`` (BOBNUL review table, section 8, finding V3-4), on the sizing before commit 0d19f2e. The negative figures matched the corrections at the ends of the sweeps of that sizing (-31.00 mV, -23.44 mV and -37.69 mV at AUXP - AUXN of -400 mV) and not the 10 % point, which lay 2.4 % lower. At commit 0d19f2e the corrections at the end of the sweep are -36.18 mV, -27.61 mV and -43.71 mV.

5. Rule for BOBNUL
==================

BOBNUL should take I_tail,aux/G1 and I_tail,aux/G4 with a factor of 1. The smaller measured side lies between 0.946 and 0.996 of it, and the steering rule (BOBNUL manual, section 8.3), which holds the offset to half the limit, leaves far more than that 5.4 % in reserve. A measured limit given as ``steer_m`` or ``steer_n`` should be the smaller side by the 10 % rule at the condition (35.31 mV and 44.68 mV at tt), not the correction at the end of a sweep, which depends on how far the sweep goes.

For ``az_core`` the steering limit does not bind. Its hold node moves at most 60 mV from the window centre (az_core core bench and hand check, section 7), which moves the correction by 60 mV times the slope at zero, 10.2 mV to 11.9 mV, a fifth to a third of the steering limit.

6. Not run
==========

Only the three conditions of the table were run, on the schematics, with IBIAS at 1 µA, the inputs at 0.6 V and no mismatch. The operating points at the ends of the sweep were not run again on the ``main_amp`` netlist of commit 0d19f2e. The extracted netlist of ``az_core``, the other conditions of the crossings and ``signoff sim`` were not run.
