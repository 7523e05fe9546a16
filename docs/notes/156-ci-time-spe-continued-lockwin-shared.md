# 156: CI's time, fourth attempt: spe's second point continued, the lock window's bisection shared

**Failure.** RUN_CI of 004798f took 38 min 29 s and 269.5 CPU-minutes against CI's aim of 30 min and
240 (note 155). The spec stage was bound by CPU on 8 cores (about 7.9 busy); the faults stage (397 s)
by the flow's rerun in flow_derate_dropped.

**Cause, measured here** (design runs, `signoff sim ... --out` folders outside the project,
2026-12-24 06:04-07:00 UTC, two to six at once):
- bench spe at ss_cold: 1109 CPU-s, the ring table 98 of it. Each (vctrl, code) group ran two
  transients of six cycles from two operating points; the second point, 30 ps to one side, repeated
  the first's five settling cycles.
- bench model at ss: 410 CPU-s, of which the lock window 86 (eight bisection runs of bench lockwin's
  deck, the first four steps of each sign that bench lockwin also runs at the same corner), the
  dividers 89 (shared with bench divider since note 142), the noise 119.
- bench lockwin at ss 290 CPU-s (ring table 83), pfdcp at ss about 550, ring 168, power 134, spur 87.
- the flow (`make flow`): 7 min wall, 10.5 CPU-minutes with two router threads on a busy machine; the
  detailed route is 8 of those minutes of CPU, in four passes.

**Fix.**
1. benches/spe.py: one transient a group. The first point runs six cycles at phi = 0 as before and
   stops (ngspice `stop when time`) 0.3 ns before the seventh edge, with both inputs low; the phase
   steps to the second point (`alter` of the sources' delays) and the run resumes for two cycles, the
   second measured. A deck's `tran simulation interrupted` lines are accepted only as many as the
   stops that met their condition.
   - Seed 1 at ss_cold, every group: the charge of the first cycle after the step is within 3 % of the
     settled value, the second within 0.02 % (0.05 aC of 300-470 aC); a third cycle changes it by
     0.02 aC more. The charges of the first point are the same to the printed digit.
   - Bench spe at ss_cold (06:04-06:25 UTC base, 06:13-06:27 UTC after, beside each other):
     spe_max_ps 12.366 -> 12.364, spe_nominal_ps 5.503 -> 5.502, aided_groups 0 and 0; the largest
     change of one group's zero over the 126 groups 0.08 ps, the mean 0.001 ps; 1109 -> 705 CPU-s.
   - The settle check is now two log figures: the change from the fifth to the sixth cycle at phi = 0,
     and from the first to the second cycle after the step.
2. benches/lockwin.py: the first four bisection steps of each sign run in one deck through
   pllsim.run_shared(), the deck that model/blocks.py's lockwin() runs (the same function builds
   both); the phase points and steps five and six run in a second deck from the shared deck's
   bracket. At a corner of a signoff run one of the two benches runs the shared deck. Bench lockwin at
   ss (06:49-06:54 UTC): every read, width, overlap and figure the same as the base run's
   (tau_ld_margin 77.8 / 78.4 ps, errors 0).
3. flow/flow.py: the router on six threads. `make flow` (06:25-06:30 UTC, machine nearly idle):
   4 min 50 s wall, 11.9 CPU-minutes; the same figures (setup 0.1244 ns, hold 0.0241 ns, 3211
   instances, no violation) and the same violation counts after each router pass (531, 32, 9, 0).
   In the faults stage the flow is nearly alone; in the spec stage its threads share the machine.

**Tried, not kept.** All six groups of a seed in one transient, the code and vctrl stepped by ramped
sources between groups (seed 1 at ss_cold, 22.8 CPU-s against 26 for six transients): after a vctrl
step the charge per cycle still changed by up to 25 % a cycle four cycles later (the pump's dump
buffer and bias settle slowly), so each group would need its own operating point anyway. Stepping
the code and vctrl sources with `alter` stopped the run ("timestep too small" at node up).

**Estimate before the run.** About 30 CPU-minutes less in spe (five corners), about 6 less for the
lock window; the spec stage near 27 minutes and the faults stage near 5 on an idle machine: still above
30 minutes.

**Outcome (RUN_CI of ad1e263, 2026-12-24 06:49-07:22 UTC).** SIGNOFF PASS in 32 min 48 s and 237.8
CPU-minutes (spec 1706 s, faults 252 s): the CPU aim is met, the wall aim is 2.8 min over.
- Bench spe 588-705 CPU-s a corner (3160 in all, 4959 before); its figures moved by at most 0.002 ps
  in spe_max_ps and 0.072 ps in spe_nominal_ps (ff_hot, 4.071 -> 3.999): the old second point was a
  fresh six-cycle run whose charge carried the solver's cycle-to-cycle noise (note 93, up to 0.45 ps in
  one group's zero); the continued point is settled to 0.02 %.
- Bench lockwin 118-122 CPU-s a corner (170-189 before); every corner's shared deck was run by bench
  model and read by bench lockwin; every lockwin and model figure the same.
- The flow and every other figure the same at every corner (docs/figures.md against the run of 004798f).
- Where the rest goes (file times of the run folders): the loop 14.0-14.3 min a corner, spe 11.3-13.2,
  pfdcp 7.1-12.7 (ss_cold, where each gain deck fails twice before the third solver aid), model 4.3-5.7
  on up to eight runs at once. Busy cores averaged about 7.8 in the spec stage: the order of the benches
  costs about a minute at the end, the CPU time the rest.

**Second run.** `.ci/run` on a clean clone of 4b5f74b (these benches, the records, and model/blocks.py's
lock-window steps defaulting to bench lockwin's N_SHARED, the same number), 2026-12-24 08:11-08:41 UTC:
SIGNOFF PASS in 29 min 42 s and 214.6 CPU-minutes (spec 1541 s, faults 239 s), every figure at every
corner the same as the run of ad1e263. The same work took about 10 % less CPU in the second run (spe
2814 against 3160 CPU-s, model 1662 against 1767); nothing else ran on the machine in either. CI's aim
is met in that run by 18 s, not reliably: signoff/pending `ci-time` stays.

**Open.** About 22 CPU-minutes more would bring the spec stage near 25 minutes in a run like ad1e263's.
- Measured after RUN_CI, not landed (a design run on a copy of 1c7c602 with N_CYC = 4, `signoff sim ...
  spe --corner ss_cold`, 07:56-08:05 UTC): the first phase point at four cycles gives spe_max_ps 12.364
  and spe_nominal_ps 5.502 (the same), the largest move of one group's zero 0.01 ps over 126 groups,
  the change from the third to the fourth cycle at most 0.0001 fC, and 523 CPU-s against 705: about
  13 CPU-minutes over five corners, not enough alone.
- Not tried yet: pfdcp's solver aid at ss_cold (12.7 min there against 7.1-9.5 elsewhere), bench
  ring's full table shared with the other benches' points.
