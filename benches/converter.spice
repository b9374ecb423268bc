* Around the stage: PWM at the nominal duty, the coil, the output capacitor and the load.
* A positive duty_set (signoff's --at) replaces the nominal duty.
* The deck sets iload, tper, tstart and the start state, il_start (coil current) and vout_start,
* and names the stage xdut.

.param duty_set=0
.param duty={duty_set > 0 ? duty_set : (1.28+iload*3.3)/vdd}

* PWM at VDDD levels through 100 ohm
vpwm pwm_src 0 pulse(0 {vddd} {tstart} 50p 50p {duty*tper-50p} {tper})
rpwm pwm_src pwm 100

* coil (Q = 10 at 100 MHz), output capacitor and load
l1 vx coil 40n ic={il_start}
rl1 coil vout 2.5
cout vout cout_esr 2n
rcout cout_esr 0 10m
vload vout load 0
rload load 0 {1.2/iload}

* K, the node that carries NDR's fall into the high-side domain, starts high (trigger idle)
.ic v(vout)={vout_start} v(vb)={vdd} v(vddn)={vddn} v(vssp)={vssp} v(vddd)={vddd} v(xdut.xhd.k)={vdd}
