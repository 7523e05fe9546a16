# 67: the loop at ff, wire = 2, lost lock: pll_div2's slow y fall read through a step grid locked to the ring

**Seen.** The wire study (`make wire-study` on commit 4bb2f0a, 19:51-20:17 UTC; run folder
build/wire-study/spec/loop/ff_wire_2.0 of that run's clone) ran bench loop at ff with `--at wire=2`: locked 0.
The phase error sat at -3.94 ps from about 250 to 355 ns, then ran away (-3.95, -4.0, -4.5, -6.3,
-9.3 ps at 390 ns) and snapped back to -1.75 ps: 7.5 ps peak-to-peak over the last 20 cycles against
the lock test's 5 ps. At wire = 1 (RUN_CI, build/signoff/pll/spec/loop/ff of that run's clone) it held.

That run's edges.txt, read cycle by cycle (scratch scripts in build/loopff/ of the loopff worktree, not
committed, as every deck and script named below): the ring's mean period moved
by 0.05 ps only (166.663 -> 166.713 ps, the loop answering), but the fdiv rise less the last clkout
rise fell from 121.58 to 114.87 ps between 340 and 390 ns, and the fdiv fall moved with it: the
divided clock came early against the ring, not the ring late.

The run's own deck again, with the dividers' and the detector's inner nets saved (build/loopff/
s1_ff_w2.sp: loop.sp of that folder, its .include lines pointing at this worktree's netlists, which
are those of 4bb2f0a; the same .ic and sources; 480 ns in place of 400 so that the end shows;
`ngspice -b s1_ff_w2.sp`, ff, wire = 2, 21:34-21:50 UTC). It repeats the run: -3.943 ps at 340 ns,
-8.058 at 388.5, -1.750 at 396.5 ns as in the wire study. Read per reference cycle (c3.py .. c9.py):

| t (ns) | phase (ps) | vco fall -> d2 rise (ps) | d2 rise -> fdiv rise (ps) | y 5 ps before the clock rise (V) |
|---|---|---|---|---|
| 300.5 | -3.985 | 48.52 | 23.27 | 0.5676 |
| 340.5 | -3.943 | 48.48 | 23.26 | 0.5644 |
| 380.5 | -4.546 | 47.46 | 23.33 | 0.5542 |
| 388.5 | -8.058 | 43.40 | 23.27 | 0.5451 |
| 396.5 | -1.750 | 47.66 | 23.42 | 0.5786 |

All six d2 rises of a reference cycle moved together (48.5-48.7 ps at 330.5 ns, 45.5-46.8 ps at 386.5 ns); the d2 falls held
at 31.3-31.4 ps; pll_div456 (d2 -> fdiv) held within 0.2 ps. The same deck at wire = 1
(s1_ff_w1.sp, 21:34-21:47 UTC): vco fall -> d2 rise 36.00-36.03 ps from 300 to 398 ns.

Inside pll_div2 at the clock rise that makes y fall (the first after 330 ns, wire = 2): a is low, so b should stay
at vdd, but MN3 (clocked top of stage 2) joins b to s, left at -0.144 V by the clock's falling edge
through MN3's gate: b sags to 0.41 V within 20 ps and stays there, y's pull-down MN5 runs from that
gate, and y falls at about 8 mV/ps through the buffer's threshold (0.498, 0.341, 0.257 V at +10, +20,
+30 ps). Every step of the run there is 3.333 ps, the bench's largest step (1/50 of the 6 GHz period), and the
time points of a reference period are the same at 300 and at 380 ns (the grid restarts at the
reference's breakpoints, 490 and 510 ps into each period, and runs at 3.333 ps between them).

**Cause.** Not a slow node: every node of pll_div2 is driven once a d2 period, and the circuit is
periodic in lock. The step is: 3.333 ps is 1/50 of the locked ring's period and the grid is the same in every
reference period, so each ring edge keeps its place on the grid from cycle to cycle, and the sagging b and slow y are integrated with an error that depends on that place.
Probe (build/loopff/mkgrid.py, ga.py): eight ring-like clocks (a 6 GHz sine through three inverters,
the last of pll_vco's output sizes, pll_obuf and 1 fF x wire on each), shifted by 0.417 ps from one to
the next across one step, each into pll_div2 + pll_div456 (N = 12), with the bench's reference source
for the same breakpoints; ff, wire = 2; d2 rise after the vco fall, mean over the cycles after 8 ns:

| cell, largest step | delay at the eight shifts (ps) | spread (ps) | run (UTC) |
|---|---|---|---|
| as in 4bb2f0a, 3.333 ps | 42.95 41.18 40.97 42.43 45.76 48.93 48.69 45.66 | 7.96 | p_old_w2.sp, 22:48-22:50 |
| as in 4bb2f0a, 0.5 ps | 44.82 .. 44.83 | 0.01 | g_old_w2_f05.sp, 22:10-22:16 |
| mended, 3.333 ps | 29.79 29.82 30.02 30.32 30.50 30.40 30.17 29.89 | 0.71 | p_new_w2.sp, 22:50-22:51 |
| mended, 0.5 ps | 29.49 at every shift | 0.00 | p_new_w2_f05.sp, 22:53-23:00 |
| as in 4bb2f0a, wire = 1, 3.333 ps | 29.92 31.92 34.52 36.17 37.17 36.75 33.67 29.93 | 7.26 | p_old_w1.sp, 22:51-22:52 |
| mended, wire = 1, 3.333 ps | 25.05 25.39 25.66 25.62 25.33 24.96 24.72 24.85 | 0.94 | p_new_w1.sp, 22:52-22:53 |

(p_old_* and g_old_w2_f05 name the old cell as pll_div2_old, a copy of 4bb2f0a's netlist; g_old_w2.sp, run
21:57-21:59 UTC on the old build/cells netlist, read the same eight delays as p_old_w2.)

So the old cell's true delay is 44.8 ps at any shift, and the 3.333 ps step reads 41.0 to 48.9 ps. In
the loop, fdiv - ref = a + D(a), with a the ring edge's place on the grid: where D falls faster than
1 ps per ps of a (here down to -7 ps/ps), more ring lag gives an earlier fdiv, the detector's answer
has the wrong sign, and the equilibrium runs away at the loop's own pace (tens of ns) until a reaches
a place where D rises again: the run-away and the snap back. The cell's share: a stage-2 node that
sags to half rail and a y that falls slowly from it, so that its delay hangs on details that the step
cannot resolve (and, in silicon, on noise). At wire = 1 the old cell's delay spreads as much (7.26 ps,
falling by up to 7 ps per ps of a): RUN_CI's loop at ff held because its equilibrium sat where D rises
with a (vco fall -> d2 rise 36.0 ps, near the top of that row), not because wire = 1 is safe.

**Fix.** Stage 2 of pll_div2 is reordered as note 45 did in pll_div456's output flop:
`b -> n(a) MN2 -> s -> n(ck) MN3 -> vss` in place of `b -> n(ck) MN3 -> s -> n(a) MN2 -> vss`. While a
is low MN2 is off and b keeps vdd at the clock rise, so MN5 pulls y down from a full gate. Same devices,
same fins; the clocked fins on ck are unchanged. A toggle flop has no held bit, so the hold race of
note 40 (a held-high y dipping at a clock rise) does not arise: at every clock rise y changes. With a
high, s now sits near vdd - vt while the clock is low and MN3 discharges s and b together: the d2 fall
may come later (not measured); DR-8 below still reads 1.50. The probe's spread falls from 7.96 to
0.71 ps at wire = 2 and from 7.26 to 0.94 ps at wire = 1
(D falls by at most 0.9 ps per ps of a, so every place on the grid is a stable equilibrium, the
loop's gain there scaled by 1 + dD/da, at least 0.1), and the true d2 delay (0.5 ps step) from 44.8 to
29.5 ps at ff, wire = 2.

Tried, not kept: stage 3 reordered as well (`y -> n(ck) -> z -> n(b) -> w -> n(rst_n)`, so that a high
y is not shared with z while the clock is low): probe p_v3_w1.sp (ff, wire = 1, 22:58-23:00 UTC)
spread 0.85 ps against 0.94 with stage 2 alone; the rest is taken to be the step's error on the
inverters' own edges and on the probe's linear reading of crossings; not isolated.

**Runs on the mended cell** (this worktree, HEAD ed40ae9 plus cells/pll_div2.sch; two runs at a time):

Bench loop, `signoff sim signoff/pll.toml loop --corner C [--at wire=2] --out build/signoff/loopff-C-wW`
(before: RUN_CI at wire = 1, the wire study at wire = 2, both on 4bb2f0a's cells):

| corner, wire | locked | pp last 20 (ps) | settle_ns | phase_final_ps | djcc_pp_ps | model_err_pct | before: locked, pp, settle | UTC |
|---|---|---|---|---|---|---|---|---|
| ff, 2 | 1 | 0.015 | 171 | -3.809 | 0.049 | 2.031 | 0, 7.519, 205 | 22:07-22:20 |
| ff, 1 | 1 | 0.002 | 167 | -0.782 | 0.016 | 2.395 | 1, 0.012, 215 | 22:18-22:31 |
| tt, 1 | 1 | 0.326 | 215 | -2.895 | 0.054 | 3.600 | 1, 0.062, 211 | 22:29-22:43 |
| tt, 2 | 1 | 0.235 | 209 | -5.550 | 0.063 | 3.176 | 1, 0.612, 205 | 22:44-22:57 |
| ss, 1 | 1 | 0.475 | 239 | -4.199 | 0.196 | 9.129 | 1, 1.263, 229 | 23:00-23:13 |
| ss, 2 | 1 | 0.787 | 249 | -6.050 | 0.060 | 9.308 | 1, 1.536, 247 | 23:00-23:12 |

At tt, wire = 1 the last 20 cycles still close in on their final value (-3.66 ps at 310.5 ns, -2.73 ps
at 398.5 ns, each step smaller than the one before): 0.33 ps against the test's 5 ps.

Bench divider, `signoff sim signoff/pll.toml divider --corner C [--at wire=2] --out
build/signoff/loopff-div-C-wW`; chain delay = the first fdiv rise at 6 GHz, N = 12 (div_ops), less N T;
before: RUN_CI and the wire study:

| corner, wire | div_errors | first_edge_errors | div2_speed_ratio | fdiv_high_min_ps | fdiv_high_fmax_ps | chain delay (ps), before | UTC |
|---|---|---|---|---|---|---|---|
| ff, 1 | 0 | 0 | 1.50 | 663.8 | 333.7 | 43.2, 52.7 | 22:34-22:36 |
| ff, 2 | 0 | 0 | 1.50 | 663.4 | 335.6 | 52.5, 68.5 | 22:39-22:41 |
| ss, 1 | 0 | 0 | 1.50 | 662.2 | 546.2 | 75.1, 86.9 | 22:42-22:45 |
| ss, 2 | 0 | 0 | 1.50 | 660.9 | 550.0 | 96.0, 119.4 | 22:46-22:48 |
| ss_cold, 1 | 0 | 0 | 1.50 | 661.4 | 472.5 | 68.4, 89.5 | 23:17-23:19 |
| ss_cold, 2 | 0 | 0 | 1.50 | 660.6 | 476.2 | 86.9, 119.9 | 23:17-23:19 |

At ss_cold, wire = 2 the chain delay at f_ring_max (div_max, N = 8) is 86.9 ps against a period of
120.6 ps; before, 119.9 ps, 0.7 ps under a whole period (note 44's watch).

**Not run.** Bench loop at ff_hot and ss_cold; bench divider at tt and ff_hot; every other bench that
loads the ring with pll_div2 (ring, spe, pfdcp, spur, model, noise, bandtemp: the ring sees the same
input inverter, but its Miller load moved with MN3) and the fault rows; the whole loop at a smaller step
(the old cell's loop at 0.5 ps was not run: its 44.8 ps is read from the probe only); Monte Carlo.

**Watch.** Bench loop's largest step (model/loop.py: 1/50 of the 6 GHz period) is commensurate with the
locked ring, so any cell whose edge the step resolves poorly can steer the loop; a step that is not a
whole fraction of the ring's period, or a smaller one, would show it. This is recorded on the pending
list, not changed here (model/loop.py is not this note's file).
