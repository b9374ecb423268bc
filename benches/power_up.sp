* IWADS power-up with EN low: the rails ramp from 0 in tramp, and the high side must stay off
.include ../spice/output_stage.spice

.param tramp=100n pwm_running=0
.csparam settled={tramp+50n}
.csparam tend={tramp+200n}
.param vddn={vdd/2-0.1} vssp={vdd/2+0.1}

* rails as in every bench, but ramped from 0 together
vb vb_src 0 pwl(0 0 {tramp} {vdd})
rb vb_src vb 0.1
cb vb cb_esr 10n
rcb cb_esr 0 10m
vn vn_src 0 pwl(0 0 {tramp} {vddn})
rn vn_src vddn 0.1
cn vddn cn_esr 10n
rcn cn_esr 0 10m
vp vp_src 0 pwl(0 0 {tramp} {vssp})
rp vp_src vssp 0.1
cp vssp cp_esr 10n
rcp cp_esr 0 10m
vd vd_src 0 pwl(0 0 {tramp} {vddd})
rd vd_src vddd 0.1
cd vddd cd_esr 10n
rcd cd_esr 0 10m

* EN held low through 100 ohm; PWM held low too, or with pwm_running=1 running at 50 % duty from
* the start at the ramping VDDD level
vclock clock 0 pulse(0 {pwm_running} 2n 50p 50p {5n-50p} 10n)
bpwm pwm_src 0 v=v(clock)*v(vd_src)
rpwm pwm_src pwm 100
ven en_src 0 0
ren en_src en 100

* coil, output capacitor and the 60 mA load
l1 vx coil 40n
rl1 coil vout 2.5
cout vout cout_esr 2n
rcout cout_esr 0 10m
rload vout 0 20

xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

.save v(vout) v(vx) v(pdr) v(ndr) v(vb) v(xdut.cmd_hv) v(xdut.arm)
.tran 100p {tramp+200n} uic
.control
run
meas tran vout_max max v(vout)
meas tran pdr_low min v(pdr) from=$&settled to=$&tend
meas tran vb_end find v(vb) at=$&tend
meas tran ndr_high max v(ndr) from=$&settled to=$&tend
let power_up_vout_mv = 1000*vout_max
let power_up_pdr_v = vb_end - pdr_low
print power_up_vout_mv power_up_pdr_v ndr_high
.endc
.end
