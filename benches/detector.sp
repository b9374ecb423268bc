* detector: 350 ps and 250 ps events into det_xc and det_dio
.param edge_gate=100p edge_vx=50p edge_logic=50p
.param long=350p short=250p
.param vb_rail={vdd} vddn_rail={vdd/2-0.1} vssp_rail={vdd/2+0.1}
.param vx_low=-0.6 vx_dip=-0.45 vx_over={vdd+0.5}

* rails
Vvb vb_src 0 {vb_rail}
Rvb vb_src vb 0.1
Cvb vb vb_esr 10n
Rvb_esr vb_esr 0 10m
Vvddn vddn_src 0 {vddn_rail}
Rvddn vddn_src vddn 0.1
Cvddn vddn vddn_esr 10n
Rvddn_esr vddn_esr 0 10m
Vvssp vssp_src 0 {vssp_rail}
Rvssp vssp_src vssp 0.1
Cvssp vssp vssp_esr 10n
Rvssp_esr vssp_esr 0 10m
Vvddd vddd_src 0 {vddd}
Rvddd vddd_src vddd 0.1
Cvddd vddd vddd_esr 10n
Rvddd_esr vddd_esr 0 10m

* TEST_EN: on at 1 ns, off at 40 ns
Vtest_en test_en_src 0 pwl(0 0 1n 0 {1n+edge_logic} {vddd} 40n {vddd} {40n+edge_logic} 0)
Rtest_en test_en_src test_en 100

* main gates: two normal cycles (DTHL 200 ps, DTLH 1 ns), the four events, two normal cycles disabled
Vpdr pdr_src 0 pwl(0 {vb_rail}
+ 2n {vb_rail} {2n+edge_gate} {vssp_rail} 6n {vssp_rail} {6n+edge_gate} {vb_rail}
+ 12n {vb_rail} {12n+edge_gate} {vssp_rail} 16n {vssp_rail} {16n+edge_gate} {vb_rail}
+ 22n {vb_rail} {22n+edge_gate} {vssp_rail} 30n {vssp_rail} {30n+edge_gate} {vb_rail}
+ 33n {vb_rail} {33n+edge_gate} {vssp_rail} {33n+long} {vssp_rail} {33n+long+edge_gate} {vb_rail}
+ 36n {vb_rail} {36n+edge_gate} {vssp_rail} {36n+short} {vssp_rail} {36n+short+edge_gate} {vb_rail}
+ 42n {vb_rail} {42n+edge_gate} {vssp_rail} 46n {vssp_rail} {46n+edge_gate} {vb_rail}
+ 52n {vb_rail} {52n+edge_gate} {vssp_rail} 56n {vssp_rail} {56n+edge_gate} {vb_rail})
Rpdr pdr_src pdr 10
Vndr ndr_src 0 pwl(0 0
+ 6.2n 0 {6.2n+edge_gate} {vddn_rail} 11n {vddn_rail} {11n+edge_gate} 0
+ 16.2n 0 {16.2n+edge_gate} {vddn_rail} 21n {vddn_rail} {21n+edge_gate} 0
+ 24n 0 {24n+edge_gate} {vddn_rail} {24n+long} {vddn_rail} {24n+long+edge_gate} 0
+ 27n 0 {27n+edge_gate} {vddn_rail} {27n+short} {vddn_rail} {27n+short+edge_gate} 0
+ 31n 0 {31n+edge_gate} {vddn_rail} 39n {vddn_rail} {39n+edge_gate} 0
+ 46.2n 0 {46.2n+edge_gate} {vddn_rail} 51n {vddn_rail} {51n+edge_gate} 0
+ 56.2n 0 {56.2n+edge_gate} {vddn_rail} 61n {vddn_rail} {61n+edge_gate} 0)
Rndr ndr_src ndr 10

* switch node: normal cycles dip to -0.45 V for 80 ps and overshoot 0.5 V, events go to -0.6 V
Vvx vx_src 0 pwl(0 {vb_rail}
+ 6.1n {vb_rail} {6.1n+0.2n} {vx_dip} {6.1n+0.28n} {vx_dip} {6.1n+0.35n} 0
+ 11.5n 0 {11.5n+0.5n} {vx_over} 12.1n {vx_over} 12.2n {vb_rail}
+ 16.1n {vb_rail} {16.1n+0.2n} {vx_dip} {16.1n+0.28n} {vx_dip} {16.1n+0.35n} 0
+ 21.5n 0 {21.5n+0.5n} {vx_over} 22.1n {vx_over} 22.2n {vb_rail}
+ 23n {vb_rail} 23.2n 0
+ 24n 0 {24n+edge_vx} {vx_low} {24n+long} {vx_low} {24n+long+edge_vx} 0
+ 27n 0 {27n+edge_vx} {vx_low} {27n+short} {vx_low} {27n+short+edge_vx} 0
+ 30n 0 30.5n {vb_rail}
+ 46.1n {vb_rail} {46.1n+0.2n} {vx_dip} {46.1n+0.28n} {vx_dip} {46.1n+0.35n} 0
+ 51.5n 0 {51.5n+0.5n} {vx_over} 52.1n {vx_over} 52.2n {vb_rail}
+ 56.1n {vb_rail} {56.1n+0.2n} {vx_dip} {56.1n+0.28n} {vx_dip} {56.1n+0.35n} 0
+ 61.5n 0 {61.5n+0.5n} {vx_over} 62.1n {vx_over} 62.2n {vb_rail})
Rvx vx_src vx 5

* detectors, with an ammeter in each supply pin
Vxc_vddd vddd xc_vddd 0
Vxc_vddn vddn xc_vddn 0
Vxc_vb vb xc_vb 0
Vdio_vddd vddd dio_vddd 0
Xxc xc_vddd xc_vddn vssp xc_vb 0 test_en pdr ndr xc_flag det_xc
Xdio dio_vddd 0 test_en vx dio_flag det_dio

* test logic inputs
Cxc_pin xc_flag 0 5f
Cdio_pin dio_flag 0 5f
.model logic_pin adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
Axc_pin [xc_flag] [xc_flag_d] logic_pin
Adio_pin [dio_flag] [dio_flag_d] logic_pin

.tran 2p 63n 0 10p

* flags
.meas tran xc_peak_a max v(xc_flag) from=24n to=26.9n
.meas tran xc_peak_b max v(xc_flag) from=33n to=35.9n
.meas tran xc_peak_c max v(xc_flag) from=27n to=30.9n
.meas tran xc_peak_d max v(xc_flag) from=36n to=39.9n
.meas tran xc_peak_normal max v(xc_flag) from=2n to=23n
.meas tran dio_peak_a max v(dio_flag) from=24n to=26.9n
.meas tran dio_peak_b max v(dio_flag) from=27n to=29.9n
.meas tran dio_peak_normal max v(dio_flag) from=2n to=23n
.meas tran xc_long param='(xc_peak_a > vddd/2) && (xc_peak_b > vddd/2) ? 1 : 0'
.meas tran xc_short param='(xc_peak_c > vddd/2) || (xc_peak_d > vddd/2) ? 1 : 0'
.meas tran xc_normal param='xc_peak_normal > vddd/2 ? 1 : 0'
.meas tran dio_long param='dio_peak_a > vddd/2 ? 1 : 0'
.meas tran dio_short param='dio_peak_b > vddd/2 ? 1 : 0'
.meas tran dio_normal param='dio_peak_normal > vddd/2 ? 1 : 0'

* flag high time for the long events
* Integrate a thresholded copy of each flag rather than timing its edges, so that a missed event
* reads 0 ps instead of failing the measurement.
Bxc_high xc_high 0 V = v(xc_flag) > vddd/2 ? 1 : 0
Bdio_high dio_high 0 V = v(dio_flag) > vddd/2 ? 1 : 0
.meas tran xc_flag_s integ v(xc_high) from=24n to=27n
.meas tran dio_flag_s integ v(dio_high) from=24n to=27n
.meas tran xc_flag_ps param='xc_flag_s*1e12'
.meas tran dio_flag_ps param='dio_flag_s*1e12'

* supply current of both detectors, normal switching enabled and disabled
* Read at the pins: the 10 nF rail capacitors put about 0.5 uA of integration error into a rail
* source's average.
.meas tran vb_en avg i(Vxc_vb) from=2n to=22n
.meas tran vddn_en avg i(Vxc_vddn) from=2n to=22n
.meas tran vddd_en avg par('i(Vxc_vddd)+i(Vdio_vddd)') from=2n to=22n
.meas tran vb_off avg i(Vxc_vb) from=42n to=62n
.meas tran vddn_off avg i(Vxc_vddn) from=42n to=62n
.meas tran vddd_off avg par('i(Vxc_vddd)+i(Vdio_vddd)') from=42n to=62n
.meas tran idet_ua param='(vb_en+vddn_en+vddd_en)*1e6'
.meas tran idet_off_ua param='(vb_off+vddn_off+vddd_off)*1e6'

* det_xc alone: its overlap node stays low through the normal edges, and its VSSP..VB enable
* has settled 1 ns after TEST_EN rises
Bxc_overlap xc_overlap 0 V = v(xxc.hit) > vddd/2 ? 1 : 0
.meas tran xc_edges_s integ v(xc_overlap) from=2n to=23n
.meas tran xc_edges_ps param='xc_edges_s*1e12'
.meas tran xc_hv_on_v find par('v(vb)-v(xxc.hv_on)') at=2n
.meas tran xc_en_hv_v find par('v(xxc.en_hv)-v(vssp)') at=2n
.meas tran xc_hv_on_mv param='xc_hv_on_v*1e3'
.meas tran xc_en_hv_mv param='xc_en_hv_v*1e3'

* drain-source voltage of det_dio's sense cascode M3 (drain on VX, source sense_source)
.meas tran dio_sense_vds_v max par('v(vx)-v(xdio.sense_source)')

* sense reference after enable
.meas tran dio_ref_v find v(xdio.sense_gate) at=2n
.meas tran dio_ref_mv param='dio_ref_v*1e3'
.end
