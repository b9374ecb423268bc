* High-side latch without MS: hold-off margin and trip point on a slow rise of VX
.include ../spice/iwads.spice

.csparam vb_level={vdd}
.csparam vssp_level={vssp}

.include rails.spice

* high side on, released at 1 ns; VX falls in 1 ns; re-armed at 3 ns, before PFB creeps;
* then a slow rise of VX from 4 to 14 ns
vcmd cmd_src 0 pwl(0 {vdd} 1n {vdd} 1.05n {vssp} 3n {vssp} 3.05n {vdd})
rcmd cmd_src cmd 100
vx vx_src 0 pwl(0 {vdd} 1.5n {vdd} 2.5n 0 4n 0 14n {vdd})
rvx vx_src vx 1

* NDR held low keeps the second trigger (MF) off, so M6 alone moves PDR
xhd vb vssp cmd pfb 0 pdr pds arm 0 hs_driver
.ic v(xhd.k)={vdd}
xhs vb pdr pfb vx vddn hs_switch

.tran 5p 15n
.control
run
meas tran pfb_rest find v(pfb) at=3n
let onset = vb_level - 0.1
meas tran pfb_onset find v(pfb) when v(pdr)=$&onset fall=1
let half = (vb_level + vssp_level)/2
meas tran hs_trip_v find v(vx) when v(pdr)=$&half fall=1
let hs_margin_v = pfb_onset - pfb_rest
let hs_trip_headroom_v = vb_level - hs_trip_v
print hs_margin_v hs_trip_headroom_v
.endc
.end
