* Switch conductance against gate voltage, and the body diodes
.include rails.spice

* conductance: 0.1 V across each stack, gate swept over its swing
vpdr pdr 0 {vssp}
vxh vxh 0 {vdd-0.1}
xhs vb pdr pfb vxh vddn hs_switch
vndr ndr 0 {vddn}
vxl vxl 0 0.1
xls vxl ndr nfb 0 vssp ls_switch

* diodes: each stack off, VX driven past its rail
vxd vxd 0 0
xlsd vxd 0 nfbd 0 vssp ls_switch
vxu vxu 0 {vdd}
xhsd vb vb pfbu vxu vddn hs_switch

.csparam vb_level={vdd}
.csparam vssp_level={vssp}
.csparam vddn_level={vddn}
.csparam vb_top={vdd+0.8}

.control
set wr_singlescale
set wr_vecnames
dc vpdr $&vssp_level $&vb_level 0.02
let g_hs = -i(vxh)/0.1
wrdata g_hs.dat g_hs
dc vndr 0 $&vddn_level 0.02
let g_ls = i(vxl)/0.1
wrdata g_ls.dat g_ls
dc vxd 0 -0.8 -0.01
let i_low = -i(vxd)
wrdata diode_low.dat i_low
dc vxu $&vb_level $&vb_top 0.01
let i_high = i(vxu)
wrdata diode_high.dat i_high
.endc
.end
