* IWADS device stress: the switches' oxide and drain-source voltages in start-up, steady switching and EN falling
.include ../spice/output_stage.spice

.param iload=0.06
.param tper=10n tstart=2n ten=10n toff={tstart+35*tper+6n}

.include rails.spice
.include converter.spice
.param il_start=0 vout_start=0

* EN at VDDD levels through 100 ohm: it rises at ten with the stage at rest and falls at toff
ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vddd} {toff} {vddd} {toff+50p} 0)
ren en_src en 100

* The detectors are off here (TEST_EN low) and touch no switch node, so they are left out.
xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

.save v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr)
.tran 20p 402n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata stress.dat v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr)
.endc
.end
