# 147: bench model's DR-1 case was never tried, and every band took the 6 GHz pump current

Two faults of bench model (review L-3 and L-5). Runs: `signoff sim signoff/pll.toml model --corner C`,
on 5a07375 (before) and on this branch (after), 2026-12-24 UTC.

## L-3: the DR-1 model case read 0 without a counted cycle

**Seen.** Before, tt (02:18-02:21 UTC) and ss (02:44-02:49 UTC): `dr1_fast_out_cycles = 0`, and the
log says why: "lock stayed low over 120 cycles". At tt 108 of the 120 cycles lay beyond the window
(70.9 ps); the last phase errors were -65 ... -55 ps. At ss 119 of 120 lay beyond it (80.3 ps); the
last were -134 ... -118 ps.

**Cause.**
- The loop woken 5 % fast (f0 6.300 GHz) first pulls in, leading by up to 657 ps (tt) and 662 ps (ss).
- It then creeps back into the window and needs 16 cycles there before lock can rise.
- relock.py stops at 120 cycles, so lock never rose. The figure was then 0 by definition, though
  no cycle had been counted toward lock.

**Fix.** model/dr1case.py:
- The case runs until lock rises: 200 cycles, and 480 when lock has not risen by then
  (relock.relock()'s new `runs` argument; the four relock cases keep 48 and 120).
- Lock still low after 480 cycles: the case was not tried, and `dr1_fast_out_cycles` is 99, a failure.
- New figure `dr1_in_window_cycles`: the cycles inside the window from the wake edge to lock's rise.

**After.** tt 02:26-02:29 UTC, ss 02:49-02:55 UTC and ss_cold 02:56-03:00 UTC, all on the model code
of commit b202283:

| corner | lock rose (cycles after wake) | dr1_in_window_cycles | dr1_fast_out_cycles | the 14 counted cycles (ps) |
|---|---|---|---|---|
| tt | 128 | 19 | 0 | -67 ... -47 |
| ss | 160 | 19 | 0 | -78 ... -62 |
| ss_cold | 158 | 19 | 0 | -77 ... -61 |

- One in-window cycle is early: cycle 2, as the phase error sweeps from lagging to leading. The
  others are the last cycles before lock.
- The case costs 6-7 CPU-s, as it did before.
- At tt the old 120-cycle run stopped 8 cycles short of lock.
- RUN_CI at ss_cold also read 0 over 120 cycles, lock low (docs/review.md, DR-1).

## L-5: every band's loop gain used the pump current at the 6 GHz lock vctrl

**Seen.** Bench model measured the pump once, at the 6 GHz lock vctrl, and gave that current to the
N = 8 and 10 bands. Those bands lock elsewhere: at ss, 0.303 V (N = 8) and 0.294 V (N = 10) against
0.379 V.

**Fix.** blocks.pump_points():
- It measures source and sink current at every (code, lock vctrl) of the bands that the logic can
  lock, and at the 6 GHz code and vctrl.
- All points are DC operating points in one run.
- The pump stage took 4 CPU-s at tt and 2 at ss after this change (3 and 3 before).

**Moves:**

| corner | band (N) | I_cp before -> after (uA) | bw (MHz) | pm (deg) |
|---|---|---|---|---|
| tt | 7 (8), 0.378 V | 15.01 -> 15.06 | 14.82 -> 14.88 | 65.9 -> 65.9 |
| tt | 8 (8), 0.305 V | 15.01 -> 14.83 | 10.95 -> 10.81 | 66.3 -> 66.2 |
| tt | 10 (10), 0.364 V | 15.01 -> 15.03 | 13.94 -> 13.95 | 66.1 -> 66.1 |
| ss | 11 (8), 0.303 V | 15.52 -> 15.28 | 11.36 -> 11.17 | 66.6 -> 66.6 |
| ss | 13 (10), 0.294 V | 17.42 -> 17.11 | 11.46 -> 11.24 | 66.5 -> 66.6 |
| ss_cold | 11 (8), 0.360 V | 13.58 -> 13.53 | not logged before -> 16.17 | not logged before -> 64.2 |
| ss_cold | 13 (10), 0.339 V | 13.58 -> 13.48 | 14.59 -> 14.46 | not logged before -> 65.2 |

- bw_min_mhz: 10.9485 -> 10.8093 at tt, 11.3597 -> 11.1696 at ss.
- bw_min_mhz at ss_cold: 14.5891 (RUN_CI, docs/figures.md) -> 14.4602.
- icp_min_ua: 15.0146 -> 14.8304 at tt, 15.5176 -> 15.2845 at ss.
- icp_min_ua at ss_cold: 13.5816 (RUN_CI, docs/figures.md) -> 13.4768.
- At ss_cold the before values are the 6 GHz code's current (code 6 at 0.384 V) and RUN_CI's
  bw_min_mhz. Bench model was not run there on 5a07375.
- pm_min_deg (the 6 GHz band) and every other figure are unchanged.
