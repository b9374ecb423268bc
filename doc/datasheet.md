# IWADS output stage datasheet

IWADS is the output stage of a 100 MHz integrated buck converter on IHP SG13G2. It takes VB = 2.2 to 2.6 V down to 1.2 V at up to 60 mA through a 40 nH coil and a 2 nF output capacitor, from -20 to 100 C. Each switch is a stack of two sg13_lv transistors, and each driver holds its main gate off with a small latch until the switch node has left the other rail. The PWM command therefore needs no dead time, and the dead times follow the coil current by themselves. A second trigger (MF) turns the high side on a fixed delay after the low side's gate has fallen, because at low supply the switch node does not resonate up to the high side's trip in time. Two continuous-time detectors and a small counter make cross-conduction and body-diode conduction countable in production test.

The stage has no voltage loop. PWM sets the duty, and VOUT follows the duty, the load and the losses.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vb | supply | 2.2 to 2.6 V | input supply and high-side source |
| vssp | supply | VB/2 + 0.1 V | high-side drive rail (PDR swings from VSSP to VB) |
| vddn | supply | VB/2 - 0.1 V | low-side drive rail (NDR swings from 0 to VDDN) |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | logic and input rail |
| vss | ground | 0 | |
| pwm | input | VDDD | high turns the high side on; also clocks the test logic |
| en | input | VDDD | low holds both switches off (PDR = VB, NDR = 0) and leaves VX floating |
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

The corners are tt (2.4 V, 27 C), ss_cold (2.2 V, -20 C, wcs passives, VDDD 1.08 V), ff_hot (2.6 V, 100 C, bcs passives, VDDD 1.32 V), sf_hot (2.6 V, 100 C) and fs_hot (2.2 V, 100 C).
