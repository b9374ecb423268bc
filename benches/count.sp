* IWADS production-test count: detectors on transistors, test logic in d_cosim
.include ../spice/iwads.spice

.param forced=0 iload=0.06
.param tper=10n tstart=2n
* TEST_EN rises 10 cycles after the charged start; the window counts from the third PWM edge after it
.param ttest={tstart+9.5*tper}
.param twindow={tstart+12*tper}
.csparam vddd_level={vddd}
.csparam tclk={tper}
.csparam t_test={ttest}

.include rails.spice
.include converter.spice
.param il_start={iload-1.2*(1-duty)*tper/80n} vout_start=1.2

* EN and TEST_EN at VDDD levels through 100 ohm
ven en_src 0 {vddd}
ren en_src en 100
vtest test_src 0 pwl(0 0 {ttest} 0 {ttest+50p} {vddd})
rtest test_src test_en 100

* the stage and its detectors, with the detectors' supplies measured apart
xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage
vdet_d vddd vddd_det 0
vdet_n vddn vddn_det 0
vdet_b vb vb_det 0
xxc vddd_det vddn_det vssp vb_det 0 test_en pdr ndr xc_flag det_xc
xdio vddd_det 0 test_en vx dio_flag det_dio

* forced overlaps: NDR to VDDN through 1 ohm for 1 ns, 3 ns into the high-side phase
* of window cycles 8, 16, 24, 32 and 40
.param tf1={twindow+8*tper+3n} tf2={twindow+16*tper+3n} tf3={twindow+24*tper+3n}
.param tf4={twindow+32*tper+3n} tf5={twindow+40*tper+3n}
vforce force 0 pwl(0 0 {tf1} 0 {tf1+20p} {forced/5} {tf1+1n} {forced/5} {tf1+1n+20p} 0
+ {tf2} 0 {tf2+20p} {forced/5} {tf2+1n} {forced/5} {tf2+1n+20p} 0
+ {tf3} 0 {tf3+20p} {forced/5} {tf3+1n} {forced/5} {tf3+1n+20p} 0
+ {tf4} 0 {tf4+20p} {forced/5} {tf4+1n} {forced/5} {tf4+1n+20p} 0
+ {tf5} 0 {tf5+20p} {forced/5} {tf5+1n} {forced/5} {tf5+1n+20p} 0)
sforce vddn ndr force 0 force_switch
.model force_switch sw vt=0.5 vh=0 ron=1 roff=1e9

* test logic, clocked by PWM; one threshold at VDDD/2 so that no edge passes an unknown
atest_in [pwm test_en xc_flag dio_flag] [pwm_d test_en_d xc_flag_d dio_flag_d] logic_in
atest [pwm_d test_en_d xc_flag_d dio_flag_d] [sdo_d frame_d] test_logic_vvp
atest_out [sdo_d frame_d] [sdo frame] logic_out
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model test_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_logic.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p
csdo sdo 0 5f
cframe frame 0 5f

.save v(sdo) v(frame) i(vdet_d) i(vdet_n) i(vdet_b)

* the frame's last bit ends at 902 ns, one cycle before the stop
.tran 50p 912n uic

.control
* ngspice drops trtol from 7 to 1 in any deck with an XSPICE device, which nearly doubles the
* time points here. xtrtol gives back the default of 7, as in the steady and stress benches.
set xtrtol=7
run

* detector supply current with TEST_EN high, from VDDD, VDDN and VB
meas tran idet_d avg i(vdet_d) from=200n to=900n
meas tran idet_n avg i(vdet_n) from=200n to=900n
meas tran idet_b avg i(vdet_b) from=200n to=900n
let idet_ua = 1e6*(idet_d + idet_n + idet_b)
print idet_ua

* frame readout, timed from FRAME's rising edge
let threshold = vddd_level / 2
let t_frame = 0
meas tran t_frame when v(frame)=$&threshold rise=1
if t_frame > 0
  let xc_count = 0
  let dio_count = 0
  let unread = 0
  let bit = 1
  while bit < 15
    let sample_time = t_frame + (bit + 0.5) * tclk
    let sdo_level = -1
    meas tran sdo_level find v(sdo) at=$&sample_time
    let unread = unread + (sdo_level lt 0)
    if bit < 8
      let xc_count = 2 * xc_count + (sdo_level gt threshold)
    else
      let dio_count = 2 * dio_count + (sdo_level gt threshold)
    end
    let bit = bit + 1
  end
  let flags = xc_count + dio_count
  if unread > 0
    echo "Error: the run ends before the frame does"
  else
    print flags xc_count dio_count
  end
else
  echo "Error: frame never rises, so sdo was not read"
end
.endc

.end
