* Bench rails: VB is the corner's vdd, VDDN and VSSP follow it, VDDD is the logic rail.
* Each comes from an ideal source through 0.1 ohm, with a 10 nF, 10 mohm capacitor at the pin.

.param vddn={vdd/2-0.1} vssp={vdd/2+0.1}

vb vb_src 0 {vdd}
rb vb_src vb 0.1
cb vb cb_esr 10n
rcb cb_esr 0 10m
vn vn_src 0 {vddn}
rn vn_src vddn 0.1
cn vddn cn_esr 10n
rcn cn_esr 0 10m
vp vp_src 0 {vssp}
rp vp_src vssp 0.1
cp vssp cp_esr 10n
rcp cp_esr 0 10m
vd vd_src 0 {vddd}
rd vd_src vddd 0.1
cd vddd cd_esr 10n
rcd cd_esr 0 10m
