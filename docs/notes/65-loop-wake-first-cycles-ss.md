# 65: the transistor loop's slow first cycles after wake at ss: the bench's start, not the pump

**Seen.** `signoff sim signoff/pll.toml loop --corner ss` (04:32-04:42 UTC; band 15, pump code 9,
vctrl0 0.3685 V, pump_en at 5.5 ns): during the first up pulse after wake vctrl rose at about
0.4 mV/ns where about 26 mV/ns was due, then about 4.5 and 16 mV/ns in the next two cycles; vctrl
fell by about 1 mV at each of the first two fdiv edges; the phase error rose 318 -> 321 -> 324 ps
before it fell, and model_err_pct read 21.4 at ss (9.9 at tt).

Scratch decks outside the project (ss header and cells of that run, one ngspice process at a time):

- `loop_asis.sp`: the run's own deck (`loop/loop.sp`), 20 ns. It repeats the run: phase 318.0 ->
  321.1 -> 323.7 -> 320.2 ps; vctrl slope while up alone is on 0.33, 4.88, 17.96, 29.4 mV/ns in
  cycles 1-4; vctrl change over the dn pulse -1.15, -0.88 mV in cycles 1-2. The inner nets: the
  source mirror gate v(xcore.xcp.vp) reads 1.006 V at t = 0 where the bench's .ic sets 0.345 V, and
  is still at 0.607 V at the wake (5.4 ns); then 0.556, 0.462, 0.386, 0.342 V at the first four
  reference edges. The held branch v(xcore.xcp.vbuf) falls from 0.372 V to 0.305, 0.202, 0.159 V,
  and the sink node nd (held at vbuf between pulses) to 0.240, 0.152, 0.115 V.
- `r1_bench.sp` .. `r5_hold_vddic.sp`: pll_bias + pll_pfd + pll_cp (+ pll_lf in r1, r2), code 9,
  the bench's 54 .ic values, a 500 MHz reference and fdiv 318 ps behind it (fixed: no ring), wake on
  the falling reference edge. Charge into vctrl per reference cycle (the current through a 0 V source
  at the pump's output, integrated from 0.5 ns before each reference rise to 1.5 ns after it), with
  vctrl held at 0.3685 V by a source in r3-r5:

  | start | cycle 1 | 2 | 3 | 4 | 5 | steady (cycles 21-26) |
  |---|---|---|---|---|---|---|
  | r3: the bench's .ic, wake at 5.5 ns | -0.862 fC | 0.134 | 3.423 | 6.486 | 8.055 | 6.688 .. 6.417, still falling |
  | r4: the bench's .ic, 200 ns of standby, wake at 205.5 ns | 6.151 | 6.170 | 6.187 | 6.197 | 6.203 | 6.197 |
  | r5: the bench's .ic plus v(vdd) and the static controls, wake at 5.5 ns | 6.189 | 6.207 | 6.220 | 6.225 | 6.226 | 6.198 |

  With the true standby state (r4) the first cycle gives 99.3 % of the steady charge, the second
  99.6 %, the third 99.8 %, then 100.0 and 100.1 %. From the bench's start (r3) it gives -14, +2,
  55, 105 and 130 %, and 56 ns after the wake still 3.5 % too much (rep, the trim amplifier's
  replica input on 200 fF x cfac, at 0.355 V where it settles at 0.358 V).
- The detector is not the cause: in every run the up pulse is 368 ps and the dn pulse 50 ps wide
  from the first cycle after wake on, as in cycle 26.
- `loop_fixed.sp`: the run's deck with `.ic v(vdd)=0.665` and the static control nets at their dc
  levels added, 20 ns: vp 0.346 V at t = 0 and 0.344 V at the wake; vctrl slope while up alone is on
  28.3, 28.0, 27.7, 28.2 mV/ns from the first cycle; phase 317.9 -> 309.2 -> 294.0 -> 273.5 ps,
  falling from the first cycle.
- `full/loop.sp`: the same two .ic lines in the run's whole 320 ns deck (04:52-05:02 UTC, 9.5 min of
  one core), read with model/loop.py's analyse() and compare_model()'s formula against the
  behavioural phases of the 04:32 run (its compare.csv; start phase 317.93 ps here, 317.97 ps there;
  the same reading of the 04:32 transistor run gives 21.37 %): locked 1, settle_ns 221 (219 before),
  final -11.76 ps, spread 1.21 ps over the last 20 cycles, phase 317.9 -> 309.2 -> 294.0 -> 273.5 ->
  249.8 ps, model_err_pct 3.53 % (largest gap 11.65 ps at cycle 3) where the bench read 21.4 %.

**Cause.** (a), an artefact of the bench's start. model/loop.py deck() starts with uic and sets
the 54 nodes of pll_bias and pll_cp by .ic, but not vdd: in ngspice's uic start a node without an
.ic is at 0 V, so every capacitance between a preset node and vdd holds the preset voltage against
0 V, and when the source sets vdd = 0.665 V at the first step the node is lifted by about vdd. The
source mirror gate vp carries CDP (100 fF x cfac to vdd) and the gates of the pmos legs and the
replica: it starts at 1.006 V, the source legs and the replica source are off, and the trim loop
(2.5 uA tail) pulls vp down at only 0.05-0.08 V/ns: 0.607 V at 5.4 ns, 0.342 V at 12.5 ns. At the wake at 5.5 ns the sink
legs therefore run at full current and the source legs at almost none: their difference is dumped
into the held branch, whose buffer cannot source it, so vbuf (and with it pd and nd) falls by up to
0.21 V. Each dn pulse then joins nd at 0.24 and 0.15 V to vctrl (the 1 mV drops at the first fdiv
edges), and each up pulse first charges pd up from vbuf. pll_bias's compensation capacitor CC
(20 fF to vdd) gives the same kick to its node o (ibias 0.353 -> 0.330 V in the first ns), which
settles before the wake. In the true standby state (200 ns of standby, r4) none of this happens:
(b), the pump itself, is not the cause of what the bench showed. The pump engineer's check at tt
(98.3 % of the steady charge in the first cycle, code 5) agrees with r4 at ss (99.3 %).

What the runs show of the pump itself, beside the cause: once vp has been disturbed, the pump needs
several cycles to recover (the trim loop's slew on vp, and the replica node rep on 200 fF, still
3.5 % off 56 ns later), and the held branch does not hold vctrl while the source and sink legs
differ. In steady operation at +318 ps and code 9 vbuf sits 31 mV below vctrl (0.3375 V, r4); it
moves the charge per cycle by less than 1 % over cycles 1-5.

**Fix (proposed, not yet applied; model/loop.py belongs to the loop bench's owner).** In deck(),
preset vdd and every net driven by a dc source at its level: `.ic v(vdd)={vdd}` and the same for
bias_en, obuf_en, band0-3, icp0-3, nsel0-1, clamp0-1 (or keep those nodes in bias_state()'s
state). Expected cost: none in CPU (the same 320 ns transient, no extra operating point); expected
effect at ss, from the scratch run above: model_err_pct about 3.5 % in place of 21.4 %, settle_ns
about 221. tt and ff were not run. Add a guard
so that a wrong start fails loudly: save v(xcore.xcp.vp) and v(xcore.ibias) and exit non-zero when
either differs from its bias_state() value by more than 5 mV just before pump_en (two saved vectors).
The other decks that use .ic with uic (model/blocks.py, model/relock.py, benches/spur.py) preset
only nodes on capacitances to vss and are not touched by this; benches that start from zero with a
vdd ramp are not either. No change to pll_cp is proposed from this diagnosis; whether the held
branch should hold vctrl better under a large phase error is a question for the pump's next step.
