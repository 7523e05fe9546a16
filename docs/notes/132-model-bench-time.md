# 132: bench model's CPU time: parts no figure reads, cut by about a sixth, not a third (figures the same)

**Seen.** `signoff sim signoff/pll.toml model --corner tt --out build/signoff/speed-model-tt-base`
(2026-12-22 15:57-16:03 UTC, bench spe at tt beside it): 332 CPU-s in ngspice (the bench's last log line);
`... --corner ss --out build/signoff/speed-model-ss-base` (16:04-16:10 UTC): 313 CPU-s. Where it went (each run
folder, deck written to log written; tt / ss, s): the kicked ISF transient 89 / 90, the ring table 70 / 64
(63 / 54 points), the dividers 82 / 75 (div_ops 41 / 38, div_max 39 / 34), the wake 28 / 24, relock 19 / 18,
the detector 18 / 17, the lock window 18 / 19, everything else under 10.

**Cause.** Parts were simulated that no figure reads, and one deck ran at a step finer than its figure needs:
- relock: 120 cycles in each of the four runs; the lock flag rose after 25-29 cycles at tt and ss;
- detector: the fourth cycle of each run (cycles 2 and 3 are measured);
- wake: the fourth cycle (the model reads cycles 1 and 2; the check needs three fdiv rises);
- ring: 0.25 V and 0.45 V of every lockable band, where the lock point's parabola reads only the three
  voltages nearest the lock vctrl (8 points at tt, 3 at ss);
- dividers: the decks at bench divider's 1 ps cap, read only as counts of input edges between fdiv rises.

**Fix.** model/relock.py: a first run of 48 cycles, the 120-cycle run only where it has not locked (the
longer run repeats the shorter step for step: same cap, same first step). model/blocks.py: detector runs stop
0.3 ns after their measured cycles; WAKE_CYCLES 3; lock_levels(), the three voltages lock_point() reads (its
piecewise-linear bisection gives the same lock vctrl to the last bit without the outer voltages where f lies
within f(vlo)..f(vhi): checked on every lockable band of the two base runs, same v_lock and K to the last
bit, build/scratch/check_lock.py); dividers() runs benches/divider.py's own deck
(divider_deck(), which now takes the step cap) at a 2 ps cap, 1 ps when 2 ps fails (the distances below were
logged by a scratch copy of the deck in the runs named; the committed code reuses the bench's deck and does
not log them). model/modelbench.py: fetches
those levels; logs the CPU-s of each stage.

**Figures.** Every figure at tt and ss is the same to the printed digit (`signoff sim signoff/pll.toml model
--corner tt|ss --out build/signoff/speed-model-{tt,ss}-after`, 16:23-16:28 UTC, and -final with the stage log
lines, 16:37-16:43 UTC); the logs differ only in the wake's fourth cycle and the dividers' lines. Dividers at
2 ps against 1 ps (div.txt of the base and after runs): every count the same, every fdiv rise within 0.61 ps
(tt) / 0.25 ps (ss) of the 1 ps deck's; least distance of a rise from an input edge 66.9 / 79.9 ps (operating
points) and 46.8 / 64.0 ps (fastest ring) at tt / ss, so a count could change only if a rise moved by some 75
times what the coarser step moved it.

**CPU.** tt 332 -> 280, ss 313 -> 286 CPU-s (after runs two at once); paired, on a machine at load 7
(16:29-16:36 UTC, HEAD's model files in a copy of the worktree beside the changed ones): 377 -> 338; the final
runs at load 7.3: 311 at tt and at ss, of which the unchanged noise stage 124 / 114 (92 / 94 in the base
runs). The machine's load moves these by 10-35 %; the time points do not: per stage, base -> after (tt),
detector 13518 -> 9778, div_ops 11294 -> 6670, div_max 9057 -> 4880, wake 5769 -> 4917, relock 502983 ->
208038, ring 68932 -> 60555; scaled by the base run's CPU-s per stage, 331 -> about 269 at tt (-19 %) and 313
-> about 259 at ss (-17 %).

**Tried, not kept.** ISF transient at 100 steps a cycle (ISF_STEPS; 45 CPU-s less): rj 1.29004 against 1.3259
ps at tt (-2.7 %, bench run speed-model-tt-new1, 16:17-16:21 UTC) and 1.4378 against 1.42982 at ss (+0.56 %,
scratch build/scratch/noise_exp.py at the ss base run's band, vctrl and gain, 16:14-16:16 UTC, the 200-step
control 1.42982); both the start and the kicks at 100 steps: 1.32492 (tt) and 1.43268 (ss). Dividers at a 4 ps
cap: "timestep too small" at 7.37 ns (tt, node xd1.ck). Detector's +-200 ps runs at 4 ps: ran (tt, 16:29 UTC),
their charges within 0.011 fC of 2 ps's, about 4 CPU-s less; not kept (run_op has no step fallback).

**Open.** A third is not reached with the figures kept: the ISF transient (about 90 CPU-s, 30 % of the bench)
moved rj by 2.7 % at 100 steps a cycle, and the ring table, wake and lock window have little unread part left.
Not run: ss_cold, ff, ff_hot; the fault lf_r1_decimal_slip with these changes; bench loop, whose loop_params()
runs the shortened detector deck.

**Undone: the dividers' 2 ps cap.** In the clean-clone `.ci/run` of commit 40d7b4d (2026-12-22 18:33 UTC)
bench model at ff printed every figure, but its div_ops deck had failed at 2 ps ("Timestep too small")
and run again at 1 ps; the logged failure voided the run for signoff (bandwidth_low, bandwidth_high,
phase_margin, relock and random_jitter "gave no value" at ff). The model's dividers run at the bench's
own 1 ps cap again (benches/divider.py's divider_deck(), unchanged), with no fallback; the other cuts
stand. That gives back the dividers' share of the saving (div_ops and div_max: about 9,000 of the
time points above at tt).

