* test_logic in d_cosim: one window with 5 cross-conduction and 4 diode flags
.param vddd=1.2
.param tclk=10n
.param trst=35n
.param t0=61n
.param tflag=300p
.csparam vddd={vddd}
.csparam tclk={tclk}

* logic inputs
Vclk clk_source 0 PULSE(0 {vddd} 1n 50p 50p {tclk/2-50p} {tclk})
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 {trst} 0 {trst+50p} {vddd})
Rrst rst_source rst_n 100

* The window's first counting edge is t0, the third clock edge after trst. A flag is counted on the
* third clock edge after it rises, so events in cycles 8 to 50 after t0 fall well inside this window.
Vxc xc_flag 0 PWL(0 0
+ {t0+8*tclk+3n} 0 {t0+8*tclk+3n+50p} {vddd} {t0+8*tclk+3n+tflag} {vddd} {t0+8*tclk+3n+tflag+50p} 0
+ {t0+16*tclk+3n} 0 {t0+16*tclk+3n+50p} {vddd} {t0+16*tclk+3n+tflag} {vddd} {t0+16*tclk+3n+tflag+50p} 0
+ {t0+24*tclk+3n} 0 {t0+24*tclk+3n+50p} {vddd} {t0+24*tclk+3n+tflag} {vddd} {t0+24*tclk+3n+tflag+50p} 0
+ {t0+32*tclk+3n} 0 {t0+32*tclk+3n+50p} {vddd} {t0+32*tclk+3n+tflag} {vddd} {t0+32*tclk+3n+tflag+50p} 0
+ {t0+40*tclk+3n} 0 {t0+40*tclk+3n+50p} {vddd} {t0+40*tclk+3n+tflag} {vddd} {t0+40*tclk+3n+tflag+50p} 0)

* Cycles 12 and 13 are back to back and count twice. The two flags in cycle 50 count once.
Vdio dio_flag 0 PWL(0 0
+ {t0+12*tclk+6n} 0 {t0+12*tclk+6n+50p} {vddd} {t0+12*tclk+6n+tflag} {vddd} {t0+12*tclk+6n+tflag+50p} 0
+ {t0+13*tclk+6n} 0 {t0+13*tclk+6n+50p} {vddd} {t0+13*tclk+6n+tflag} {vddd} {t0+13*tclk+6n+tflag+50p} 0
+ {t0+30*tclk+6n} 0 {t0+30*tclk+6n+50p} {vddd} {t0+30*tclk+6n+tflag} {vddd} {t0+30*tclk+6n+tflag+50p} 0
+ {t0+50*tclk+2n} 0 {t0+50*tclk+2n+50p} {vddd} {t0+50*tclk+2n+tflag} {vddd} {t0+50*tclk+2n+tflag+50p} 0
+ {t0+50*tclk+6n} 0 {t0+50*tclk+6n+50p} {vddd} {t0+50*tclk+6n+tflag} {vddd} {t0+50*tclk+6n+tflag+50p} 0)

* test logic
Atest_in [clk rst_n xc_flag dio_flag] [clk_d rst_n_d xc_flag_d dio_flag_d] logic_in
Atest [clk_d rst_n_d xc_flag_d dio_flag_d] [sdo_d frame_d] test_logic_vvp
Atest_out [sdo_d frame_d] [sdo frame] logic_out

* signoff replaces $ROOT with the repository root. For a plain ngspice run, replace it first.
* One threshold, because a band between in_low and in_high passes x and doubles every edge.
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model test_logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/test_logic.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p

.tran 100p 860n

.control
run

* frame readout
let threshold = vddd / 2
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
