* IWADS steady switching at one load, nominal duty
.include ../spice/output_stage.spice

.param iload=0.06
.param tper=10n tstart=2n

.include rails.spice
.include converter.spice
.param il_start={iload-1.2*(1-duty)*tper/80n} vout_start=1.2

* EN at VDDD levels through 100 ohm
ven en_src 0 {vddd}
ren en_src en 100

* The detectors are left out: with TEST_EN low they are off and draw a few uA (detector
* bench), and the count bench runs the stage with them.
xdut vb vssp vddn vddd 0 pwm en vx pdr ndr output_stage

.save v(vx) v(pdr) v(ndr) v(pwm) v(vout) v(vb) v(xdut.pfb) v(xdut.nfb) v(vb_src) v(vn_src) v(vp_src) v(vd_src)
.save i(vb) i(vn) i(vp) i(vd) i(vload) i(l1)
.save @n.xdut.xhs.xm1.nsg13_lv_pmos[ids] @n.xdut.xls.xm4.nsg13_lv_nmos[ids]
.tran 20p 402n uic

.control
run

* figures over the last ten cycles
let p_vb = -v(vb_src)*i(vb)
let p_vn = -v(vn_src)*i(vn)
let p_vp = -v(vp_src)*i(vp)
let p_vd = -v(vd_src)*i(vd)
let p_out = v(vout)*i(vload)
meas tran pin_vb avg p_vb from=302n to=402n
meas tran pin_vn avg p_vn from=302n to=402n
meas tran pin_vp avg p_vp from=302n to=402n
meas tran pin_vd avg p_vd from=302n to=402n
meas tran pout avg p_out from=302n to=402n
meas tran vout_v avg v(vout) from=302n to=402n
meas tran vout_pp pp v(vout) from=302n to=402n
meas tran il_valley min i(l1) from=302n to=402n
meas tran il_peak max i(l1) from=302n to=402n

* a source that absorbs power on average counts as zero
let pin = pin_vb*(pin_vb gt 0) + pin_vn*(pin_vn gt 0) + pin_vp*(pin_vp gt 0) + pin_vd*(pin_vd gt 0)
let efficiency_pct = 100*pout/pin
let ripple_pct = 100*vout_pp/2/vout_v
let il_valley_ma = 1000*il_valley
let il_peak_ma = 1000*il_peak
print efficiency_pct ripple_pct il_valley_ma il_peak_ma

* edge figures come from benches/edges.py, which signs the currents by VB - PFB and NFB
let i_hs = @n.xdut.xhs.xm1.nsg13_lv_pmos[ids]
let i_ls = @n.xdut.xls.xm4.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(vx) v(pdr) v(ndr) v(pwm) i_hs i_ls v(vb) v(xdut.pfb) v(xdut.nfb)
.endc

.end
