RUN_CI: `.ci/run` on a clean clone of commit 4b5f74b, 2026-12-24 08:11:11-08:40:54 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF PASS** (no row of the specification or of the project failed; signoff/pending
still lists the project's budgets and the review items not built), 29 min 42 s wall on 8 cores and
214.6 CPU-minutes (212.9 user + 1.8 system of the whole job): within CI's aim of 30 min and 240
CPU-minutes, by 18 s of wall time. The spec stage took 1541 s; faults 4 of 4 were caught in 239 s. On 2
cores that CPU time needs at least about 107 minutes (an estimate, not run).
The run before it, of commit ad1e263 (the same benches and netlists; 4b5f74b adds records and gives the
model's lock-window steps their default from bench lockwin's constant, the same number), 2026-12-24
06:49:29-07:22:17 UTC, also SIGNOFF PASS, took 32 min 48 s and 237.8 CPU-minutes (spec 1706 s, faults
252 s) with every figure the same at every corner: the same work has moved by about 10 % between runs
on this machine (signoff/pending `ci-time`, docs/notes/155 and 156). The wire study is against that run.
Netlists: those of issue 14 (the corners review, L-1 to L-9; notes 143-151), unchanged since the run of
004798f. Benches: bench spe's second phase point continued from the first in one transient a group,
bench lockwin's first bisection steps in a deck shared with bench model's lock window, and the flow's
router on six threads (note 156).

Against the run of 004798f (2026-12-24 04:39-05:18 UTC, 38 min 29 s, 269.5 CPU-minutes, SIGNOFF PASS),
before note 156, every figure of every bench at every corner is the same except bench spe's: spe_max_ps 9.323 / 12.364 /
10.918 / 7.356 at tt / ss_cold / ff / ff_hot (9.324 / 12.366 / 10.919 / 7.357; ss 9.629 in both) and
spe_nominal_ps 5.502 at ss_cold (5.503) and 3.999 at ff_hot (4.071), as note 156 gives.

Against the run of 4fef3f8 (2026-12-23 23:32-23:56 UTC, 24 min 26 s, 188.0 CPU-minutes, SIGNOFF PASS,
before issue 14), the figures moved as issue 14's notes say: static phase error 7.4-12.4 ps
(12.4-18.7), pfdcp gain error 0.48-1.08 % (2.2-3.4), dead time 43.8-68.97 ps (42.0-68.0), bandwidth
9.51-19.93 MHz (9.62-19.68), phase margin 61.9 deg (62.0), relock 24-26 cycles (24-25), power 2.185 mW
(2.048), model against transistors 3.8-6.0 % (4.6-8.8), ring figures equal.

The closed transistor loop at 6 GHz (bench loop, 300 ns): tt settled in 175 ns (band 12, code 6), ss
in 95 ns (band 14, code 9), ff in 181 ns (band 8, code 4); djcc 0.044 ps at tt.

Faults, each a patch applied to a copy (tests/faults/): `logic_one_sided_accept` (logic_failures),
`lf_r1_decimal_slip` (dr3_phase_margin_tt), `div456_five_decode_slip` (dr5_div_modulus_tt),
`flow_derate_dropped` (flow_derate): all four caught.

CPU time of the heaviest benches in RUN_CI, from their logs (ngspice children): spe 529-622 s a corner
(2814 s in all; 3160 s in the run of ad1e263, 4959 s in that of 004798f), model 303-376 s (1662 s),
lockwin 113-116 s (575 s; 894 s in the run of 004798f), divider 58-80 s. Wall time from the run
folders' file times: the loop 11.7-12.6 min a corner (started first), pfdcp 6.3-11.7 min (ss_cold the
longest), spe 9.8-11.7 min.
