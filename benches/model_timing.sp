* Gate timing of the stage with VX forced: releases, MF, the low-side latch, and M6 alone
.include ../spice/output_stage.spice
.include rails.spice

* PWM rises at 2 ns and falls at 8 ns; EN high
vpwm pwm_src 0 pwl(0 0 2n 0 2.05n {vddd} 8n {vddd} 8.05n 0)
rpwm pwm_src pwm 100
ven en_src 0 {vddd}
ren en_src en 100

* VX held at 0 through the rising edge, so MF alone turns the high side on; held at VB through
* the falling edge's release, then brought down in 60 ps, about the stage's own slew at 60 mA
vvx vx_src 0 pwl(0 0 3.5n 0 3.6n {vdd} 9.6n {vdd} 9.66n -0.1)
rvx vx_src vx 0.1
xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

* M6 alone: armed at 0.5 ns, NDR held low so that MF stays off, VX from 0 to VB in 100 ps at 2 ns
vcmd6 cmd6_src 0 pwl(0 {vssp} 0.5n {vssp} 0.55n {vdd})
rcmd6 cmd6_src cmd6 100
vvx6 vx6_src 0 pwl(0 0 2n 0 2.1n {vdd})
rvx6 vx6_src vx6 0.1
xhd6 vb vssp cmd6 pfb6 0 pdr6 pds6 arm6 0 hs_driver
xhs6 vb pdr6 pfb6 vx6 vddn hs_switch

.nodeset v(xdut.xhd.k)={vdd} v(xhd6.k)={vdd} v(pds6)={vssp}

.tran 1p 12n
.control
run
set wr_singlescale
set wr_vecnames
wrdata timing.dat v(pwm) v(pdr) v(ndr) v(vx) v(xdut.arm) v(xdut.cmd_ls) v(pdr6) v(vx6) v(pfb6)
.endc
.end
