# 172: bench pfdcp at ss_cold: the first solver aid stalls at a fold of the supplies' ramp

**Seen.** Bench pfdcp at ss_cold on 31e4942 (`signoff sim signoff/pll.toml pfdcp --corner ss_cold --out
build/signoff/pfdcp-ss_cold-before`, 2026-12-24 18:54-19:10 UTC): 905 user CPU-s, 15 min 6 s wall
(beside scratch runs on a second core). The edge deck solved on the first aid. Deck gain_c6 failed on
the first two aids ("source stepping failed", then "Timestep too small; initial timepoint: trouble with
node up") and solved on the third, `rshunt=1e9 noopiter`. Deck gain_c7 then started on the third aid
(note 155). The two failed runs of gain_c6 took 266 s (18:58:31-19:02:57).

**Where it fails.** Scratch copies of gain_c6's deck and circuit, outside the project, 19:05-19:45 UTC:
- With the first aid every charge point solved but the last, phi = 0 at vctrl 0.45 V.
- A fresh `op` at 0.45 V solves on the first aid. A second `op` at 0.40 V or more fails, whatever ran
  before it (0.35 then 0.45, 0.25 then 0.40, 0.45 then 0.45). Ops at 0.25-0.35 V always solve.
- `set ngdebug` shows where: source stepping stalls at 24.48 % of the supplies (vdd 0.163 V). The first
  op's steps happened to cross 24.43-24.60 %; the second's did not.
- A DC sweep of vdd with the other sources tied to it (vctrl 0.45 / 0.665 of vdd), 10 uV steps, fails
  at 0.16294 V going up and at 0.16335 V going down, "trouble with node up". So the solution curve folds
  there, with hysteresis, and no continuation in the supplies can follow it.

**Cause.** Near vdd 0.163 V at -40 C, with the aid's 1 GOhm shunts on every node, every device is in
subthreshold, and the detector's reset does not yet hold its outputs low:
- dn is 0.05-0.12 V and up 0.026 V at 0.155-0.163 V of supply.
- Below the fold, the NOR of the lock window's load (pll_lockwin_load: xb, fed by up and dn) is low,
  and its delay line (x, db1, d1, db2, xd) sits inverted.
- Between 0.162 and 0.164 V the detector's outputs fall, and xb and then the delay line snap over.
  db1 goes from 0.008 to 0.160 V in 1 mV.
- With the second aid's 10 GOhm shunts the same jump sits at 0.115 V.
- Note 149 found that the first aid passed without the lock window's load, and without the drivers.

Why only the second op fails: after ngspice's `reset` an op is the same as a fresh one to 11 digits,
and the first aid then solves it. So some state of ngspice's circuit that a first analysis leaves, and
that source stepping does not zero, sets its path across the fold. The node voltages and the state
vector are zeroed; what else is left was not analysed. The third aid's gmin stepping gives the same op
whatever ran before it, to every printed digit.

**Mend tried, not kept.** `reset` before each charge point (scratch copy of gain_c6, first aid,
20:04-20:08 UTC): every point solved on the first aid. But the charge at phi = 0 and vctrl 0.45 V read
0.0883 fC, against 0.0887 fC on the third aid, and so q0_lo_fc would move.
- The first aid's op differs from the third's by 3-35 uV on the pump's idle branches (xc.cp4,
  xc.cn4), within the solver's tolerance.
- The charge per cycle follows that difference by up to 0.4 aC (q at phi = 0 and 0.35 V: 0.0540 against
  0.0543 fC; at +-20 ps: 0.3-0.8 aC).
- So any way of solving these ops on the first aid moves q0_fc or q0_lo_fc in its printed digit at ss_cold.
- The same holds for the reset at the other corners, whose later ops carry the history today.

**Fix.** benches/pfdcp.py `op_probe()`:
- Before a gain deck runs with an aid, its three operating points are solved alone, in the deck's order
  of vctrl (0.35, 0.25, 0.45 V), in one short ngspice run.
- If one fails, the deck is not run with that aid, and the next aid follows.
- If the probe solves, the deck runs as before, with the same text and the same aid, and so gives the
  same values.
- A deck that fails after a probe that solved takes the next aid, as before.

Probes at every corner and code that the bench runs (scratch, 20:33-20:39 UTC):
- The first aid solved at tt (codes 5, 6), ss (7, 10), ff (3, 4) and ff_hot (4, 6), where the decks
  solve on it too. It failed at ss_cold (6, 7).
- The second aid failed at ff (never reached there) and at ss_cold.
- Cost: 0.7-1.2 CPU-s a probe that solves. A probe that fails costs 25 CPU-s, most of it in ngspice's
  transient op, which it tries after source stepping fails.

**Runs after** (the tree of this commit, 2026-12-24 20:22-20:35 UTC, two at once, out folders
build/signoff/pfdcp-CORNER-after):
- ss_cold: the probes of gain_c6 failed on the first two aids (92 s wall, 20:26:19-20:27:51, beside
  another run). gain_c6 and gain_c7 ran on the third aid.
  - Every figure was the same as before: gain_err_pct 0.767, linear_max_ns 1.950, dead_ps 60.28,
    reset_ps 24.75, q0_fc 0.0928, q0_lo_fc 0.0887, codes 6 and 7.
  - Every log line was the same, but the solver-aid lines.
  - 743 user CPU-s (905 before), 12 min 25 s wall (15 min 6 s).
- tt (before: 20:04-20:14 UTC, 573 CPU-s; after 612 CPU-s, beside another run each time): the edge
  and gain decks were the same byte for byte and every log line and figure the same (gain_err_pct
  0.622, linear_max_ns 1.950, dead_ps 52.79, reset_ps 24.00, q0_fc 0.0771, q0_lo_fc 0.0734).

Saved: about 160-220 CPU-s at ss_cold, none elsewhere. The probes add about 2 CPU-s at each other
corner.
