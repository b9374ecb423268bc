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

RESULTS_TABLE

## Set-up

```
python3 -m pip install pytest matplotlib
make test
```

`make` netlists the schematics into `build/` and compiles the test logic for ngspice's d_cosim, `make run` simulates steady switching at tt and 60 mA and writes `build/steady_tt.png` (VX, PDR and NDR over two cycles), and `make test` runs the unit tests and the logic smoke deck. `signoff run signoff/iwads.toml` runs every bench at every corner and judges the figures.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, xschem symbols |
| xschem | netlists the leaf cells |
| ngspice 45 with the kit's OSDI models | every bench, with the logic in d_cosim |
| Icarus Verilog | compiles the test logic for d_cosim |
| Python 3 with pytest and matplotlib | edge measurements, their tests, plots |
| signoff | the project's sign-off; only its last line SIGNOFF PASS means signed off |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | `output_stage.spice` and `iwads.spice`, the levels above the leaf cells |
| `rtl/` | `test_logic.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, the edge measurement script and the plot script |
| `tests/` | unit tests of the measurement script; `tests/faults/` holds planted faults |
| `signoff/` | the configuration, the locked limits and the list of pending items |
| `doc/` | design notes and the design review table |
| `.ci/run` | the continuous-integration script |
