* IWADS EN falling at a chosen point of a period from steady switching, and optionally rising again
.include ../spice/output_stage.spice

* EN falls in the period after settle cycles, at phase 1 (0.3 ns after PWM rises), 2 (0.5 ns
* before PWM falls), 3 (0.3 ns after PWM falls) or 4 (0.5 ns before the next rise). With
* reenable_ns above 0 it rises again that long after it fell.
.param iload=0.06 phase=1 reenable_ns=0
.param tper=10n tstart=2n settle=5

* At tt, 5 cycles of settling give the figures of 30 within 3 mV. At every corner the EN-fall
* stress is over 10 ns after the fall, and VX then rings inside the rails. After EN rises again the
* stress peaks 10 to 20 ns in and falls period by period (steady 60 ns in at ss_cold, the slowest).
.param tring=40n trestart=50n

.include rails.spice
.include converter.spice
.param il_start={iload-1.2*(1-duty)*tper/80n} vout_start=1.2

* An unknown phase puts the fall before the run starts, which the post script refuses.
.param tperiod={tstart+settle*tper}
.param toffset={phase == 1 ? 0.3n : phase == 2 ? duty*tper-0.5n : phase == 3 ? duty*tper+0.3n : phase == 4 ? tper-0.5n : -1}
.param toff={tperiod+toffset}
.param ton={reenable_ns > 0 ? toff+reenable_ns*1n : 1}
.param tstop={reenable_ns > 0 ? ton+trestart : toff+tring}
.csparam t_disable={toff}
.csparam t_reenable={ton}
.csparam reenable_ns={reenable_ns}

* EN at VDDD levels through 100 ohm: high from the start, falls at toff, rises again at ton
ven en_src 0 pwl(0 {vddd} {toff} {vddd} {toff+50p} 0 {ton} 0 {ton+50p} {vddd})
ren en_src en 100

xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

* det_dio with TEST_EN low: its sense cascode M3 has its drain on VX
vtest test_src 0 0
rtest test_src test_en 100
xdio vddd 0 test_en vx dio_flag det_dio

.save v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr) v(vddd) v(xdio.sense_source) v(vout)
.tran 20p {tstop} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata enfall.dat v(vb) v(vssp) v(vddn) v(pdr) v(xdut.pfb) v(vx) v(xdut.nfb) v(ndr) v(vddd) v(xdio.sense_source) v(vout)

* EN's edges for the post script's windows, and the simulation's CPU time for make enfall
echo "disable $&t_disable" > times.txt
if reenable_ns > 0
  echo "reenable $&t_reenable" >> times.txt
end
rusage time
.endc
.end
