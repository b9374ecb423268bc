* Switch-node charge against VX, both switches held off
.include ../spice/output_stage.spice
.include rails.spice

* EN low: PDR at VB and NDR at 0, VX floats. 100 mA pulls VX from VB down to the low side's
* diode, then pushes it up to the high side's diode.
vpwm pwm 0 0
ven en 0 0
ivx vx 0 pwl(0 0 0.2n 0 0.21n 0.1 2.5n 0.1 2.51n -0.1 5n -0.1)
xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage
.ic v(vx)={vdd}

.tran 1p 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata node.dat v(vx) v(xdut.pfb) v(xdut.nfb) v(pdr) v(ndr)
.endc
.end
