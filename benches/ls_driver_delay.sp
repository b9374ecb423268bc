* ls_driver alone: cmd to NDR into the gate of M4
.include rails.spice

.csparam vddn_level={vddn}

* cmd from the input stage at VDDN swing, 50 ps edges through 100 ohm; NFB held low so M9 conducts
vcmd cmd_src 0 pwl(0 0 0.5n 0 0.55n {vddn} 2.5n {vddn} 2.55n 0)
rcmd cmd_src cmd 100
vnfb nfb_src 0 0
rnfb nfb_src nfb 100

* load: the gate of M4 (ls_switch), drain, source and bulk on ground
xld vddn 0 cmd nfb ndr ls_driver
xm4 0 ndr 0 0 sg13_lv_nmos w=1200u l=0.13u ng=120 m=1

.tran 2p 4.5n
.control
run
let half = vddn_level/2
meas tran t_cmd_rise when v(cmd)=$&half rise=1
meas tran t_ndr_rise when v(ndr)=$&half rise=1
meas tran t_cmd_fall when v(cmd)=$&half fall=1
meas tran t_ndr_fall when v(ndr)=$&half fall=1
let ls_on_delay_ps = 1e12*(t_ndr_rise - t_cmd_rise)
let ls_off_delay_ps = 1e12*(t_ndr_fall - t_cmd_fall)
print ls_on_delay_ps
print ls_off_delay_ps
.endc
.end
