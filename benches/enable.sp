* EN latch of the input stage: EN acts only between high phases, and a disable holds whatever PWM does
* PWM at 50 % duty rises at 2 ns + k*10 ns and stays high from its rise at 152 ns. The level shifter,
* down shifter and drivers load the input stage; the switches are left out.

.param tper=10n tstart=2n
.csparam hs_mid={vddd/2}
.csparam vddn_level={vddn}
.csparam vssp_level={vssp}

* EN events: falls 0.3 ns into the high phase of cycle 2 and rises 0.3 ns into that of cycle 4;
* falls in the low phase of cycle 6 and rises 0.3 ns after PWM falls in cycle 7, while pwd is high;
* falls 40, 20 and 0 ps before PWM rises in cycles 9, 11 and 13 and rises late in each low phase;
* falls at 153 ns with PWM held high
.param tf1={tstart+2*tper+0.3n} tr1={tstart+4*tper+0.3n}
.param tf2={tstart+6*tper+7n} tr2={tstart+7*tper+5.3n}
.param tf3={tstart+9*tper-40p} tr3={tstart+9*tper+7n}
.param tf4={tstart+11*tper-20p} tr4={tstart+11*tper+7n}
.param tf5={tstart+13*tper} tr5={tstart+13*tper+7n}
.param tf6=153n
.csparam t_fall6={tf6}
.csparam t_runt={tr2}

.include rails.spice

vpwm pwm_src 0 pwl(0 0 2n 0 2.05n {vddd} 7n {vddd} 7.05n 0 12n 0 12.05n {vddd}
+ 17n {vddd} 17.05n 0 22n 0 22.05n {vddd} 27n {vddd} 27.05n 0 32n 0 32.05n {vddd}
+ 37n {vddd} 37.05n 0 42n 0 42.05n {vddd} 47n {vddd} 47.05n 0 52n 0 52.05n {vddd}
+ 57n {vddd} 57.05n 0 62n 0 62.05n {vddd} 67n {vddd} 67.05n 0 72n 0 72.05n {vddd}
+ 77n {vddd} 77.05n 0 82n 0 82.05n {vddd} 87n {vddd} 87.05n 0 92n 0 92.05n {vddd}
+ 97n {vddd} 97.05n 0 102n 0 102.05n {vddd} 107n {vddd} 107.05n 0 112n 0 112.05n {vddd}
+ 117n {vddd} 117.05n 0 122n 0 122.05n {vddd} 127n {vddd} 127.05n 0 132n 0 132.05n {vddd}
+ 137n {vddd} 137.05n 0 142n 0 142.05n {vddd} 147n {vddd} 147.05n 0 152n 0 152.05n {vddd})
rpwm pwm_src pwm 100
ven en_src 0 pwl(0 {vddd} {tf1} {vddd} {tf1+50p} 0 {tr1} 0 {tr1+50p} {vddd}
+ {tf2} {vddd} {tf2+50p} 0 {tr2} 0 {tr2+50p} {vddd}
+ {tf3} {vddd} {tf3+50p} 0 {tr3} 0 {tr3+50p} {vddd}
+ {tf4} {vddd} {tf4+50p} 0 {tr4} 0 {tr4+50p} {vddd}
+ {tf5} {vddd} {tf5+50p} 0 {tr5} 0 {tr5+50p} {vddd}
+ {tf6} {vddd} {tf6+50p} 0)
ren en_src en 100

xin vddd vddn 0 pwm en ack cmd_hs cmd_ls input_stage
xup vddd vddn vssp vb 0 cmd_hs cmd_hv level_shifter
xdown vb vssp vddn 0 arm ack down_shifter
xhd vb vssp cmd_hv pfb ndr pdr pds arm 0 hs_driver
xms vb pdr pds 0 hs_startup
xld vddn 0 cmd_ls nfb ndr ls_driver

* the cascode nodes at rest, as with VX at mid-rail
vpfb pfb_src 0 {vddn+0.4}
rpfb pfb_src pfb 1k
vnfb nfb_src 0 {vssp-0.4}
rnfb nfb_src nfb 1k

.ic v(vb)={vdd} v(vddn)={vddn} v(vssp)={vssp} v(vddd)={vddd} v(xhd.k)={vdd}
.save v(cmd_hs) v(cmd_ls) v(arm)
.tran 20p 215n uic

.control
run

* high time of cmd_hs in a normal cycle (1) and in the cycle where EN falls (2)
meas tran t_hs_up1 when v(cmd_hs)=$&hs_mid rise=1 td=11.5n
meas tran t_hs_down1 when v(cmd_hs)=$&hs_mid fall=1 td=11.5n
meas tran t_hs_up2 when v(cmd_hs)=$&hs_mid rise=1 td=21.5n
meas tran t_hs_down2 when v(cmd_hs)=$&hs_mid fall=1 td=21.5n
let en_hold_ps = 1e12*abs((t_hs_down2 - t_hs_up2) - (t_hs_down1 - t_hs_up1))
print en_hold_ps

* after that high phase the low side stays armed over the next two PWM rising edges
meas tran cmd_ls_low min v(cmd_ls) from=29n to=42n
let cmd_ls_droop_mv = 1000*(vddn_level - cmd_ls_low)
print cmd_ls_droop_mv

* cmd_hs must stay low: disabled (cycle 3), EN rising inside a high phase (cycle 4), and EN
* rising while pwd is still high (cycle 7, up to the next PWM rise)
meas tran hs_disabled max v(cmd_hs) from=29n to=41.9n
meas tran hs_waiting max v(cmd_hs) from=42.1n to=51.9n
let t_runt_end = t_runt + 4.4n
meas tran hs_runt max v(cmd_hs) from=$&t_runt to=$&t_runt_end
let cmd_hs_runt_mv = 1000*max(max(hs_disabled, hs_waiting), hs_runt)
print cmd_hs_runt_mv

* the first cycle after the enable is a normal one
meas tran t_hs_up5 when v(cmd_hs)=$&hs_mid rise=1 td=51.5n
meas tran t_hs_down5 when v(cmd_hs)=$&hs_mid fall=1 td=51.5n
let en_restart_ps = 1e12*abs((t_hs_down5 - t_hs_up5) - (t_hs_down1 - t_hs_up1))
print en_restart_ps

* EN falling within 40 ps of a PWM rising edge must never leave the high side armed
meas tran arm_race1 max v(arm) from=99.5n to=101.9n
meas tran arm_race2 max v(arm) from=119.5n to=121.9n
meas tran arm_race3 max v(arm) from=139.5n to=141.9n
let arm_left_mv = 1000*(max(max(arm_race1, arm_race2), arm_race3) - vssp_level)
print arm_left_mv

* with PWM held high, EN low turns the high side off by itself, but only after the longest
* high phase with its extension
meas tran t_stuck_off when v(cmd_hs)=$&hs_mid fall=1 td=$&t_fall6
let en_stuck_off_ns = 1e9*(t_stuck_off - t_fall6)
print en_stuck_off_ns
.endc

.end
