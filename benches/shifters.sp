* Shifters: arm-before-release lead at both PWM edges, shifter currents

.param tper=10n tstart=2n
.csparam hs_mid={0.75*vdd+0.05}
.csparam ls_mid={vdd/4-0.05}
.csparam in_mid={vddd/2}

.include rails.spice

* commands at VDDD levels through 100 ohm
vpwm pwm_src 0 pulse(0 {vddd} {tstart} 50p 50p {tper/2-50p} {tper})
rpwm pwm_src pwm 100
ven en_src 0 {vddd}
ren en_src en 100

* command path; zero-volt sources measure the shifters' own supply currents
xin vddd vddn 0 pwm en ack cmd_hs cmd_ls input_stage
vup_b vb vb_up 0
vup_d vddd vddd_up 0
xup vddd_up vddn vssp vb_up 0 cmd_hs cmd_hv level_shifter
vdown_b vb vb_down 0
vdown_n vddn vddn_down 0
xdown vb_down vssp vddn_down 0 arm ack down_shifter

* drivers, start-up device and switches as loads
xhd vb vssp cmd_hv pfb ndr pdr pds arm 0 hs_driver
xms vb pdr pds 0 hs_startup
xld vddn 0 cmd_ls nfb ndr ls_driver
xhs vb pdr pfb vx vddn hs_switch
xls vx ndr nfb 0 vssp ls_switch

* switch node held at mid-rail
vx vx_src 0 {vdd/2}
rx vx_src vx 10

.ic v(vb)={vdd} v(vddn)={vddn} v(vssp)={vssp} v(vddd)={vddd} v(xhd.k)={vdd}
.save v(pwm) v(cmd_hs) v(cmd_hv) v(arm) v(ack) v(cmd_ls) v(xld.g)
.save i(vup_b) i(vup_d) i(vdown_b) i(vdown_n)
.tran 2p 24n uic

.control
run

* second cycle: PWM rises at 12 ns and falls at 17 ns
meas tran t_pwm_rise when v(pwm)=$&in_mid rise=1 td=11.5n
meas tran t_hs_rise when v(cmd_hs)=$&in_mid rise=1 td=11.5n
meas tran t_hv_rise when v(cmd_hv)=$&hs_mid rise=1 td=11.5n
meas tran t_arm_rise when v(arm)=$&hs_mid rise=1 td=11.5n
meas tran t_ack_rise when v(ack)=$&ls_mid rise=1 td=11.5n
meas tran t_cmd_ls when v(cmd_ls)=$&ls_mid fall=1 td=11.5n
meas tran t_release when v(xld.g)=$&ls_mid rise=1 td=11.5n
meas tran t_ls_arm when v(xld.g)=$&ls_mid fall=1 td=16.5n
meas tran t_arm_fall when v(arm)=$&hs_mid fall=1 td=16.5n
let lead_rise_ps = 1e12*(t_release - t_arm_rise)
let lead_fall_ps = 1e12*(t_arm_fall - t_ls_arm)
let up_delay_ps = 1e12*(t_hv_rise - t_hs_rise)
let down_delay_ps = 1e12*(t_ack_rise - t_arm_rise)
let gate_delay_ps = 1e12*(t_cmd_ls - t_ack_rise)
let taper_delay_ps = 1e12*(t_release - t_cmd_ls)
print lead_rise_ps lead_fall_ps up_delay_ps down_delay_ps gate_delay_ps taper_delay_ps

* down_shifter: average over one cycle
meas tran i_down_b avg i(vdown_b) from=12n to=22n
meas tran i_down_n avg i(vdown_n) from=12n to=22n
let ids_down_ua = 1e6*(i_down_b + i_down_n)
print ids_down_ua

* level_shifter: quiet windows late in each half period, worst state
meas tran i_up_high avg i(vup_b) from=16.2n to=16.95n
meas tran i_up_low avg i(vup_b) from=21.2n to=21.95n
meas tran i_upd_high avg i(vup_d) from=16.2n to=16.95n
meas tran i_upd_low avg i(vup_d) from=21.2n to=21.95n
let ls_high = abs(i_up_high) + abs(i_upd_high)
let ls_low = abs(i_up_low) + abs(i_upd_low)
let ls_static_ua = 1e6*((ls_high gt ls_low)*ls_high + (ls_high le ls_low)*ls_low)
print ls_static_ua
.endc

.end
