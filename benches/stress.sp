* IWADS device stress: the switches' oxide and drain-source voltages in start-up, steady switching and EN falling
.include ../spice/output_stage.spice

.param iload=0.06
.param tper=10n tstart=2n ten=10n toff={tstart+35*tper+6n}
.param duty={(1.28+iload*3.3)/vdd}

.include rails.spice

* PWM at the nominal duty; EN rises at ten with the stage at rest and falls at toff
vpwm pwm_src 0 pulse(0 {vddd} {tstart} 50p 50p {duty*tper-50p} {tper})
rpwm pwm_src pwm 100
ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vddd} {toff} {vddd} {toff+50p} 0)
ren en_src en 100

* The detectors are off here (TEST_EN low) and touch no switch node, so they are left out.
xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

* coil (Q = 10 at 100 MHz), output capacitor and load
l1 vx coil 40n ic=0
rl1 coil vout 2.5
cout vout cout_esr 2n
rcout cout_esr 0 10m
rload vout 0 {1.2/iload}

.ic v(vout)=0 v(vb)={vdd} v(vddn)={vddn} v(vssp)={vssp} v(vddd)={vddd}
.save v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr)
.tran 20p 402n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata stress.dat v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr)
.endc
.end
