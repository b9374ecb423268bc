* hs_driver alone: NDR falling to PDR through C3, the trip inverter and MF, into the gate of M1
.include rails.spice

.csparam vb_level={vdd}
.csparam vddn_level={vddn}

* armed at 0.5 ns (cmd from VSSP to VB); NDR falls at 2 ns from VDDN, 50 ps edge through 10 ohm,
* about what M10 of ls_driver presents
vcmd cmd_src 0 pwl(0 {vssp} 0.5n {vssp} 0.55n {vdd})
rcmd cmd_src cmd 100
vndr ndr_src 0 pwl(0 {vddn} 2n {vddn} 2.05n 0)
rndr ndr_src ndr 10

* PFB held low, so M6 stays off and only MF pulls PDR down
vpfb pfb_src 0 {vssp}
rpfb pfb_src pfb 100

* load: the gate of M1 (hs_switch) on PDR
xhd vb vssp cmd pfb ndr pdr pds arm 0 hs_driver
* disarmed at the operating point: MR holds K at VB, and pds floats until M7 arms it, so both
* get nodesets, as in the stage's block benches
.nodeset v(xhd.k)={vdd} v(pds)={vssp}
xm1 vb pdr vb vb sg13_lv_pmos w=3000u l=0.13u ng=300 m=1

.tran 2p 3.5n
.control
run
let ndr_half = vddn_level/2
let pdr_level = vb_level - 0.3
meas tran t_ndr when v(ndr)=$&ndr_half fall=1
meas tran t_pdr when v(pdr)=$&pdr_level fall=1 td=1.5n
let hs_ndr_delay_ps = 1e12*(t_pdr - t_ndr)
print hs_ndr_delay_ps
.endc
.end
