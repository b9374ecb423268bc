* Switch-node charge against VX, both switches held off
.include rails.spice

* Both drivers disarmed by their commands, as in the stage between a high-side release and a
* low-side arm: PDR at VB and NDR at 0, VX floats. The input stage is left out because EN low
* now keeps the low side armed. 100 mA pulls VX from VB down to the low side's diode, then
* pushes it up to the high side's diode.
vcmd_hs cmd_hs 0 0
vcmd_ls cmd_ls 0 0
xup vddd vddn vssp vb 0 cmd_hs cmd_hv level_shifter
xdown vb vssp vddn 0 arm ack down_shifter
xhd vb vssp cmd_hv pfb ndr pdr pds arm 0 hs_driver
xms vb pdr pds 0 hs_startup
xld vddn 0 cmd_ls nfb ndr ls_driver
xhs vb pdr pfb vx vddn hs_switch
xls vx ndr nfb 0 vssp ls_switch
ivx vx 0 pwl(0 0 0.2n 0 0.21n 0.1 2.5n 0.1 2.51n -0.1 5n -0.1)
.ic v(vx)={vdd} v(xhd.k)={vdd}

.tran 1p 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata node.dat v(vx) v(pfb) v(nfb) v(pdr) v(ndr)
.endc
.end
