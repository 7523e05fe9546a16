* ------------------------------------------------------------
* obuf.sp: pll_obuf's enable switched at sixteen ring phases
* ------------------------------------------------------------
* pll_vco loaded as in the loop (pll_div2, pll_obuf into 20 fF and 1 fF x wire; benches/ringtune.py's
* RING), en from the kit's BUFx2 on transistors. en is high for a steady stretch, then for bursts whose
* period is a sixteenth of a ring period longer than a whole number of periods, so that each burst's
* rise and fall land a sixteenth further along the ring's cycle. benches/obuf.tcl sets the .param lines
* (band, vctrl, the ring period and the run's length) and reads obuf.txt.

* band bits and control voltage
.param band0 = 0
.param band1 = 0
.param band2 = 0
.param band3 = 1
.param vctrl = 0.36

* enable timing, in ring periods of the target frequency
.param period = 166.6667p
.param settle = 5
.param steady = 18
.param gap = 4
.param high = 3
.param low = 3
.param shift = 0.0625
.param edge = 30p
.param tstop = 22n

* derived times: the steady stretch, then the repeated burst from t_burst
.param t_first = {0.2n + settle * period}
.param t_burst = {t_first + (steady + gap) * period}
.param t_repeat = {(high + low + shift) * period}

* the kit's BUFx2_ASAP7_75t_L (netlist/asap7sc7p5t_28_L.cdl), the kit's w= dropped, junctions by the
* project's rule, 0.15 fF x wire on the inner net
.subckt obuf_endrv vdd vss a y
NMM1 an a vdd vdd pmos_lvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
NMM2 an a vss vss nmos_lvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
NMM0 y an vdd vdd pmos_lvt nfin=6 l=20n asej={6 * 27n * 34n} adej={6 * 27n * 34n} psej={6 * 27n + 68n} pdej={6 * 27n + 68n}
NMM3 y an vss vss nmos_lvt nfin=6 l=20n asej={6 * 27n * 34n} adej={6 * 27n * 34n} psej={6 * 27n + 68n} pdej={6 * 27n + 68n}
CWAN an vss {0.15f*wire}
.ends obuf_endrv

.options method=trap
* vdd ramps from 0 and the run starts from zero (uic), as in benches/ringtune.py
vdd vdd 0 pwl(0 0 100p {vdd})
vc vctrl 0 dc {vctrl}
vb0 b0 0 dc {band0 * vdd}
vb1 b1 0 dc {band1 * vdd}
vb2 b2 0 dc {band2 * vdd}
vb3 b3 0 dc {band3 * vdd}
vrst rst_n 0 pulse(0 {vdd} 150p 10p 10p 1 2)
ven ring_en 0 pulse(0 {vdd} 200p 10p 10p 1 2)

* the logic's enable: steady stretch, then one burst repeated from t_burst to the end
vsrc en_in 0 pwl(0 0 {t_first} 0 {t_first + edge} {vdd}
+ {t_first + steady * period} {vdd} {t_first + steady * period + edge} 0
+ {t_burst} 0 {t_burst + edge} {vdd} {t_burst + high * period} {vdd}
+ {t_burst + high * period + edge} 0 {t_burst + t_repeat} 0 r={t_burst})
xdrv vdd 0 en_in en obuf_endrv

xvco vdd 0 vctrl b0 b1 b2 b3 ring_en vco pll_vco
xd2 vdd 0 vco rst_n d2 pll_div2
xob vdd 0 vco en clkout pll_obuf

* nets between blocks, and clkout's load
cw1 vco 0 {1f*wire}
cw2 d2 0 {1f*wire}
cw3 vctrl 0 {1f*wire}
cw4 clkout 0 {1f*wire}
cw5 en 0 {1f*wire}
cl clkout 0 20f

* steps of at most 1 ps for 20-80 % edges of 10-25 ps
.tran 1p {tstop} 0 1p uic

.control
set noaskquit
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran vco_span trig v(vco) val=$&half rise=4 targ v(vco) val=$&half rise=16
let vco_ghz = 12 / vco_span / 1e9
print vco_ghz
wrdata obuf.txt v(clkout) v(en) v(vco)
.endc
.end
