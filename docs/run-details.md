RUN_CI: `.ci/run` on a clean clone of commit 5590e89, 2026-12-24 21:15:13-21:54:20 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF PASS** (48 of 48 spec items; signoff/pending still lists the project's budgets,
the finds and the open review items), 39 min 7 s wall on 8 cores (make test 39 min 5 s) and 291.4
CPU-minutes (287.9 user + 3.5 system of the whole job): over CI's aim of 30 min and 240 CPU-minutes
(signoff/pending `ci-time`). The spec stage took 2076 s; faults 4 of 4 were caught in 265 s. On 2 cores
that CPU time needs at least about 146 minutes (an estimate, not run), over CI's 120.

A second `.ci/run` on a clean clone of 0b06ab9 (RUN_CI's tree with its records; 2026-12-24 22:28-23:08 UTC, CI=true, empty HOME) ended the same: exit 0, SIGNOFF PASS, 48 of 48 spec items (spec 2090 s, faults 267 s), make test 39 min 19 s and 297.0 CPU-minutes (293.6 user + 3.4 system), also over the aim. Its figures were not compared with RUN_CI's here.

What changed since the run of 2ecb466 (2026-12-24 17:00-17:35 UTC, 34 min 46 s, 259.8 CPU-minutes):
pll_vco's fixed share is set by a 29-fin slvt device at 0.55 vdd in place of 700 Ohm x rfac (review
X-1, docs/notes/176); three project rows run bench ring at ss and bench model at ss_cold with R -20 %,
C -15 % (reviews X-1, X-2); bench ring prints its figures when no band holds 6 GHz; bench pfdcp tries
each gain deck's operating points alone before it runs a deck with a solver aid (docs/notes/172).

Against the run of 2ecb466:
- Bench ring: overlap_min_pct 49.1-61.7 % (30.9-59.7), margin_min_pct 2.74-7.14 % (1.76-9.20), counted
  K 4.80-8.45 GHz/V (3.52-8.45), codes 3-6 (3-10), f_low at ff 3.588 GHz (3.458), ring power at tt
  1.912 mW (1.863). The new rows: targets_missed 0 and overlap 54.9 % at ss with R -20 %, C -15 %.
- Bench bandtemp (C-3): least vctrl margin 42.69 mV at ss (42.86) and 15.98 mV at ff (55.29).
- Bench model: bandwidth 10.13-20.42 MHz (9.51-19.93), phase margin 62.62-63.97 deg (61.87-64.97),
  relock 25-28 cycles (24-26), rj 1.24-2.14 ps (1.24-1.58), l_ring_1mhz -82.46 to -77.43 dBc/Hz (-83.36
  to -80.01). The new row: least bandwidth 11.89 MHz at ss_cold with R -20 %, C -15 %.
- Bench pfdcp at the lower codes the logic now picks: gain error 0.479-1.404 % (0.479-1.077), dead time
  43.78-69.72 ps (43.78-68.97; ss, against 70).
- Bench spe: spe_max 7.43-12.94 ps (7.36-12.36); spur -80.90 dBc at worst (-81.07); power 2.245 mW
  (2.196).
- The loop: locked at tt, ss and ff, settled in 173 / 119 / 175 ns (173 / 95 / 181), model against
  transistors 3.39 / 6.33 / 9.64 % (3.93 / 4.30 / 6.03; the row allows 20), cycle-to-cycle jitter of
  clkout 0.372 / 0.083 / 0.187 ps (0.462 / 0.087 / 0.108).
- Benches obuf, lockwin, divider, clamp, cpdump, logic and flow: within a few tenths of a percent or
  the same (obuf 83.12-84.12 ps high, 82.40-83.30 ps low).

CPU time of the heaviest benches, from their logs (ngspice children): spe 676-776 s a corner (3593 s in
all; 3088 s in the run of 52163e3), model 440-590 s a corner and 689 s for the new row's run at ss_cold
with R -20 %, C -15 % (3257 s; 2192 s), lockwin 126-138 s (657 s), divider 75-107 s (444 s). The new
rows cost about 13.5 CPU-minutes (model 11.5, ring about 2); spe took 16 % more than in the run of
52163e3 and model's five corners 17 % more; which part is the new ring's lower pump codes and which the
run-to-run spread (7-10 % before, docs/notes/141, 156) was not taken apart.
