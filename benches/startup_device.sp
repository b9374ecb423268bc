* MS alone: PDR from VB towards pds with the high side armed and M6 held off
.include ../spice/iwads.spice

.include rails.spice

* cmd at the level shifter's swing, 50 ps edge, through 100 ohm
vcmd cmd_src 0 pulse({vssp} {vdd} 1n 50p 50p 20n 40n)
rcmd cmd_src cmd 100

* VX held at 0 keeps PFB low, so M6 stays off, and NDR held low keeps MF off: only MS moves PDR
xhd vb vssp cmd pfb 0 pdr pds arm 0 hs_driver
* cmd starts low, so the operating point has the high side disarmed and MR holding K at VB
xms vb pdr pds 0 hs_startup
* pds is held only by MS's leakage until M7 arms it; nodesets for it and K let the operating
* point settle where the transient can start (without them ss_cold stopped at its first step)
.nodeset v(xhd.k)={vdd} v(pds)={vssp}
xhs vb pdr pfb vx vddn hs_switch
rvx vx 0 1

.csparam vb_level={vdd}
.csparam vssp_level={vssp}
.tran 2p 12n
.control
run
let armed = (vb_level + vssp_level)/2
meas tran t_arm when v(arm)=$&armed rise=1
let pdr_level = vb_level - 0.5
meas tran t_pdr when v(pdr)=$&pdr_level fall=1
let ms_time_ns = 1e9*(t_pdr - t_arm)
print ms_time_ns
.endc
.end
