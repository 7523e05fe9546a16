RUN_CI: `.ci/run` on a clean clone of commit 004798f, 2026-12-24 04:39:18-05:17:48 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF PASS** (no row of the specification or of the project failed; signoff/pending
still lists the project's budgets and the review items not built), 38 min 29 s wall on 8 cores and
269.5 CPU-minutes (266.2 user + 3.3 system of the whole job): over CI's aim of 30 min and 240
CPU-minutes (signoff/pending `ci-time`, docs/notes/155). The spec stage took 1910 s; faults 4 of 4 were
caught in 397 s. On 2 cores that CPU time needs at least about 135 minutes (an estimate, not run).
Netlists and benches: those of issue 14 (the corners review, L-1 to L-9): the band search's 768-cycle
clamp wait and bench clamp (note 143); the rule's two counter readings (note 144); the pump's dump
buffer and bench cpdump (note 145); the DR-1 case run until lock and each band's pump current at its
own lock vctrl (note 147); one modulus through bench loop (note 148); pll_lockwin on the detector's
outputs and the clocks through drivers in pfdcp, spe and lockwin, ref through the kit's BUFx4 in the
loop (notes 149, 150); clkout's duty cycle and edges in bench ring (note 151); the faults on one corner.

Against the run of 4fef3f8 (2026-12-23 23:32-23:56 UTC, 24 min 26 s, 188.0 CPU-minutes, SIGNOFF PASS),
the figures moved as issue 14's notes say: static phase error 7.4-12.4 ps (12.4-18.7), pfdcp gain error
0.48-1.08 % (2.2-3.4), dead time 43.8-68.97 ps (42.0-68.0), bandwidth 9.51-19.93 MHz (9.62-19.68),
phase margin 61.9 deg (62.0), relock 24-26 cycles (24-25), power 2.185 mW (2.048), model against
transistors 3.8-6.0 % (4.6-8.8), ring figures equal.

The closed transistor loop at 6 GHz (bench loop, 300 ns): tt settled in 175 ns (band 12, code 6), ss
in 95 ns (band 14, code 9), ff in 181 ns (band 8, code 4); djcc 0.044 ps at tt.

Faults, each a patch applied to a copy (tests/faults/): `logic_one_sided_accept` (logic_failures),
`lf_r1_decimal_slip` (dr3_phase_margin_tt), `div456_five_decode_slip` (dr5_div_modulus_tt),
`flow_derate_dropped` (flow_derate): all four caught.

CPU time of the heaviest benches in RUN_CI, from their logs (ngspice children): spe 899-1053 s a
corner (4959 s in all; about 2500 s before issue 14), model 331-432 s (1866 s), lockwin 170-189 s
(894 s), divider 64-89 s; the loop 175-181 ns runs about 600-700 s a corner (not logged).
