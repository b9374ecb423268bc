* MF race: NDR's fall through the second trigger to PDR at M1's threshold
.include ../spice/iwads.spice

.csparam vb_level={vdd}

.include rails.spice

* high side armed at 1 ns; the low side released at 1.5 ns through ls_driver's own taper,
* about the arm-before-release lead of the shifters
vcmd cmd_src 0 pwl(0 {vssp} 1n {vssp} 1.05n {vdd})
rcmd cmd_src cmd 100
vls ls_src 0 pwl(0 {vddn} 1.5n {vddn} 1.55n 0)
rls ls_src cmd_ls 100

* MS is left out so that PDR moves by MF alone. VX held at ground is the 60 mA case,
* where the valley current at 2.2 V is near zero; it also keeps PFB low and M6 off.
xhd vb vssp cmd pfb ndr pdr pds arm 0 hs_driver
xhs vb pdr pfb vx vddn hs_switch
xld vddn 0 cmd_ls nfb ndr ls_driver
xls vx ndr nfb 0 vssp ls_switch
rvx vx 0 1
* K starts at VB, where MR holds it while the driver is disarmed, and pds, which floats until M7
* arms it with MS left out, near VSSP. Nodesets, not an .ic: releasing a forced K at the first time
* step, or leaving pds's start to the solver, stopped runs at ss_cold and at ss with bcs passives
* (timestep too small).
.nodeset v(xhd.k)={vdd} v(pds)={vssp}

.tran 2p 4n
.control
run
meas tran t_ndr when v(ndr)=0.25 fall=1
let onset = vb_level - 0.3
meas tran t_pdr when v(pdr)=$&onset fall=1
meas tran mf_ndr_v find v(ndr) at=t_pdr
let mf_delay_ps = 1e12*(t_pdr - t_ndr)
print mf_delay_ps mf_ndr_v
.endc
.end
