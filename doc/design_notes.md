# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix. Figures come from `signoff sim signoff/iwads.toml BENCH --corner CORNER` runs of the bench named, unless the entry says otherwise.

## VOUT sits at the zero-voltage-switching boundary

The first full runs (steady, tt, 60 mA, with behavioural stand-ins for the shifters) gave VOUT of 1.09 to 1.14 V against the 1.164 V floor. The latches make every rising edge wait until the coil current has turned negative, so at the nominal duty the low side is released with the current near zero and VX rises as a slow LC resonance (about 1 ns), not as a fast charge by a -15 mA valley. Longer high-side on-time did not help by itself: the valley then stays positive, VX dives into the low-side diode until the current reverses, and the next rising edge slips by as much as was gained.

Fix: less charge on VX and an on-time extension. M2 went from 3000 to 1500 um and M3 from 1500 to 450 um (the node charge from 0 to 2.4 V fell from 13 pC to under 7 pC), while M1 stayed at 3000 um for resistance and M4 grew instead of M3 (next entry). The input stage now holds the falling edge of cmd_hs back by an RC delay (rppd and MIM, about 0.8 ns in all), which turns the high side off later and gives back the volt-seconds lost on the rising edge. With the real shifters, steady at tt and 60 mA gave 1.099 V with no extension, 1.170 V with R1 at 14 um, 1.177 V at 20 um, and 1.181 V at 26 um with 160 ps of diode conduction. R1 is 20 um.

## VX below -0.3 V while the low side conducts, at 100 C

The first whole sign-off run (M3 450 um, M4 600 um) gave 218 ps a cycle below -0.3 V at ff_hot and 148 ps at sf_hot, 60 mA. This was not the body diode: the low side's channel (about 2.6 ohm at 27 C and half as much again at 100 C) drops more than 0.3 V at the 140 mA peak, and the same drop would put M3's gate-drain voltage past the 1.65 V oxide limit at 2.6 V. Larger switches load VX, so VOUT at tt falls: 600/1000 um gave 1.163 V, 800/1400 um 1.148 V. M4 alone carries the increase, because it loads VX only through NFB while M3 conducts: with M3 at 450 um and M4 at 1200 um the figure is 38 ps at sf_hot and VOUT at tt is 1.168 V (steady, R1 at 20 um; a longer R1 again ran into rising-edge diode conduction, 160 ps at 23 um with 600/1000 um).

## No zero-voltage switching at 2.2 V and 60 mA

At VB = 2.2 V the nominal duty is 0.672, which leaves about 3.3 ns for the current to fall from its peak. It needs about 4 ns (2 L I / VOUT) to reach zero, so the low side is released with positive current and VX sits on the low-side diode until the current reverses. Exploration runs with stand-in shifters gave 0.53 ns of diode conduction per cycle and VOUT of 1.08 V at ss_cold; the whole sign-off run gives 1.39 ns and 1.107 V at ss_cold, and 229 ps and 1.063 V at fs_hot. det_dio sees it too: the count bench reads 62 diode events in a window of normal switching at ss_cold, and at fs_hot five extra diode events after the five forced overlaps. This is set by the coil, the duty formula and the topology, not by a block: with 40 nH a self-timed release of the low side (a zero-current detector) would be needed to avoid it. The rows are listed as pending with their figures.

## Low-side latch: margin against trip point

The plan's first cut put M9's n-well on VB to raise its threshold. Its hold-off margin came out at 0.5 V at every corner, far above the plan's estimate, because NFB rests near VSSP - VTN3 and M9 only conducts well below VDDN - VTP9; but the trip (NDR at half swing on a slow fall of VX) was only 0.21 V at ss_cold against the 0.4 V target. Moving the n-well to M9's source raised the trip to 0.35 V and left 0.31 to 0.44 V of margin. A wider M9 (400 um) reached 0.37 V, but its gate loads NFB and cost 7 mV of VOUT at tt, so M9 stays at 250 um. Once M4 grew to 1200 um (below), NFB carries more charge and the whole run gives 0.31 V at ss_cold and 0.39 V at fs_hot (0.48 V at tt), with 0.32 to 0.46 V of margin; the trip is listed as pending. Moving the well also removed the VB port that ls_driver had needed.

## High-side trip too late at ss_cold

With M6 in the substrate the body effect (VSB near VSSP) kept VTN6 high: the trip was at 1.87 V (L = 0.3 um) and 1.84 V (L = 0.5 um, 600 um) at ss_cold, against 1.8 V. M6 now sits in an isolated p-well on pds (the kit's isolbox, n-ring on VB), which brought the trip to 1.73 V at ss_cold and left 0.27 to 0.40 V of hold-off margin.

## Start-up device too weak

MS at 2/0.5 um took 8.8 ns at tt to pull PDR from VB to VB - 0.5 V. At 8/0.5 um it takes 1.5 ns at ff_hot and 2.6 ns at ss_cold in the whole run (startup_device bench), inside the 1.3 to 4 ns window.

## Ports added for the substrate

hs_driver and hs_startup have NMOS devices in the substrate (and M6's isolation), which the port lists of the plan left unconnected. Both got a vss port at the end.

## Level shifter did not flip at ss_cold

PMOS clamps gated at VSSP only brought a node down to VSSP + |VTP|, at the latch's trip point in a 1.0 V domain. The clamps are now gated at VDDN with their n-wells on VB, and the full latch was replaced by keepers and strong pull-ups armed by a delayed copy of their own node. Flips then took nanoseconds, because the rising node charged the idle chain's cascode from 0 V, so the chains were shrunk to hold state only and the edges arrive through 54 fF MIM capacitors. An arming delay that was too short left a node 70 mV from the rail, creeping through the keeper for 5 ns (0.8 uA apparent static current); L = 0.8 um fixed it.

## Rising-edge lead too long

The rising-edge lead, from the high side's arm to the low side's release, is the down shifter, the AOI gate of the input stage and ls_driver's three-stage taper in series: 399 ps at tt and 653 ps at ss_cold (shifters bench), against 300 ps. The down shifter was cut from 376 to 204 ps at ss_cold (a 4 um input NMOS against the body effect, and a 120 fF coupling capacitor). A taper of larger stages for ls_driver (24/12 and 120/50 um) measured 407 ps at tt, no better, and was dropped. Widening M8 for the stress rows (below) loads the taper more, and the whole run now gives 425 ps at tt and 684 ps at ss_cold. The row is listed as pending.

## Detector timing spread

A kit rppd charging a MIM capacitor spreads from 0.81 to 1.21 of nominal over the locked corners, more than the +/-16 % that a 250 to 350 ps window allows, and the trip inverter at VDDD = 1.08 V adds up to 150 ps at ss_cold. The first cut flags correctly at tt, ff_hot and fs_hot and misses the 350 ps events at ss_cold (both detectors) and sf_hot (det_xc). A second cut, with the timer discharged from VDDD towards an NMOS-heavy trip inverter so that ln(VDDD/Vtrip) moves against RC, held the timer core alone to 328 to 391 ps, but the two ways an overlap forms (PDR falling into a high NDR, or NDR rising under a low PDR) then reached the timer with different delays and only tt and ff_hot passed. The first cut is kept, and the rows at ss_cold and sf_hot are pending.

Smaller faults met on the way: a sense node of det_dio shared the hold node's net name and flagged constantly; the det_dio reference followed VX through the sense device's gate until a 37 fF MIM held it; a current-pushing down-shift of PDR clamped its latch at VDDD - VT and was replaced by capacitive coupling.

## Sign-off too slow for CI

The first whole run, with reltol = 1e-4, 5 to 20 ps steps and the detectors in every deck, was on course for about 380 CPU-min (a count run took 16 min, a start-up run 11 min). Steady at tt with reltol = 1e-3 gave the same figures (VOUT within 0.1 mV, dead times within 1 ps) in half the time, so the project runs at reltol = 1e-3 with gear integration. The detectors are off in steady and start-up runs, so those decks simulate output_stage alone and only the count bench carries them.

## Oxide stress at 2.6 V

The stress bench (start-up from rest, ten cycles of steady switching at 60 mA, then EN falling) holds M3's gate-drain voltage to 1.656 V at ff_hot and 1.658 V at sf_hot for 50 ps, against 1.65 V: after the falling edge VX stays below -0.25 V for a little longer than 50 ps before M4 has fully turned on. M4 had doubled to 1200 um with M8 left at 400 um; M8 at 800 um charges the larger gate faster and brought the figure to 1.648 V at ff_hot and 1.646 V at sf_hot (stress bench, exploration configuration), with VOUT at tt unchanged at 1.168 V. At tt the worst is 1.544 V. At ss_cold the figure is 1.864 V, with VX on the low-side diode (the 2.2 V entry above). Start-up and EN falling reach 1.86 to 2.17 V of oxide and 1.97 to 2.26 V of drain-source, as the plan expected; they are reported, not held to the limit. The steady rows are pending at ss_cold.

## Drain-source stress after EN falls

With EN low both drivers hold their switches off, so the coil current that flows when EN falls drives VX a diode drop outside the rails, and the off stack splits VB plus that drop unevenly (for example M2 with PFB near VDDN + |VTP2| and VX at -0.7 V). The stress bench, which drops EN 6 ns into a period, measured 1.97 to 2.26 V of drain-source (2.26 V at sf_hot) and up to 2.17 V of oxide after EN falls. Start-up and EN falling are now held to 2.0 V of drain-source as project rows of the stress bench (stress_startup_drain_source and stress_enfall_drain_source).

Attempt 1 held the low side on while EN is low: cmd_ls became NOT(en AND pwm AND ack), so EN falling acts like a PWM falling edge and the coil current decays through the low side. On a copy of the design (not kept), the stress bench gave 1.71 V at tt and 1.76 V at sf_hot after EN falls, with start-up settling in 96 ns at tt and 108 ns at ss_cold. The change went to a fresh review before it was built, and the review found four serious cases that it leaves open (design review, R19 to R22): EN falling while the valley current is still negative releases the high side into VX above VB + 0.5 V for up to 1.3 ns at 20 mA and 2.6 V; EN falling inside the rising-edge handshake lets MF and the re-armed low side overlap; the level shifter's latch has no defined state at power-up, and with the low side held on an armed high side would shoot through; and re-enabling within about 50 ns releases the low side against up to 170 mA of reverse current. Each needs a block of its own (EN latched while PWM is low, a minimum EN-low time, a power-on reset in the VSSP..VB domain), so the change was not built, and the EN-fall row stays pending with the first cut's figures.

## Layout of ls_driver and hs_startup

ls_driver and hs_startup are drawn by the KLayout script `layout/draw_drivers.py` from the kit's PCells, and `make gds` writes their GDS into build/. Every size sits at the top of the script, each structure (a multi-finger device with its straps, a tap ring, a rail) is one function, and each cell is drawn by one function, so a third cell is one more function and one more entry in the script's table of cells. The signoff flow extracts both cells with Magic, and the whole-circuit benches now simulate the extracted netlists in place of the schematics, which have lost their wire loads.

Each device is a single PCell with the schematic's W, L and finger count. Its poly fingers are joined by a contacted poly bar on one side, its sources by Metal1 to the tap ring on the other, and its drains through columns of Via1 to a Metal2 bar across the fingers.

ls_driver has two rows facing each other across a 5 um channel. The PMOS row (M11, M13, M15 and M8) is flipped so that its gate bars face down, and sits in one n-well with an ntap1 ring on VDDN. M9 stands beside M8 in its own n-well, whose ntap1 ring is on n1, 2.6 um from the VDDN ring because wells on different nets need 1.8 um (NW.b1). M8 and M9 have the same 10 um fingers in the same orientation. The NMOS row (M12, M14, M16, and M10 under M9) sits in one ptap1 ring on VSS. Each taper stage has one Metal2 strap from the PMOS gate bar to the NMOS gate bar and one Metal3 strap between the drain bars, and the channel carries cmd, b1, b2 and g on one Metal2 track. n1 runs from M8's drain bar on Metal2 to M9's ring, which also ties M9's source. NDR is a 7.5 um Metal3 strap from M9's drain bar to M10's. VDDN and VSS have 2 um Metal2 over the outer ring sides. hs_startup is MS alone in a ptap1 ring on VSS, with vb and pds on Metal2 and pdr on Metal3.

![ls_driver](layout_ls_driver.png)

![hs_startup](layout_hs_startup.png)

The two pictures are made by `make figures` from the GDS in build/.

| Figure | ls_driver | hs_startup |
|---|---|---|
| area | 2936 um2 | 88 um2 |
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

Signoff cannot check or extract this cell. Magic's tech has no buried n-layer, so signoff extracts the cell with the kit's KLayout deck for its LVS, but it does not take the isolbox as a device in the schematic netlist, and its extraction for simulation refuses the isolbox outright. A netlist of our own, which signoff accepts in place of Magic's, would have to hold at least half of the wiring capacitance that Magic finds (510 fF, which signoff reports when it compares such a netlist), and the KLayout deck extracts none. So the whole-circuit benches keep simulating hs_driver's schematic, and signoff/iwads.toml has no layout key for it. The schematic also keeps its wire loads for that reason, and signoff's LVS reports those as ideal elements before it reaches the isolboxes.

The kit's KLayout LVS deck does extract the isolbox, and `make lvs-hs-driver` (part of `make test`) runs it on the GDS against the schematic netlist. It fails unless the deck reports a match. A schematic with M6's gate on arm, or with D2 at 30 um, fails it. The netlist is converted as the deck needs it:

- xschem writes every device as a subcircuit call (XM5 ...) and comments out the top `.subckt` line, while the deck's reader takes only M, C and D cards, so it read an empty schematic at first. The target rewrites the cards and the subcircuit lines.
- The wire loads are dropped, since nothing draws them.
- The deck connects the buried n-layer of an isolbox to nothing, so the isolbox's n-ring terminal is always a net of its own in the layout, although the ring is on VB. The target gives that terminal a net of its own in the schematic as well. The tie of the two n-rings to VB is therefore not checked by LVS, and can be seen in the picture (the short Metal3 strap from the PMOS ring down to D1).

The layout needed two changes for the deck:

- The deck found no ports, because it reads labels on the text purpose (datatype 25) while Magic reads them on the pin purpose (datatype 2). Every port label is now written on both, in all three cells. ls_driver and hs_startup still pass signoff's DRC, LVS and extraction.
- The ntap1 and ptap1 PCells carry labels ('well' and 'sub!') on the text layer that make the deck extract each tap as a device between its metal and its well, which the schematic does not hold. hs_driver drops those labels from its taps, so that they are plain ties, as signoff treats them in the other cells.

Magic's 510 fF of wiring is far more than the 95 fF of wire loads in the schematic. By net, pds carries about 175 fF (72 fF to PDR across the interleaved fingers of M6 and MF and under the two plates, 50 fF to PFB along M6's gate bar and 25 fF to VSSP) against 15 fF, arm about 95 fF against 30 fF, k about 20 fF against 10 fF, and lsoff about 31 fF against 40 fF. PDR carries about 180 fF as well, mostly to pds and to VB along the fingers of M6 and M5, which is small beside M1's 7 pF. The whole-circuit benches therefore run with less wiring on pds, arm and k than the layout has. With these four figures put in place of the wire loads, the block row at ss_cold reads 153.4 ps.
