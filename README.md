# IWADS

IWADS is the output stage of a 100 MHz integrated buck converter on IHP SG13G2. It steps VB = 2.2 to 2.6 V down to 1.2 V at up to 60 mA, from -20 to 100 C, through bench models of a 40 nH coil (2.5 ohm, Q = 10 at 100 MHz) and a 2 nF output capacitor. Each switch is a stack of two sg13_lv transistors, and each driver holds its main gate off with a small latch until the switch node has left the other rail, so the PWM command needs no dead time and the dead times follow the coil current by themselves (after "High speed DC-DC dead time architecture", section 2). Two continuous-time detectors and a small SystemVerilog counter make the dead-time behaviour testable in production.

```
 VDDD domain                   VSSP..VB domain                         power stage
 PWM --+-> input_stage --cmd_hs--> level_shifter --> hs_driver --PDR--> hs_switch (M1 main, M2 cascode)
 EN  --+      |    ^                                  ^  |  |                |  PFB
              |    +--ack---- down_shifter <--arm-----+  |  pds-hs_startup   |
              |                                   PFB ---+                   VX -- 40 nH, 2.5 ohm -- VOUT (2 nF, load)
              +--cmd_ls-------------------------> ls_driver --NDR--> ls_switch (M3 cascode, M4 main)
                                                  ^                          |  NFB
                                       NFB -------+
 TEST_EN --> det_xc (PDR, NDR) --xc_flag--+
             det_dio (VX) ------dio_flag--+--> test_logic (SystemVerilog) --> SDO, FRAME
```

EN acts only between high phases. A disable lets the high phase under way finish with its on-time extension and then holds the low side on, so the coil current rings down through it and VX stays near ground; with PWM held high, EN low turns the high side off by itself 10 to 36 ns after it falls. An enable waits for the next PWM rising edge.

## Results

The IWADS output stage datasheet, in `doc/`, gives the results at every corner, the curves and the unmet rows. The table below is `spec/table.md` of `signoff run signoff/iwads.toml` as `.ci/run` ran it on a clean clone of commit 35b7334 (12 min 29 s and 82 CPU-min for the whole of CI on 8 cores, with the machine to itself; the same circuits ran in 18 min 51 s and 122 CPU-min on 68586ee). Since 35b7334 the extracted drivers' netlists are the same in every run, so a rerun reproduces this table: the run on d1cd0a7, which only moves a number parser of the datasheet plots into a shared helper, printed it again line for line (11 min 36 s). The later commits change only the documents. The three drawn drivers (hs_driver, ls_driver, hs_startup) are simulated from their layouts, extracted by `make pex` (Magic's devices with the fingers of each transistor merged, and Magic's wiring capacitance), and the other leaf cells from their schematics, which is why signoff writes 'met on the schematic' (it does so when any cell of a bench comes from a schematic). Worst is the worst corner's figure, and the rows missed there are listed with their figures and reasons in `signoff/pending`.

At tt and 60 mA the stage converts at 71.4 % to 1.223 V with no cross-conduction, 32 ps of diode conduction a cycle in steady switching and dead times of 78 ps (high to low) and 94 ps (low to high, timed by MF). Over the five corners VOUT stays between 1.153 V (fs_hot) and 1.257 V (sf_hot) and diode conduction in steady switching under 44 ps. The stage settles from rest in at most 52 ns, and the test logic reads five of five forced overlaps and nothing in normal switching. When EN falls at any point of the period every device stays inside 1.65 V of oxide and 2.0 V of drain-source held 50 ps (1.645 V and 1.859 V at worst); start-up from rest and a re-enable still exceed both in the first periods. Both detectors flag their 350 ps events and ignore their 250 ps ones at every corner, and draw under 0.7 uA with TEST_EN low; enabled they draw 153 to 325 uA, over the 300 uA stretch limit at ff_hot. The real-number model puts its dead times within 13.5 % of the transistors' at 60 and 20 mA and its ripple at 3.60 %. The logic bench around the model and the reset test find no failure and no unknown output, and the routed logic has 7.19 ns of setup slack at the slow corner, 0.12 ns of hold slack at the fast corner and no router violation. All three planted faults of the stage's configuration (M9's gate on VDDN, a weakened M9 and a 63-cycle window) are caught, and so is the layout fault of ls_driver.

The three drawn cells have their own configurations: `signoff/ls_driver.toml` and `signoff/hs_startup.toml` pass DRC, LVS, extraction and their block rows at tt, ss_cold and ff_hot; `signoff/hs_driver.toml` passes DRC, extraction and its block row (129.6 ps at ss_cold against at most 150 ps), while its LVS stands open with a reason that starts with 'tool:' and the kit's KLayout LVS (`make lvs-hs-driver`, part of `make test`) matches it. `signoff/crossings.toml` keeps the crossing cases that were mended.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cross-conduction per edge, worst edge | at most 20 | 0 | ps | tt iload=0.06 | 0 | 0 | met on the schematic |
| cross-conduction per edge under mismatch, 60 mA | at most 20 | 0 | ps | tt iload=0.06 sample 1 | 0 | 0 | met on the schematic |
| body-diode conduction per cycle, worst cycle | at most 100 | 43.74 | ps | fs_hot iload=0.06 | 14.72 | 43.74 | met on the schematic |
| efficiency at 60 mA, typical | at least 65 | 71.376 | % | tt iload=0.06 | 71.376 | 71.376 | met on the schematic |
| efficiency at 60 mA | at least 55 | 69.26 | % | fs_hot iload=0.06 | 69.26 | 71.376 | met on the schematic |
| output voltage at 60 mA with the nominal duty, typical | at least 1.164, at most 1.236 | 1.2233 | V | tt iload=0.06 | 1.2233 | 1.2233 | met on the schematic |
| output voltage at 60 mA with the nominal duty | at least 1.14, at most 1.26 | 1.2568 | V | sf_hot iload=0.06 | 1.153 | 1.2568 | met on the schematic |
| enable to VOUT within 5 percent of its final value | at most 1000 | 51.465 | ns | tt | 36.877 | 51.465 | met on the schematic |
| flags counted in a 64-cycle window of normal switching at 60 mA | at most 0 | 0 |  | tt forced=0 | 0 | 0 | met on the schematic |
| cross-conduction count of a window with five forced 1 ns overlaps | at least 5, at most 5 | 5 |  | tt forced=5 | 5 | 5 | met on the schematic |
| worst dead-time error of the model against transistors | at most 25 | 13.5 | % | tt | 13.5 | 13.5 | met on the schematic |
| output ripple at 60 mA on the model, half peak-to-peak over VOUT | at most 5 | 3.6 | % | tt | 3.6 | 3.6 | met on the schematic (stretch) |
| supply current of both detectors when enabled, normal switching at 60 mA | at most 300 | 325.11 | uA | ff_hot forced=0 | 152.73 | 325.11 | missed on the schematic (stretch) |
| failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5 percent derate | at least 0 | 7.1944 | ns | tt | 7.1944 | 7.1944 | met |
| worst hold slack, fast corner, 5 percent derate | at least 0 | 0.1199 | ns | tt | 0.1199 | 0.1199 | met |
| violations left by the router | at most 0 | 0 |  | tt | 0 | 0 | met |
| M1 and M4 both conducting over the first 20 cycles after EN rises, from K's start state | at most 20 | 0 | ps | tt | 0 | 0 | met on the schematic |
| low-side hold-off margin, NFB at rest above the level where M9 conducts | at least 0.1 | 0.32269 | V | sf_hot | 0.32269 | 0.45091 | met on the schematic |
| low-side hold-off margin under mismatch at the corner with the least | at least 0.1 | 0.3188 | V | sf_hot sample 4 | 0.3188 | 0.32591 | met on the schematic |
| VX at which NDR reaches half swing on a slow fall | at least 0.4 | 0.31249 | V | ss_cold | 0.31249 | 0.66018 | missed on the schematic |
| high-side hold-off margin, PFB at rest below the level where M6 conducts | at least 0.1 | 0.26627 | V | fs_hot | 0.26627 | 0.39649 | met on the schematic |
| high-side hold-off margin under mismatch at the corner with the least | at least 0.1 | 0.26478 | V | fs_hot sample 4 | 0.26478 | 0.26974 | met on the schematic |
| VB less the VX at which PDR reaches half swing on a slow rise | at least 0.4 | 0.46009 | V | ss_cold | 0.46009 | 0.73386 | met on the schematic |
| MS alone takes PDR from VB to VB - 0.5 V | at least 1.3, at most 4 | 1.6559 | ns | ff_hot | 1.6559 | 3.0667 | met on the schematic |
| NDR falling through 0.25 V to PDR falling through VB - 0.3 V by MF | at least 30 | 37.798 | ps | ff_hot | 37.798 | 111.64 | met on the schematic |
| MF brings the high side on soon after M4 is off | at most 150 | 111.64 | ps | ss_cold | 111.64 | 111.64 | met on the schematic |
| NDR falling through 0.25 V to PDR falling through VB - 0.3 V by MF, under mismatch | at least 30 | 36.448 | ps | ff_hot sample 1 | 36.448 | 38.135 | met on the schematic |
| high side armed before the low side is released, rising PWM edge | at least 50, at most 300 | 648.47 | ps | ss_cold | 272.06 | 648.47 | missed on the schematic |
| low side armed before the high side is released, falling PWM edge | at least 50 | 628.69 | ps | ff_hot | 628.69 | 1456.7 | met on the schematic |
| down_shifter current from VB and VDDN at 100 MHz | at most 50 | 14.535 | uA | ff_hot | 11.292 | 14.535 | met on the schematic |
| level_shifter current from VB and VDDD late in each half period | at most 1 | 0.31099 | uA | ss_cold | 0.23611 | 0.31099 | met on the schematic |
| det_xc flags 350 ps overlaps formed by either gate | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| det_xc ignores 250 ps overlaps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| det_dio flags 350 ps with VX below -0.3 V | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| det_dio ignores 250 ps with VX below -0.3 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| det_xc flag high time after a long overlap | at least 300 | 420 | ps | ff_hot | 420 | 911.25 | met on the schematic |
| det_dio flag high time after a long event | at least 300 | 714.05 | ps | ff_hot | 714.05 | 1308.8 | met on the schematic |
| no det_xc flag in normal dead times | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| no det_dio flag on an 80 ps dip to -0.45 V | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| supply current of both detectors with TEST_EN low, normal switching | at most 1 | 0.6829 | uA | ss_cold | 0.33129 | 0.6829 | met on the schematic |
| det_xc overlap node high through two normal falling and two rising edges | at most 10 | 0 | ps | tt | 0 | 0 | met on the schematic |
| det_xc VSSP..VB enable within 0.1 V of VB 1 ns after TEST_EN rises | at most 100 | -0.0042779 | mV | ff_hot | -0.0093108 | -0.0042779 | met on the schematic |
| det_xc en_hv at most 0.5 V above VSSP 1 ns after TEST_EN rises | at most 500 | -28.179 | mV | ff_hot | -97.545 | -28.179 | met on the schematic |
| det_xc flags 350 ps overlaps formed by either gate, under mismatch | at least 1 | 0 |  | tt sample 3 | 0 | 1 | missed on the schematic |
| det_xc ignores 250 ps overlaps, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| det_dio flags 350 ps with VX below -0.3 V, under mismatch | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| det_dio ignores 250 ps with VX below -0.3 V, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| det_dio sense reference 1 ns after TEST_EN rises | at least 50, at most 250 | 92.864 | mV | ss_cold | 92.864 | 160.38 | met on the schematic |
| worst gate-oxide voltage of a device on VX held 50 ps or more in steady switching, 60 mA | at most 1.65 | 1.6462 | V | ff_hot | 1.4676 | 1.6462 | met on the schematic |
| worst drain-source voltage of a device on VX held 50 ps or more in steady switching, 60 mA | at most 2 | 1.8203 | V | ss_cold | 1.744 | 1.8203 | met on the schematic |
| worst drain-source voltage of a device on VX held 50 ps or more from EN rising to steady switching, 60 mA | at most 2 | 2.3156 | V | sf_hot | 2.1009 | 2.3156 | missed on the schematic |
| worst drain-source voltage of a device on VX held 50 ps or more after EN falls at 60 mA | at most 2 | 1.8233 | V | ss_cold | 1.7415 | 1.8233 | met on the schematic |
| cmd_hs high time in the cycle where EN falls 0.3 ns after PWM rises, against a normal cycle | at most 20 | 0.53 | ps | tt | 0.04 | 0.53 | met on the schematic |
| cmd_ls below VDDN over the two PWM rising edges after a disable: the low side stays armed | at most 100 | 36.146 | mV | ss_cold | 1.923 | 36.146 | met on the schematic |
| highest cmd_hs while disabled, after EN rises inside a high phase, and after EN rises while pwd is high | at most 100 | 4.5818 | mV | ff_hot | 2.8104 | 4.5818 | met on the schematic |
| cmd_hs high time of the first cycle after an enable, against a normal cycle | at most 20 | 1.15 | ps | ff_hot | 0.7 | 1.15 | met on the schematic |
| arm above VSSP after EN falls 40, 20 and 0 ps before PWM rises: the high side is never left armed | at most 100 | 0.094 | mV | ss_cold | 0.013 | 0.094 | met on the schematic |
| with PWM held high, EN low turns the high side off only after the longest high phase with its extension | at least 7.5 | 9.8609 | ns | ff_hot | 9.8609 | 36.44 | met on the schematic |
| with PWM held high, EN low turns the high side off by itself | at most 50 | 36.44 | ns | ss_cold | 9.8609 | 36.44 | met on the schematic |
| worst gate-oxide voltage of a device on VX held 50 ps or more from EN rising to steady switching, 60 mA | at most 1.65 | 2.1238 | V | sf_hot | 1.8169 | 2.1238 | missed on the schematic |
| worst gate-oxide voltage of a device on VX held 50 ps or more after EN falls at 60 mA | at most 1.65 | 1.6461 | V | ff_hot | 1.4425 | 1.6461 | met on the schematic |
| worst gate-oxide voltage of a device on VX held 50 ps or more in the first five periods after EN rises, 20 mA | at most 1.65 | 2.0749 | V | sf_hot iload=0.02 startup_only=1 | 1.7806 | 2.0749 | missed on the schematic |
| worst drain-source voltage of a device on VX held 50 ps or more in the first five periods after EN rises, 20 mA | at most 2 | 2.2392 | V | ss_cold iload=0.02 startup_only=1 | 2.0366 | 2.2392 | missed on the schematic |
| worst gate-oxide voltage of a device on VX held 50 ps or more after EN falls 0.3 ns into the high phase, 60 mA | at most 1.65 | 1.645 | V | ff_hot iload=0.06 phase=1 reenable_ns=100 | 1.4648 | 1.645 | met on the schematic |
| worst drain-source voltage of a device on VX held 50 ps or more after EN falls 0.3 ns into the high phase, 60 mA | at most 2 | 1.827 | V | ss_cold iload=0.06 phase=1 reenable_ns=100 | 1.7435 | 1.827 | met on the schematic |
| worst gate-oxide voltage of a device on VX held 50 ps or more after EN falls 0.3 ns into the high phase, 20 mA | at most 1.65 | 1.5792 | V | ff_hot iload=0.02 phase=1 | 1.4139 | 1.5792 | met on the schematic |
| worst drain-source voltage of a device on VX held 50 ps or more after EN falls 0.3 ns into the high phase, 20 mA | at most 2 | 1.8587 | V | sf_hot iload=0.02 phase=1 | 1.6472 | 1.8587 | met on the schematic |
| worst gate-oxide voltage of a device on VX held 50 ps or more after EN rises again 100 ns after it fell, 60 mA | at most 1.65 | 2.1417 | V | sf_hot iload=0.06 phase=1 reenable_ns=100 | 1.8261 | 2.1417 | missed on the schematic |
| worst drain-source voltage of a device on VX held 50 ps or more after EN rises again 100 ns after it fell, 60 mA | at most 2 | 2.3394 | V | sf_hot iload=0.06 phase=1 reenable_ns=100 | 2.1154 | 2.3394 | missed on the schematic |
| highest VOUT while the rails ramp from 0 in 100 ns with EN low, 60 mA load: the high side stays off | at most 50 | 1.3347 | mV | ff_hot | 1.1047 | 1.3347 | met on the schematic |
| highest VOUT while the rails ramp from 0 in 100 ns with EN low and PWM running, 60 mA load: the high side stays off | at most 50 | 1.4006 | mV | ff_hot pwm_running=1 | 1.1127 | 1.4006 | met on the schematic |
| highest VOUT while the rails ramp from 0 in 100 ns with EN low, under mismatch | at most 50 | 1.6087 | mV | tt sample 3 | 1.2083 | 1.6087 | met on the schematic |
| model's DTHL at 60 mA from this corner's block decks: PDR rising through its midpoint to NDR rising through its own | at most 150 | 87.29 | ps | tt | 87.29 | 87.29 | met on the schematic |

## Set-up

```
python3 -m pip install pytest matplotlib numpy
make test
```

`make` netlists the schematics into `build/`, draws the three driver cells into `build/gds/`, extracts them into `build/pex/` (Magic's devices with their fingers merged, and Magic's wiring capacitance) and compiles the test logic for ngspice's d_cosim. `make test` adds the unit tests, the logic smoke deck, the kit's KLayout LVS of hs_driver and a drawing of the cells with the kit's fixed temporary file name blocked (`make gds-own-tmp`: every KLayout run gets a temporary folder of its own, because signoff builds planted faults side by side). `make run` simulates steady switching at tt and 60 mA and writes `build/steady_tt.png` (VX, PDR and NDR over two cycles), and `make figures` redraws the layout pictures in `doc/`. `make logic` runs the test logic's self-checking bench and its reset test in Icarus and prints their figures. `make model-params` writes the model's tt parameters for the logic bench (`model/params_tt.txt`), and `make datasheet-plots` runs the datasheet's simulations at tt into `build/datasheet/` and draws its curves into `doc/`. `make flow` takes the test logic through OpenROAD-flow-scripts (from `$FLOW_HOME`, platform ihp-sg13g2) into `build/flow/` and prints its worst setup slack at the slow corner, its worst hold slack at the fast corner and the router's remaining violations, and `make flow-picture` then draws the routed block into `doc/logic_flow.png`. `signoff run signoff/iwads.toml` runs every bench at every corner and judges the figures, and `.ci/run` runs every configuration in `signoff/`.

Four sweeps run outside CI and their tables are in the design notes: `make zvs` runs the steady bench at 2.2 V and 60 mA over duty at ss_cold, fs_hot and tt, and `make -j4 crossings` runs the block benches at the crossings of the ranges (ss at 2.6 V and -20 C, ff at 2.2 V and 100 C, and ff and ss with the passives skewed against them, each with VDDD tied to the process: 1.08 V at ss, 1.32 V at ff). `make enfall` drops EN at four points of the period at 20 and 60 mA at every corner, raises it again 20, 50 and 100 ns later at each corner's worst case, and writes the figures of every run to `build/enfall/table.md` (`ENFALL_JOBS` runs at once, 3 by default). `make thresholds` sends a train of events of 150 to 600 ps, in 10 ps steps and 8 ns apart, into each detector (det_dio's VX event, and det_xc's overlap formed by NDR rising or by PDR falling) at every corner and crossing, through `benches/thresholds.toml`, which CI does not run. It writes the shortest event flagged at each to `build/thresholds/table.md` (`THRESHOLD_JOBS` runs at once, 3 by default).

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols |
| xschem | netlists the leaf cells |
| KLayout with the kit's PCells | draws hs_driver, ls_driver and hs_startup, and runs the kit's LVS deck on hs_driver |
| Magic with the kit's tech | extracts the drawn cells for simulation (layout/extract.py, `make pex`) |
| ngspice 45 with the kit's OSDI models | every bench, with the logic in d_cosim |
| Icarus Verilog | compiles the test logic for d_cosim, runs its bench and reset test, and runs the real-number model |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys, OpenROAD and OpenSTA | takes the test logic from SystemVerilog to a routed block and times it at the slow and fast corners (`flow/`) |
| Python 3 with pytest, NumPy and matplotlib | edge measurements, the model's characterisation, their tests, plots |
| signoff | the project's sign-off; only its last line SIGNOFF PASS means signed off |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `layout/` | the KLayout script that draws the driver cells, and the one that pictures them |
| `spice/` | `output_stage.spice` and `iwads.spice`, the levels above the leaf cells |
| `rtl/` | `test_logic.sv` and its d_cosim wrapper |
| `model/` | the real-number model of the stage, its run bench, the script that characterises it at a corner, and its tt parameters for the logic bench |
| `flow/` | the stock flow's settings, constraints and routing tracks for the test logic, the script that runs it and the one-corner timing script |
| `benches/` | ngspice decks with their shared rails and converter includes, the measurement scripts, the plot script, and the test logic's Icarus benches with their run script |
| `tests/` | unit tests of the measurement scripts, the model and the logic benches' run script; `tests/cases/` holds the model's known-answer parameters and `tests/faults/` the planted faults |
| `signoff/` | the configurations (the stage, one for each drawn cell, and the kept crossing cases), the locked limits and the list of pending items |
| `doc/` | the datasheet, design notes and the design review table |
| `.ci/run` | the continuous-integration script |
