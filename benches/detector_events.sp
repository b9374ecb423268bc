* detector events: the 350 ps and 250 ps events of the detector bench alone, for mismatch samples
.param edge_gate=100p edge_vx=50p edge_logic=50p
.param long=350p short=250p
.param vb_rail={vdd} vddn_rail={vdd/2-0.1} vssp_rail={vdd/2+0.1}
.param vx_low=-0.6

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

* TEST_EN on at 1 ns
Vtest_en test_en_src 0 pwl(0 0 1n 0 {1n+edge_logic} {vddd})
Rtest_en test_en_src test_en 100

* NDR pulses under a low PDR (4 ns, 7 ns), then PDR pulses under a high NDR (13 ns, 16 ns)
Vpdr pdr_src 0 pwl(0 {vb_rail}
+ 2n {vb_rail} {2n+edge_gate} {vssp_rail} 10n {vssp_rail} {10n+edge_gate} {vb_rail}
+ 13n {vb_rail} {13n+edge_gate} {vssp_rail} {13n+long} {vssp_rail} {13n+long+edge_gate} {vb_rail}
+ 16n {vb_rail} {16n+edge_gate} {vssp_rail} {16n+short} {vssp_rail} {16n+short+edge_gate} {vb_rail})
Rpdr pdr_src pdr 10
Vndr ndr_src 0 pwl(0 0
+ 4n 0 {4n+edge_gate} {vddn_rail} {4n+long} {vddn_rail} {4n+long+edge_gate} 0
+ 7n 0 {7n+edge_gate} {vddn_rail} {7n+short} {vddn_rail} {7n+short+edge_gate} 0
+ 11n 0 {11n+edge_gate} {vddn_rail} 19n {vddn_rail} {19n+edge_gate} 0)
Rndr ndr_src ndr 10

* switch node: VX below -0.3 V for 350 ps (4 ns) and 250 ps (7 ns)
Vvx vx_src 0 pwl(0 0
+ 4n 0 {4n+edge_vx} {vx_low} {4n+long} {vx_low} {4n+long+edge_vx} 0
+ 7n 0 {7n+edge_vx} {vx_low} {7n+short} {vx_low} {7n+short+edge_vx} 0)
Rvx vx_src vx 5

* detectors
Xxc vddd vddn vssp vb 0 test_en pdr ndr xc_flag det_xc
Xdio vddd 0 test_en vx dio_flag det_dio
Cxc_pin xc_flag 0 5f
Cdio_pin dio_flag 0 5f

.tran 2p 20n 0 10p

* flags
.meas tran xc_peak_a max v(xc_flag) from=4n to=6.9n
.meas tran xc_peak_b max v(xc_flag) from=13n to=15.9n
.meas tran xc_peak_c max v(xc_flag) from=7n to=9.9n
.meas tran xc_peak_d max v(xc_flag) from=16n to=18.9n
.meas tran dio_peak_a max v(dio_flag) from=4n to=6.9n
.meas tran dio_peak_b max v(dio_flag) from=7n to=9.9n
.meas tran xc_long param='(xc_peak_a > vddd/2) && (xc_peak_b > vddd/2) ? 1 : 0'
.meas tran xc_short param='(xc_peak_c > vddd/2) || (xc_peak_d > vddd/2) ? 1 : 0'
.meas tran dio_long param='dio_peak_a > vddd/2 ? 1 : 0'
.meas tran dio_short param='dio_peak_b > vddd/2 ? 1 : 0'
.end
