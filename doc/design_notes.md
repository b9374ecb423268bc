# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures come from `signoff sim signoff/iwads.toml BENCH --corner CORNER` runs of the bench named, unless the entry says otherwise.

## VOUT sits at the zero-voltage-switching boundary

The first full runs (steady, tt, 60 mA, with behavioural stand-ins for the shifters) gave VOUT of 1.09 to 1.14 V against the 1.164 V floor. The latches make every rising edge wait until the coil current has turned negative, so at the nominal duty the low side is released with the current near zero and VX rises as a slow LC resonance (about 1 ns), not as a fast charge by a -15 mA valley. Longer high-side on-time did not help by itself: the valley then stays positive, VX dives into the low-side diode until the current reverses, and the next rising edge slips by as much as was gained.

Fix: less charge on VX and an on-time extension. M2 went from 3000 to 1500 um and M3 from 1500 to 450 um (the node charge from 0 to 2.4 V fell from 13 pC to under 7 pC), while M1 stayed at 3000 um for resistance and M4 grew instead of M3 (next entry). The input stage now holds the falling edge of cmd_hs back by an RC delay (rppd and MIM, about 0.8 ns in all), which turns the high side off later and gives back the volt-seconds lost on the rising edge. With the real shifters, steady at tt and 60 mA gave 1.099 V with no extension, 1.170 V with R1 at 14 um, 1.177 V at 20 um, and 1.181 V at 26 um with 160 ps of diode conduction. R1 was 20 um until the second high-side trigger came in (next section).

## VX below -0.3 V while the low side conducts, at 100 C

The first whole sign-off run (M3 450 um, M4 600 um) gave 218 ps a cycle below -0.3 V at ff_hot and 148 ps at sf_hot, 60 mA. This was not the body diode: the low side's channel (about 2.6 ohm at 27 C and half as much again at 100 C) drops more than 0.3 V at the 140 mA peak, and the same drop would put M3's gate-drain voltage past the 1.65 V oxide limit at 2.6 V. Larger switches load VX, so VOUT at tt falls: 600/1000 um gave 1.163 V, 800/1400 um 1.148 V. M4 alone carries the increase, because it loads VX only through NFB while M3 conducts: with M3 at 450 um and M4 at 1200 um the figure is 38 ps at sf_hot and VOUT at tt is 1.168 V (steady, R1 at 20 um; a longer R1 again ran into rising-edge diode conduction, 160 ps at 23 um with 600/1000 um).

## No zero-voltage switching at 2.2 V and 60 mA

At VB = 2.2 V the nominal duty is 0.672, which leaves about 3.3 ns for the current to fall from its peak. It needs about 4 ns (2 L I / VOUT) to reach zero, so the low side is released with positive current and VX sits on the low-side diode until the current reverses. Exploration runs with stand-in shifters gave 0.53 ns of diode conduction per cycle and VOUT of 1.08 V at ss_cold; the whole sign-off run gives 1.39 ns and 1.107 V at ss_cold, and 229 ps and 1.063 V at fs_hot. det_dio sees it too: the count bench reads 62 diode events in a window of normal switching at ss_cold, and at fs_hot five extra diode events after the five forced overlaps. With the soft rising edge alone this cannot be met by any duty (the sweep in the next section). The second high-side trigger (next section) makes the rising edge short and brings these rows in.

## Second high-side trigger at 2.2 V

The soft rising edge does not fit the period at VB = 2.2 V and 60 mA (previous entry), so the high side got a second trigger, as the architecture's section on the rising edge at low supply describes. MF, a 200 um NMOS from PDR to pds beside M6, is armed through M7 like M6 and gated by LSOFF, a copy of NDR's fall in the high-side domain. NDR reaches node K only through a 730 fF MIM capacitor (C3), so no DC path joins the two domains. K carries about 130 fF of its own, so it follows 0.85 of NDR's fall, from VB to about 0.15 V above VSSP. One inverter drives LSOFF (MF's gate) from K: an 80 um PMOS for the timed edge against a 4 um NMOS, so LSOFF rises as soon as K is a PMOS threshold below VB. A weak keeper (0.3/1 um) holds K in either state, and a 2 um PMOS gated by arm (MR) pulls K to VB while the high side is disarmed and clamps it when NDR rises. MF sits in its own isolated p-well on pds, as M6 does, because its source rides at VSSP and the substrate body effect would cost about 0.2 V of its 1.0 V gate drive at ss_cold. K starts at VB in every deck's start state (the .ic of the shared converter include, and of the block benches that hold hs_driver).

MF now times nearly every rising edge. DTLH is 99 to 153 ps at 60 mA and 145 to 246 ps at 20 mA over the five corners (attempt 2 below), against 888 ps at tt before, and M6 still fires first where the valley current is strongly negative. The turn-on still waits for M4: MF is only gated by NDR's fall.

### The MF race

The block bench mf_race holds hs_driver with M1's gate (hs_switch) as PDR's load, and ls_driver releasing NDR into M4's gate from a 50 ps command through 100 ohm, 0.5 ns after the high side is armed. MS is left out so that PDR moves by MF alone, and VX is held at ground, which is the 60 mA case (the valley at 2.2 V is near zero) and keeps M6 off. The figure mf_delay_ps runs from NDR falling through 0.25 V to PDR falling through VB - 0.3 V. Its rows ask for at least 30 ps at every corner and under mismatch at ff_hot (5 samples), and at most 150 ps at ss_cold.

The path was sized on this bench (`signoff sim signoff/iwads.toml mf_race --corner CORNER`):

| MF path | tt (ps) | ss_cold (ps) | ff_hot (ps) |
|---|---|---|---|
| 96 fF into K with a 38 fF MIM divider to VB, three-stage taper | 810 | | |
| 96 fF alone, three-stage taper | 395 | 725 | 250 |
| 384 fF, one inverter with a 40 um PMOS | 109 | 200 | 67 |
| 730 fF, one inverter with an 80 um PMOS (kept) | 75 | 134 | 45 |

The divider left K only 0.7 V down in a 1.1 V domain, just at the trip inverter's threshold, and LSOFF crept up over 800 ps. A taper has NMOS stages with their sources on VSSP and their bodies on the substrate, which are slow in the 1.0 V domain at ss_cold, so the taper became one inverter whose timed edge is a PMOS. While K moves, NDR sees C3 in series with K's own capacitance, about 0.11 pF more on its fall (NDR crossed 0.25 V 1 ps later at ss_cold). On NDR's rise MR holds K, so the rise sees all 730 fF next to M4's gate.

The kept path gives 74.6 ps at tt, 133.5 ps at ss_cold, 45.5 ps at ff_hot, 54.2 ps at sf_hot and 100.1 ps at fs_hot, and 42.8 to 47.9 ps over 5 mismatch samples at ff_hot. NDR is at 1 to 10 mV when PDR reaches VB - 0.3 V.

### Attempt 1: MF, with R1 of the on-time extension at 13 um

With MF in and R1 left at 20 um, the steady bench at 60 mA gave 1.250 V at tt (vout_typical allows 1.236 V) and 1.173 V at fs_hot, because the extension had been set for the slow soft edge. R1 at 13 um gave 1.146 V at fs_hot and 1.250 V at sf_hot, the two ends of the window, and extends the high side's on-time by about 0.7 ns at tt (0.8 ns at 20 um). The steady bench at both loads (`signoff sim signoff/iwads.toml steady --corner CORNER --at iload=ILOAD`):

| Corner | VB (V) | iload (mA) | VOUT (V) | Efficiency (%) | Diode (ps) | Cross-conduction (ps) | DTHL (ps) | DTLH (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 60 | 1.2163 | 71.27 | 31 | 0 | 72 | 103 |
| ss_cold | 2.2 | 60 | 1.1607 | 69.53 | 41 | 0 | 35 | 150 |
| ff_hot | 2.6 | 60 | 1.2395 | 70.61 | 27 | 0 | 100 | 98 |
| sf_hot | 2.6 | 60 | 1.2500 | 70.58 | 31 | 0 | 93 | 113 |
| fs_hot | 2.2 | 60 | 1.1460 | 69.11 | 42 | 0 | 61 | 128 |
| tt | 2.4 | 20 | 1.2949 | 65.94 | 25 | 0 | 112 | 157 |
| ss_cold | 2.2 | 20 | 1.2932 | 68.74 | 35 | 0 | 73 | 243 |
| ff_hot | 2.6 | 20 | 1.3000 | 62.27 | 14 | 0 | 135 | 143 |
| sf_hot | 2.6 | 20 | 1.3198 | 63.14 | 20 | 0 | 128 | 168 |
| fs_hot | 2.2 | 20 | 1.2547 | 66.57 | 35 | 0 | 104 | 210 |

Before MF, tt at 60 mA gave 1.1683 V, 70.98 %, 31 ps of diode conduction, DTHL 74 ps and DTLH 888 ps, and 2.2 V gave 1387 ps of diode conduction and 1.107 V at ss_cold, 229 ps and 1.063 V at fs_hot. Efficiency at tt rose from 70.98 to 71.27 %, so the hard part of the rising edge costs no more than the slow soft edge did.

The other rows that hs_driver touches, on the same design:

| Bench | Figure | Result |
|---|---|---|
| hs_latch | hs_margin_v, hs_trip_headroom_v | 0.266 to 0.399 V, 0.465 to 0.739 V over the five corners, as before (NDR is held low there) |
| startup_device | ms_time_ns | 1.53 ns at ff_hot to 2.68 ns at ss_cold |
| shifters | lead_rise_ps | 296 to 681 ps, as before |
| stress, ss_cold | ox_steady_v, vds_steady_v | 1.437 V and 1.818 V (1.855 V and 2.021 V before) |
| steady, tt, 60 mA, 5 mismatch samples | xc_max_ps, vout_v | 0 ps, 1.2108 to 1.2189 V |
| count, forced = 0 | flags | 0 at every corner (62 at ss_cold before, all diode events) |
| count, forced = 5 | xc_count | 5 at tt, ss_cold, ff_hot and sf_hot, 20 at fs_hot (5 before MF; below) |
| startup, ss_cold and ff_hot | settle_ns, xc_start_ps | 39.7 and 50.8 ns; no cross-conduction in the first 20 cycles |

The startup bench now also prints xc_start_ps, the time in the first 20 cycles after EN rises in which M1 conducts from VB and M4 to ground, both above 5 mA. It is 0 at ss_cold and ff_hot, so K's start state gives no shoot-through burst.

At fs_hot with five forced overlaps the count bench reads 20 cross-conduction events where 5 were forced. The extra ones are not overlaps of the switches. det_xc sees PDR through a small capacitively coupled latch that lags PDR's rise, so every falling edge at fs_hot looks to it like an overlap of about 310 ps (the time its internal event node is high, read from a run of the count deck with that node saved), against its 300 ps timer. In normal switching the timer does not fire, but after the first forced overlap the apparent overlap of the following falling edges grows to 330 ps and each one is flagged. MF adds its drain and well to PDR and stays on through PDR's rise, which slows the rise by about 14 ps at fs_hot and shortens DTHL from 65.6 to 61.1 ps, so the apparent overlap grows by that much. A NOR in place of the LSOFF inverter, with a series PMOS and a pull-down gated by the arm taper's a3, turned MF off at disarm and gave back 2.7 ps of DTHL at fs_hot, but its series PMOS slowed DTLH from 128 to 161 ps and VOUT fell to 1.142 V, so it was dropped. det_xc's own margin stays thin, because the lag of its PDR path less the shortest DTHL sits near its 300 ps timer. Attempt 2 gives the DTHL back in hs_driver.

### Attempt 2: M5 at 600 um

Attempt 2 keeps MF and R1 at 13 um and widens M5 from 500 to 600 um, so that PDR rises as fast as before MF. At fs_hot this brought PDR from 10 % to mid in 94 ps (110 ps in attempt 1, 97 ps before MF) and DTHL to 69.0 ps, and the count bench with five forced overlaps reads 5 cross-conduction events there again (`signoff sim signoff/iwads.toml count --corner fs_hot --at forced=5`). The heavier arm costs about 2 mV of VOUT at every corner. The steady bench at both loads:

| Corner | VB (V) | iload (mA) | VOUT (V) | Efficiency (%) | Diode (ps) | Cross-conduction (ps) | DTHL (ps) | DTLH (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 60 | 1.2143 | 71.24 | 32 | 0 | 77 | 105 |
| ss_cold | 2.2 | 60 | 1.1587 | 69.53 | 41 | 0 | 44 | 153 |
| ff_hot | 2.6 | 60 | 1.2376 | 70.56 | 28 | 0 | 101 | 99 |
| sf_hot | 2.6 | 60 | 1.2479 | 70.52 | 32 | 0 | 95 | 115 |
| fs_hot | 2.2 | 60 | 1.1438 | 69.11 | 43 | 0 | 69 | 130 |
| tt | 2.4 | 20 | 1.2927 | 65.83 | 25 | 0 | 117 | 160 |
| ss_cold | 2.2 | 20 | 1.2911 | 68.66 | 36 | 0 | 84 | 246 |
| ff_hot | 2.6 | 20 | 1.2978 | 62.13 | 14 | 0 | 135 | 145 |
| sf_hot | 2.6 | 20 | 1.3177 | 63.01 | 20 | 0 | 129 | 170 |
| fs_hot | 2.2 | 20 | 1.2520 | 66.45 | 35 | 0 | 113 | 213 |

The other rows on attempt 2: mf_race gives 75.9 ps at tt, 136.0 ps at ss_cold, 46.3 ps at ff_hot, 55.3 ps at sf_hot and 101.7 ps at fs_hot, and 43.6 to 48.7 ps over the mismatch samples at ff_hot. hs_latch gives 0.269 to 0.402 V of margin and 0.464 to 0.737 V of trip headroom, startup_device 1.48 to 2.75 ns, stress in steady switching 1.435 to 1.646 V of oxide (ff_hot highest) and 1.735 to 1.812 V of drain-source, startup 39.7 ns at ss_cold and 50.8 ns at ff_hot with no cross-conduction in the first 20 cycles, and five mismatch samples of the steady bench at tt no cross-conduction and 1.2088 to 1.2168 V. The count bench reads no flags in normal switching at ss_cold and fs_hot, and exactly the five forced overlaps at fs_hot and ff_hot. The rising-edge lead of the shifters grew by 2 ps with the heavier arm (426.6 ps at tt, 683.8 ps at ss_cold). Start-up and EN falling, which the stress bench reports without a row, reach 1.82 to 2.18 V of oxide and 2.06 to 2.32 V of drain-source over the five corners (2.30 V at tt on start-up, 2.21 V before MF). The startup_device deck now starts K with a nodeset, because its .ic stopped the ss_cold transient at its first step (timestep too small) on this design.

Attempt 2 is kept.

### Duty sweep at 2.2 V

`make zvs` runs the steady bench at VB = 2.2 V and 60 mA over duty at ss_cold, fs_hot and tt (tt with VB set to 2.2 V), three runs at a time, and plots VOUT and diode time against duty. The duty comes from the decks' duty_set parameter, which replaces the nominal duty when it is given (`signoff sim signoff/iwads.toml steady --corner CORNER --at vdd=2.2 --at iload=0.06 --at duty_set=DUTY`).

Before MF, on the first cut with R1 at 20 um (`make zvs ZVS_JOBS=2`, on a copy of the tree as it stood before MF):

| Duty | ss_cold VOUT (V) | diode (ps) | DTLH (ps) | fs_hot VOUT (V) | diode (ps) | DTLH (ps) | tt VOUT (V) | diode (ps) | DTLH (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0.560 | 1.0174 | 40 | 561 | 0.9799 | 42 | 516 | 0.9975 | 35 | 521 |
| 0.600 | 1.0492 | 39 | 832 | 1.0291 | 42 | 678 | 1.0445 | 35 | 709 |
| 0.640 | 1.0580 | 367 | 1053 | 1.0514 | 42 | 963 | 1.0621 | 35 | 985 |
| 0.672 | 1.1068 | 1389 | 2025 | 1.0632 | 231 | 1119 | 1.0759 | 382 | 1121 |
| 0.700 | 1.1131 | 1617 | 2233 | 1.0767 | 446 | 1257 | 1.0902 | 573 | 1251 |

With MF, R1 at 13 um and M5 at 600 um (attempt 2, `make zvs ZVS_JOBS=2`):

| Duty | ss_cold VOUT (V) | diode (ps) | DTLH (ps) | fs_hot VOUT (V) | diode (ps) | DTLH (ps) | tt VOUT (V) | diode (ps) | DTLH (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 0.560 | 0.9910 | 41 | 161 | 0.9661 | 44 | 135 | 0.9815 | 36 | 133 |
| 0.600 | 1.0524 | 41 | 158 | 1.0304 | 44 | 134 | 1.0470 | 36 | 131 |
| 0.640 | 1.1121 | 41 | 156 | 1.0938 | 44 | 132 | 1.1118 | 36 | 130 |
| 0.672 | 1.1589 | 41 | 152 | 1.1440 | 43 | 130 | 1.1628 | 36 | 128 |
| 0.700 | 1.2990 | 775 | 626 | 1.1874 | 43 | 129 | 1.2070 | 36 | 127 |

Attempt 1 gave the same figures within 3 mV and 12 ps.

Before MF, DTLH grew with duty and VOUT flattened near 1.06 V once the soft edge no longer fitted the off-time. With MF, DTLH is flat and VOUT rises by about 1.5 V per unit of duty at every corner. `make zvs` also writes the plot of these figures, doc/zvs_duty_sweep.png, which is committed for the final design.

The point at duty 0.70 at ss_cold is outside the nominal range and fails differently. The off-time there, less the on-time extension, is so short that ack (the down-shifted arm) has not fallen when PWM rises again, so the low side is released 0.5 ns before the high side is re-armed. NDR's fall drives K low even through MR, whose 2 um cannot hold K against C3, and the keeper latches it. M7 is off, so MF waits, and it turns the high side on as soon as arm rises. M4 is off by then, so there is no shoot-through, but VX sits on the low-side diode for 0.6 to 0.8 ns.

## Low-side latch: margin against trip point

The plan's first cut put M9's n-well on VB to raise its threshold. Its hold-off margin came out at 0.5 V at every corner, far above the plan's estimate, because NFB rests near VSSP - VTN3 and M9 only conducts well below VDDN - VTP9; but the trip (NDR at half swing on a slow fall of VX) was only 0.21 V at ss_cold against the 0.4 V target. Moving the n-well to M9's source raised the trip to 0.35 V and left 0.31 to 0.44 V of margin. A wider M9 (400 um) reached 0.37 V, but its gate loads NFB and cost 7 mV of VOUT at tt, so M9 stays at 250 um. Once M4 grew to 1200 um (below), NFB carries more charge and the whole run gives 0.31 V at ss_cold and 0.39 V at fs_hot (0.48 V at tt), with 0.32 to 0.46 V of margin; the trip is listed as pending. Moving the well also removed the VB port that ls_driver had needed.

## High-side trip too late at ss_cold

With M6 in the substrate the body effect (VSB near VSSP) kept VTN6 high: the trip was at 1.87 V (L = 0.3 um) and 1.84 V (L = 0.5 um, 600 um) at ss_cold, against 1.8 V. M6 now sits in an isolated p-well on pds (the kit's isolbox, n-ring on VB), which brought the trip to 1.73 V at ss_cold and left 0.27 to 0.40 V of hold-off margin.

## Start-up device too weak

MS at 2/0.5 um took 8.8 ns at tt to pull PDR from VB to VB - 0.5 V. At 8/0.5 um it took 1.5 ns at ff_hot and 2.6 ns at ss_cold in the whole run (startup_device bench), inside the 1.3 to 4 ns window, but 1.26 ns at the crossing of ss with 2.6 V and -20 C, so it is now 7.5 um (see the crossings below).

## Ports added for the substrate

hs_driver and hs_startup have NMOS devices in the substrate (and M6's isolation), which the port lists of the plan left unconnected. Both got a vss port at the end.

## Level shifter did not flip at ss_cold

PMOS clamps gated at VSSP only brought a node down to VSSP + |VTP|, at the latch's trip point in a 1.0 V domain. The clamps are now gated at VDDN with their n-wells on VB, and the full latch was replaced by keepers and strong pull-ups armed by a delayed copy of their own node. Flips then took nanoseconds, because the rising node charged the idle chain's cascode from 0 V, so the chains were shrunk to hold state only and the edges arrive through 54 fF MIM capacitors. An arming delay that was too short left a node 70 mV from the rail, creeping through the keeper for 5 ns (0.8 uA apparent static current); L = 0.8 um fixed it.

At ss with VB at 2.6 V and -20 C the shifters bench read 1.42 uA late in the low half period, with no DC path. B falls slowly through the narrow M12 against the body effect of a 1.4 V VSSP, so ad disarms M14 while A is still 73 mV below VB, and the keeper M15 then lifts A over several nanoseconds; the charge it moves into C1 leaves through M1 into VDDD (0.79 uA through M15, 0.63 uA into VDDD, from a copy of the shifters deck with the shifter's nodes saved). B is left 26 mV short in the other half period the same way. M19 and M23 went from 0.8 to 2 um, so that each pull-up stays armed until its node reaches VB. The current is now 0.22 to 0.33 uA at the five corners and the four crossings (shifters bench), the leads are unchanged and the falling-edge lead grew by 1 to 23 ps.

## Rising-edge lead too long

The rising-edge lead, from the high side's arm to the low side's release, is the down shifter, the AOI gate of the input stage and ls_driver's three-stage taper in series: 399 ps at tt and 653 ps at ss_cold (shifters bench), against 300 ps. The down shifter was cut from 376 to 204 ps at ss_cold (a 4 um input NMOS against the body effect, and a 120 fF coupling capacitor). A taper of larger stages for ls_driver (24/12 and 120/50 um) measured 407 ps at tt, no better, and was dropped. Widening M8 for the stress rows (below) loads the taper more, and the whole run now gives 425 ps at tt and 684 ps at ss_cold. The row is listed as pending.

## Detector timing spread

A kit rppd charging a MIM capacitor spreads from 0.81 to 1.21 of nominal over the locked corners, more than the +/-16 % that a 250 to 350 ps window allows, and the trip inverter at VDDD = 1.08 V adds up to 150 ps at ss_cold. The first cut flags correctly at tt, ff_hot and fs_hot and misses the 350 ps events at ss_cold (both detectors) and sf_hot (det_xc). A second cut, with the timer discharged from VDDD towards an NMOS-heavy trip inverter so that ln(VDDD/Vtrip) moves against RC, held the timer core alone to 328 to 391 ps, but the two ways an overlap forms (PDR falling into a high NDR, or NDR rising under a low PDR) then reached the timer with different delays and only tt and ff_hot passed.

Smaller faults met on the way: a sense node of det_dio shared the hold node's net name and flagged constantly; the det_dio reference followed VX through the sense device's gate until a 37 fF MIM held it; a current-pushing down-shift of PDR clamped its latch at VDDD - VT and was replaced by capacitive coupling.

### Where the spread comes from

Timing the pieces of the timer on their own showed that the RC is not the main problem. A bare rppd and MIM reach half swing at 1.19 of nominal at ss_cold and 0.83 at ff_hot, but a timer read by an inverter moves by 1.5 and 0.73, because a minimum inverter at VDDD = 1.08 V needs 100 to 200 mV of overdrive on a slow ramp before its output moves, and that time is itself proportional to RC. Larger trip inverters, stronger charge switches and positive feedback on the timer node shortened the timer but kept those ratios. Any stage built from gates follows the same 1.5 to 0.7 spread, so a fixed threshold cannot come from one of them alone.

### det_dio: two-phase timer inside a stretched run (third cut)

det_dio now times in two equal halves. While the run lasts, t1 charges through R10 (rppd, 29 um) into C10 until the inverter M142-M143 trips, and then t2, precharged to VDDD, discharges through the equal R11 into C12 until the identical inverter M150-M151 trips. The time to charge up to a trip level plus the time to discharge down to the same level is 2 ln 2 RC to first order whatever the level, so the skew of sf_hot against fs_hot no longer moves the threshold. M146 and M152 close positive feedback on the timer nodes once the trip inverters move, and only while the run lasts.

The run is the event or its copy delayed by ten minimum inverters (M100 to M119), and the trip must come before the run ends, so the threshold is the timer less the stretch. The stretch is made of gates, so it grows by about 1.6 at ss_cold and shrinks to 0.7 at ff_hot, and that cancels most of the gate part of the timer. The front end of det_dio also lengthens a 350 ps event more at ss_cold (455 ps at the event node) than at tt (391 ps), which brings ss_cold in line.

The flag is an SR latch (M160 to M167) set by the trip and cleared once the run is over and the hold has passed, with TEST_EN low clearing it too. The hold resistor R12 went from 50 to 20 um: with 50 um the flag of the 350 ps event at ss_cold lasted 1.65 ns (25.50 to 27.15 ns in the detector bench) and was still high when the 250 ps event began at 27 ns, which read as a flagged short event.

Threshold of det_dio, as the shortest flagged event of a width sweep (230 to 370 ps in 10 ps steps, 3 ns apart; the first cut in 20 ps steps up to 400 ps), simulated with the kit's corner models by a width-sweep deck outside sign-off that is not kept in the project, so these two rows cannot be rerun from it:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| first cut | 320 | over 400 | 280 | 340 | 280 |
| third cut | 330 | 330 | 300 | 300 | 300 |

Rows of the detector bench (signoff sim signoff/iwads.toml detector --corner CORNER) with the third cut:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| detector_dio_long | 1 | 1 | 1 | 1 | 1 |
| detector_dio_short | 0 | 0 | 0 | 0 | 0 |
| detector_dio_hold (ps) | 862 | 1301 | 712 | 949 | 971 |
| detector_reference_start (mV) | 117 | 93 | 160 | 131 | 122 |

Under mismatch (signoff sim signoff/iwads.toml detector_events --corner tt --samples 5) all five samples flag the 350 ps event and ignore the 250 ps one. In the whole stage (signoff sim signoff/iwads.toml count, at tt and fs_hot) the count is 0 in a window of normal switching and 5 with five forced overlaps, and both detectors draw 20.1 uA (tt) and 31.0 uA (fs_hot) when enabled. At fs_hot det_dio still counts the five diode events that follow the forced overlaps, as the first cut did.

### det_dio: gate capacitors (fourth cut)

The third cut's MIM timer moved with the passive corner and its ten-stage stretch with the gates. At the five corners the two moved together and cancelled, but with the passives skewed against the transistors they moved apart: at ff with wcs passives the timer took 707 ps against a 193 ps stretch (threshold 440 ps), and at ss with bcs 770 ps against 432 ps, so every event from 180 ps was flagged. ss_cold and ss with bcs share their transistors, so with MIMs the threshold's RC part alone moves by the whole passive spread between them.

The timer capacitors are now gate capacitors, a PMOS on t1 and an NMOS on t2, each 1.1 by 1 um. In inversion 1 um2 gives 12.1, 12.3 and 12.5 fF at ss with bcs, tt and ff with wcs, where a 3 by 3 um MIM gives 12.6, 14.0 and 15.3 fF (ramp runs on the capacitors alone). With the RC part that flat, ten stretch stages over-corrected, so the stretch is two stages, four minimum stages sit between the halves (t1_done to t1_late, which starts t2), and R10 and R11 are 15.5 um. Shortest flagged VX event, from a width sweep in 5 ps steps on commit 2a9c0b0 (events 3 ns apart; the sweep was then folded into `make thresholds`, whose 10 ps table below gives the fourth cut within 5 ps of these at every corner):

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_hot | ss, 2.6 V, -20 C | ff, 2.2 V, 100 C | ff with wcs | ss with bcs |
|---|---|---|---|---|---|---|---|---|---|
| third cut | 290 | 285 | 265 | 275 | 260 | 285 | 265 | 440 | 180 or less |
| fourth cut | 300 | 335 | 265 | 285 | 285 | 335 | 265 | 325 | 275 |

Under mismatch at tt the same sweep with five samples spans 285 to 330 ps for the fourth cut, against 275 to 305 ps for the third cut, and all five flag the 350 ps event of detector_events and ignore the 250 ps one. The flag is held 720 to 1309 ps at the nine corners.

### det_xc: attempts on the same timer

The same timer was tried in det_xc, with its input stage changed as follows. The widths in item 2 are those at the event node for a 350 ps overlap, and the thresholds in item 4 come from the same width sweep.

1. As it is, the high-side input chain (M1 to M4, M28, M29) has its NMOS in the substrate with the source on VSSP, so their body effect makes the NMOS edges the slow ones (hs_high falls through M4 in 127 ps and rises in 65 ps at tt) and leaves them nearly off at ss_cold, where the high-side domain is only 1.0 V wide and det_xc never flags.
2. With M2, M4 and M29 in an isolated p-well on VSSP (an isolbox, as for M6), stronger NOR and PDR inverters and a wider NDR gate, the high-side chain works at ss_cold. With M27 at 0.6 um the PDR-formed overlap measured 324, 409 and 431 ps at ss_cold, tt and sf_hot against 389, 376 and 364 ps for the NDR-formed one, and with M27 at 1 um and 24 fF coupling capacitors 424, 427 and 401 ps at ss_cold, tt and fs_hot against 389, 376 and 399 ps. The two ways still differ by up to 65 ps, in different directions at different corners, and the timer's own threshold in event width (about 366 ps at tt, 430 ps at ss_cold and 316 ps at ff_hot) is not flat without the extra lengthening that det_dio's front end gives at ss_cold, so ss_cold or fs_hot stayed out of the window in every variant.
3. A longer stretch (14 stages) with a longer R (33 um) on top of attempt 2 flagged events of 230 ps at tt and could not find an operating point at ss_cold.
4. An overlap sensed the way det_dio senses VX (a node pulled down through two NMOS gated by pdr_low and NDR against a PMOS load, then det_dio's NOR and timer with R10 and R11 at 22 um), with the isolated p-well, gave thresholds of 370 and 300 ps at tt (PDR-formed and NDR-formed), 290 and 250 ps at ff_hot and 310 and 280 ps at sf_hot, flagged nothing up to 370 ps at ss_cold and missed the PDR-formed overlap at fs_hot.

det_xc keeps its first cut. Its thresholds from the same width sweep are:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| PDR falling into a high NDR | 350 | over 370 | 290 | over 370 | 340 |
| NDR rising under a low PDR | 340 | over 370 | 270 | over 370 | 280 |

and its rows at ss_cold and sf_hot stay missed (detector bench, first cut):

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| detector_xc_long | 1 | 0 | 1 | 0 | 1 |
| detector_xc_hold (ps) | 881 | 0 | 630 | 0 | 851 |

Under mismatch at tt (detector_events, five samples) det_xc misses the PDR-formed 350 ps overlap in all five samples: its threshold for that way is 340 to 360 ps at tt, right at the event.

### Current with TEST_EN low

The detector bench reads the supply current at the detectors' own pins. A rail source's average also carries about 0.5 uA of integration error from the 10 nF rail capacitor, which at first made det_xc's VDDD pin look as if it drew current with TEST_EN low. At the pins, with TEST_EN low, det_dio draws at most 0.17 uA (ff_hot, leakage), and det_xc draws 5.3 to 6.4 uA from VB and up to 0.76 uA from VDDD (sf_hot): its high-side chain follows PDR whatever TEST_EN says, and its MIMs push that edge into a latch held by M9.

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| idet_off_ua | 6.07 | 5.64 | 6.82 | 7.21 | 5.49 |

Three ways to gate the chain were tried in det_xc (detector bench rows through the same corner models):

1. A PMOS header (2 um) between VB and M1, its gate pulled to VB by an rhigh and down to VDDN + |VTP| through cascodes while TEST_EN is high, brought the off current to 0.09 to 0.30 uA, but the header's 0.5 to 0.7 V of drive delayed the PDR-formed overlap, so detector_xc_long failed at tt and fs_hot. A 4 um header with a 2 um M1 still lost that overlap at tt and fs_hot, and an 8 um header with a 3 um M1 kept the flags of the first cut but drew 3.3 to 5.3 uA with TEST_EN low.
2. A footer under M2, switched by a PMOS from that header gate, pumped charge from VB to VSSP through M1, M2 and the footer (the node between M2 and the footer was pushed below VSSP by PDR's own edge), 2.3 to 3.0 uA.
3. A 4 um header driven from an rhigh divider (0.45 of VB, so that its gate drive is 1.2 to 1.4 V without passing 1.65 V) still lost the PDR-formed overlap at tt and drew 3.4 to 4.4 uA with TEST_EN low.

The row detector_off_current stays missed with the first cut.

### Drain-source voltage of det_dio's sense cascode

M3 of det_dio (drain on VX, gate on VDDD, source on sense_source, body on ground) holds the switch node off the sense pair. In the detector bench, where VX overshoots to VB + 0.5 V, its worst drain-source voltage (dio_sense_vds_v) is 2.077 V at tt, 2.079 V at ss_cold, 2.056 V at ff_hot, 2.246 V at sf_hot and 1.799 V at fs_hot. In the IP it is xdio.xm3 under iwads, and the stress bench can hold it to 2.0 V there.

## Cross-conduction detector rebuilt

det_xc now compares each main gate with the middle of its own swing. PDR goes into an NMOS pair against p_mid, which an rhigh divider holds at (VB + VSSP)/2, and NDR into a PMOS pair against n_mid at VDDN/2. Each pair steers its tail current between an idle and an event branch, and each branch is mirrored into a receiver on VDDD, where the event current pulls an output low and the idle current, mirrored once more, pulls it high. The two outputs and TEST_EN_n meet in a NOR (hit), and hit goes into det_dio's two-phase timer and flag latch. A pair switches exactly where its gate crosses the middle of the swing, and a steered current moves the receiver's output as fast in one direction as in the other, so the width of hit follows the overlap in the detector bench's own terms (between the gates' half-swing points) whichever gate forms it.

The PDR pair's loads are PMOS diodes on VB, mirrored down through PMOS cascodes on VDDN, so no device sees more than VB - VDDN. The NDR pair's tail comes from VB, because VDDN is only 1.0 V at 2.2 V and leaves no room for a PMOS pair whose inputs sit at VDDN/2. TEST_EN reaches the VSSP..VB domain through a cascoded pull-down against a 110 kohm rhigh: a clamp gated a threshold below VDDN (a PMOS diode on VDDN) stops en_hv near VDDN, and two inverters make hv_on and dis_hv. With TEST_EN low the tails, both dividers, the PDR mirrors and the receivers' diodes are off, both outputs are held high and hit low, and nothing toggles.

### The replica first

The plan's replica of the stack (PMOS on PDR from VB, PMOS cascode on VDDN, NMOS cascode on VSSP, NMOS on NDR) was built first, with four units of 0.5 um PMOS and 0.3 um NMOS as the replica and one unit held on as the reference. The replica's bottom went into a triode NMOS gated by TEST_EN, and the reference's into one half as wide, so that a comparison of the two voltages trips at half the replica's on current. The sense node reached 60 to 120 mV at the trip and the replica peaked at 96 to 245 uA. Three comparators near ground were run on the detector bench's events at the five corners (ngspice with the kit's corner models, det_xc alone). Widths of the comparator's output in ps, for 350 ps overlaps formed by NDR rising and by PDR falling and the two 250 ps ones:

| Attempt | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| 1: common-gate pair, the sense side a 2x copy of the reference side | 260/320/81/179 | 302/501/0/210 | 241/290/121/179 | 252/327/92/220 | 241/250/0/0 |
| 2: PMOS source followers into a resistor-loaded NMOS pair and a mirrored pair | 249/307/78/177 | 0/180/0/0 | 290/339/181/239 | 260/339/123/228 | 290/319/153/164 |
| 3: PMOS pair into NMOS diodes, mirrored to a rail-to-rail node | 209/310/0/158 | 0/0/0/0 | 328/399/198/299 | 264/400/0/281 | 220/299/0/90 |

The signal is a few tens of mV near ground, and at ss_cold VDDD is 1.08 V with thresholds near 0.51 and 0.53 V (measured at 1 uA/um), so a PMOS input pair over diode loads has about 0.1 V of drain-source left, and every comparator we tried was too slow there: 250 ps overlaps were swallowed or 350 ps ones read anywhere from 180 to 500 ps. Even a perfect comparator would leave the replica only the 40 ps between its 275 and 235 ps widths (the plan's own table). We therefore went the plan's other way.

### Half-swing paths

A first cut of the other way used NOR and NAND gates at half swing in front of the steering pairs. It was given to a reviewer with the specification and the plan (design review, R40 to R50). Its widths of hit were 381/346/281/235 ps at tt and 398/330/292/199 ps at ss_cold (the same four events), 0 to 93 ps apart between the ways: the gates' trip points move with the N/P skew, in opposite directions for a falling PDR and a rising NDR, and their series devices make rise and fall unequal. The pairs against a divider's middle removed the gates altogether. Widths of hit in the second cut, same runs:

| Event | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| 350 ps, NDR rising | 380 | 400 | 369 | 388 | 367 |
| 350 ps, PDR falling | 373 | 387 | 361 | 378 | 362 |
| 250 ps, NDR rising | 269 | 259 | 269 | 294 | 201 |
| 250 ps, PDR falling | 262 | 251 | 261 | 248 | 240 |

### Timer

det_dio's third-cut timer alone (hit pulses of growing width into the timer, 10 ps steps) tripped at 350, 430, 290, 320 and 340 ps at tt, ss_cold, ff_hot, sf_hot and fs_hot: its gates, and not its RC, set that spread. det_xc keeps det_dio's structure with the gate capacitors of det_dio's fourth cut, drops the four delay stages between the halves, and stretches the run by ten stages, which cancel the gates that the timer passes through. With R10 and R11 at 28 um the timer alone trips at 320 to 340 ps at every corner in the same sweep. The flag latch's pull-up on flag_n is 0.3/0.3 um in place of det_dio's 0.15/0.5 um: the weaker one kept the flag high for 1.2 ns at ss_cold, into the detector bench's next event 3 ns later.

### Figures

Shortest flagged overlap in 10 ps steps, on a train of events 8 ns apart (the `thresholds` deck with det_xc alone):

| Way | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| NDR rising under a low PDR | 320 | 330 | 290 | 270 | 340 |
| PDR falling under a high NDR | 330 | 350 | 310 | 310 | 330 |

In the clean-clone CI run on f6b17cc the detector bench meets every det_xc row at the five corners: both 350 ps overlaps flagged, both 250 ps ones ignored, no flag in normal dead times, the flag held 420 to 911 ps, hit low through two normal falling and two rising edges, hv_on within 0.01 mV of VB and en_hv 28 to 98 mV below VSSP 1 ns after TEST_EN rises. With TEST_EN low both detectors draw:

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| idet_off_ua | 0.331 | 0.683 | 0.538 | 0.392 | 0.351 |

The average includes the dividers and the receivers recharging in the first nanoseconds after TEST_EN falls; the static part alone is under 0.1 uA. Under mismatch at tt (detector_events, five samples) every sample flags the PDR-formed 350 ps overlap and ignores both 250 ps ones, but two samples miss the NDR-formed 350 ps overlap, whose nominal threshold at tt is 320 ps. With the receivers' mirrors at 0.5/0.13 um one sample also flagged the PDR-formed 250 ps overlap; at 0.7/0.18 um none does, at the cost of 10 to 20 ps more threshold at ss_cold, and the NDR-formed 350 ps overlap is still missed in two samples.

The same five samples on copies of the thresholds deck (signoff's mismatch headers for detector_events, seeds 1 to 5, det_xc alone) give NDR-formed thresholds of 300, 320, 340, 300 and 350 ps and PDR-formed ones of 290, 320, 310, 290 and 350 ps. Samples 3 and 5 are the two that miss in detector_events. In sample 5, hit is about 35 ps shorter than at the nominal point in both ways. These were tried, each on samples 1, 3 and 5 and the nominal point:

- the receivers' mirrors and diodes at four times the area (1.4/0.36 and 1.6/0.36 um): 40 to 50 ps slower at the nominal point, samples over the same spread;
- the steering pairs at four times the area (2/0.26 um);
- the PMOS diodes and mirrors on VB at four times the area;
- the NOR at four times the area;
- the PMOS cascodes and both tails at twice the area.

Sample 5 stayed at 340 to 430 ps in every one of them. With the kit's mismatch switched off (mm_ok = 0) on the whole front end (M13 to M46), samples 3 and 5 read 310/310 and 320/340 ps; with it off on the NOR, stretch, timer and flag (M47 to M115) they read 330/310 and 360/360 ps. So the spread comes from the front end. Smaller groups could not be told apart this way. Switching mismatch off on M21 and M22 alone, which are off while TEST_EN is high, moved sample 5 to 310/300 ps, so mm_ok = 0 on one device changes the draws of the others. The devices whose mismatch shortens sample 5's hit were not found. That row stays pending.

`make thresholds` (commit dbd876f, four runs at once, 27 runs) gives the shortest flagged event of both detectors in 10 ps steps on trains of events 8 ns apart:

| Detector | Event | tt | ss_cold | ff_hot | sf_hot | fs_hot | ss, 2.6 V, -20 C | ff, 2.2 V, 100 C | ff with wcs | ss with bcs |
|---|---|---|---|---|---|---|---|---|---|---|
| det_dio | VX to -0.6 V | 300 | 340 | 270 | 290 | 290 | 340 | 270 | 330 | 280 |
| det_xc | NDR rising under a low PDR | 320 | 330 | 290 | 270 | 340 | 320 | 310 | 400 | 300 |
| det_xc | PDR falling under a high NDR | 330 | 350 | 310 | 310 | 330 | 340 | 310 | 410 | 330 |

det_xc misses the 350 ps overlaps at ff with wcs passives: its timer resistors are slow there and its ten-stage stretch is fast, the case that det_dio's fourth cut answered with a two-stage stretch.

### Crossings: three attempts

The threshold is the timer's run time less the stretch and less the amount by which hit outlasts the overlap. The copies below put a probe on det_xc's hit, run and trip nodes. At tt the timer runs 651 ps, the stretch adds 299 ps and hit outlasts a long overlap by 20 to 30 ps. Of the 651 ps about 450 ps is R10 and R11 charging the gate capacitors; the rest is gates. The kit's rppd sheet resistance is 234, 260 and 286 ohm at bcs, typ and wcs, 22 % from end to end, so the RC part alone moves the threshold by about 100 ps between ff_hot (bcs) and ff with wcs passives (543 and 649 ps of timer). The five corners pair slow devices with wcs passives and fast devices with bcs, so there the stretch's device dependence cancels most of that. At the crossings the two add. Near the threshold the front end also shortens hit: at ss_cold a 240 ps overlap gives a hit 30 to 54 ps shorter than itself, and a 200 ps one 157 to 250 ps shorter. That holds ss with bcs at 300 to 330 ps, where the timer alone would put it near 210.

Each attempt ran on copies of the `thresholds` deck with det_xc's sizes changed, at the nine corners of `make thresholds` (det_xc alone, signoff's corner headers, one run a case; the copies were not kept). Shortest flagged overlap, NDR-formed / PDR-formed, in ps:

| Attempt | tt | ss_cold | ff_hot | sf_hot | fs_hot | ss, 2.6 V, -20 C | ff, 2.2 V, 100 C | ff with wcs | ss with bcs |
|---|---|---|---|---|---|---|---|---|---|
| design as built: R10 and R11 28 um, ten-stage stretch | 320/330 | 330/350 | 290/310 | 270/310 | 340/330 | 320/340 | 310/310 | 400/410 | 300/330 |
| 1. R10 and R11 21 um, six-stage stretch | 280/290 | 310/340 | 240/260 | 230/290 | 320/310 | 290/320 | 270/270 | 320/330 | 280/320 |
| 1b. the same with 19 um | 250/270 | 290/330 | 220/240 | 210/280 | 300/290 | 260/310 | 250/250 | 280/290 | 280/320 |
| 2. attempt 1 with both tails twice as wide (M14 0.6/1 um, M35 1.6/0.5 um) | 270/260 | 290/280 | 240/240 | 220/240 | 270/260 | 270/280 | 240/240 | 320/320 | 250/250 |
| 2b. the same with 23 um and an eight-stage stretch | 260/260 | 280/270 | 240/240 | 210/230 | 270/250 | 260/270 | 240/240 | 330/330 | 260/260 |
| 3. det_dio's timer (15.5 um, two-stage stretch, four stages between the halves) with the tails of attempt 2 | 360/350 | over 460/460 | 280/280 | 300/320 | 370/350 | 460/460 | 280/280 | 340/340 | 410/400 |
| 3b. the same with 17 um | 390/380 | over 460 | 310/310 | 330/350 | 390/380 | over 460 | 310/300 | 370/370 | 440/430 |

1. A quarter less RC with four stages less stretch keeps the gates about as well cancelled. The spread between ff_hot and ff with wcs passives falls from about 110 to 80 ps. ff with wcs is met, but ff_hot and sf_hot fall under 250 ps for the NDR-formed overlap, so the five corners' rows would fail.
2. Twice the tail current makes the two ways agree within 10 ps at every corner but sf_hot, where the NDR-formed overlap reads 20 ps lower. The range is 220 to 320 ps, 100 ps wide, with ff_hot, sf_hot and ff at 2.2 V under 250. det_xc alone then draws 233 uA from VB and 157 uA from VDDD at tt with TEST_EN high (operating point, PDR high and NDR low), against 128 and 112 uA as built.
3. det_dio's timer halves the RC part (ff_hot to ff with wcs: 60 ps), but its gates are no longer cancelled by the stretch, and the three ss corners read 400 to over 460 ps.

Two errors stay after every attempt. First, the passive spread is about 11 % of the RC part either way of typ. With the RC part near 300 ps that is already plus or minus 33 ps of the 50 ps that the window leaves. Second, the NDR path's width follows the N/P skew. Single 300 ps overlaps, each after one overlap 8 ns before (attempt 2's tails), show where. hit outlasts the overlap by 55 ps at sf_hot and 4 ps at fs_hot for NDR rising, against 35 and 18 ps for PDR falling. In both ways the NOR's slow inputs (n_low and p_low take about 100 ps to cross) move its trip point in time, lengthening hit by about 25 ps at sf_hot and shortening it by about 18 ps at fs_hot. The PDR path's extra PMOS mirror works against that (p_low's low pulse 9 ps longer at sf_hot, 34 ps at fs_hot), and the NDR path's receiver adds to it (32 and 21 ps). The front end also has a memory of several ns: a first-level diode takes 0.3 to 2.6 ns to fall below 0.3 V after its current stops, so a single overlap 8 ns after another reads up to 100 ps differently from the same overlap in the thresholds train. Moving n_low to the top of the NOR's stack, a NOR of twice the width, receivers at twice the width and small bleed currents into the first-level diodes did not bring the NDR way's skew within 20 ps (single-overlap probes at tt, sf_hot and fs_hot).

With an RC timer on this kit the nine corners leave about plus or minus 15 ps for everything but the passives. A time reference that follows neither passives nor devices, such as a delay locked to the 100 MHz period, would remove the first error. It is a new block and was not built. det_xc keeps the design as built, which meets the five corners, and the crossing stays listed in signoff/pending.

### Current when enabled

The steered tails and mirrors of det_xc draw from VB and VDDD whenever TEST_EN is high, so both detectors draw 234, 153, 325, 238 and 196 uA at tt, ss_cold, ff_hot, sf_hot and fs_hot (count bench without forced overlaps, CI run on f6b17cc), against the specification's 300 uA. Two attempts to cut it, each run with the thresholds deck on det_xc alone at the five corners, moved a threshold out of the window: the PDR mirrors at half width with dividers of twice the resistance left the PDR-formed overlap unflagged at ss_cold (over 440 ps) and at 350 to 400 ps elsewhere, and tails with 15 % less current (the PDR tail at L = 1.2 um, the NDR tail at 0.7 um) with R10 and R11 at 27 um gave 370 ps at ss_cold for PDR falling and 250 ps at sf_hot for NDR rising. A third attempt halved the receivers' mirrors and their diodes on VDDD (M27 to M30 and M40 to M43 at 0.35/0.18 and 0.4/0.18 um). det_xc alone then draws 79 uA from VDDD at tt and 114 uA at ff_hot, against 112 and 158 uA (operating point with TEST_EN high), but the slower receivers put the thresholds at 330/350, 390/430, 290/320, 280/360 and 380/370 ps (NDR-formed / PDR-formed at tt, ss_cold, ff_hot, sf_hot and fs_hot, thresholds deck on det_xc alone). The row is listed in signoff/pending.

## Sign-off too slow for CI

The first whole run, with reltol = 1e-4, 5 to 20 ps steps and the detectors in every deck, was on course for about 380 CPU-min (a count run took 16 min, a start-up run 11 min). Steady at tt with reltol = 1e-3 gave the same figures (VOUT within 0.1 mV, dead times within 1 ps) in half the time, so the project runs at reltol = 1e-3 with gear integration. The detectors are off in steady and start-up runs, so those decks simulate output_stage alone and only the count bench carries them.

With MF, det_dio's third cut and the extracted ls_driver and hs_startup, the clean-clone CI run grew from 19 to 43 min on 8 cores. Summed over the runs of `signoff run signoff/iwads.toml`, as the time from each deck's start to its log's end with eight runs at once, ngspice took about 287 min against 121 min before:

| Bench | Runs | Minutes in all | Longest run (min) |
|---|---|---|---|
| count | 10 | 165 | 17.7 |
| steady | 15 | 54 | 3.8 |
| startup | 5 | 37 | 7.8 |
| stress | 5 | 21 | 4.3 |
| shifters | 5 | 5.2 | 1.1 |
| the other block benches | 50 | 5.4 | 0.3 |

On 2 cores that would be about 145 min, past CI's 120 min, so the decks need to be made cheaper before CI moves to a smaller machine. Most of the growth comes from the extraction: a steady run at tt alone (signoff sim signoff/iwads.toml steady --corner tt --at iload=0.06) took 78 s on the first cut, 102 s with MF and every cell from its schematic (--schematic), and 236 s with ls_driver and hs_startup extracted. Magic's netlist of ls_driver holds 142 single-finger devices where the schematic holds 14 multi-finger ones, and every one of them is a PSP evaluation. A netlist of our own with the parallel fingers merged, named as the cell's extracted netlist, is the likely fix; it was tried next (below).

### Own extraction with the fingers merged

`make pex` runs layout/extract.py on each drawn cell, and the configurations name its output as the cells' extracted netlists (`extracted = "build/pex/{cell}.spice"`), which signoff matches to the schematics and simulates in place of its own Magic extraction. The script runs Magic with the kit's tech on the flattened cell, with capacitance and coupling on, and keeps Magic's devices and wiring capacitance. It merges the fingers of each transistor (same model, length, finger width, gate and body, same pair of nets on drain and source) into one device of m equal fingers with the mean junction areas and perimeters, and marks every device pre_layout=0, as signoff's own Magic netlists do. The inner nets (b1, b2, g and n1 of ls_driver; a1, a2, a3, k and lsoff of hs_driver) carry labels on the text layer, so that the extraction keeps the schematic's names, which the benches probe (xhd.k, xld.g).

| Cell | Magic's devices | Merged devices | Wiring (fF) |
|---|---|---|---|
| ls_driver | 142 | 9 | 238.0 |
| hs_startup | 1 | 1 | 4.2 |
| hs_driver | 223 | 17, and 2 isolboxes | 518.3 |

The wiring equals what signoff's Magic extraction reported for the same GDS (509.6 fF for hs_driver before C3 and M23 grew, against Magic's 510 fF). Magic's extraction of the flattened hs_driver gives M6 and MF their bodies on pds, and it finds the isolated p-wells on pds and the n-rings on VB, but it writes no isolbox device; the script adds one per isolbox cell of the GDS, with its size from the n-well outline (70 by 14 um and 26 by 14 um) and its terminals from the nets that Magic finds under its n-ring, its body taps and the substrate ring.

Three failures on the way:

- **Capacitors under 0.01 fF.** Five of them (0.003 to 0.01 fF) stopped the MF race deck at its first time step at ss_cold ("timestep too small"), and the deck ran once they were gone, so the script drops capacitors under 0.01 fF (under 0.03 fF in all).
- **Fingers written as ng.** The first form merged the fingers into one device with ng fingers, as the schematic writes them. With it VOUT at fs_hot and 60 mA read 1.139 V, under the 1.14 V floor, where the same deck with signoff's Magic netlist of ls_driver read 1.151 V. A 200 um NMOS of 20 fingers written with ng = 20 shows the same junction capacitance and the same currents as twenty separate 10 um fingers, but 36 % less gate-drain overlap capacitance (67 fF against 105 fF at 1.2 V on the drain, from ngspice's operating-point values), because the kit's parameters divide the outer fringe per um (cfrw) by ng. Written as m = 20 of one 10 um finger, the device simulates as Magic's twenty fingers do, so the script writes m; the drain capacitance at 1 GHz reads 137.3 fF both ways.
- **pre_layout.** The kit's model shortens the gate overlap (lov) and the charge length (dlq) when pre_layout = 0, the setting for a netlist whose wiring comes from extraction, and signoff's Magic netlists carry it. Without it the gate overlap is counted twice. With m and pre_layout=0 the stage reads VOUT 1.1519 V at fs_hot, 1.2218 V at tt and 1.2553 V at sf_hot (60 mA), against 1.150, 1.220 and 1.254 V in the last clean-clone run that simulated Magic's own ls_driver and hs_startup and hs_driver's schematic.

A steady run (signoff sim signoff/iwads.toml steady --corner tt --at iload=0.02) now takes 78 s with six runs at once, against 236 s for the same run with Magic's finger-by-finger netlists of two cells. `signoff run signoff/hs_driver.toml` passes pex (518.3 fF) and the block row, so the whole-circuit benches simulate hs_driver's layout as well, and its schematic has lost its wire loads. signoff's LVS of hs_driver still cannot run: it extracts the cell with the kit's KLayout deck for its isolboxes, and then refuses the schematic's isolboxes as neither a subcircuit nor a kit device, although the kit defines isolbox among its diodes. The kit's KLayout LVS (`make lvs-hs-driver`) matches and stands in, as before.

### Sign-off time after the own extraction

The clean-clone CI run on the design with all three drivers extracted this way (commit 2497a38) passed in 33 min 30 s on 8 cores, against 43 min before, while other simulations shared the machine for part of it. Summed over the runs of `signoff run signoff/iwads.toml` as before:

| Bench | Runs | Minutes in all | Longest run (min) |
|---|---|---|---|
| count | 10 | 141.4 | 15.2 |
| steady | 15 | 23.1 | 1.7 |
| startup | 5 | 18.6 | 3.9 |
| stress | 5 | 17.6 | 3.6 |
| shifters | 5 | 3.7 | 0.8 |
| the other block benches | 55 | 4.5 | 0.5 |

That is 209 min in all (287 min before). A second clean-clone run of the same design with the machine to itself (commit 3bf330e) took 29 min 36 s for the whole of CI and 186 min of ngspice runs (count 122 min, steady 24, startup 21, stress 12), so about 95 to 105 min on 2 cores, under CI's 120 min with little to spare. Two later clean-clone runs of the same design took 27 min 42 s and 32 min 54 s, so the 30 min aim is met in some runs and not in others, and it stays in the pending list. The count bench now takes two thirds of it. A 200 ns cut of its tt deck took 117 s, 89 s without the test logic's co-simulation and 61 s without the two detectors, where the steady bench simulates 400 ns of the stage alone in about 80 s. The last two count runs started 16 to 17 min into the run and ended at 31 min. Listing count first among the benches did not move them: a second clean-clone run started the runs in the same order, which follows the rows of the locked limits (steady's first), so the benches are listed as before.

### Count bench time step

ngspice sets trtol to 1 for the whole circuit as soon as a deck holds an XSPICE device, and the count bench has three (the two bridges and d_cosim). We ran copies of the tt deck with five forced overlaps through ngspice alone. As it stood it took 79,362 time points (20,324 of them rejected), and with `set xtrtol=7` ahead of `run`, the default that the steady and stress benches run with, it took 43,231. With the three XSPICE devices taken out and the flags left on a 1 fF load, the deck took 43,210 time points, and 79,303 with `.option trtol=1`. So the time that the 200 ns cut above put down to the co-simulation was the lower trtol, and Icarus itself costs next to nothing. Slower bridges (10 ps, 1 ns and 200 ps in place of 1 ps, 100 ps and 50 ps) moved the count by 13 time points, and saving one vector in place of eleven moved it by none.

The two detectors do not change the number of time points much, but they add 117 transistors to the stage's 130 at every iteration. On the new deck at tt with five forced overlaps, ngspice alone took 301 s, 230 s without det_xc, 217 s without det_dio and 135 s without both (the flags tied low), so det_xc is about a quarter of a count run.

The deck now sets xtrtol to 7, saves only SDO, FRAME and the three detector supply currents, and stops at 912 ns (91 cycles, was 95), one cycle after the frame's last bit. A 100 ps maximum step and reltol = 2e-3 each took a further 12 and 20 % of the time points off at tt with the same counts and idet_ua within 0.05 uA, but they loosen the sign-off's accuracy, so they are not used. CPU time of `signoff sim signoff/iwads.toml count --corner CORNER --at forced=F`, with other simulations sharing the machine (two runs of one deck through ngspice alone differed by 11 %):

| Corner | forced | CPU before (s) | s a cycle | CPU after (s) | s a cycle | flags | idet_ua before (uA) | idet_ua after (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 491 | 5.15 | 296 | 3.24 | 0 | 19.958 | 20.076 |
| tt | 5 | 496 | 5.21 | 318 | 3.49 | 5 | 20.646 | 20.766 |
| ss_cold | 0 | 501 | 5.27 | 334 | 3.66 | 0 | 14.734 | 14.718 |
| ss_cold | 5 | 471 | 4.95 | 297 | 3.26 | 5 | 15.544 | 15.534 |
| ff_hot | 0 | 510 | 5.35 | 284 | 3.12 | 0 | 36.623 | 36.528 |
| ff_hot | 5 | 475 | 4.99 | 327 | 3.58 | 5 | 37.379 | 37.289 |

The six runs took 2944 s before and 1857 s after, 37 % less. The counts xc_count and dio_count are the same before and after in each of them (5 and 0 with forced = 5, 0 and 0 without).

At fs_hot, where det_xc's margin is thinnest, the new deck through signoff reads the same counts as the old one through ngspice alone, and idet_ua goes from 26.481 to 26.391 uA without forced overlaps and from 27.246 to 27.166 uA with them (461 and 447 s before, 277 and 274 s after).

The clean-clone CI run on f6b17cc (8 cores, the machine to itself) took 20 min 2 s and 132 CPU-min in all, against the budget of 185. Simulation time per bench, from each run's deck to its log: count 3810 s in ten runs (322 to 422 s each, 3.5 to 4.6 s a simulated cycle), steady 1054 s in 15, startup 685 s in 5, stress 587 s in 10, enfall 370 s in 10, shifters 145 s and enable 145 s in 5 each, power_up 125 s in 15, detector 111 s and detector_events 41 s in 5 each, and the short block benches (ls_latch, hs_latch, mf_race, startup_device) 48 s in 35. The longest run was a count run of 7.0 min. An earlier run on 9fdc359 took 22 min 49 s and 150 CPU-min with the count runs at 4.3 to 4.7 s a cycle.

The clean-clone CI run on a8649f5, the same circuits with only documents changed since 68586ee (18 min 51 s, 122 CPU-min), took 12 min 48 s and 84 CPU-min: count 2191 s in ten runs (204 to 234 s each, 2.2 to 2.6 s a simulated cycle), steady 726 s, startup 534 s, stress 420 s, enfall 210 s, the model 146 s and the routed logic 87 s on two threads. The counts and every row's figure agree with the earlier runs to the printed digits, or within 0.1 ps of diode conduction, 0.1 mV of VOUT, 7 ps of start-up time and 0.01 uA of detector current where the table moved. So the CPU time of the same decks moves by a third from one run to the next on this machine; the budget of 185 CPU-min was met in each run.

The figures moved between those runs because Magic writes the drawn drivers' coupling capacitors in a different order each time. The extracted netlists of two CI runs held the same lines in a different order, and ngspice's figures follow the order of the elements in their last digits. layout/extract.py now writes the capacitors sorted by their nets and value, and two runs of `make pex` give identical netlists. The clean-clone CI run on that change, 35b7334, wrote the same netlists and took 12 min 29 s and 82 CPU-min, with count 2125 s in ten runs (200 to 229 s each, 2.2 to 2.5 s a simulated cycle) and no run over 3.9 min.

### hs_driver's block row on the extracted cell

On its first extraction hs_driver missed its own block row at ss_cold: 153.7 ps against at most 150 ps (`signoff run signoff/hs_driver.toml`), with the first form of the extraction (fingers as ng, no pre_layout). The delay runs from NDR through C3 to K, through the trip inverter (M23) to lsoff, and through MF to PDR. Sizes tried in that extracted deck at ss_cold (hs_driver_delay bench):

| Change | Delay at ss_cold |
|---|---|
| none (C3 22 um, M23 80 um, MF 200 um) | 153.7 ps |
| M23 at 100, 120, 140, 160, 200 um | 149.9, 148.3, 148.5, 150.1, 156.5 ps |
| MF at 240 um | 157.4 ps |
| M23 at 120 um, C3 at 26 um | 134.8 ps |
| M23 at 120 um, C3 at 30 um | 128.0 ps |

A wider M23 loads K as much as it speeds lsoff, and a wider MF loads lsoff; a larger C3 swings K further. C3 went to 26 by 26 um (about 1.0 pF) and M23 to 120 um, and the drawn cell and its extraction followed. With the final form of the extraction (m and pre_layout=0), `signoff run signoff/hs_driver.toml` gives 129.6 ps at ss_cold and 56.3 ps at ff_hot, with DRC clean and the kit's KLayout LVS matching; the same deck with M23 and C3 set back to 80 and 22 um gives 149.3 ps, at the limit. In the stage (signoff sim signoff/iwads.toml mf_race at each corner), the MF race is 63.1 ps at tt, 111.6 ps at ss_cold, 37.8 ps at ff_hot, 46.0 ps at sf_hot and 84.9 ps at fs_hot, and 36.4 to 38.1 ps over the five mismatch samples at ff_hot, all against at least 30 ps and, at ss_cold, at most 150 ps. Steady switching at 60 mA has no cross-conduction at ss_cold (1.1667 V, 41.1 ps of diode conduction, 69.6 %), tt (1.2218 V, 32.4 ps, 71.4 %) and ff_hot (1.2443 V, 27.7 ps, 70.7 %).

The MF race bench now starts K and pds with nodesets, as startup_device already started K: with the .ic on K, which ngspice releases at the first time step, the deck stopped at ss_cold (timestep too small), and with the nodesets it runs and gives the same delay as the runs that did not stop (see the crossings below for pds). The first clean-clone run on this design then stopped startup_device at ss_cold in the same way, although MS holds pds there through its leakage; startup_device and hs_driver_delay now carry the same nodesets, and startup_device reads 2.19, 3.07, 1.66, 2.16 and 2.83 ns at tt, ss_cold, ff_hot, sf_hot and fs_hot. The same run found that the extraction refused the planted fault m9_gate_on_vddn, whose layout leaves the nfb port on a stub of its own; a port that reaches no device is now written open, as drawn, with a printed note.

## Oxide stress at 2.6 V

The stress bench (start-up from rest, ten cycles of steady switching at 60 mA, then EN falling) holds M3's gate-drain voltage to 1.656 V at ff_hot and 1.658 V at sf_hot for 50 ps, against 1.65 V: after the falling edge VX stays below -0.25 V for a little longer than 50 ps before M4 has fully turned on. M4 had doubled to 1200 um with M8 left at 400 um; M8 at 800 um charges the larger gate faster and brought the figure to 1.648 V at ff_hot and 1.646 V at sf_hot (stress bench, exploration configuration), with VOUT at tt unchanged at 1.168 V. At tt the worst is 1.544 V. At ss_cold the figure was 1.864 V, with VX on the low-side diode (the 2.2 V entry above), and is 1.437 V with the second high-side trigger. Start-up and EN falling reach 1.86 to 2.17 V of oxide and 1.97 to 2.26 V of drain-source, as the plan expected; they are reported, not held to the limit.

## Drain-source stress after EN falls

With EN low both drivers hold their switches off, so the coil current that flows when EN falls drives VX a diode drop outside the rails, and the off stack splits VB plus that drop unevenly (for example M2 with PFB near VDDN + |VTP2| and VX at -0.7 V). The stress bench, which drops EN 6 ns into a period, measured 1.97 to 2.26 V of drain-source (2.26 V at sf_hot) and up to 2.17 V of oxide after EN falls. Start-up and EN falling are now held to 2.0 V of drain-source as project rows of the stress bench (stress_startup_drain_source and stress_enfall_drain_source).

Attempt 1 held the low side on while EN is low: cmd_ls became NOT(en AND pwm AND ack), so EN falling acts like a PWM falling edge and the coil current decays through the low side. On a copy of the design (not kept), the stress bench gave 1.71 V at tt and 1.76 V at sf_hot after EN falls, with start-up settling in 96 ns at tt and 108 ns at ss_cold. The change went to a fresh review before it was built, and the review found four serious cases that it leaves open (design review, R19 to R22): EN falling while the valley current is still negative releases the high side into VX above VB + 0.5 V for up to 1.3 ns at 20 mA and 2.6 V; EN falling inside the rising-edge handshake lets MF and the re-armed low side overlap; the level shifter's latch has no defined state at power-up, and with the low side held on an armed high side would shoot through; and re-enabling within about 50 ns releases the low side against up to 170 mA of reverse current. Each needs a block of its own (EN latched while PWM is low, a minimum EN-low time, a power-on reset in the VSSP..VB domain), so the change was not built, and the EN-fall row stays pending with the first cut's figures. Attempts 2 and 3, a stand-in clamp and the kit's Schottky diode on VX, are in the section on start-up above: 1.748 V and 1.880 V after EN falls, neither built.

## Drain-source stress during start-up

The stress bench at sf_hot (signoff sim signoff/iwads.toml stress --corner sf_hot, all three drivers extracted) gives 2.334 V of drain-source during start-up and 2.282 V after EN falls, both across M2, the high side's cascode. Whenever VX sits on the low side's diode, M2 holds PFB near VDDN + |VTP2| (1.6 to 1.8 V) while its drain is at -0.6 to -0.8 V. In steady switching that lasts 13 to 18 ps an edge, under the bench's 50 ps hold. In the first two periods after EN rises it lasts longer on both edges (read from the first form of the extraction, at 2.32 V): 65 and 44 ps on the falling edges at 19.05 and 29.06 ns, where the first coil currents are largest and VX reaches -0.8 V before the low-side latch turns M4 on, and 78 ps on the hard rising edge at 23.17 ns, where the coil current is still positive at the end of the low-side phase and VX stays on the diode until MF and M1 take over. MF itself moved the figure at tt from 2.21 to 2.30 V, because the edges that MS timed before now come sooner, at a higher coil current.

- Attempt 1: M9, the low side's trigger, at 400 um in place of 250 um, to turn M4 on sooner on the falling edges. On a copy of the deck with the first form of the extraction at sf_hot, start-up read 2.323 V against 2.320 V and EN-fall 2.279 V against 2.280 V: the time is spent on the diode before the latch trips, not in its drive. Not kept.
- Attempt 2: a stand-in clamp from ground to VX (an ideal diode of about 0.3 V at these currents, not a part of the design), to size what a Schottky clamp would give. On a copy of the final deck at sf_hot VX stays above -0.26 V, and the figures fall to 1.912 V during start-up and 1.748 V after EN falls, with 1.597 V of oxide.
- Attempt 3: the kit's Schottky diode, schottky_nbl1 with 50 by 40 units, from ground to VX, on the same copy: 2.154 V during start-up (missed) and 1.880 V after EN falls (met), with 1.796 V of oxide on start-up. Each unit has 1.36 kohm in series and 0.87 fF across, so the 2000 units hold about 0.7 ohm and add 1.7 pF to VX, and their forward drop at the first periods' currents of a few hundred mA is still near that of the body diode. Meeting start-up takes several times more units, with their capacitance on VX, where the 2.2 V rising edge has no time to spare, and their leakage at 100 C. A clamp that holds VX above -0.3 V would also blind det_dio, whose threshold is VX below -0.3 V for more than 300 ps, and it is a new block on VX, which needs a fresh review before it is built. It was not built, and both rows stay pending with the figures of the final deck.

## Enable and disable

With EN low both drivers used to hold their switches off (PDR = VB, NDR = 0), so whenever EN fell with current in the coil, VX went a diode drop outside the rails until the current decayed. In steady switching every device stays inside 1.65 V of oxide and 2.0 V of drain-source held 50 ps, but not at those mode changes. The earlier attempts are in the two sections above.

### The cases as benches

The stress bench now takes its windows from the times its deck writes (times.txt), so its EN-fall window follows toff, and a start-up-only run (startup_only = 1, five periods) covers start-up at 20 mA for a fifth of the CPU. It gave the same start-up figures as the full run at all five corners at 20 mA.

The `enfall` bench starts from the analytic operating point as the steady bench does, settles for five cycles, drops EN at one of four points of a period and can raise it again 20, 50 or 100 ns later. At tt five settling cycles give the figures of thirty within 3 mV (60 mA, EN falling 0.3 ns after PWM falls: 2.0414 against 2.0426 V of oxide). The points are 0.3 ns after PWM rises, 0.5 ns before it falls, 0.3 ns after it falls and 0.5 ns before the next rise. `make enfall` runs the five corners, both loads and the four points, then the three re-enable delays at each corner's worst point, one run folder a worker, and prints the table below.

On the design before the change (`make enfall`, 55 runs, 24.6 CPU-min), every corner missed, and the worst of each corner was:

| Corner | EN falling, 60 mA, 0.3 ns after PWM falls (oxide / drain-source, V) | EN falling 0.3 ns after PWM rises, 20 mA | Re-enable after 100 ns, 60 mA |
|---|---|---|---|
| tt | 2.041 / 2.235 | 1.854 / 2.132, VX at VB + 0.56 V | 2.009 / 2.297 |
| ss_cold | 1.958 / 2.268 | 1.771 / 2.143, VB + 0.58 V | 1.901 / 2.267 |
| ff_hot | 2.130 / 2.209 | 1.883 / 2.044, VB + 0.49 V | 2.032 / 2.128 |
| sf_hot | 2.173 / 2.280 | 1.904 / 2.257, VB + 0.51 V | 2.121 / 2.305 |
| fs_hot | 1.887 / 2.096 | 1.733 / 1.831, VB + 0.54 V | 1.814 / 2.100 |

### Sequenced disable

The plan named four schemes. Clamps on VX would have to carry 0.3 A within 0.15 V of a rail, and at 2.6 V the low side itself, fully on, passes -0.25 V above about 150 mA at sf_hot (1.6 ohm for M3 and M4), so a clamp would be larger than the switches. We chose the sequenced disable, because the stage already has the device that keeps VX at ground: the low side.

The input stage gets an EN latch. EN reaches an internal enable ES only while PWM and pwd (PWM delayed by the on-time extension) are both low, so a high phase under way always finishes with its extension, and an enable waits for the next PWM rising edge. cmd_hs is ES and (PWM or pwd), as before with EN. cmd_ls is not (ack and (PWM or clr)), so with ES low the high side is never armed, ack stays low and the low side stays armed. The last falling edge is then an ordinary soft edge at the peak current, the low-side latch turns M4 on, and M4 stays on for as long as EN is low. The coil current decays through the low side, reverses and rings down with COUT, and VX stays within the low side's drop of ground. VOUT is discharged through the coil and undershoots to -0.07 to -0.18 V (`make enfall` below).

clr is a slow copy of EN: an RC (about 60 kohm of rhigh and 216 fF) that discharges after EN falls and recharges in about 0.3 ns when EN rises. It clears the latch, so a PWM held high cannot keep the stage on, and it lets ack alone release the low side, so a high side armed by anything while EN is low (the level shifter's power-up state, a runt of cmd_hs) never meets the low side on. Its delay must exceed the longest high phase with its extension, 7.4 ns at ss_cold and 60 mA.

An ideal stand-in for the latch (the EN edge moved by hand to 1.5 ns after PWM falls) on a copy of the stage with the extracted drivers met 1.65 V and 2.0 V at every corner, with 1.63 V of oxide at sf_hot from the last falling edge, which is an ordinary steady edge. The proposal went to one fresh reviewer with the specification and the plan, and the review found three serious faults and four minor ones (design review, R33 to R39). Three changed the design: the clear (a PWM held high, R33), the release of the low side by ack once EN has been low for a while (an armed high side meeting the held low side, R34), and a power-up run with PWM running (R38).

Two failures on the way, both found by the benches of the change:

- The reviewer's first form of R34's fix, cmd_ls = not (ack and (PWM or not ES)), released the low side at every disable: ES falls at the end of the high phase while ack is still high, because ack falls only after arm has come back through the down shifter. The enable bench read 1110 mV of droop on cmd_ls at tt. Opening the latch only once ack had fallen too (a NOR of PWM, pwd and ack) mended that at tt, but at ss_cold and 60 mA the low phase is short (3.3 ns less the extension) and ack fell too late in it, so the latch never opened and the stage went on switching with EN low (`make enfall` on that form: 1.80 to 1.88 V of oxide and VOUT near 1.0 V after EN fell). The delayed clr in place of ES fixes both: it changes cmd_ls only long after ack has fallen.
- The first enable bench drove PWM from a behavioural source that switched from a pulse to a constant, and ngspice stopped at 172 ns (timestep too small) as the pulse it no longer followed rose. PWM is now one PWL.

The `enable` bench drives the input stage with the level shifter, down shifter and both drivers as loads and reads seven rows at every corner: the high phase under way keeps its length within 0.4 ps when EN falls 0.3 ns into it (at most 20 ps), cmd_ls stays within 36 mV of VDDN over the two PWM rising edges after a disable (at most 100 mV), cmd_hs stays under 5 mV where it must stay low, the first cycle after an enable keeps its length within 1.3 ps, EN falling 40, 20 and 0 ps before a PWM rising edge never leaves arm raised, and with PWM held high EN low turns the high side off 9.9 to 36.4 ns after EN falls (at least 7.5 and at most 50 ns). At the four crossings of `make crossings` the same rows hold (cmd_ls within 39 mV, 9.9 to 36.4 ns).

`make enfall` on the built design (commit 585ea40, 55 runs of 17 to 64 s of ngspice time, seven at once) gives:

| Corner | Load (mA) | EN falls | Re-enable (ns) | Oxide (V) | Drain-source (V) | Oxide, restart (V) | Drain-source, restart (V) | Least VOUT (V) | VX over VB (V) | Least VX (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20 | 0.3 ns after PWM rises | stays low | 1.458 | 1.685 |  |  | -0.171 | 0.103 | -0.453 | 16.9 |
| tt | 20 | 0.5 ns before PWM falls | stays low | 1.458 | 1.682 |  |  | -0.174 | -0.117 | -0.448 | 24.9 |
| tt | 20 | 0.3 ns after PWM falls | stays low | 1.458 | 1.682 |  |  | -0.174 | -0.157 | -0.453 | 17.0 |
| tt | 20 | 0.5 ns before PWM rises | stays low | 1.333 | 1.348 |  |  | -0.174 | -2.013 | -0.033 | 18.3 |
| tt | 60 | 0.3 ns after PWM rises | stays low | 1.513 | 1.762 |  |  | -0.147 | 0.009 | -0.572 | 17.9 |
| tt | 60 | 0.5 ns before PWM falls | stays low | 1.512 | 1.763 |  |  | -0.147 | -0.219 | -0.573 | 17.8 |
| tt | 60 | 0.3 ns after PWM falls | stays low | 1.512 | 1.763 |  |  | -0.147 | -0.258 | -0.572 | 17.8 |
| tt | 60 | 0.5 ns before PWM rises | stays low | 1.376 | 1.437 |  |  | -0.147 | -2.106 | -0.079 | 18.4 |
| tt | 60 | 0.3 ns after PWM rises | 20 | 1.513 | 1.762 | 2.032 | 2.332 | -0.037 | 0.129 | -0.749 | 41.7 |
| tt | 60 | 0.3 ns after PWM rises | 50 | 1.513 | 1.762 | 2.021 | 2.315 | -0.147 | 0.009 | -0.743 | 48.8 |
| tt | 60 | 0.3 ns after PWM rises | 100 | 1.513 | 1.762 | 2.022 | 2.319 | -0.147 | 0.009 | -0.740 | 58.8 |
| ss_cold | 20 | 0.3 ns after PWM rises | stays low | 1.438 | 1.829 |  |  | -0.069 | 0.279 | -0.524 | 17.5 |
| ss_cold | 20 | 0.5 ns before PWM falls | stays low | 1.404 | 1.747 |  |  | -0.109 | -0.112 | -0.523 | 18.6 |
| ss_cold | 20 | 0.3 ns after PWM falls | stays low | 1.403 | 1.751 |  |  | -0.111 | -0.154 | -0.526 | 18.3 |
| ss_cold | 20 | 0.5 ns before PWM rises | stays low | 1.256 | 1.449 |  |  | -0.111 | -1.546 | -0.059 | 18.1 |
| ss_cold | 60 | 0.3 ns after PWM rises | stays low | 1.473 | 1.825 |  |  | -0.098 | -0.005 | -0.625 | 20.7 |
| ss_cold | 60 | 0.5 ns before PWM falls | stays low | 1.434 | 1.824 |  |  | -0.104 | -0.252 | -0.630 | 18.1 |
| ss_cold | 60 | 0.3 ns after PWM falls | stays low | 1.438 | 1.819 |  |  | -0.104 | -0.306 | -0.631 | 24.3 |
| ss_cold | 60 | 0.5 ns before PWM rises | stays low | 1.346 | 1.559 |  |  | -0.104 | -1.811 | -0.149 | 24.7 |
| ss_cold | 20 | 0.3 ns after PWM rises | 20 | 1.438 | 1.829 | 1.879 | 2.232 | 0.125 | 0.588 | -0.681 | 43.4 |
| ss_cold | 20 | 0.3 ns after PWM rises | 50 | 1.438 | 1.829 | 1.889 | 2.251 | -0.111 | 0.279 | -0.691 | 49.9 |
| ss_cold | 20 | 0.3 ns after PWM rises | 100 | 1.438 | 1.829 | 1.887 | 2.246 | -0.111 | 0.279 | -0.688 | 61.4 |
| ff_hot | 20 | 0.3 ns after PWM rises | stays low | 1.579 | 1.683 |  |  | -0.174 | 0.082 | -0.362 | 25.7 |
| ff_hot | 20 | 0.5 ns before PWM falls | stays low | 1.579 | 1.684 |  |  | -0.175 | -0.109 | -0.365 | 19.7 |
| ff_hot | 20 | 0.3 ns after PWM falls | stays low | 1.579 | 1.684 |  |  | -0.175 | -0.137 | -0.365 | 27.5 |
| ff_hot | 20 | 0.5 ns before PWM rises | stays low | 1.437 | 1.354 |  |  | -0.175 | -2.237 | -0.037 | 25.2 |
| ff_hot | 60 | 0.3 ns after PWM rises | stays low | 1.645 | 1.767 |  |  | -0.146 | 0.018 | -0.505 | 22.2 |
| ff_hot | 60 | 0.5 ns before PWM falls | stays low | 1.645 | 1.766 |  |  | -0.146 | -0.185 | -0.505 | 21.8 |
| ff_hot | 60 | 0.3 ns after PWM falls | stays low | 1.645 | 1.767 |  |  | -0.146 | -0.217 | -0.510 | 21.6 |
| ff_hot | 60 | 0.5 ns before PWM rises | stays low | 1.443 | 1.353 |  |  | -0.146 | -2.304 | -0.046 | 21.7 |
| ff_hot | 60 | 0.3 ns after PWM rises | 20 | 1.645 | 1.767 | 2.057 | 2.170 | -0.043 | 0.079 | -0.785 | 42.9 |
| ff_hot | 60 | 0.3 ns after PWM rises | 50 | 1.645 | 1.767 | 2.058 | 2.177 | -0.146 | 0.018 | -0.808 | 50.5 |
| ff_hot | 60 | 0.3 ns after PWM rises | 100 | 1.645 | 1.767 | 2.058 | 2.176 | -0.146 | 0.018 | -0.802 | 63.7 |
| sf_hot | 20 | 0.3 ns after PWM rises | stays low | 1.578 | 1.859 |  |  | -0.160 | 0.103 | -0.413 | 24.2 |
| sf_hot | 20 | 0.5 ns before PWM falls | stays low | 1.578 | 1.714 |  |  | -0.163 | -0.108 | -0.413 | 22.4 |
| sf_hot | 20 | 0.3 ns after PWM falls | stays low | 1.578 | 1.715 |  |  | -0.163 | -0.148 | -0.413 | 22.9 |
| sf_hot | 20 | 0.5 ns before PWM rises | stays low | 1.433 | 1.344 |  |  | -0.163 | -2.185 | -0.033 | 20.6 |
| sf_hot | 60 | 0.3 ns after PWM rises | stays low | 1.643 | 1.801 |  |  | -0.140 | 0.017 | -0.558 | 23.6 |
| sf_hot | 60 | 0.5 ns before PWM falls | stays low | 1.643 | 1.800 |  |  | -0.140 | -0.196 | -0.550 | 27.4 |
| sf_hot | 60 | 0.3 ns after PWM falls | stays low | 1.643 | 1.800 |  |  | -0.140 | -0.235 | -0.555 | 23.2 |
| sf_hot | 60 | 0.5 ns before PWM rises | stays low | 1.460 | 1.402 |  |  | -0.140 | -2.279 | -0.063 | 24.6 |
| sf_hot | 60 | 0.3 ns after PWM rises | 20 | 1.643 | 1.801 | 2.137 | 2.341 | -0.031 | 0.099 | -0.804 | 42.4 |
| sf_hot | 60 | 0.3 ns after PWM rises | 50 | 1.643 | 1.801 | 2.139 | 2.343 | -0.140 | 0.017 | -0.819 | 49.2 |
| sf_hot | 60 | 0.3 ns after PWM rises | 100 | 1.643 | 1.801 | 2.139 | 2.343 | -0.140 | 0.017 | -0.817 | 60.4 |
| fs_hot | 20 | 0.3 ns after PWM rises | stays low | 1.413 | 1.648 |  |  | -0.091 | 0.122 | -0.479 | 19.2 |
| fs_hot | 20 | 0.5 ns before PWM falls | stays low | 1.413 | 1.643 |  |  | -0.109 | -0.146 | -0.482 | 25.2 |
| fs_hot | 20 | 0.3 ns after PWM falls | stays low | 1.411 | 1.644 |  |  | -0.109 | -0.190 | -0.484 | 26.1 |
| fs_hot | 20 | 0.5 ns before PWM rises | stays low | 1.218 | 1.249 |  |  | -0.109 | -1.709 | -0.020 | 29.4 |
| fs_hot | 60 | 0.3 ns after PWM rises | stays low | 1.466 | 1.744 |  |  | -0.095 | -0.002 | -0.587 | 28.5 |
| fs_hot | 60 | 0.5 ns before PWM falls | stays low | 1.465 | 1.740 |  |  | -0.097 | -0.287 | -0.586 | 29.4 |
| fs_hot | 60 | 0.3 ns after PWM falls | stays low | 1.466 | 1.741 |  |  | -0.097 | -0.336 | -0.585 | 27.5 |
| fs_hot | 60 | 0.5 ns before PWM rises | stays low | 1.322 | 1.365 |  |  | -0.097 | -1.849 | -0.125 | 29.9 |
| fs_hot | 60 | 0.3 ns after PWM falls | 20 | 1.466 | 1.741 | 1.833 | 2.127 | 0.023 | 0.191 | -0.643 | 43.3 |
| fs_hot | 60 | 0.3 ns after PWM falls | 50 | 1.466 | 1.741 | 1.825 | 2.114 | -0.097 | -0.013 | -0.644 | 50.7 |
| fs_hot | 60 | 0.3 ns after PWM falls | 100 | 1.466 | 1.741 | 1.826 | 2.115 | -0.097 | -0.014 | -0.641 | 61.2 |

Every EN-fall case is now inside both limits, with the oxide at 1.645 V at ff_hot and 60 mA, the same figure as steady switching there (stress_oxide, 1.646 V), because the last falling edge is a steady one. Drain-source is highest at 20 mA when EN falls early in the high phase (1.859 V at sf_hot, det_dio's sense device at the soft rising edge of that high phase), where VX used to reach VB + 0.5 V. The stage's CI rows sit on the short bench at 0.3 ns into the high phase: at 60 mA with a re-enable after 100 ns, and at 20 mA with EN left low.

A re-enable starts a normal cycle at the next PWM rising edge from whatever the ring has left, and every delay gives the start-up's stress (1.83 to 2.14 V of oxide and 2.11 to 2.34 V of drain-source, the three delays within 20 mV). The reviewer's minimum EN-low time (R35) would make every re-enable a start from rest, which misses by as much, so it was not built.

### Start-up: three attempts

Start-up from rest still misses. In the first periods the valley current is positive, so every rising edge is hard: the low side lets go, VX falls onto the diode and waits there about 200 ps for MF and M1. Even at zero current NDR's fall kicks VX down by about 0.3 V through M4's gate-drain charge for about 100 ps. At 2.6 V (VSSP = 1.4 V) M3's oxide limit needs VX above -0.25 V, and the first peak currents of 0.24 A put the low side's own drop past that. Stand-ins ran on a copy of the stage with the stand-in latch (exploration runs, start-up from rest, 20 and 60 mA, windows from EN rising to the end):

| Attempt | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| 1. the sequenced disable alone, built (stress bench, this design: oxide / drain-source, V) | 2.01 / 2.30 | 1.91 / 2.28 | 2.04 / 2.14 | 2.12 / 2.32 | 1.82 / 2.10 |
| 2. a high phase skipped while the coil current at the PWM rising edge exceeds 20 mA (ideal sense) | 1.65 / 1.97 | 1.75 / 2.14 | 1.84 / 2.01 | 1.84 / 2.05 | 1.60 / 1.89 |
| 3. the on-time limited by a ramp from 0 to a full period over 60 cycles after EN rises (ideal soft start) | 1.68 / 1.78 | 1.72 / 1.98 | 1.66 / 1.78 | 1.69 / 1.86 | 1.52 / 1.76 |

Attempt 2 also stalls: the valley stays positive until VOUT is near 1.2 V, so the stand-in skips every other cycle and VOUT stays between 0.39 and 0.82 V at every corner, which fails the start-up row. Attempt 3 brings drain-source under 2.0 V at every corner and VOUT to its final value, but its many hard edges at small current still hold M3's oxide at 1.66 to 1.72 V for 50 ps at four corners. A soft start of the on-time, built, would therefore meet the drain-source rows; the oxide rows also need the hard edge's dead time under about 50 ps or a second low-side trigger. The start-up and re-enable rows stay in signoff/pending with the built design's figures.

## KLayout runs side by side

A clean-clone CI run failed because signoff built the planted faults m9_gate_on_vddn and weak_m9 side by side, both drew the layout, and the kit's PCell library, which KLayout's autorun loads before any script runs, writes via_stack_code_pre.py into the temporary folder and deletes it. One build lost the file. The Makefile now starts every KLayout run that loads the kit's macros (drawing, pictures and the KLayout LVS) with a fresh TMPDIR of its own, removed afterwards. `make gds-own-tmp`, part of `make test`, draws the cells with a folder named via_stack_code_pre.py in the temporary folder they inherit. Before the change that drawing stopped with the kit's error; now it passes.

## Layout of ls_driver and hs_startup

ls_driver and hs_startup are drawn by the KLayout script `layout/draw_drivers.py` from the kit's PCells, and `make gds` writes their GDS into build/. Every size sits at the top of the script, each structure (a multi-finger device with its straps, a tap ring, a rail) is one function, and each cell is drawn by one function, so a third cell is one more function and one more entry in the script's table of cells. The signoff flow extracts both cells with Magic, and the whole-circuit benches now simulate the extracted netlists in place of the schematics, which have lost their wire loads.

Each device is a single PCell with the schematic's W, L and finger count. Its poly fingers are joined by a contacted poly bar on one side, its sources by Metal1 to the tap ring on the other, and its drains through columns of Via1 to a Metal2 bar across the fingers.

ls_driver has two rows facing each other across a 5 um channel. The PMOS row (M11, M13, M15 and M8) is flipped so that its gate bars face down, and sits in one n-well with an ntap1 ring on VDDN. M9 stands beside M8 in its own n-well, whose ntap1 ring is on n1, 2.6 um from the VDDN ring because wells on different nets need 1.8 um (NW.b1). M8 and M9 have the same 10 um fingers in the same orientation. The NMOS row (M12, M14, M16, and M10 under M9) sits in one ptap1 ring on VSS. Each taper stage has one Metal2 strap from the PMOS gate bar to the NMOS gate bar and one Metal3 strap between the drain bars, and the channel carries cmd, b1, b2 and g on one Metal2 track. n1 runs from M8's drain bar on Metal2 to M9's ring, which also ties M9's source. NDR is a 7.5 um Metal3 strap from M9's drain bar to M10's. VDDN and VSS have 2 um Metal2 over the outer ring sides. hs_startup is MS alone in a ptap1 ring on VSS, with vb and pds on Metal2 and pdr on Metal3.

![ls_driver](layout_ls_driver.png)

![hs_startup](layout_hs_startup.png)

The two pictures are made by `make figures` from the GDS in build/.

| Figure | ls_driver | hs_startup |
|---|---|---|
| area | 2936 um2 | 85 um2 (88 um2 with MS at 8 um) |
| wiring capacitance (extraction, "c") | 238 fF | 4.3 fF |
| block row, tt | 277 ps | 1.520 ns |
| block row, ss_cold | 439 ps | 2.002 ns |
| block row, ff_hot | 197 ps | 1.439 ns |
| block row, limit | at most 500 ps | 1.3 to 4 ns |

The figures come from `signoff run signoff/ls_driver.toml` and `signoff run signoff/hs_startup.toml`, which pass. The ls_driver row is the delay from cmd falling to NDR at half swing, into a kit sg13_lv_nmos of M4's size, with NFB held low (ls_driver_delay bench). Its limit leaves about 14 % over the ss_cold figure, so a layout change that slows the release of the low side shows up. The delay from cmd rising to NDR is 295 ps at tt. The extracted cell is faster than its schematic without wire loads (309 ps and 323 ps at tt) although it carries 238 fF of wiring, since its devices carry the junction areas that Magic measures finger by finger in place of those that the kit's wrapper computes. The hs_startup row is MS pulling the gate of M1 from VB to VB - 0.5 V once M7 arms pds, with M5 and M7 of hs_driver written as kit devices in the deck (ms_pull bench). It reads less than the startup_device bench with the extracted cell (1.954 ns at tt and 1.519 ns at ff_hot), which also carries M6's drain and the rest of hs_driver on PDR and pds.

Most of ls_driver's wiring is on n1 and g. M8's 80 interleaved Metal1 fingers couple n1 to VDDN by 91 fF, and g has 35 fF to VDDN and 17 fF to VSS along M8's gate bar and the channel track, against the 15 fF and 25 fF that the schematic had estimated. With the extracted ls_driver, `signoff sim signoff/iwads.toml ls_latch --corner tt` gives a hold-off margin of 0.371 V and a trip of 0.485 V (0.371 V and 0.486 V on the schematic without wire loads). At ss_cold the trip is 0.312 V, against 0.314 V on the schematic with its wire loads, and it stays pending. At sf_hot the margin is 0.323 V.

The whole stage moves little with both cells extracted. Steady switching at tt and 60 mA (`signoff sim signoff/iwads.toml steady --corner tt --at iload=0.06`) gives 1.1688 V at 71.0 % with no cross-conduction, 32 ps of diode conduction and dead times of 74 ps and 915 ps (888 ps on the schematic). The stress bench holds the oxide to 1.648 V at ff_hot and 1.646 V at sf_hot, as before, and the startup_device bench gives 1.519 ns at ff_hot.

Failures met while the cells were drawn:

- The PCell draws each pin shape a second time on its drawing layer, so the first count of Metal1 strips found twice as many as fingers and the script stopped. Duplicate shapes are now dropped before the strips are counted.
- LVS refused ls_driver's schematic, because its cap_cpara wire loads (25 fF on g, 15 fF on n1) count as ideal elements there. They were removed with their notes.
- DRC found 254 Via2 spacing errors (V2.b1). Via arrays larger than 3 by 3 need 0.29 um between cuts, not 0.22 um. Every via array now uses 0.29 um.
- DRC found 68 contact spacing errors (Cnt.b) at the corners of the tap rings, where the contact rows of two abutting ntap1 or ptap1 PCells came 0.14 um apart. The side taps now stop 0.12 um short of the corners, and plain Activ (with pSD for a ptap1) fills the joint.
- The first cut had 3 um Metal2 drain bars and 246 fF of wiring. Bars of 1.6 um gave 238 fF. The rest is the finger coupling above, which a folded device of this width cannot avoid.

The planted fault ls_driver_gate_contact (in tests/faults) moves M10's gate contact from the g strap onto the NDR strap, and fails LVS of ls_driver. The fault m9_gate_on_vddn now changes the layout as well as the schematic, because the whole-circuit benches simulate the extracted ls_driver. With it, LVS still matches the changed schematic, and the ls_latch bench at tt gives no margin at all, since NDR never rises and the onset measure finds nothing, as it did with the schematic fault alone.

## Layout of hs_driver

hs_driver is drawn by the same script as ls_driver and hs_startup, one more function and one more entry in its table of cells, and `make gds` writes it with them. It holds the schematic with the second trigger: the taper (M11 to M18), M5, M6 and M7, and MF with C3, the reset MR, the keeper (MKP, MKN) and the trip inverter (M23, M24).

The cell keeps ls_driver's plan of two rows facing each other across a channel, here 7 um high. The PMOS row (the taper, M5, MR, MKP and M23) sits in one n-well with an ntap1 ring on VB. The NMOS row holds the taper, M7, MKN and M24, and between them M6 and MF, each in its own isolbox (D1, 70 by 14 um, and D2, 26 by 14 um) with a ptap1 strip on pds at each end of the isolated p-well. MF stands beside M6 with the same 10 um fingers in the same orientation. One ptap1 ring on VSS surrounds the whole NMOS row, isolboxes included. M5 is placed right above M6, so that PDR drops straight down as a 25 um wide Metal3 strap from M5's drain bar to M6's, and spreads as a Metal3 plate over the drain halves of M6 and MF. pds is a second Metal3 plate, from M7's drain bar over the source halves of M6 and MF, so that the discharge of M1's gate sees little metal resistance on its way to M7. The n-rings of both isolboxes reach VB through a Metal3 strap from the PMOS ring and a Metal1 bridge between them. C3 stands right of the rings, with its top plate (TopMetal1) as the ndr port and its bottom plate tied to k through a Metal5 tab.

The NMOS sources sit on VSSP and not on the ring, so VSSP runs on 1.5 um of Metal2 under the source bars of each NMOS group, and drops on Metal3 to a 2 um band below the VSS ring at the end of each group and across the whole width of M7, which sinks the pull-down current. In the channel, the taper chain and arm share one Metal2 track as in ls_driver. lsoff runs from MF's gate to the keeper's gate on a lower Metal2 track, and k runs from MR's drain on Metal3 and on to the trip inverter and C3 on Metal2. The keeper and the trip inverter form a loop, so the return from the trip inverter's output to the keeper's gate has to cross both of their straps, and it does so on Metal4. MKP and MKN have 0.3 um fingers with no room for a via, so their drain via sits beside the finger.

![hs_driver](layout_hs_driver.png)

The picture is made by `make figures` like the other two.

The table holds the figures of the first drawing, with C3 at 22 um and M23 at 80 um, on the schematic; the cell as it stands, extracted, is in the section on the own extraction above.

| Figure | hs_driver |
|---|---|
| area | 8004 um2 (184 by 43.5 um) |
| wiring capacitance (Magic, capacitance only) | 510 fF |
| block row, tt | 92.4 ps |
| block row, ss_cold | 152.5 ps |
| block row, ff_hot | 64.1 ps |
| block row, limit | 30 to 150 ps |

The block row is the delay from NDR falling to PDR crossing VB - 0.3 V, with the driver armed, PFB held low so that only MF pulls PDR down, NDR falling from VDDN in 50 ps through 10 ohm, and PDR loaded by a kit sg13_lv_pmos of M1's size (hs_driver_delay bench). Its figures come from `signoff sim signoff/hs_driver.toml hs_driver_delay --schematic` at each corner, on the schematic with its wire loads, because no extraction of this cell can be simulated (below). At ss_cold the row misses its limit by 2.5 ps. With M5 at 500 um it read 150.0 ps, and the wider M5 adds drain capacitance to PDR.

### Verification

The kit's DRC deck, run by `signoff run signoff/hs_driver.toml`, finds no violation. The rules met on ls_driver (0.29 um between the cuts of large via arrays, side taps short of the ring corners) were already in the script.

At first signoff could neither check nor extract this cell; the own extraction (above) has since replaced Magic's, and what follows is how it stood before. Magic's tech has no buried n-layer, so signoff extracts the cell with the kit's KLayout deck for its LVS, but it does not take the isolbox as a device in the schematic netlist, and its extraction for simulation refuses the isolbox outright. A netlist of our own, which signoff accepts in place of Magic's, would have to hold at least half of the wiring capacitance that Magic finds (510 fF, which signoff reports when it compares such a netlist), and the KLayout deck extracts none. So the whole-circuit benches keep simulating hs_driver's schematic, and signoff/iwads.toml has no layout key for it. The schematic also keeps its wire loads for that reason, and signoff's LVS reports those as ideal elements before it reaches the isolboxes.

The kit's KLayout LVS deck does extract the isolbox, and `make lvs-hs-driver` (part of `make test`) runs it on the GDS against the schematic netlist. It fails unless the deck reports a match. A schematic with M6's gate on arm, or with D2 at 30 um, fails it. The netlist is converted as the deck needs it:

- xschem writes every device as a subcircuit call (XM5 ...) and comments out the top `.subckt` line, while the deck's reader takes only M, C and D cards, so it read an empty schematic at first. The target rewrites the cards and the subcircuit lines.
- The wire loads, which the schematic still had then, were dropped, since nothing draws them.
- The deck connects the buried n-layer of an isolbox to nothing, so the isolbox's n-ring terminal is always a net of its own in the layout, although the ring is on VB. The target gives that terminal a net of its own in the schematic as well. The tie of the two n-rings to VB is therefore not checked by LVS, and can be seen in the picture (the short Metal3 strap from the PMOS ring down to D1).

The layout needed two changes for the deck:

- The deck found no ports, because it reads labels on the text purpose (datatype 25) while Magic reads them on the pin purpose (datatype 2). Every port label is now written on both, in all three cells. ls_driver and hs_startup still pass signoff's DRC, LVS and extraction.
- The ntap1 and ptap1 PCells carry labels ('well' and 'sub!') on the text layer that make the deck extract each tap as a device between its metal and its well, which the schematic does not hold. hs_driver drops those labels from its taps, so that they are plain ties, as signoff treats them in the other cells.

Magic's 510 fF of wiring is far more than the 95 fF of wire loads in the schematic. By net, pds carries about 175 fF (72 fF to PDR across the interleaved fingers of M6 and MF and under the two plates, 50 fF to PFB along M6's gate bar and 25 fF to VSSP) against 15 fF, arm about 95 fF against 30 fF, k about 20 fF against 10 fF, and lsoff about 31 fF against 40 fF. PDR carries about 180 fF as well, mostly to pds and to VB along the fingers of M6 and M5, which is small beside M1's 7 pF. The whole-circuit benches therefore run with less wiring on pds, arm and k than the layout has. With these four figures put in place of the wire loads, the block row at ss_cold reads 153.4 ps.

## Test logic through the stock flow

`make flow` runs flow/run_flow.sh, which takes rtl/test_logic.sv through OpenROAD-flow-scripts from `$FLOW_HOME` on platform ihp-sg13g2 with two threads, reading the SystemVerilog through Yosys's slang front end. The flow's settings are in flow/config.mk and the constraints in flow/constraint.sdc. It repairs at the slow and fast Liberty corners together (slow_1p08V_125C and fast_1p32V_m40C) with 0.1 ns of setup and hold margin. The 5 % derate (set_timing_derate -early 0.95 -late 1.05) sits in the SDC, so every step that repairs or reports reads it. Once the block is routed, the script times it again in OpenSTA from the final netlist and the SPEF that OpenRCX extracted, with one corner loaded at a time, because with both corners loaded at once a clock's latency can mix them.

PWM is clk, at 10 ns. Each flag clocks its own Johnson counter, so xc_flag and dio_flag are clocks as well, each in a group asynchronous to clk. The only paths between the groups are the counters into their two-flop synchronizers and reset_n into the flag counters' clears. We gave the flags the PWM period, since a detector flags at most once a cycle. rst_n only clears the reset synchronizer and is a false path. SDO and FRAME have 2 ns of output delay against clk and a 10 fF load.

The other settings follow the kit's known traps: clock-tree clusters of at most 8 sinks with buffers 100 um apart (the Liberty fanout limit of 8 binds the tree), routing tracks on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5, flow/make_tracks.tcl), a global-routing layer adjustment of 0.3 (flow/fastroute.tcl) and filler cells without decaps. In the first run the pin placer put clk on the right edge, across the via stacks that join the Metal1 rails to the ring, and the detailed router needed 19 iterations and 143 s to clear one Metal3 spacing violation between VDD and clk. The pins are now kept to the top and bottom edges (PLACE_PINS_ARGS), where the ring has no stacks below TopMetal1, and the router is clean after 3 iterations.

| Figure | Value | Limit |
|---|---|---|
| worst setup slack, slow corner (shifter[14] to SDO) | 7.194 ns | at least 0 |
| worst hold slack, fast corner (xc_capture's first to second synchronizer stage) | 0.120 ns | at least 0 |
| violations left by the detailed router | 0 | at most 0 |

The block has 54 flip-flops among 188 cells after synthesis and 4211 um2 of cells after the tree and repair, 34 % of a 149 um square die. A run took 158 to 167 s on 2 threads and gave the same figures each time. The picture below is drawn by `make flow-picture` from the final GDS with the platform's layer properties.

![test_logic routed](logic_flow.png)

## Real-number model

model/iwads_model.sv models the stage, the coil, the output capacitor and the load in real numbers. Every time step it integrates the coil current and VOUT. Between the on-phases VX moves by the coil current into the node's own charge, taken from a table of charge against VX for a fall and for a rise, and the switches and their body diodes conduct by their tables of conductance against gate voltage and current against VX. Each main gate ramps at its driver's slew from a start that the commands and latches set, and a free PDR is pushed by PFB through M1's gate-drain charge (k_miller). The low-side latch fires when VX passes its trip point. The high side fires on the first of M6 (VX past its trip point) and MF (a fixed delay after NDR falls through its midpoint), and MS pulls PDR slowly once the high side is armed. Flags of ideal detectors (an overlap or VX below -0.3 V for 300 ps) feed the logic bench.

The `model` bench (model/characterise.py, a command bench) takes every parameter from block decks that it runs through signoff's header and netlist at its own corner. Its rows sit at tt.

| Parameter | Deck | tt |
|---|---|---|
| charge against VX, both directions | model_node: output_stage with EN low, 100 mA into VX | 1.6 to 7.5 pF |
| conductance against gate, body diodes | model_switch: hs_switch and ls_switch, DC | 0.45 S and 0.49 S at full drive |
| PWM falling to the high side's release, PDR slew | model_timing: the stage with VX forced | 1240 ps, 7.8 V/ns |
| VX at the low-side trip to NDR's start, NDR slew | model_timing | 24.5 ps, 18.5 V/ns |
| PWM rising to the low side's release, arm delay | model_timing | 1019 ps, 603 ps |
| NDR's midpoint to MF's start, PDR slew | model_timing | 46.4 ps, 7.2 V/ns |
| VX at the high-side trip to M6's start, k_miller | model_timing, hs_driver and hs_switch alone | 30.1 ps, 0.34 |
| trip points | ls_latch, hs_latch | 0.485 V, 1.794 V |

A gate's edge is a straight ramp from the point where the gate has moved 30 mV from its level to its midpoint, so that the model's gate passes its midpoint when the deck's does. The bench then runs the steady deck at 60 and 20 mA on transistors and the model at both loads over the same 40 cycles, and measures both with benches/edges.py. The parameters in the table above and the figures below are from the model bench in the clean-clone CI run on commit 1609773.

| Load | DTHL, model | DTHL, transistors | DTLH, model | DTLH, transistors |
|---|---|---|---|---|
| 60 mA | 87.3 ps | 78.0 ps | 90.0 ps | 94.3 ps |
| 20 mA | 104.3 ps | 118.7 ps | 129.1 ps | 151.0 ps |

The worst error, dt_error_pct, is 14.5 % (DTLH at 20 mA). The model puts VOUT at 1.233 V against 1.222 V on transistors, and its 1000-cycle ripple at 60 mA is 3.59 % (transistors: 3.60 % over ten cycles). A known-answer test (tests/test_model.py) runs the model with ideal switches (tests/cases/ideal_switches.params) against the periodic steady state of the coil, capacitor and load under a square VX, computed with matrix exponentials. Both VOUT and ripple agree within 2 %, and a swapped duty or a doubled coil is more than 2 % away.

### Failures on the way

- With gate slews fitted from 25 to 75 % of the swing, MF's and M6's ramps started before NDR had fallen (negative delays). The real PDR holds and then drops fast, so a slew over the whole swing is too slow near the midpoint. The edge is now fitted from its departure to its midpoint.
- The first cut had no push of PFB on PDR and gave DTLH at 20 mA near its 60 mA value. At 20 mA the -52 mA valley lifts VX to VB in about 150 ps, and PFB holds PDR near 2.22 V for about 50 ps (151 ps on transistors against 94 ps at 60 mA). k_miller is taken from the M6 deck, where PFB's rise lifts the armed PDR by 0.35 V before M6 pulls it down.
- Coarse steps ran to their full length, so a command edge waited up to one step. With 10 ps steps the known-answer ripple read 2.2 % high. A step now ends at a command edge, and the ripple agrees within 0.1 %.
- The charge table ends 0.24 V below ground and 0.01 V below VB, and past its ends the node's capacitance fell to its 0.1 pF floor. VX then overshot to -1.4 V at the falling edge (transistors: -0.55 V) and to 2.9 V at the rising edge at 20 mA, where the false overshoot lifted PFB and so stretched DTLH. The charge and diode curves now go on along their end segments. VX stays within -0.75 and 2.56 V, and the model's DTLH at 20 mA went from 140.6 to 129.1 ps (dt_error_pct from 12.2 to 14.5 %).
- Icarus takes about 90 us a step, and 1000 cycles took more than 8 minutes. The tables are resampled onto a uniform grid when they are loaded, and the model takes 50 ps steps whenever one switch is fully on and no gate moves (1 ps otherwise). 1000 cycles now take about 75 s.

### Weakened M9

The planted fault tests/faults/weak_m9.patch enters and draws M9 at 30 um in three fingers. In the clean-clone CI run on commit 1609773 the fault's rerun of the `model_short` bench (the block decks and the model at 60 mA, no transistor runs) read a latch delay of 81.0 ps against 24.5 ps and a model DTHL of 295 ps against 87 ps, so its project row `model_dthl` (at most 150 ps at tt) fails and the fault is caught. The first try at 25 um in 25 fingers broke the drawing, because the 1 um fingers left M9's ring short of the M8 drain bar that ties n1, and signoff refused the extraction.

## Rising edge at 20 mA

At tt the dead time from NDR falling to PDR falling (DTLH) is 94.3 ps at 60 mA and 151.0 ps at 20 mA, the same in each of the last ten cycles of the steady bench. The earlier notes and the model assumed that M6 times the 20 mA edge, because the -52 mA valley lifts VX early. Copies of the steady deck at tt that save the drivers' inner nodes and channel currents (extracted drivers, devices identified by their nets; the copies reproduce both DTLH figures to 0.01 ps) show that MF times the edge at both loads:

- MF fires at the same moment at both loads. lsoff passes its midpoint 37.7 and 38.5 ps after NDR passes VDDN/2, and MF passes 1 mA at 32.5 ps in both. MS has pulled PDR to 2.223 and 2.225 V by then, so PDR starts from the same point.
- M6 never fires first. At 60 mA it passes 1 mA 155 ps after NDR's midpoint, when PDR is already at 1.70 V, and holding it off gives 94.4 ps. At 20 mA VX passes 1.2 V 51 ps after NDR's midpoint and PFB follows through M2, but M6 passes 1 mA only at 118 ps, with PDR at 1.92 V.

The 20 mA edge is later for two reasons of about equal weight:

1. Miller charge through M1's gate (about 30 ps). PFB rises by 1 V while PDR falls, so the pull-downs must remove 3.24 pC from PDR down to its midpoint at 20 mA against 1.70 pC at 60 mA, of which M1's gate supplies 2.13 and 1.08 pC. With M6 held off the 20 mA edge takes 124.6 ps.
2. M6 on the shared pds (about 26 ps). M6's current through the shared M7 lifts pds to 1.616 V at PDR's midpoint (1.512 V at 60 mA, 1.504 V with M6 off), so MF's gate-source voltage drops from 0.877 to 0.786 V and it leaves saturation. MF carries 18.1 mA there against 30.3 mA at 60 mA. With M6 on a pds of its own (a copy of M7), DTLH is 127.3 ps.

So at 20 mA M6 slows the edge it was meant to speed up. The split between the two causes is good to a few ps only, because both copies also move PFB's rest level through M6's gate. The model takes DTLH from the first of MF and M6 and puts the 20 mA figure at 129.1 ps against 151.0 ps (14.5 %, inside the 25 % of dt_error_pct); it has no term for pds rising under M6. Only tt was run. Giving M6 its own M7 was not tried against the latch rows or the other corners.

## Power-up with EN low

Design review R21 asked what the level shifter's latch does when the rails come up with EN low, since it has no DC path and no reset. The `power_up` bench ramps VB, VSSP, VDDN and VDDD together from 0 (100 ns, with the 60 mA load on the coil and capacitor) and reads the highest VOUT and PDR after the ramp. In every run PDR stayed at VB and NDR at 0, so the latch came up disarmed and VOUT stayed under 2.5 mV.

| Run (signoff sim, signoff/iwads.toml and benches/crossings.toml) | Highest VOUT |
|---|---|
| five corners, 100 ns ramp | 0.72 to 1.24 mV |
| five mismatch samples at tt | 0.845 to 0.848 mV |
| the four crossings | 0.70 to 1.26 mV |
| ramps of 10 ns and 1 us at tt, ss_cold and ff_hot | 0.10 to 2.44 mV |

So no power-on reset was built. Since the sequenced disable the low side is held on while EN is low, and an armed high side would meet it, so the clear of the EN latch lets ack alone release the low side (Enable and disable, above). The bench now also runs with PWM running at 50 % while the rails ramp (row power_up_off_pwm), where the EN latch would otherwise hold whatever state it came up in: at tt VOUT stayed at 1.14 mV.

## Crossings of the ranges

`make -j3 crossings` runs each block bench once at four corners that the locked set does not reach: ss at 2.6 V and -20 C, ff at 2.2 V and 100 C, and the passives skewed against the transistors (ff at 2.6 V and 100 C with wcs resistors and capacitors, ss at 2.2 V and -20 C with bcs). The corners sit in benches/crossings.toml, which includes the stage's configuration, so every project row of a bench is judged there. The first run, on the first cut, found MS too fast at ss with 2.6 V and -20 C (1.259 ns against 1.3 ns). MS went from 8 to 7.5 um (1.48 ns there, 1.56 ns at ff_hot and 2.98 ns at ss_cold), and that case is kept as a row of its own configuration, signoff/crossings.toml, which CI runs.

The table below is from the run on the design with MF and det_dio's third cut (hs_driver, the shifters and the detectors from their schematics, ls_driver and hs_startup extracted). A dash is a row met there.

| Row | ss, 2.6 V, -20 C | ff, 2.2 V, 100 C | ff with wcs | ss with bcs |
|---|---|---|---|---|
| ls_latch_trip (at least 0.4 V) | 0.488 V | 0.505 V | 0.659 V | 0.313 V, missed |
| hs_latch margin and trip | - | - | - | - |
| startup_device_time (1.3 to 4 ns) | 1.48 ns | 2.45 ns | 1.58 ns | 2.96 ns |
| mf_race_delay (at least 30 ps) | 68.8 ps | 77.3 ps | 45.5 ps | 141.8 ps |
| shifter_lead_rise (50 to 300 ps) | 400 ps, missed | 379 ps, missed | 275 ps | 656 ps, missed |
| level_shifter_static (at most 1 uA) | 1.42 uA, missed | 0.18 uA | 0.23 uA | 0.43 uA |
| det_xc, 350 ps flagged and 250 ps ignored | long missed | short flagged, and a normal dead time flagged | long missed | long missed |
| det_dio, 350 ps flagged and 250 ps ignored | - | - | long missed | short flagged |
| detector_off_current (at most 1 uA) | 7.73 uA, missed | 5.42 uA, missed | 7.71 uA, missed | 5.04 uA, missed |

The rows that also miss at the locked corners (ls_latch_trip, shifter_lead_rise, det_xc and the off current) miss here for the same reasons. Three cases are new, and their causes were not analysed further. The level shifter draws 1.42 uA late in each half period at ss with 2.6 V, the only corner where VDDD (1.08 V) sits below VDDN (1.20 V). det_xc at ff with 2.2 V and 100 C flags the 250 ps overlap and the normal dead time of its bench, which fits a single-phase timer whose gates are fastest there. det_dio's two halves cancel the trip level but not the ratio of RC to its gate-built stretch, which fits its misses with the passives slow against fast gates (ff with wcs: the 350 ps event is missed) and fast against slow gates (ss with bcs: the 250 ps event is flagged). None of these was mended, and each is listed in signoff/pending with its figure.

det_dio's fourth cut (above) and the longer arming delay of the level shifter mended two of those cases, and both are kept as rows in signoff/crossings.toml: level_shifter_static reads 0.33, 0.22, 0.27 and 0.31 uA at the four crossings, and det_dio flags the 350 ps event and ignores the 250 ps one at all four.

A second run of `make -j4 crossings`, on the drivers extracted by layout/extract.py with C3 at 26 um and M23 at 120 um, repeats the misses above with the same figures within a few ps or mV (ls_latch_trip 0.313 V with bcs passives; shifter_lead_rise 399, 377 and 656 ps; level_shifter_static 1.42 uA; det_xc and det_dio as above; the off current 5.0 to 7.7 uA). It found two benches that stopped: mf_race at ss with bcs passives stopped at its first time step (timestep too small), and hs_latch at ss with 2.6 V and -20 C and at ff with 2.2 V and 100 C tripped while VX was still at 0 V (margins of -0.17 and -0.19 V). hs_latch starts with the driver armed, so MR does not hold K, and the nodeset that had replaced its .ic let the solver start K low, with MF on; it has its .ic back. mf_race starts disarmed with MS left out, so pds floats until M7 arms it; nodesets for K and for pds let every run start. Rerun one bench at a time at each corner (signoff sim benches/crossings.toml and signoff/iwads.toml), the MF race reads 55.2, 65.3, 36.6 and 117.0 ps at the four crossings, and 63.1, 111.6, 37.8, 46.0 and 84.9 ps at tt, ss_cold, ff_hot, sf_hot and fs_hot, the values of the runs that had not stopped; hs_latch reads margins of 0.28, 0.34, 0.36 and 0.27 V at the crossings and 0.27 to 0.40 V at the five corners, and 0.265 to 0.270 V over the five mismatch samples at fs_hot. startup_device reads 1.52, 2.47, 1.67 and 3.04 ns at the crossings.

det_xc was rebuilt since; its thresholds at the crossings and three attempts at the one it still misses are under Cross-conduction detector rebuilt.
