# 50: behavioural oscillator ignored its gain (model parameters K and k)

**Symptom.** The first full run of the behavioural loop, `python3 model/beh.py --plot
build/model/beh_loop/lock_tt.png` (19:17 UTC, 1.5 us at tt), did not lock: `locked = 0`, the phase
error stayed at -249.5 ps in every one of 750 reference cycles, and vctrl ran down to 0.041 V while
the divided edges kept their spacing. The pump was acting; the oscillator was not following vctrl.

**Cause.** `model/vco.va` had, as first written, a gain parameter `K` (Hz/V) and an output-shaping
parameter `k`. Verilog-A tells them apart; an ngspice `.model` line does not, since it reads parameter
names without case. `.model vcom vco ... K=5e9 ... k=8` set one parameter twice, and the gain
became 8 Hz/V: no tuning at all.

**Fix.** The shaping parameter is `k_edge` (`model/vco.va`, `model/beh_loop.sp`). `model/beh.py` now
logs vctrl at the end of the run beside the value that the oscillator's law gives for N f_ref
(v_c + (N f_ref - f_c)/K), so an oscillator parameter that does not take effect shows at once.

**Run that shows the fix.** `python3 model/beh.py --plot build/model/beh_loop/lock_tt.png`:
`locked = 1`, `settle_ns = 176.38`, `phase_err_ps = 0.000`, vctrl at the end 0.3500 V where the law
puts 0.3500 V.

**Rule.** No two parameters of an OSDI model may differ only in case.
