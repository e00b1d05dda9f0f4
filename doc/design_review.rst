=====================
BOBNUL review table
=====================

1. Findings of the design review
================================

Every finding of the BOBNUL Design Review is listed in the following table with the test or run that shows it and its state. A finding is open until that test or run exists, shown when it has run and holds, and mended when the design was changed because of it.

.. list-table::
   :header-rows: 1
   :widths: 8 46 36 10

   * - label
     - finding
     - test or run
     - state
   * - L1
     - sign-off ran twice and the budget left out the fault rebuilds
     - ``tests/make_check.test`` holds one ``signoff run`` in ``make -n check`` and none in ``.ci/run``; the CI log holds one run. The measured nulling run time comes with the nulling bench.
     - shown (run time open)
   * - L2
     - a W-only cut of the auxiliary pair could not break the offset row
     - ``bobnul predict offset`` on the faulted sizing and ``signoff sim`` with 40 samples on the patched copy
     - open
   * - L3
     - a crossing miss had no key that fails
     - crossings of the core bench are own rows with ``corners`` and ``at``, and a failing one is listed under its own key (``ctaz_amp:spec:core_aux_gain_ff_hot_hold``)
     - shown for az_core, open for ctaz_amp
   * - L4
     - correctable offset overstated
     - nulling run with a 6 sigma offset at ss -40 C 1.14 V, and the range test of the offset model
     - open
   * - L5
     - the hold-capacitor fault showed ringing, not injection
     - one-seed sweep of the Cm and Cn cut beside the predicted injection term
     - open
   * - B1
     - A'on of 200 was out of reach
     - core bench at every corner after extraction (``core_aux_gain``), compared with a hand calculation at tt (``tests/handcalc.test``, ``doc/runs/az_core-core.md``)
     - shown
   * - B2
     - a cut of all four hold capacitors could not be caught
     - the hold-capacitor fault entry, or its listed miss with the sweep
     - open
   * - B3
     - the first-stage window nearly closed at ff 85 C 1.14 V
     - core bench at ff 85 C 1.14 V over the hold range (``core_aux_gain_ff_hot_hold``); the ac bench part waits for ctaz_amp
     - shown for az_core, unmet and listed
   * - B4
     - two work items were far over three hours
     - each issue's closing note records its flow run times
     - shown
   * - O1
     - the start-up comparison was made after the decay had ended
     - start-up model against the nulling waveform inside the decay, and a patch that doubles tau2
     - open
   * - O2
     - the hold-capacitor fault would break the row by instability
     - sweep of Cm from 5 pF to 0.2 pF with replicas kept and cut
     - open
   * - O3
     - CI ran signoff twice
     - ``tests/make_check.test``
     - shown
   * - O4
     - ``make`` overwrote the committed sizing
     - after touching a model file, ``make`` leaves ``design/`` clean
     - open
   * - O5
     - device parameters cannot be read from the extracted netlist
     - ``bobnul predict noise`` on the netlist of ``signoff extract``; the core bench measures at pins and labelled nets only
     - open

2. Cases of the second review
=============================

The cases of the second review of the plan are listed in the following table, in the same form. The column circuit and ctaz_amp are not built yet, so each of their rules stands in the description of the pending row named.

.. list-table::
   :header-rows: 1
   :widths: 8 46 36 10

   * - case
     - finding
     - test or run
     - state
   * - C1
     - crossings ran only the shortest bench, so the nulling loop was never tested at ff 85 C and 1.26 V was never run
     - az_core: the core bench runs at both crossings at 1.14 V and 1.26 V and over the hold range as own rows in CI. The ff 85 C window holds 40 dB only from 0.72 V to 0.76 V, which confirms the case for the core. ctaz_amp: ``bobnul:unbuilt:crossings``
     - shown for az_core, open for ctaz_amp
   * - C2
     - stopped-clock benches leave the hold and replica nets to gmin, so the ac gain is measured at a false bias point
     - ``bobnul:unbuilt:ac_held_gates``; the core bench holds both auxiliary gates (one by a source, one by 1 GH from OUT)
     - open
   * - C3
     - a signal step late in phase 2 is stored on Cm as a false offset
     - ``bobnul:unbuilt:step_bench``
     - open

3. Equation core
================

The checks of the equation core that the design review found right are held by tests, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - check
     - test or run
     - state
   * - every Table II cell, with the model-4 difference (33.4 kHz against a printed 3.3k)
     - ``tests/table2.test`` on the copied tables, and the ``alpha_n_inverted`` fault caught by signoff
     - shown
   * - f_b as the lower of its two terms, against equation (15)
     - ``tests/fourport.test`` (both orders, equality, and both forms printed at model 3)
     - shown
   * - chopper α for N = 1 (8/π²) and the table of the lecture notes
     - ``tests/chopper.test``
     - shown
   * - squared form of (27)
     - ``tests/noise.test`` (``noise-eq27-limit`` and ``noise-eq27-printed``)
     - shown
   * - equation (31)
     - the sizing module
     - open
