* Behavioural loop of the core clock PLL at 6 GHz, tt: N = 12, f_ref = 500 MHz.
* Verilog-A oscillator and filter (build/osdi, loaded by the .spiceinit that model/beh.py writes),
* XSPICE detector, pump switches and divider. Starts with the feedback 250 ps ahead of the reference
* and the oscillator 10 MHz fast (vctrl preset 2 mV above v_c); runs 1.5 us. The other sign:
* icount = 9 (feedback lags 250 ps) and vpre = 0.348 (10 MHz slow), set from model/beh.py --set.
* Design point: f_cross = icp * r * kvco / (2 pi n) = 9.3 MHz (8.9 MHz with c2; continuous phase
* margin 65.9 deg); zero r*c1 at 1.9 MHz, pole at 41.7 MHz.
* The adc_bridge puts each edge on the next time point: tmax bounds the detector's resolution.

.param vdd = 0.7
.param n = 12
.param tref = 2n
* oscillator: f = fc + kvco * (vctrl - vc); kvco is a placeholder until the ring bench gives it per band
.param fc = 6e9
.param kvco = 5e9
.param vc = 0.35
.param vpre = 0.352
* pump and filter: source and sink currents apart (the block stage measures both)
.param icp = 20u
.param icp_up = {icp}
.param icp_dn = {icp}
.param r = 7k
.param c1 = 13.5p
.param c2 = 0.45p
* detector: reset through the AND gate after treset; flip-flop delays (clock to up, clock to dn,
* reset to output); bridge delays; divider delay (oscillator edge to fdiv, after the bridge)
.param treset = 30p
.param tff = 5p
.param tff_up = {tff}
.param tff_dn = {tff}
.param trr = {tff}
.param tbr = 1p
.param tpump = 5p
.param tdiv = {tbr}
* timing: first feedback edge at 125 ps (phase0 = 0.25 cycle); first reference edge tlead later
.param tlead = 250p
* divider's initial count: 0 fires on the first oscillator rise (feedback leads by tlead); n-3 fires
* on the fourth, 500 ps later (feedback lags by 500p - tlead)
.param icount = 0
.param tstop = 1.5u
.param tmax = 0.5p

* oscillator and filter; ph0 is the oscillator's phase at t = 0 in cycles
.param ph0 = 0.25
.model vcom vco f_c={fc} K={kvco} v_c={vc} vdd={vdd} k_edge=8 phase0={ph0}
.model lfm lf R={r} C1={c1} C2={c2}
Nvco vctrl osc vcom
Nlf vctrl 0 lfm
.ic v(vctrl)={vpre}

* reference: 500 MHz square wave
Vref refa 0 PULSE(0 {vdd} {125p+tlead} 1p 1p {tref/2-1p} {tref})

* analog to digital: threshold vdd/2
.model adcm adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tbr} fall_delay={tbr})
aadc [osc refa] [oscd ref] adcm

* divider: one rising fdiv edge every n oscillator rising edges
.model divm d_fdiv(div_factor={n} high_cycles={n/2} i_count={icount} rise_delay={tdiv} fall_delay={tdiv})
adiv oscd fdiv divm

* detector: two D flip-flops with data high, reset by up AND dn after treset
.model pum d_pullup(load=0)
aone one pum
.model dffu d_dff(clk_delay={tff_up} set_delay={trr} reset_delay={trr} rise_delay={tbr} fall_delay={tbr}
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model dffd d_dff(clk_delay={tff_dn} set_delay={trr} reset_delay={trr} rise_delay={tbr} fall_delay={tbr}
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
aup one ref NULL rst up upb dffu
adn one fdiv NULL rst dn dnb dffd
.model andm d_and(rise_delay={treset} fall_delay={tbr} input_load=0)
arst [up dn] rst andm

* pump: up and dn switch a source and a sink of icp into vctrl
.model dacm dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={tpump} t_fall={tpump} input_load=0)
adac [up dn] [upa dna] dacm
Bcp 0 vctrl I={icp_up}*v(upa)-{icp_dn}*v(dna)

.options method=trap
.tran 50p {tstop} 0 {tmax}

.control
run
eprvcd ref fdiv up dn > edges.vcd
linearize v(vctrl)
wrdata vctrl.txt v(vctrl)
.endc
.end
