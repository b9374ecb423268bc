* IWADS device stress: oxide and drain-source voltages on the switch node in start-up, steady switching and EN falling
.include ../spice/iwads.spice

* With startup_only = 1 the run stops five periods after EN rises, EN still high. The start-up
* stress lies in the first three periods at 20 and 60 mA, so the short run gives the full run's
* start-up figures for a fifth of its CPU time.
.param iload=0.06 startup_only=0
.param tper=10n tstart=2n ten=10n toff={tstart+35*tper+6n}
.param tstop={startup_only > 0 ? ten+5*tper : 402n}
.csparam t_enable={ten}
.csparam t_steady_start={tstart+25*tper}
.csparam t_steady_end={tstart+35*tper}
.csparam t_disable={toff}
.csparam startup_only={startup_only}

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
.tran 20p {tstop} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata stress.dat v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr) v(vddd) v(xdio.sense_source)

* EN's edges and the steady window for the post script
echo "enable $&t_enable" > times.txt
if startup_only = 0
  echo "steady_start $&t_steady_start" >> times.txt
  echo "steady_end $&t_steady_end" >> times.txt
  echo "disable $&t_disable" >> times.txt
end
.endc
.end
