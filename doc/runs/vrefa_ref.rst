============================
VREFA reference vrefa_ref
============================

1. Circuit
==========

``vrefa_ref`` generates VREFA, the level on which the hold nodes of ``ctaz_amp`` and the box of ``az_core`` sit (BOBNUL Architecture, section 3.6). VREFA is the midpoint of two replica edges. The NMOS-side edge is RR, a copy of the cascode source level XR of ``az_core``: the follower halves XMRFP and XMRF on INP and INN set TR at the primary tail level, the triode device XMRM adds the pair's margin and the diode XMRC is biased like the NMOS cascodes, so RR follows the input level, the temperature and the NMOS corner. The PMOS-side edge is PQ, a copy of the PMOS cascode source level of ``az_core``, set below VDD by the triode device XMPT and the diode XMPW, so it follows VDD. Two equal PMOS diodes XMU and XML, each with its bulk on its own source, carry one current from PQ to RR, so their common node MID lies half way between the edges in every region of operation, without resistors. MID carries only 1 nA to 150 nA, so a unity-gain buffer (XMA, XMF, XMLA, XMLB, tail XMBT) drives VREFA. The width of XMPT places the midpoint on the measured window centre at ff 85 C 1.14 V with the inputs at 0.62 V, where the window is narrowest.

The pins are given in the following table.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - VDD, VSS
     - supply and ground
   * - INP, INN
     - the block's inputs, on the gates of XMRFP and XMRF only
   * - IBIAS
     - 1 µA sourced into the NMOS diode XMB
   * - VREFA
     - output

The devices are given in the following table. Every device is ``sg13_lv_nmos`` or ``sg13_lv_pmos``, and every PMOS finger is 10 µm wide or less. The bias mirrors keep the W/L of the replicas in ``az_core`` at six times their length and width, because their mismatch reaches VREFA almost one to one.

.. list-table::
   :header-rows: 1

   * - device
     - function
     - type
     - W/L (µm)
   * - XMB
     - IBIAS diode
     - NMOS
     - 12/24
   * - XMBP, XMPD
     - PMOS bias PBG
     - NMOS, PMOS
     - 12/24, 6/12
   * - XMRFP, XMRF
     - follower halves on INP and INN
     - NMOS
     - 2.5/16 each
   * - XMRS
     - follower sink
     - NMOS
     - 16.5/24
   * - XMPS
     - current into the NMOS replica
     - PMOS
     - 4/16
   * - XMRC
     - cascode replica diode
     - NMOS
     - 16/16, four fingers
   * - XMRM
     - pair margin, triode
     - NMOS
     - 3.25/40
   * - XMBC, XMPW, XMPT
     - PMOS replica, XMPT in triode
     - NMOS, PMOS, PMOS
     - 6/24, 8/4, 3.9/16
   * - XMU, XML
     - midpoint diodes
     - PMOS
     - 10/10 each
   * - XMBT
     - buffer tail
     - NMOS
     - 6/24
   * - XMA, XMF
     - buffer pair
     - NMOS
     - 10/10, m = 4 each
   * - XMLA, XMLB
     - buffer load mirror
     - PMOS
     - 10/10, m = 2 each

2. Runs
=======

The figures of this report were made by the commands in the following table, from the repository root with ``PDK_ROOT=/opt/pdk``. ``vrefa_ref`` has no layout, so every run uses its schematic, and the sign-off runs ``az_core`` on its schematic too in the box rows.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - commit
   * - sign-off of the rows
     - ``taskset -c 0,1,2 signoff run signoff/ctaz_amp.toml --only pex,spec``, figures read from the run logs under ``build/signoff/ctaz_amp/spec/box``
     - 446697f
   * - single box points
     - ``signoff sim signoff/ctaz_amp.toml box --schematic --corner C --at temp=T --at vdd=V --at vin=X --at iref=I --at dout=-0.06,0.06 --at dauxn=-0.06,0.06 --at dauxp=0``
     - a06a414
   * - output resistance and start-up
     - ngspice 45 on ``design/vrefa_ref.spice`` at tt 27 C 1.2 V, inputs 0.6 V, with ``mos_tt`` of ``cornerMOSlv.lib``: an operating point with 0 and 1 nA drawn from VREFA, and a transient from zero with IBIAS stepped to 1 µA at 1 µs and 2 pF on VREFA
     - 5673371

3. Level and box
================

The rows ``core_aux_gain_box_NAME`` of ``signoff/ctaz_amp.rows.toml`` run the box bench (``benches/az_core/box.sp``), which feeds ``az_core`` and ``vrefa_ref`` from their own IBIAS sources at ``{iref}``, holds the reference's inputs at ``{vin}``, sets AUXP at VREFA and OUT and AUXN at VREFA plus ``{dout}`` and ``{dauxn}``, and reads the auxiliary gain at 1 Hz. Each row holds the four corners of the box (±60 mV) at IBIAS of 0.8 µA, 1 µA and 1.2 µA. The generated VREFA at each condition and IBIAS, against the window centre of ``benches/az_core/centres.txt`` (measured at 1 µA, 10 mV steps), and the least box gain of the twelve runs are given in the following table.

.. csv-table::
   :header: condition, corner, temperature (C), VDD (V), inputs (V), centre (V), VREFA 0.8 µA (V), VREFA 1 µA (V), VREFA 1.2 µA (V), least box (dB)

   tt, tt, 27, 1.2, 0.6, 0.740, 0.7476, 0.7402, 0.7336, 46.98
   ss_hot, ss_hot, 85, 1.2, 0.6, 0.745, 0.7481, 0.7398, 0.7326, 44.87
   ff_cold, ff_cold, -40, 1.2, 0.6, 0.740, 0.7469, 0.7404, 0.7347, 48.84
   sf, sf, 27, 1.2, 0.6, 0.745, 0.7427, 0.7352, 0.7286, 46.78
   fs, fs, 27, 1.2, 0.6, 0.745, 0.7527, 0.7453, 0.7388, 47.04
   tt_cold_low, tt, -40, 1.14, 0.6, 0.700, 0.7005, 0.6942, 0.6885, 47.47
   tt_cold_high, tt, -40, 1.26, 0.6, 0.765, 0.7627, 0.7563, 0.7506, 49.05
   tt_hot_low, tt, 85, 1.14, 0.6, 0.725, 0.7331, 0.7247, 0.7174, 43.19
   tt_hot_high, tt, 85, 1.26, 0.6, 0.790, 0.7975, 0.7889, 0.7814, 46.13
   ss_cold_low, ss_hot, -40, 1.14, 0.6, 0.690, 0.6852, 0.6789, 0.6733, 46.69
   ss_cold_high, ss_hot, -40, 1.26, 0.6, 0.755, 0.7473, 0.7410, 0.7354, 48.35
   ss_hot_low, ss_hot, 85, 1.14, 0.6, 0.715, 0.7163, 0.7081, 0.7008, 43.61
   ss_hot_high, ss_hot, 85, 1.26, 0.6, 0.780, 0.7802, 0.7718, 0.7645, 45.80
   ff_cold_low, ff_cold, -40, 1.14, 0.6, 0.710, 0.7157, 0.7093, 0.7037, 47.97
   ff_cold_high, ff_cold, -40, 1.26, 0.6, 0.775, 0.7783, 0.7717, 0.7659, 49.60
   ff_hot_low, ff_cold, 85, 1.14, 0.6, 0.740, 0.7506, 0.7420, 0.7344, 42.22
   ff_hot_high, ff_cold, 85, 1.26, 0.6, 0.805, 0.8158, 0.8068, 0.7990, 46.18
   sf_cold_low, sf, -40, 1.14, 0.6, 0.700, 0.6946, 0.6883, 0.6826, 47.15
   sf_cold_high, sf, -40, 1.26, 0.6, 0.760, 0.7572, 0.7507, 0.7449, 48.76
   sf_hot_low, sf, 85, 1.14, 0.6, 0.725, 0.7285, 0.7202, 0.7128, 43.49
   sf_hot_high, sf, 85, 1.26, 0.6, 0.790, 0.7939, 0.7852, 0.7776, 46.00
   fs_cold_low, fs, -40, 1.14, 0.6, 0.705, 0.7064, 0.7001, 0.6944, 47.65
   fs_cold_high, fs, -40, 1.26, 0.6, 0.765, 0.7685, 0.7621, 0.7564, 49.29
   fs_hot_low, fs, 85, 1.14, 0.6, 0.730, 0.7380, 0.7296, 0.7222, 42.73
   fs_hot_high, fs, 85, 1.26, 0.6, 0.790, 0.8017, 0.7932, 0.7857, 46.09
   ss_cap_bcs, ss_cap_bcs, 27, 1.2, 0.6, 0.730, 0.7315, 0.7242, 0.7177, 46.46
   ff_cap_wcs, ff_cap_wcs, 27, 1.2, 0.6, 0.755, 0.7638, 0.7562, 0.7496, 47.29
   tt_hot_low_vin_low, tt, 85, 1.14, 0.58, 0.720, 0.7249, 0.7165, 0.7091, 43.89
   tt_hot_low_vin_high, tt, 85, 1.14, 0.62, 0.735, 0.7413, 0.7329, 0.7256, 42.20
   ss_hot_low_vin_low, ss_hot, 85, 1.14, 0.58, 0.705, 0.7080, 0.6998, 0.6926, 44.15
   ss_hot_low_vin_high, ss_hot, 85, 1.14, 0.62, 0.725, 0.7245, 0.7163, 0.7091, 42.88
   ff_hot_low_vin_low, ff_cold, 85, 1.14, 0.58, 0.735, 0.7425, 0.7338, 0.7263, 43.18
   ff_hot_low_vin_high, ff_cold, 85, 1.14, 0.62, 0.745, 0.7587, 0.7501, 0.7426, 41.10
   sf_hot_low_vin_low, sf, 85, 1.14, 0.58, 0.715, 0.7204, 0.7121, 0.7047, 44.10
   sf_hot_low_vin_high, sf, 85, 1.14, 0.62, 0.730, 0.7366, 0.7283, 0.7210, 42.64
   fs_hot_low_vin_low, fs, 85, 1.14, 0.58, 0.720, 0.7297, 0.7213, 0.7139, 43.53
   fs_hot_low_vin_high, fs, 85, 1.14, 0.62, 0.740, 0.7463, 0.7379, 0.7305, 41.64

Every box row is met on the schematic. The least figure is 41.10 dB at ff 85 C 1.14 V with the inputs at 0.62 V, IBIAS 1.2 µA, OUT 60 mV above VREFA and AUXN 60 mV below. There VREFA is 0.7501 V at 1 µA and 0.7426 V at 1.2 µA, inside the band of 0.740 V to 0.750 V that az_core core bench and hand check, section 13, gives for a fixed level, and the box holds 41.79 dB and 41.10 dB, against 41.80 dB and 40.80 dB at a fixed 0.745 V. VREFA falls by about 16 mV from 0.8 µA to 1.2 µA, as the window centre does, so IBIAS ±20 % costs less than at a fixed level. Over the 37 conditions VREFA lies 14 mV below (ss -40 C 1.26 V) to 5 mV above (ff 85 C 1.14 V, inputs 0.62 V) the measured centre at 1 µA. The centres are found in 10 mV steps, and the conditions where VREFA is furthest from them have the widest windows, so the box keeps 48.35 dB there. The operating point of the box bench needs a first guess (``.nodeset`` of OUT and VREFA at 0.75 V), because without it ngspice settled on a state with OUT near VDD at one box corner of tt 85 C 1.26 V.

4. Mismatch
===========

The row ``core_aux_gain_box_mismatch_ff_hot_low_vin_high`` of ``signoff/ctaz_amp.toml`` runs the box bench over 40 mismatch samples (seeds 1 to 40) at ff 85 C 1.14 V with the inputs at 0.62 V and IBIAS 1.2 µA, with both cells varied in each sample. Its figures at each box corner are given in the following table.

.. list-table::
   :header-rows: 1

   * - OUT, AUXN from VREFA (mV)
     - worst (dB)
     - mean (dB)
     - σ (dB)
   * - -60, -60
     - 40.08
     - 41.14
     - 0.43
   * - -60, +60
     - 41.99
     - 43.20
     - 0.46
   * - +60, -60
     - 40.63
     - 41.04
     - 0.21
   * - +60, +60
     - 41.35
     - 41.78
     - 0.21

The row is met with 0.08 dB to spare (sample 36, OUT and AUXN 60 mV below VREFA). VREFA itself has a mean of 0.7427 V and σ 0.593 mV over the 40 samples (0.7416 V to 0.7441 V), so the reference's own 6σ error is 3.6 mV, somewhat above the 3 mV aimed at. The worst sample has VREFA at 0.7423 V, so its loss comes from the mismatch of ``az_core``. The bias mirrors, the NMOS replica and the buffer pair contribute about equally, so a lower figure needs larger devices throughout or a higher buffer current.

5. Supply, output resistance and start-up
=========================================

The reference draws 4.48 µA from VDD at tt with IBIAS 1 µA, its own 1 µA included (``ref_idd_ua`` of the box bench in the sign-off), and at most 5.45 µA over every condition with IBIAS 1.2 µA. Drawing 1 nA from VREFA lowers it by 0.153 mV, an output resistance of about 153 kΩ. The reference has no state without current, because every branch is a mirror of IBIAS. From zero, with IBIAS stepped to 1 µA at 1 µs and 2 pF on VREFA, MID is within 5 mV of its final level 4 µs later, but VREFA rises at about 0.16 V/µs, the buffer tail of 0.5 µA into the load and the gates of XMF, and it is within 1 mV of its final 0.7402 V only 8.6 µs after IBIAS appears. That misses the 5 µs aimed at, and the counted release of the hold reset (BOBNUL Architecture, section 3.6) must allow for it, or the buffer tail must grow within the 5 µA budget.

6. What was not run
===================

``vrefa_ref`` has no layout, so the box rows are held on the schematic only and are listed under ``ctaz_amp:spec:core_aux_gain_box_*`` until it is drawn. The window centres of ``benches/az_core/centres.txt`` were not searched again, and the start-up and output resistance were run at tt only. The reference was not run with the switched replica capacitors of ``ctaz_amp``, which is not built.
