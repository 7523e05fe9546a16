RUN_CI: `.ci/run` on a clean clone of commit e019d28, 2026-12-25 01:53:54-02:31:58 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF PASS** (51 of 51 spec items; signoff/pending still lists the project's budgets,
the finds and the open review items), 38 min 3 s wall on 8 cores and 287.7 CPU-minutes (284.0 user +
3.7 system of the whole job): over CI's aim of 30 min and 240 CPU-minutes (signoff/pending
`ci-time`). The spec stage took 2027 s; faults 4 of 4 were caught in 251 s. On 2 cores that CPU time
needs at least about 144 minutes (an estimate, not run), over CI's 120.

A second `.ci/run` on a clean clone of 9665358 (RUN_CI's tree with its records; 2026-12-25 03:50:02-04:27:58 UTC, CI=true, empty HOME) ended the same: exit 0, SIGNOFF PASS, 51 of 51 spec items (spec 2030 s, faults 240 s), 37 min 56 s and 287.2 CPU-minutes (283.6 user + 3.6 system), also over the aim; its relock, dead time and power rows read as RUN_CI's (the rest was not compared here).

What changed since the run of 5590e89 (2026-12-24 21:15-21:54 UTC, 39 min 7 s, 291.4 CPU-minutes):
the logic has no clamp from standby to lock (review W-1), enables its lock detector with pump_en's flop
and samples inwin on ref's fall (M-1, M-2), and calibrates a forced band's code (M-3); benches pfdcp,
spe, lockwin and spur drive fb with its whole load, and pll_core places pll_ctrl's clock root on fdiv
(W-2); bench lockwin prints inwin's delay after ref; the pump's dump buffer has a standby tail and a
tail switched by en (M-4), and bench power runs a standby state; the flow times fdiv at 540 ps, bounds
ring_en and pump_en and prints their delays (M-5), and bench model's wake and relock run with those
bounds and the clamp none. New rows: m4_pump_standby, m5_ring_en_delay, m5_pump_en_delay.

Against the run of 5590e89:
- Bench model: wake_offset_ps 473.3-510.8 ps (156.8-203.6), relock 29 / 33 / 32 / 59 / 55 cycles at
  tt / ss / ss_cold / ff / ff_hot (25 / 27 / 28 / 25 / 25): the enables leave pll_ctrl at their
  bounds (320 and 500 ps) after their edges, and at ff and ff_hot the loop's overshoot from about
  480 ps reaches the lock window's edge, so the in-window count restarts (docs/notes/187); the row asks
  at most 100. Bandwidth 10.13-20.42 MHz, phase margin 62.62-63.96 deg and rj 1.24-2.14 ps as before
  (the same within 0.01); leak_max_na 0.026-0.457 nA (0.024-0.582) with the pump's new tail.
- Bench pfdcp with fb's whole load: dead time 43.78-69.72 ps (the same; ss 69.72 against 70), gain
  error 0.498-1.189 % (0.479-1.404), q0 0.0597-0.0854 fC.
- Bench spe: spe_max 6.97-12.94 ps (7.43-12.94); ss_cold needed one aided group (0 before).
- Bench lockwin: errors 0, tau_ld margin 64.3-77.9 ps; new inwin_delay_ps 22.1-41.4 ps and
  inwin_delay_min_ps 14.9-27.1 ps.
- Bench power: 2.246 mW at tt (2.245); new standby_mw 0.818 mW at tt and 1.287 mW at ff_hot, of which
  the pump 0.040 and 0.059 mW (row m4_pump_standby); 3.572 mW running at ff_hot.
- Bench flow: setup slack 0.0301 / 0.1752 ns at slow / fast (0.1231 / 0.3434), hold 0.0501 / 0.0216
  ns; ring_en 289.9 / 144.8 ps and pump_en 348.0 / 169.9 ps after their edges; 3290 instances (3230).
- Bench logic: 31 cases (28), 0 failures, 0 unknown outputs.
- The loop: locked at tt, ss and ff, settled in 179 / 119 / 185 ns (173 / 119 / 175), model against
  transistors 3.45 / 6.20 / 9.82 % (3.39 / 6.33 / 9.64), cycle-to-cycle jitter of clkout 0.393 /
  0.069 / 0.047 ps (0.372 / 0.083 / 0.187).
- Benches ring, bandtemp, divider, clamp and obuf: the same or within a few hundredths of a percent.
  Bench cpdump moved with the pump's new tail (docs/notes/185): at ff_hot recover 0.535 ps (0.530),
  recover2 0.162 ps (0.146), headroom 13.54 mV (13.40); at ss the same. Bench spur: -81.31 dBc at
  worst (-80.90).

CPU time of the heaviest benches, from their logs (ngspice children): spe 712-793 s a corner (3735 s in
all; 3593 s in the run of 5590e89), model 391-547 s a corner and 534 s for the X-2 row's run (2732 s;
3257 s), lockwin 127-133 s (648 s), divider 59-82 s (347 s; 444 s).