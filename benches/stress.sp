* IWADS device stress: oxide and drain-source voltages on the switch node in start-up, steady switching and EN falling
.include ../spice/iwads.spice

.param iload=0.06
.param tper=10n tstart=2n ten=10n toff={tstart+35*tper+6n}

.include rails.spice
.include converter.spice
.param il_start=0 vout_start=0

* EN at VDDD levels through 100 ohm: it rises at ten with the stage at rest and falls at toff
ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vddd} {toff} {vddd} {toff+50p} 0)
ren en_src en 100

xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

* det_dio with TEST_EN low: its sense cascode M3 has its drain on VX
vtest test_src 0 0
rtest test_src test_en 100
xdio vddd 0 test_en vx dio_flag det_dio

.save v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr) v(vddd) v(xdio.sense_source)
.tran 20p 402n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata stress.dat v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr) v(vddd) v(xdio.sense_source)
.endc
.end
