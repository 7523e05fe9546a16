# 63: the transistor loop's pump gave no current in its first cycles

**Seen.** `signoff sim signoff/pll.toml loop --corner ss --out build/signoff/pll.sim.loop_ss`,
03:03-03:17 UTC (band 15, pump code 8, K 4.74 GHz/V, 400 ns): after pump enable the phase error kept
rising for five reference cycles, 319 -> 324 -> 329 -> 336 -> 344 -> 349 ps, and only then fell; it
overshot to -88 ps. The behavioural loop from the same start fell from the first cycle (318 -> 308 ->
292 ps) and overshot to -31 ps: model_err_pct = 49.4 (largest gap 162 ps at cycle 7). At ff (02:40-02:58)
the same start showed one rising cycle (271 -> 277 ps) and model_err_pct = 13.9.

**Cause.** The deck started from zero with vdd ramped in 100 ps (note 61) and woke the loop at 4.5 ns.
pll_bias and the pump's reference mirrors (100 fF x cfac each) then take 60-150 ns to settle: a scratch
deck of pll_bias and pll_cp alone (a scratch folder outside the project, up held on, code 2, vctrl held at 0.35 V, from
zero) gave 0.1 uA at 10 ns, 12.0 uA at 20 ns, 7.96 uA at 60 ns and 7.52 uA from 100 ns at tt, and
-0.01, 8.2, 9.2, 6.06 and 5.90 uA at 10, 20, 40, 100 and 150 ns at ss. The loop ran its first cycles
with no pump, then with too much: a start-up of the bench, not the standby start that the logic makes
(the bias stays on in standby, R-5).

**Fix.** model/loop.py bias_state(): an operating point of pll_bias and pll_cp alone (bias on,
pump_en low, the pump's output at the preset vctrl; the kit's operating point needs a 10 GOhm shunt a
node, as in benches/pfdcp.py) gives every node of the two cells; the loop deck starts with vdd up and
sets them by .ic (uic), with vctrl on both filter capacitors, the ring stopped and the dividers in
reset. An operating point of the whole core failed at ff in both forms tried (singular matrix at a
lock-window node; with rshunt too). Scratch run at ff, 30 ns (a scratch folder outside the project): 275 -> 243 -> 207 -> 164 ps,
falling from the first cycle.
