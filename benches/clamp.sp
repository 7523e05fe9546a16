* ------------------------------------------------------------
* clamp.sp: vctrl settling after a clamp step vlo to vhi
* ------------------------------------------------------------
* pll_bias, pll_lf and pll_cp (pump off, as in the band search) joined as in spice/pll_core.spice,
* with its 1 fF x wire loads on the nets between blocks. vctrl starts at vlo (clamp 01, the operating
* point) and the clamp steps to vhi (11) at t0, the widest step the search makes. The ring's V-to-I
* gate on vctrl is left out. benches/clamp_post.py reads vctrl at t0 + CLAMP_WAIT reference cycles
* (rtl/pll_bandsearch.sv) from clamp.txt.
.param t0 = 2n
.param tend = 12u

vsup vdd 0 {vdd}
* bias on, as in the search
vben ben 0 {vdd}
* clamp0 stays high, clamp1 rises at t0: 01 (vlo) to 11 (vhi)
vc0 clamp0 0 {vdd}
vc1 clamp1 0 pwl(0 0 {t0} 0 {t0 + 20p} {vdd})
* pump off: en, up, dn and code low
vpen pen 0 0
vup up 0 0
vdn dn 0 0
vicp icp 0 0

xbias vdd 0 ben ibias vlo vmid vhi pll_bias
xlf vdd 0 vctrl vlo vmid vhi clamp0 clamp1 pll_lf
xcp vdd 0 up dn icp icp icp icp pen ibias vctrl pll_cp

* wire loads of the nets between blocks (spice/pll_core.spice)
cw_ibias ibias 0 {1f*wire}
cw_vlo vlo 0 {1f*wire}
cw_vmid vmid 0 {1f*wire}
cw_vhi vhi 0 {1f*wire}
cw_vctrl vctrl 0 {1f*wire}
cw_up up 0 {1f*wire}
cw_dn dn 0 {1f*wire}
cw_pen pen 0 {1f*wire}
cw_clamp0 clamp0 0 {1f*wire}
cw_clamp1 clamp1 0 {1f*wire}

.tran 1n {tend} 0 2n
* rshunt: 0.1 nS on every node, so that the operating point converges at -40 C (direct Newton and
* plain gmin stepping fail there, as in docs/notes/140); on vctrl it is 2 ppm of the clamp path
.option method=trap rshunt=1e10

.control
run
* levels just before the step and at the end
meas tran v0_v find v(vctrl) at=1.9n
meas tran vend_v find v(vctrl) at=11.99u
meas tran vhi_v find v(vhi) at=11.99u
let step_mv = (vend_v - v0_v) * 1e3
let vhi_err_mv = (vend_v - vhi_v) * 1e3
print step_mv vhi_err_mv
wrdata clamp.txt v(vctrl)
.endc
.end
