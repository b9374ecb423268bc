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

## Results

The table is `spec/table.md` of `signoff run signoff/iwads.toml` as `.ci/run` ran it on a clean clone of this design (19 min on 8 cores, 121 CPU-min of ngspice), with every leaf cell simulated from its schematic with estimated wire loads. Worst is the worst corner's figure, and the rows missed there are listed with their figures and reasons in `signoff/pending`. At tt and 60 mA the stage converts at 71.0 % to 1.168 V with no cross-conduction, 31 ps of diode conduction a cycle and dead times of 74 ps (high to low) and 888 ps (low to high); at 20 mA the dead times are 114 ps and 224 ps. It settles from rest in 87 ns, and the test logic reads five of five forced overlaps and nothing in normal switching.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| cross-conduction per edge, worst edge | at most 20 | 0 | ps | tt iload=0.06 | met on the schematic |
| cross-conduction per edge under mismatch, 60 mA | at most 20 | 0 | ps | tt iload=0.06 sample 1 | met on the schematic |
| body-diode conduction per cycle, worst cycle | at most 100 | 1387 | ps | ss_cold iload=0.06 | missed on the schematic |
| efficiency at 60 mA, typical | at least 65 | 70.983 | % | tt iload=0.06 | met on the schematic |
| efficiency at 60 mA | at least 55 | 67.039 | % | ss_cold iload=0.06 | met on the schematic |
| output voltage at 60 mA with the nominal duty, typical | at least 1.164, at most 1.236 | 1.1683 | V | tt iload=0.06 | met on the schematic |
| output voltage at 60 mA with the nominal duty | at least 1.14, at most 1.26 | 1.0631 | V | fs_hot iload=0.06 | missed on the schematic |
| enable to VOUT within 5 percent of its final value | at most 1000 | 107.36 | ns | ss_cold | met on the schematic |
| flags counted in a 64-cycle window of normal switching at 60 mA | at most 0 | 62 |  | ss_cold forced=0 | missed on the schematic |
| cross-conduction count of a window with five forced 1 ns overlaps | at least 5, at most 5 | 5 |  | tt forced=5 | met on the schematic |
| worst dead-time error of the model against transistors | at most 25 |  | % |  | not measured |
| output ripple at 60 mA on the model, half peak-to-peak over VOUT | at most 5 |  | % |  | not measured (stretch) |
| supply current of both detectors when enabled, normal switching at 60 mA | at most 300 | 36.69 | uA | ff_hot forced=0 | met on the schematic (stretch) |
| failed checks of the self-checking logic bench around the model | at most 0 |  |  |  | not measured |
| outputs still unknown after reset in Icarus | at most 0 |  |  |  | not measured |
| worst setup slack, slow corner, 5 percent derate | at least 0 |  | ns |  | not measured |
| worst hold slack, fast corner, 5 percent derate | at least 0 |  | ns |  | not measured |
| violations left by the router | at most 0 |  |  |  | not measured |
| low-side hold-off margin, NFB at rest above the level where M9 conducts | at least 0.1 | 0.32398 | V | sf_hot | met on the schematic |
| low-side hold-off margin under mismatch at the corner with the least | at least 0.1 | 0.32087 | V | sf_hot sample 4 | met on the schematic |
| VX at which NDR reaches half swing on a slow fall | at least 0.4 | 0.31447 | V | ss_cold | missed on the schematic |
| high-side hold-off margin, PFB at rest below the level where M6 conducts | at least 0.1 | 0.26708 | V | fs_hot | met on the schematic |
| VB less the VX at which PDR reaches half swing on a slow rise | at least 0.4 | 0.46681 | V | ss_cold | met on the schematic |
| MS alone takes PDR from VB to VB - 0.5 V | at least 1.3, at most 4 | 1.519 | ns | ff_hot | met on the schematic |
| high side armed before the low side is released, rising PWM edge | at least 50, at most 300 | 683.97 | ps | ss_cold | missed on the schematic |
| low side armed before the high side is released, falling PWM edge | at least 50 | 771.21 | ps | ff_hot | met on the schematic |
| down_shifter current from VB and VDDN at 100 MHz | at most 50 | 14.531 | uA | ff_hot | met on the schematic |
| level_shifter current from VB and VDDD late in each half period | at most 1 | 0.53033 | uA | ss_cold | met on the schematic |
| det_xc flags 350 ps overlaps formed by either gate | at least 1 | 0 |  | ss_cold | missed on the schematic |
| det_xc ignores 250 ps overlaps | at most 0 | 0 |  | tt | met on the schematic |
| det_dio flags 350 ps with VX below -0.3 V | at least 1 | 0 |  | ss_cold | missed on the schematic |
| det_dio ignores 250 ps with VX below -0.3 V | at most 0 | 0 |  | tt | met on the schematic |
| det_xc flag high time after a long overlap | at least 300 | 0 | ps | ss_cold | missed on the schematic |
| det_dio flag high time after a long event | at least 300 | 0 | ps | ss_cold | missed on the schematic |
| no det_xc flag in normal dead times | at most 0 | 0 |  | tt | met on the schematic |
| no det_dio flag on an 80 ps dip to -0.45 V | at most 0 | 0 |  | tt | met on the schematic |
| det_dio sense reference 1 ns after TEST_EN rises | at least 50, at most 250 | 92.942 | mV | ss_cold | met on the schematic |
| worst gate-oxide voltage of M1 to M4 held 50 ps or more in steady switching, 60 mA | at most 1.65 | 1.8554 | V | ss_cold | missed on the schematic |
| worst drain-source voltage of M1 to M4 held 50 ps or more in steady switching, 60 mA | at most 2 | 2.0209 | V | ss_cold | missed on the schematic |

## Set-up

```
python3 -m pip install pytest matplotlib
make test
```

`make` netlists the schematics into `build/`, draws the three driver cells into `build/gds/` and compiles the test logic for ngspice's d_cosim. `make test` adds the unit tests, the logic smoke deck and the kit's KLayout LVS of hs_driver. `make run` simulates steady switching at tt and 60 mA and writes `build/steady_tt.png` (VX, PDR and NDR over two cycles), and `make figures` redraws the layout pictures in `doc/`. `signoff run signoff/iwads.toml` runs every bench at every corner and judges the figures, and `.ci/run` runs every configuration in `signoff/`.

Two sweeps run outside CI and their tables are in the design notes: `make zvs` runs the steady bench at 2.2 V and 60 mA over duty at ss_cold, fs_hot and tt, and `make -j4 crossings` runs the block benches at the crossings of the ranges (ss at 2.6 V and -20 C, ff at 2.2 V and 100 C, and ff and ss with the passives skewed against them).

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols |
| xschem | netlists the leaf cells |
| KLayout with the kit's PCells | draws hs_driver, ls_driver and hs_startup, and runs the kit's LVS deck on hs_driver |
| ngspice 45 with the kit's OSDI models | every bench, with the logic in d_cosim |
| Icarus Verilog | compiles the test logic for d_cosim |
| Python 3 with pytest and matplotlib | edge measurements, their tests, plots |
| signoff | the project's sign-off; only its last line SIGNOFF PASS means signed off |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `layout/` | the KLayout script that draws the driver cells, and the one that pictures them |
| `spice/` | `output_stage.spice` and `iwads.spice`, the levels above the leaf cells |
| `rtl/` | `test_logic.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks with their shared rails and converter includes, the measurement scripts and the plot script |
| `tests/` | unit tests of the measurement scripts; `tests/faults/` holds planted faults |
| `signoff/` | the configurations (the stage, one for each drawn cell, and the kept crossing cases), the locked limits and the list of pending items |
| `doc/` | design notes and the design review table |
| `.ci/run` | the continuous-integration script |
