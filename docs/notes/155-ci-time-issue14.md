# 155: CI over its time with the corners review's loads and benches

Failure: RUN_CI of 004798f (2026-12-24 04:39:18-05:17:48 UTC) passed sign-off in 38 min 29 s and
269.5 CPU-minutes, against CI's aim of 30 min and 240 CPU-minutes (the run of 4fef3f8: 24 min 26 s,
188.0; check runs of the same work 28 min 16-24 s, 214-217). Spec stage 1910 s (1082), faults 397 s.

Cause, from the benches' own CPU lines in RUN_CI:
- bench spe: 4959 CPU-s over five corners, about twice its cost before. A seed's deck at ss_cold (12
  transients) took 46.6 CPU-s; 35.1 without pll_lockwin's load, 34.3 without the drivers (scratch
  copies, 04:30-04:36 UTC). The drivers' inner nodes and the lock window's delay line and flops add
  steps; ngspice's bypass option changed nothing (the OSDI models do not take it).
- bench pfdcp: about twice its cost (460-520 CPU-s a corner in the drivers' design runs; 994 at
  ss_cold, where each deck's operating point needed the third solver aid).
- bench lockwin: 170-189 CPU-s a corner with the pump on its inputs (61-67 before).
- bench cpdump, new: about 150 CPU-s a corner.

Attempts made before the run:
1. The filter and divider faults judge rows at tt only (dr3_phase_margin_tt, dr5_div_modulus_tt), so
   the faults stage reruns bench model and bench divider once, not at five corners (about -23
   CPU-minutes; faults stage 397 s, bound by the flow's fault).
2. Bench cpdump at ss and ff_hot only, three in-phase cycles after the burst (about 20 CPU-minutes at
   five corners in the pump's design runs, about 5 now).
3. Bench pfdcp starts each deck with the solver aid that solved the corner's last deck.

Not enough: the loads and drivers of reviews L-4 and L-8 in benches spe and pfdcp add about 60
CPU-minutes. Left for the next issue (signoff/pending `ci-time`): a cheaper zero search in bench spe
(one transient a group where the charge's slope is known, or the second phase point continued from
the first run), or the lock window's load as its input devices alone, each with the figures
compared against RUN_CI's.
