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
     - ``hs_latch`` bench: row ``hs_latch_trip`` (VB less the trip, at least 0.4 V) at every corner; ``steady`` runs at ss_cold; row ``model_dead_time`` (the model bench at tt).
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
     - ``detector`` bench: rows ``detector_xc_long``, ``detector_xc_short``, ``detector_dio_long``, ``detector_dio_short``, ``detector_xc_hold``, ``detector_dio_hold``; row ``logic_bench`` (flags of 300 ps to a few ns at any phase of the cycle).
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
   * - R13
     - The soft rising edge does not fit the period at VB = 2.2 V and 60 mA: VOUT stays at or below 1.06 V while the edge is soft, and the nominal duty gives MS-timed edges with 0.23 to 1.39 ns of diode conduction and 1.06 to 1.11 V.
     - serious
     - The second high-side trigger MF, gated by NDR's fall, and the on-time extension's R1 cut from 20 to 13 um. Kept after its second recorded attempt.
     - ``make zvs`` (duty sweep at 2.2 V, before and after, in the design notes); rows ``vout``, ``diode_conduction``, ``test_count_normal``, ``stress_oxide`` and ``stress_drain_source`` at every corner.
   * - R14
     - MF fires a fixed delay after NDR falls, so it times nearly every rising edge, and no delay setting separates 2.2 V from 2.4 V.
     - serious
     - Accepted: DTLH is 98 to 153 ps at 60 mA over the corners, the extension was set again at both loads and all three supplies, and M6 still wins where the valley is strongly negative.
     - Rows ``cross_conduction`` (both loads, every corner), ``cross_conduction_mismatch``, ``mf_race_delay_mismatch`` (5 samples at ff_hot), ``efficiency_typical``; ``model_dead_time``, whose model takes DTLH from the first of MF and M6.
   * - R15
     - PDR carries about 7 pF, so MF is about 200 um, and a 54 fF coupling would never trip K.
     - serious
     - MF is 200 um in an isolated p-well on pds; a 730 fF MIM couples NDR into about 130 fF at K, and one inverter (80 um PMOS, 4 um NMOS) drives MF's gate.
     - ``mf_race`` bench: rows ``mf_race_delay`` (at least 30 ps, every corner) and ``mf_race_delay_slow`` (at most 150 ps at ss_cold); ``hs_driver_ndr_delay`` on the drawn cell.
   * - R16
     - K has no reset, so a start with K low would turn the high side on at the first arm while M4 is on.
     - serious
     - MR, a 2 um PMOS from VB gated by arm, holds K high while the high side is disarmed; K is set to VB in the start state of every bench that holds hs_driver.
     - Row ``startup_cross_conduction`` (M1 and M4 both on over the first 20 cycles of the ``startup`` bench); steady and count runs from their start states.
   * - R17
     - Start-up and EN falling put more than 2.0 V across a switch device's drain and source (2.21 V at tt on start-up, 2.26 V at sf_hot on EN falling).
     - serious
     - Held to 2.0 V as project rows, with det_dio's sense cascode M3 included. MF did not bring start-up under 2.0 V. Holding the low side on while EN is low was reviewed and not built (R19 to R23).
     - ``stress`` bench: rows ``stress_startup_drain_source`` and ``stress_enfall_drain_source``, both pending with their figures.
   * - R18
     - PSP's ids is a magnitude, so the cross-conduction figure also counted M4 conducting in reverse while M1 turns on.
     - serious
     - ``benches/edges.py`` signs M1's current by VB - PFB and M4's by NFB, so only current from VB and to ground counts.
     - ``tests/test_edges.py``: known answers with a reverse-conducting M4 and a reverse-conducting M1 during an overlap; rows ``cross_conduction`` and ``cross_conduction_mismatch``.

Review of the EN-low change
---------------------------

To hold VX inside the rails after EN falls (R17), holding the low side on while EN is low (cmd_ls = NOT(en AND pwm AND ack)) was proposed and worked through by a reviewer who had no part in it and read only the specification, the plan and the change. The review worked by hand arithmetic and one numerical integration of the EN-low ring-down; nothing was simulated on transistors. It found the change sound where EN falls late in the high phase, around the falling edge or in the low phase, and found the cases below. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R19
     - EN falls early in the high phase, while the valley current is still negative. The high side is released at once and the low side waits for VX to fall, so VX is driven to VB + 0.5 to 0.7 V until the current reverses (about 1.3 ns at 2.6 V and 20 mA), with about 2.3 V across M3.
     - serious
     - EN latched in the VDDD domain while PWM and its delayed copy are low, so that EN acts only at the end of a high phase. Not built.
     - Row ``stress_enfall_drain_source`` stays pending; a sweep of the EN-fall point over the period is needed once the latch exists.
   * - R20
     - EN falls just after cmd_ls has fallen at a rising edge. MF has latched K and turns the high side on while the re-armed low-side latch pulls NDR back up, so M1 and M4 conduct together until the high side is disarmed.
     - serious
     - The same EN latch. Not built.
     - Pending with R19.
   * - R21
     - The rails power up with EN low. The level shifter's latch has no DC path and no defined power-up state; if it comes up armed, MS turns the high side on. With the low side held on this is a shoot-through; in the present design it charges VX and VOUT with EN low.
     - serious
     - A power-up bench first: with the low side not held on, the shifter's latch came up disarmed in every run (five corners, five mismatch samples at tt, the four crossings, rails ramped in 10 ns, 100 ns and 1 us), so no power-on reset was built. It is still the fix if the low side is ever held on while EN is low.
     - ``power_up`` bench: rows ``power_up_off`` (every corner) and ``power_up_off_mismatch`` (5 samples at tt).
   * - R22
     - EN rises again before the ring-down has ended. The low side is released against up to 170 mA of reverse current and VX passes VB + 0.3 V for about 80 ps.
     - serious
     - A minimum EN-low time of about 100 ns in the input stage. Not built.
     - Pending with R19.
   * - R23
     - With EN low and the low side on, VOUT rings down to -0.19 to -0.38 V.
     - minor
     - To be stated with the change, and measured by the stress bench, if it is built.
     - None yet (the change was not built).
   * - R24
     - The plan says VDDD is above VDDN at every corner. At sf_hot both are 1.20 V, and at ss with 2.6 V VDDD is 1.08 V against 1.20 V.
     - minor
     - Harmless for the gates that take EN at VDDD levels in the VDDN domain (their PMOS stays off with 0 to 0.12 V of gate drive); the schematic comment was corrected.
     - ``shifters`` bench and the crossing at ss, 2.6 V and -20 C (``make crossings``).

Review of the finished stage
----------------------------

The stage with every part of the specification built was read again after a clean-clone sign-off run that failed, its netlists, curves and pending list were read, and stand-ins were run on copies of the stress bench at sf_hot. One reviewer who had no part in it then worked the amendment to the plan (enable and disable, the cross-conduction detector, the CPU budget) by reading and arithmetic. R27 and R28 belong to the cross-conduction detector and the CPU budget.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R25
     - Signoff built the planted faults m9_gate_on_vddn and weak_m9 side by side; both drew the layout, and the kit's PCell library, loaded by KLayout's autorun, writes via_stack_code_pre.py into the temporary folder and deletes it, so one build lost the file and the clean-clone run failed.
     - serious
     - Every KLayout run that loads the kit's macros (drawing, pictures, the KLayout LVS) gets a fresh TMPDIR from the Makefile recipe that starts it.
     - ``make gds-own-tmp`` in ``make test``: the drawing with a folder named via_stack_code_pre.py in its inherited temporary folder, which failed before the change; the clean-clone CI run, whose fault builds run side by side.
   * - R26
     - Enable and disable overstress the stack at every corner: start-up 2.33 V of drain-source on M2 and 2.14 V of oxide on M3 at sf_hot, EN falling at 60 mA 2.28 and 2.18 V, and EN falling 0.3 ns into the high phase at 20 mA lifts VX to VB + 0.5 V (2.26 V on det_dio's sense device).
     - serious
     - The sequenced disable in the input stage: EN acts only between high phases, and the low side stays on while EN is low. Every EN-fall case is inside both limits at every corner. Start-up and re-enable still miss after three recorded attempts (design notes, Enable and disable) and stay pending.
     - ``enfall`` bench: rows ``enfall_oxide``, ``enfall_drain_source``, ``enfall_light_oxide``, ``enfall_light_drain_source``, ``enfall_restart_oxide``, ``enfall_restart_drain_source``; ``stress`` bench: rows ``stress_enfall_oxide``, ``stress_enfall_drain_source``, ``stress_startup_oxide``, ``stress_startup_drain_source`` and the two 20 mA start-up rows; ``make enfall`` (table in the design notes).
   * - R27
     - det_xc's two overlap paths reach its timer with delays up to 65 ps apart, so it misses 350 ps overlaps at ss_cold and sf_hot, and its chain draws 5.5 to 7.2 uA with TEST_EN low.
     - serious
     - The replica of the stack was built in three ways and none of its comparators near ground held the window at ss_cold (design notes, Cross-conduction detector rebuilt). det_xc now compares PDR and NDR with the middles of their own swings by differential pairs, mirrors the steered currents into rail-to-rail nodes and feeds their NOR into det_dio's two-phase timer; TEST_EN low turns its tails, dividers and mirrors off. Thresholds 270 to 350 ps at the five corners, both detectors 0.33 to 0.68 uA with TEST_EN low. Two of five mismatch samples at tt miss the NDR-formed 350 ps overlap, and at ff with wcs passives both 350 ps overlaps are missed; both stay pending after three recorded attempts each (design notes, Cross-conduction detector rebuilt).
     - ``detector`` bench at every corner: rows ``detector_xc_long``, ``detector_xc_short``, ``detector_xc_hold``, ``detector_xc_quiet``, ``detector_xc_edges``, ``detector_xc_enable_start``, ``detector_xc_enable_low``, ``detector_off_current``; ``detector_events``: ``detector_xc_short_mismatch``, and ``detector_xc_long_mismatch`` pending; ``make thresholds``.
   * - R28
     - A CI run takes 200 to 245 CPU-min, 100 to 125 min on two cores against CI's 120 min stop; the count bench is two thirds of it.
     - serious
     - ngspice lowers trtol to 1 for the whole circuit once a deck has an XSPICE device; the count bench sets xtrtol back to 7, saves only what its figures need and runs 91 cycles. Count runs now take 3.1 to 3.7 s a cycle (tt, ss_cold, ff_hot) with the same counts.
     - The clean-clone CI run on f6b17cc: 132 CPU-min in all on 8 cores (20 min 2 s), count runs 322 to 422 s (3.5 to 4.6 s a simulated cycle from deck start to log end), no run over 7.1 min. The run on 35b7334, same circuits: 82 CPU-min (12 min 29 s), count runs 200 to 229 s (2.2 to 2.5 s a cycle), no run over 3.9 min.
   * - R29
     - The steady device limits at 2.2 V hold only while a second high-side trigger works: without MF the rising edges spend 0.23 to 1.39 ns a cycle on the diode.
     - serious
     - MF stays; the sequenced disable does not touch the rising edge.
     - Rows ``stress_oxide`` and ``stress_drain_source`` at ss_cold and fs_hot.
   * - R30
     - A disable taken in the low phase once the valley current is negative opens the low side against that current and lifts VX to VB + 0.5 V.
     - serious
     - The low side is never opened by a disable: it stays on while EN is low, so the current rings down through it.
     - ``make enfall``: EN falling 0.5 ns before PWM rises at 20 mA, every corner (VX at least 1.5 V under VB).
   * - R31
     - A one-way clamp on VX built as one device sees all of VB across it in every cycle.
     - minor
     - No clamp was built: at 2.6 V it would have to carry 0.3 A within 0.15 V of a rail, more than the low side itself does.
     - None (no clamp).
   * - R32
     - A higher low-side trip cannot shorten the first falling edges enough (7 to 13 ps of 44 to 65).
     - minor
     - Not tried.
     - None (no change).

Review of the sequenced disable
-------------------------------

The sequenced disable was proposed with its stand-in figures and worked through by one reviewer who had no part in it and read only the specification, the plan and the proposal, by reading and arithmetic. Seven findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R33
     - The latch follows EN only while PWM and pwd are low, so a PWM held high (or at full duty) keeps the high side on with EN low, where the earlier stage turned off at once.
     - serious
     - An RC copy of EN (clr) clears the latch once EN has been low longer than any high phase with its extension (7.4 ns); the high side then turns off 9.9 to 36.4 ns after EN falls.
     - ``enable`` bench: rows ``enable_stuck_off_late`` (at least 7.5 ns) and ``enable_stuck_off`` (at most 50 ns), every corner and the crossings.
   * - R34
     - With the low side held on whatever ack says, anything that arms the high side while EN is low (the level shifter's power-up state, a runt of cmd_hs when EN falls just before PWM rises) lets MS turn M1 on into M4: a shoot-through for as long as EN is low.
     - serious
     - cmd_ls = not (ack and (PWM or clr)): once EN has been low for a while, ack alone releases the low side. The reviewer's form with ES in place of clr released the low side at every disable and was dropped (design notes). A refresh pulse on cmd_hs was not built, because the ack it raises would release the held low side against the ringing current.
     - ``enable`` bench: row ``enable_race`` (EN falling 40, 20 and 0 ps before PWM rises leaves arm low) and ``enable_low_side_held``; ``power_up`` rows.
   * - R35
     - A re-enable finds the coil and COUT ringing (computed from the lumped output circuit: down to -167 mA after 10 ns, a few mA after 100 ns), so the first edge is a fast soft one or a hard one.
     - serious
     - No minimum EN-low time: every delay gives the start-up's stress within 20 mV, and start-up from rest misses too. Pending with start-up.
     - ``make enfall`` (re-enable after 20, 50 and 100 ns at each corner's worst point); rows ``enfall_restart_oxide`` and ``enfall_restart_drain_source``, pending.
   * - R36
     - A lumped estimate puts VOUT's undershoot at -0.28 to -0.35 V at tt, lower than the stand-in's figures, 31 to 33 ns after the last edge.
     - minor
     - The bench runs 40 ns after EN falls; the transistor runs read -0.07 to -0.18 V, which the datasheet states.
     - ``enfall`` bench figure ``vout_min_v``; ``make enfall``.
   * - R37
     - The transistor run at sf_hot read 1.86 V of drain-source, more than the stand-in, with no device named.
     - minor
     - det_dio's sense device at the soft rising edge of the 20 mA high phase that finishes before the disable, as in steady switching at 20 mA; under the limit.
     - Row ``enfall_light_drain_source``; ``make enfall``.
   * - R38
     - If PWM or pwd is high when VDDD comes up, the latch may hold ES high and run a high phase with EN low.
     - minor
     - The clear holds ES low from power-up while EN is low; a power-up run with PWM running.
     - ``power_up`` bench: row ``power_up_off_pwm`` at every corner.
   * - R39
     - The stand-in set of 40 runs (five corners, two loads, four points) would take about 73 CPU-min in CI.
     - minor
     - CI runs the worst point at each load and corner (two runs a corner) and one re-enable; the whole set is ``make enfall``.
     - CPU per bench in the closing figures of the CI run.

Review of the half-swing det_xc
-------------------------------

The replica of the stack did not give a comparator near ground that held its window at ss_cold, so det_xc was redrawn the plan's other way, with half-swing gates in front of steering pairs. That first cut and its widths at the five corners went to one reviewer who had no part in it, with the specification and the plan, who worked the cases by reading and arithmetic. The built design answers the findings as below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R40
     - The two paths were not matched: the first cut's widths left 16 ps between the lowest 350 ps reading (308 ps) and the highest 250 ps one (292 ps), less than the replica's 40 ps.
     - serious
     - The gates are gone: each path is a differential pair against the middle of its own swing, so both switch at half swing whatever the N/P skew. Widths of hit 361 to 400 ps for 350 ps overlaps and 201 to 294 ps for 250 ps ones; thresholds 270 to 350 ps.
     - ``detector`` rows at every corner; ``make thresholds``.
   * - R41
     - The tails had no headroom at VB = 2.2 V, so the way-to-way difference grew from 8 ps at 2.6 V to 93 ps at 2.2 V and current-starved nodes acted as pulse filters.
     - serious
     - The PDR pair is an NMOS pair with its tail to ground, and the NDR pair takes its tail from VB, so both tails keep more than 0.4 V at 2.2 V and -20 C.
     - ``detector`` rows at ss_cold and fs_hot; ``make thresholds`` at the four crossings.
   * - R42
     - en_hv's low level (VDDN + abs(VTP)) sits on the first inverter's threshold at ss_cold, so hv_on and dis_hv are undefined.
     - serious
     - The clamp's gate is a PMOS diode below VDDN, so en_hv stops near VDDN (28 to 98 mV below VSSP). The first proposed row (en_hv at most VSSP + 0.5 V) would have passed the fault: the bench read hv_on 566 mV below VB at ss_cold before the change.
     - Rows ``detector_xc_enable_start`` (hv_on within 0.1 V of VB) and ``detector_xc_enable_low``, every corner.
   * - R43
     - The outputs float with TEST_EN low, and the two paths switch off at different times, so a disable can leave the overlap node high.
     - serious
     - PMOS pull-ups on both outputs, pull-downs on the receivers' diodes, TEST_EN_n as a third input of the NOR, all switched by TEST_EN itself.
     - Row ``detector_off_current`` (average from 2 ns after TEST_EN falls); ``count`` rows.
   * - R44
     - det_dio's timer spreads 300 to 330 ps, so a fixed node target cannot be met at every corner.
     - serious
     - det_xc has its own copy of the timer, with gate capacitors and a ten-stage stretch, 320 to 340 ps alone at every corner.
     - ``detector`` rows; ``make thresholds``.
   * - R45
     - The proposal gave no CPU figure for the count bench.
     - serious
     - Count runs measured with the new det_xc in the clean-clone CI run on f6b17cc: 3.5 to 4.6 s a cycle.
     - CI run on f6b17cc (R28).
   * - R46
     - The first gates of the two paths were a NAND and a NOR, whose trip points move in opposite directions with N/P skew.
     - minor
     - No gates in the paths (R40).
     - ``detector`` rows at sf_hot and fs_hot.
   * - R47
     - Mismatch only at tt, no row for the normal rising edge, no stress row for the enable's clamp.
     - minor
     - Rising and falling normal edges are in ``detector_xc_edges``. Mismatch stays at tt, where two samples miss the NDR-formed 350 ps overlap. The clamp sees at most VB - VDDN + abs(VTP) while en_hv falls, under 2.0 V; no stress row.
     - ``detector_xc_edges``; ``detector_xc_long_mismatch`` pending.
   * - R48
     - Isolated p-wells in the VSSP..VB domain without a reason, while Magic's tech has none.
     - minor
     - Every NMOS of det_xc sits in the substrate; the VSSP..VB inverters are sized for the body effect.
     - ``detector_xc_enable_start``.
   * - R49
     - About 125 to 245 uA enabled, tight against 300 uA for both detectors.
     - minor
     - Tails of about 20 and 30 uA; the stretch row reads both detectors at 60 mA.
     - Row ``detector_current`` (count bench).
   * - R50
     - The replica attempts used a sense at 60 to 120 mV, above the plan's 0.1 V.
     - minor
     - The sense reads about 0.1 V only at the trip; a lower sense halves a signal that was already too small for a comparator at 1.08 V.
     - Design notes, Cross-conduction detector rebuilt.
   * - R51
     - The datasheet omitted supply order, pad decoupling, VSSP sinking and det_xc at -20 C with VDDD 1.32 V, overstated det_dio's level, and left the dead-time rows unmarked as steady switching.
     - minor
     - Stated in the datasheet.
     - Datasheet; ``crossing_det_xc``.
