* IWADS start-up from rest: EN rises with no coil current and VOUT at 0, 60 mA load
.include ../spice/output_stage.spice

.param iload=0.06
.param tper=10n tstart=2n ten=10n
.csparam t_enable={ten}

.include rails.spice
.include converter.spice
.param il_start=0 vout_start=0

* EN at VDDD levels through 100 ohm, rising at ten
ven en_src 0 pwl(0 0 {ten} 0 {ten+50p} {vddd})
ren en_src en 100

* The detectors are left out: with TEST_EN low they are off and draw a few uA (detector
* bench), and the count bench runs the stage with them.
xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

.save v(vout) v(vx) v(pdr) v(ndr) v(pwm) i(l1) v(vb) v(xdut.pfb) v(xdut.nfb)
.save @n.xdut.xhs.xm1.nsg13_lv_pmos[ids] @n.xdut.xls.xm4.nsg13_lv_nmos[ids]
.tran 50p 1210n uic

.control
run
meas tran vout_final avg v(vout) from=1110n to=1210n
let band_high = 1.05*vout_final
let band_low = 0.95*vout_final
let t_high = 0
let t_low = 0
meas tran t_high when v(vout)=$&band_high cross=last
meas tran t_low when v(vout)=$&band_low cross=last
let t_last = t_high*(t_high gt t_low) + t_low*(t_low ge t_high)
let settle_ns = 1e9*(t_last - t_enable)
print settle_ns

* shoot-through over the first 20 cycles, where K and the latches start from rest: the time
* in which M1 conducts from VB and M4 to ground, both above 5 mA, summed over every edge
let hs_on = (@n.xdut.xhs.xm1.nsg13_lv_pmos[ids] gt 5m)*(v(vb) gt v(xdut.pfb))
let ls_on = (@n.xdut.xls.xm4.nsg13_lv_nmos[ids] gt 5m)*(v(xdut.nfb) gt 0)
let both_on = hs_on*ls_on
let t_first = t_enable + 200n
meas tran xc_start integ both_on from=$&t_enable to=$&t_first
let xc_start_ps = 1e12*xc_start
print xc_start_ps
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vout) v(vx) i(l1)
.endc
.end
