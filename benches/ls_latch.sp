* Low-side latch: hold-off margin and trip point on a slow fall of VX
.include ../spice/iwads.spice

.csparam vddn_level={vddn}

.include rails.spice

* low side on, released at 1 ns; VX rises in 1 ns; re-armed at 3 ns, before NFB creeps;
* then a slow fall of VX from 4 to 14 ns
vcmd cmd_src 0 pwl(0 {vddn} 1n {vddn} 1.05n 0 3n 0 3.05n {vddn})
rcmd cmd_src cmd 100
vx vx_src 0 pwl(0 0 1.5n 0 2.5n {vdd} 4n {vdd} 14n -0.2)
rvx vx_src vx 1

xld vddn 0 cmd nfb ndr ls_driver
xls vx ndr nfb 0 vssp ls_switch

.tran 5p 15n
.control
run
meas tran nfb_rest find v(nfb) at=3n
meas tran t_onset when v(ndr)=0.1 rise=1
meas tran nfb_onset find v(nfb) when v(ndr)=0.1 rise=1
let half = vddn_level/2
meas tran ls_trip_v find v(vx) when v(ndr)=$&half rise=1
let ls_margin_v = nfb_rest - nfb_onset
print ls_margin_v
.endc
.end
