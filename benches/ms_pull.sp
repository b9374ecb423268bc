* hs_startup alone: MS pulls the gate of M1 from VB to VB - 0.5 V once M7 arms pds
.include rails.spice

.csparam vb_level={vdd}
.csparam vssp_level={vssp}

* arm from VSSP to VB, 50 ps edge through 100 ohm, as the taper of hs_driver drives M5 and M7
varm arm_src 0 pulse({vssp} {vdd} 0.5n 50p 50p 20n 40n)
rarm arm_src arm 100

* hs_driver's M5 (holds PDR at VB until armed) and M7 (pds to VSSP), and M1's gate on PDR
xm5 pdr arm vb vb sg13_lv_pmos w=500u l=0.13u ng=50 m=1
xm7 pds arm vssp 0 sg13_lv_nmos w=200u l=0.13u ng=20 m=1
xms vb pdr pds 0 hs_startup
xm1 vb pdr vb vb sg13_lv_pmos w=3000u l=0.13u ng=300 m=1

.tran 2p 6n
.control
run
let armed = (vb_level + vssp_level)/2
meas tran t_arm when v(arm)=$&armed rise=1
let pdr_level = vb_level - 0.5
meas tran t_pdr when v(pdr)=$&pdr_level fall=1
let ms_time_ns = 1e9*(t_pdr - t_arm)
print ms_time_ns
.endc
.end
