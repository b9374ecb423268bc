Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked only from the specification and the plan. They checked it for ordinary operation, limits and mode changes, and budgets, by reading and arithmetic. Each finding below is a failing case they could show. The last column names the bench or row that covers it in this project; a row that is not met yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The low-side hold-off margin had its sign reversed: it is VCASN - VTN3 - VDDN + VTP9, about 0 V at tt and -0.1 V at sf_hot, so M9 would conduct as soon as M8 arms.
     - serious
     - Margin and trip of both latches measured on block benches, 0.1 V of margin at every corner. M9's n-well went to VB in the plan; simulation then showed 0.5 V of margin and too low a trip, so the well is on M9's source (0.31 to 0.44 V of margin).
     - ``ls_latch`` bench: rows ``ls_latch_margin`` (every corner), ``ls_latch_margin_mismatch`` (5 samples at sf_hot), ``ls_latch_trip``; rows ``cross_conduction`` and ``cross_conduction_mismatch``.
   * - R2
     - The duty D = (1.2 V + 3.3 ohm * I) / VB left out the volt-seconds lost while VX rises, so VOUT landed near 1.12 V.
     - serious
     - D = (1.28 V + 3.3 ohm * I) / VB in every bench. The stage also extends the high side's on-time in the input stage, because the latches hold the rising edge until the coil current reverses.
     - Rows ``vout_typical`` and ``vout``; the ``steady`` bench prints ``dtlh_ps`` beside ``vout_v``.
   * - R3
     - The switch node was taken as 4 pF, leaving out NFB, PFB and the cascode channels (10 to 15 pF), so at ss_cold VX peaked below the high-side trip.
     - serious
     - Budgets redone with the full charge; the high-side trip kept at least 0.3 V under the ss_cold peak (M6 in an isolated p-well at L = 0.5 um); VX charge cut by a smaller M2 and M3.
     - ``hs_latch`` bench: row ``hs_latch_trip`` (VB less the trip, at least 0.4 V) at every corner; ``steady`` runs at ss_cold; row ``model_dead_time`` (pending until the model exists).
   * - R4
     - The high-side domain has 1.0 V at ss_cold, so PDR falls late and a fixed lead between the two paths cannot hold over corners.
     - serious
     - The low side is released only after the high side's arm signal returns through ``down_shifter``.
     - ``shifters`` bench: rows ``shifter_lead_rise`` and ``shifter_lead_fall`` at every corner; ``diode_conduction`` rows at ss_cold and 20 mA.
   * - R5
     - A frame is shifted out during the next window, so a two-window run of 1.28 us cannot read both counts.
     - serious
     - One window for each value of forced (0 and 5), read through its frame, 95 cycles.
     - ``count`` bench: rows ``test_count_normal`` and ``test_count_forced`` at every corner.
   * - R6
     - A flag that rises 300 ps into an event is only (event - 300 ps) long, which the logic misses for events of 300 to 500 ps.
     - serious
     - Each detector holds its flag for at least 300 ps; the logic captures flag edges with a counter clocked by the flag itself.
     - ``detector`` bench: rows ``detector_xc_long``, ``detector_xc_short``, ``detector_dio_long``, ``detector_dio_short``, ``detector_xc_hold``, ``detector_dio_hold``; the logic bench with short flags (pending).
   * - R7
     - VX leaves the rails by a diode drop during start-up and after EN falls, so M3 sees about 2.0 V of oxide.
     - serious
     - Oxide and drain-source limits of 1.65 V and 2.0 V held for 50 ps or more in steady switching; start-up and EN-fall excursions reported.
     - ``stress`` bench: rows ``stress_oxide`` and ``stress_drain_source`` at every corner; it prints the start-up and EN-fall figures beside them.
   * - R8
     - MS reaches M1's threshold in about 1 ns at ff_hot and fs_hot, before M6 trips after a 500 ps lead.
     - minor
     - Lead capped at 300 ps; MS takes 1.3 to 4 ns alone.
     - ``startup_device`` bench: row ``startup_device_time`` at every corner; row ``startup``.
   * - R9
     - The CPU table priced start-up and count runs below its own rate, about 200 CPU-min in all.
     - serious
     - One rate for every run, 30 settling cycles from the analytic operating point, one window for each count run.
     - ``.ci/run`` prints its wall time; the closing figures of each sign-off run.
   * - R10
     - M1's gate charge is taken from VB and returned into VSSP, so it costs Q * VB, not C * V^2.
     - minor
     - Power budget corrected.
     - Rows ``efficiency_typical`` and ``efficiency``.
   * - R11
     - The current of both detectors summed over all their rails is zero once the ground return is counted.
     - minor
     - ``idet_ua`` sums the currents drawn from VDDD, VDDN and VB.
     - ``count`` bench: row ``detector_current``.
   * - R12
     - The valley at 2.2 V and 60 mA is about -7 mA, and the peak at 2.2 V and 20 mA is 87 mA.
     - minor
     - Operating points corrected.
     - The ``steady`` bench prints ``il_valley_ma`` and ``il_peak_ma``.

Review of the first cut
-----------------------

The first cut was read again after its clean-clone sign-off run, its steady bench was swept over duty at 2.2 V, and the period budget at 2.2 V was recomputed from those figures. The resulting amendment (the second high-side trigger MF) was then worked through by a reviewer who had no part in it. These reviews worked by reading and arithmetic. R18 came from reading the cross-conduction measurement against a one-transistor run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
