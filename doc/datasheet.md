# IWADS output stage datasheet

IWADS is the output stage of a 100 MHz integrated buck converter on IHP SG13G2. It takes VB = 2.2 to 2.6 V down to 1.2 V at up to 60 mA through a 40 nH coil and a 2 nF output capacitor, from -20 to 100 C. Each switch is a stack of two sg13_lv transistors, and each driver holds its main gate off with a small latch until the switch node has left the other rail. The PWM command therefore needs no dead time, and the dead times follow the coil current by themselves. A second trigger (MF) turns the high side on a fixed delay after the low side's gate has fallen, because at low supply the switch node does not resonate up to the high side's trip in time. Two continuous-time detectors and a small counter make cross-conduction and body-diode conduction countable in production test.

The stage has no voltage loop. PWM sets the duty, and VOUT follows the duty, the load and the losses.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vb | supply | 2.2 to 2.6 V | input supply and high-side source |
| vssp | supply | VB/2 + 0.1 V | high-side drive rail (PDR swings from VSSP to VB); takes in current on average, because the high-side driver returns its gate charge from VB into it, so its source must be able to sink |
| vddn | supply | VB/2 - 0.1 V | low-side drive rail (NDR swings from 0 to VDDN) |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | logic and input rail |
| vss | ground | 0 | |
| pwm | input | VDDD | high turns the high side on; also clocks the test logic |
| en | input | VDDD | low disables the stage at the end of the high phase under way, then holds the high side off (PDR = VB) and the low side on (NDR = VDDN) |
| test_en | input | VDDD | high enables both detectors and releases the test logic from reset |
| vx | output | -0.3 to VB + 0.3 V | switch node, to the coil |
| pdr, ndr | output | | main gates of M1 and M4, brought out for test |
| xc_flag, dio_flag | output | VDDD | detector flags to the test logic |
| sdo, frame | output | VDDD | serial frame of the test logic, FRAME high on its start bit |

The frame of each 64-cycle window is a start bit, the 7-bit cross-conduction count and the 7-bit diode count, MSB first, shifted out on SDO during the next window. Counts saturate at 64.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VB | 2.2 | 2.4 | 2.6 | V |
| temperature | -20 | 27 | 100 | C |
| load current | 0 | | 60 | mA |
| PWM frequency | | 100 | | MHz |
| duty for 1.2 V | | (1.28 V + 3.3 ohm * I) / VB | | |
| coil | | 40 nH, 2.5 ohm (Q = 10 at 100 MHz) | | |
| output capacitor | | 2 nF, 10 mohm | | |

The corners are tt (2.4 V, 27 C, VDDD 1.2 V), ss_cold (2.2 V, -20 C, wcs passives, VDDD 1.08 V), ff_hot (2.6 V, 100 C, bcs passives, VDDD 1.32 V), sf_hot (2.6 V, 100 C, VDDD 1.2 V) and fs_hot (2.2 V, 100 C, VDDD 1.2 V).

Supply connection. The figures assume each supply decoupled right at its pad, as in the bench rails: 10 nF with 10 mohm at each pin, fed through 0.1 ohm, with nothing between that capacitor and the chip. Bond-wire or package inductance between that decoupling and the pads is not covered, and with ordinary bond wires the stage misses its rows at tt. A VSSP source that cannot sink lets VSSP drift up toward VB, which shrinks the high-side gate drive and raises the voltage on M3's gate. The efficiency figures count a rail that takes in power on average as zero input, so they give the power that VSSP takes in no credit.

Power-up order. Bring VDDD up with or before VB, VDDN and VSSP. While VB is up and VDDD is not, the stage can switch by itself with both switches conducting.

## Results at every corner

The figures below are from `signoff run signoff/iwads.toml` as `.ci/run` ran it on a clean clone of commit 35b7334 (12 min 29 s for the whole of CI). Where the table says transistors, hs_driver, ls_driver and hs_startup are simulated from their extracted layouts and the other cells (switches, shifters, input stage, detectors) from their schematics with estimated wire loads. Limits are the specification's, or the project's own where marked.

| Row | tt | ss_cold | ff_hot | sf_hot | fs_hot | Limit | Source |
|---|---|---|---|---|---|---|---|
| cross-conduction per edge, steady switching, 60 mA (ps) | 0 | 0 | 0 | 0 | 0 | at most 20 | transistors |
| cross-conduction per edge, steady switching, 20 mA (ps) | 0 | 0 | 0 | 0 | 0 | at most 20 | transistors |
| diode conduction per cycle, steady switching, 60 mA (ps) | 32.3 | 41.1 | 27.7 | 31.8 | 43.7 | at most 100 | transistors |
| diode conduction per cycle, steady switching, 20 mA (ps) | 25.1 | 36.0 | 14.7 | 20.9 | 35.5 | at most 100 | transistors |
| efficiency at 60 mA (%) | 71.4 | 69.7 | 70.7 | 70.7 | 69.3 | at least 65 at tt, 55 elsewhere | transistors |
| VOUT at 60 mA, nominal duty (V) | 1.223 | 1.169 | 1.246 | 1.257 | 1.153 | 1.164 to 1.236 at tt, 1.14 to 1.26 elsewhere | transistors |
| enable to VOUT within 5 % (ns) | 51.5 | 39.6 | 50.6 | 51.1 | 36.9 | at most 1000 | transistors |
| count in a window of normal switching | 0 | 0 | 0 | 0 | 0 | 0 | transistors with the logic |
| count with five forced 1 ns overlaps | 5 | 5 | 5 | 5 | 5 | 5 | transistors with the logic |
| both detectors enabled, 60 mA (uA) | 234 | 153 | 325 | 238 | 196 | at most 300 (stretch) | transistors, missed at ff_hot |
| both detectors with TEST_EN low (uA) | 0.33 | 0.68 | 0.54 | 0.39 | 0.35 | at most 1 (project) | transistors |
| oxide voltage, steady switching (V) | 1.513 | 1.469 | 1.646 | 1.645 | 1.468 | at most 1.65 (project) | transistors |
| drain-source voltage, steady switching (V) | 1.764 | 1.820 | 1.769 | 1.802 | 1.744 | at most 2.0 (project) | transistors |
| oxide voltage after EN falls, stress bench (V) | 1.512 | 1.442 | 1.646 | 1.644 | 1.467 | at most 1.65 (project) | transistors |
| drain-source voltage after EN falls, stress bench (V) | 1.764 | 1.823 | 1.768 | 1.801 | 1.742 | at most 2.0 (project) | transistors |
| oxide voltage, start-up at 60 mA (V) | 2.012 | 1.909 | 2.039 | 2.124 | 1.817 | at most 1.65 (project) | transistors, missed |
| drain-source voltage, start-up at 60 mA (V) | 2.300 | 2.281 | 2.143 | 2.316 | 2.101 | at most 2.0 (project) | transistors, missed |
| oxide voltage, start-up at 20 mA (V) | 1.973 | 1.883 | 1.982 | 2.075 | 1.781 | at most 1.65 (project) | transistors, missed |
| drain-source voltage, start-up at 20 mA (V) | 2.229 | 2.239 | 2.037 | 2.220 | 2.044 | at most 2.0 (project) | transistors, missed |
| oxide voltage, re-enable after 100 ns (V) | 2.023 | 1.911 | 2.056 | 2.142 | 1.826 | at most 1.65 (project) | transistors, missed |
| drain-source voltage, re-enable after 100 ns (V) | 2.319 | 2.286 | 2.174 | 2.339 | 2.115 | at most 2.0 (project) | transistors, missed |
| highest VOUT at power-up with EN low, all rails ramping together (mV) | 1.10 | 1.32 | 1.34 | 1.19 | 1.23 | at most 50 (project) | transistors |
| the same with PWM running, all rails ramping together (mV) | 1.11 | 1.17 | 1.40 | 1.15 | 1.22 | at most 50 (project) | transistors |
| low-side trip point (V) | 0.485 | 0.312 | 0.660 | 0.643 | 0.399 | at least 0.4 (project) | ls_driver extracted, missed |
| rising-edge lead, arm before release (ps) | 397 | 648 | 272 | 324 | 505 | 50 to 300 (project) | transistors, missed |

The EN-fall rows of the short bench (EN falling 0.3 ns into the high phase at 20 and 60 mA) are in the section on enable and disable.

At tt alone:

| Row | Value | Limit | Source |
|---|---|---|---|
| dead-time error of the model against transistors, 60 and 20 mA | 13.5 % | at most 25 % | model and transistors |
| output ripple at 60 mA, 1000 cycles | 3.60 % | at most 5 % (stretch) | model |
| model's DTHL at 60 mA | 87.3 ps | at most 150 ps (project) | model |
| failed checks of the logic bench around the model | 0 | 0 | Icarus |
| outputs unknown after reset | 0 | 0 | Icarus |
| worst setup slack, slow corner, 5 % derate | 7.19 ns | at least 0 | routed block, OpenSTA |
| worst hold slack, fast corner, 5 % derate | 0.120 ns | at least 0 | routed block, OpenSTA |
| router violations | 0 | 0 | routed block |

The model's dead times against the transistors' in that run:

| Load | DTHL, model | DTHL, transistors | DTLH, model | DTLH, transistors |
|---|---|---|---|---|
| 60 mA | 87.3 ps | 78.0 ps | 91.1 ps | 94.2 ps |
| 20 mA | 104.3 ps | 118.8 ps | 130.5 ps | 150.9 ps |

The full table of every row, with its worst corner, is in the README, and every block row is in `signoff/iwads.toml`.

## Unmet rows

Each of these is listed in `signoff/pending` and was attempted at least three times; the attempts are in the design notes. The best figures are from the run above.

| Row | Best figure | Why |
|---|---|---|
| low-side trip point, at least 0.4 V | 0.312 V at ss_cold, 0.399 V at fs_hot | M9 conducts only well below VDDN - VTP9, and NFB follows VX through M3; M9's well on its source and a wider M9 (400 um) raised the first cut's 0.21 V to 0.35 and 0.37 V, and MF did not move it |
| rising-edge lead, 50 to 300 ps | 272 ps at ff_hot, 647 ps at ss_cold | the down shifter, the input gate and ls_driver's taper in series are too slow at 1.0 V of high-side drive |
| det_xc flags every 350 ps overlap under mismatch | two of five samples at tt miss the overlap formed by NDR rising | the NDR-formed threshold sits at 320 ps at tt, 30 ps under the event; the replica of the stack and a gate-based first cut were tried before the half-swing pairs, and larger receivers, pairs, mirrors or NOR did not narrow the samples' spread (design notes) |
| both detectors enabled, at most 300 uA (stretch) | 325 uA at ff_hot, 153 to 238 uA elsewhere | det_xc's steered tails and mirrors grow at the fast corner; each of three attempts to cut them moved a threshold out of the window |
| oxide and drain-source voltage at start-up, at most 1.65 and 2.0 V | 1.78 to 2.12 V and 2.04 to 2.32 V (60 and 20 mA) | in the first periods the valley current is positive, so every rising edge is hard and VX waits on the low side's diode for MF and M1; at 2.6 V M3's oxide also needs VX above -0.25 V, which the low side's own drop passes above about 150 mA. A stand-in soft start of the on-time met drain-source but not oxide |
| the same after a re-enable 100 ns after a disable | 1.83 to 2.14 V and 2.12 to 2.34 V | the stage starts nearly from rest, as above |

At the crossings of the ranges the level shifter and det_dio are mended and kept as rows of signoff/crossings.toml. det_xc misses the 350 ps overlaps at ff with wcs passives and VDDD at 1.32 V (thresholds 400 and 410 ps), where its timer resistors are slow and its stretch fast, and at ss and fs, -20 C, with VDDD at 1.32 V (ss with VB at 2.2 or 2.6 V, fs with VB at 2.6 V). It is listed after three attempts at the first of these (design notes, Cross-conduction detector rebuilt): the kit's resistors move 22 % between their bcs and wcs corners, and an RC timer that meets this crossing leaves another corner out of the window. No attempt has been made at the second. hs_driver's LVS through signoff stands open with a reason that starts with 'tool:', because signoff refuses the kit's isolbox. The kit's KLayout LVS matches the cell in `make test`.

## Normal operation

Each PWM edge is handled by the latches without a dead-time command. At the falling edge the low side is armed first, the high side is released about 1.24 ns after PWM falls (this includes the on-time extension of the input stage), and the coil's peak current pulls VX down. NDR rises once VX has passed the low-side trip point (0.49 V at tt). At the rising edge the high side is armed, the low side is released once the arm has come back through the down shifter, and MF turns the high side on about 90 ps after NDR has fallen. MF times the rising edge at every load at tt. Where the valley current is strongly negative (light load) VX also rises by itself, but M6 turns on only after MF, and because it shares pds with MF it slows the edge (design notes, Rising edge at 20 mA).

![VX, PDR and NDR over two cycles at tt and 60 mA](datasheet_switching.png)

The dead times shrink as the load rises. A larger peak current moves VX faster at the falling edge, and at light load the strongly negative valley lifts PFB at the rising edge, which holds PDR back through M1's gate-drain charge. Efficiency peaks at 72.1 % near 40 to 50 mA. At 10 mA the nominal duty puts VOUT at 1.32 V, and efficiency drops to 53 %, because the coil current swings to -63 mA every cycle.

![Efficiency and dead times against load at tt](datasheet_load.png)

| Load (mA) | Efficiency (%) | DTHL (ps) | DTLH (ps) |
|---|---|---|---|
| 10 | 52.96 | 134.64 | 169.49 |
| 20 | 66.07 | 118.74 | 151.00 |
| 30 | 70.66 | 105.73 | 121.33 |
| 40 | 72.13 | 94.89 | 98.76 |
| 50 | 72.14 | 85.63 | 95.63 |
| 60 | 71.36 | 77.99 | 94.27 |

These curves and the table come from `make datasheet-plots` on commit 1609773 (transistors at tt, the three drivers from their extracted layouts and the other cells from their schematics), before the EN latch of the input stage, which moved no steady figure by more than 0.02 points of efficiency at tt in the CI run. At 2.2 V the rising edge is partly hard, because MF turns the high side on before VX has resonated up. The duty sweep below (from `make zvs` on the design with MF and the drivers still schematics, in the design notes under Duty sweep at 2.2 V) shows VOUT and diode conduction against duty at ss_cold, fs_hot and tt.

![Duty sweep at 2.2 V and 60 mA](zvs_duty_sweep.png)

## Start-up

From rest (no coil current, VOUT at 0) the stage starts on the enable alone. The low side, held on while EN was low, lets go at the first PWM rising edge, and MF turns the high side on after it, while no reverse current exists. VOUT enters the 5 % band in 51.5 ns on transistors and 43.4 ns in the model, against 1 us allowed. In the first periods the rising edges are hard, and VX spends longer on the low side's diode each cycle than in steady switching.

![Start-up at tt, 60 mA](datasheet_startup.png)

## Enable and disable

EN passes through a latch in the input stage that is open only between high phases. When EN falls, the high phase under way finishes with its on-time extension, the falling edge that follows is an ordinary soft one, and the low side then stays on for as long as EN is low. The coil current decays through the low side and rings with the output capacitor, so VX stays near ground and VOUT is discharged to zero, with an undershoot of up to 0.18 V. If PWM is held high, EN low turns the high side off by itself 9.9 to 36.4 ns after it falls. When EN rises, the stage waits until PWM is low and starts at the next PWM rising edge.

EN falling at any of four points of the period keeps every device inside its limits. The worst of each corner from `make enfall` on commit 585ea40 (transistors, drivers extracted):

| Corner | Oxide (V) | Drain-source (V) | Lowest VOUT (V) |
|---|---|---|---|
| tt | 1.513 | 1.763 | -0.174 |
| ss_cold | 1.473 | 1.829 | -0.111 |
| ff_hot | 1.645 | 1.767 | -0.175 |
| sf_hot | 1.643 | 1.859 | -0.163 |
| fs_hot | 1.466 | 1.744 | -0.109 |

The limits are 1.65 V and 2.0 V held 50 ps. Start-up from rest, and a re-enable 20 to 100 ns after a disable, still exceed them in the first periods (Unmet rows).

## Model

The real-number model (model/iwads_model.sv) carries the records that transistors cannot afford in CI. Its parameters come from block decks run at the same corner. At tt the model puts its dead times within 13.5 % of transistors at 60 and 20 mA. It gives 3.60 % ripple at 60 mA over 1000 cycles in the CI run on commit 35b7334, against 3.60 % on transistors over ten cycles. The load step from 20 to 60 mA is run with the duty of 20 mA held, since the stage has no loop. VOUT falls from 1.30 V to 1.13 V with the resistive drop of the coil and the switches.

![Model against transistors at tt](datasheet_model.png)

![Model: load step and ripple at tt](datasheet_long.png)

## Detectors

det_xc compares PDR and NDR each with the middle of its own swing and times their overlap; det_dio times VX below its own level. Each raises its flag for an event longer than its threshold and holds it at least 300 ps. det_dio's level lies below -0.3 V at tt and ss_cold, so a shallow dip just past -0.3 V can go unflagged there; the table gives its timing for dips to -0.6 V. Each of the five corners' columns has that corner's VDDD (Operating conditions), and each crossing column names its own. Shortest flagged event in 10 ps steps (`make thresholds`, commit dbd876f, trains of events 8 ns apart, detectors on their schematics):

| Event | tt | ss_cold | ff_hot | sf_hot | fs_hot | ss, 2.6 V, -20 C, VDDD 1.08 V | ff, 2.2 V, 100 C, VDDD 1.32 V | ff, 2.6 V, 100 C, wcs passives, VDDD 1.32 V | ss, 2.2 V, -20 C, bcs passives, VDDD 1.08 V |
|---|---|---|---|---|---|---|---|---|---|
| VX to -0.6 V (det_dio, ps) | 300 | 340 | 270 | 290 | 290 | 340 | 270 | 330 | 280 |
| NDR rising under a low PDR (det_xc, ps) | 320 | 330 | 290 | 270 | 340 | 320 | 310 | 400 | 300 |
| PDR falling under a high NDR (det_xc, ps) | 330 | 350 | 310 | 310 | 330 | 340 | 310 | 410 | 330 |

With TEST_EN low neither detector toggles or biases anything, and both draw under 0.7 uA, most of it the recharge of det_xc's dividers in the first nanoseconds. With TEST_EN high det_xc's tails and mirrors draw from VB and VDDD (Results at every corner).

## Test logic

test_logic counts each detector's flags over 64-cycle windows (clocked by PWM) and shifts the frame out in the next window. Its self-checking bench runs in Icarus around the model. It went through the kit's stock OpenROAD flow at a 10 ns clock with the slow and fast corners and a 5 % derate.

![test_logic routed](logic_flow.png)

## Layout

hs_driver, ls_driver and hs_startup are drawn with the kit's PCells and simulated from their extracted layouts. The switches, shifters, input stage and detectors are schematics with estimated wire loads.

| ls_driver | hs_driver | hs_startup |
|---|---|---|
| ![ls_driver](layout_ls_driver.png) | ![hs_driver](layout_hs_driver.png) | ![hs_startup](layout_hs_startup.png) |
