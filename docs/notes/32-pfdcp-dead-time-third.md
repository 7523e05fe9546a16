# 32: detector-pump dead time, third attempt: met at every corner at wire = 1, missed at ss and ss_cold at wire = 2

**Seen.** RUN_CI (.ci/run on a clean clone of commit c2fed8f, 2026-12-22 05:38-06:10 UTC, docs/figures.md):
dead_ps tt 66.5, ss 87.75, ss_cold 74.25, ff 52.25, ff_hot 59.25 ps against 70 (row dr2_dead_time), so it
was missed at ss and ss_cold. Overlap (reset_ps) 25.75, 35.25, 29.5, 20.75, 25.0 ps. Earlier attempts:
note 21 (drain-switched first-cut pump: 110.5 -> 89.0 ps at ss) and note 28 (steered pump, dummy switches
and five switch and driver sizings: 72.75-89.5 ps at tt, code 0, in scratch decks). At ss the pump's
recovery after phi = +1.9 ns (87.8 ps) set the dead time, 10 ps after the detector's reset (77.1 ps).

**Cause.** These figures are as the device comments of commit 4e909d8 give them. They come from scratch edge
decks of bench pfdcp that were not kept, and they were not rerun for this note:
- The pulse whose input is already low when the reset comes (a phase near a full period) is ended by the
  second reset path alone (MPR2r, MPR2f, gate rstb). At 1 fin it left that pulse 11-13 ps longer than the
  other at ss, and that pulse's pump recovery set the dead time.
- The 4-fin evaluation pair (MNEV, MNEA) put 15 ps from the later input edge to up at ss (code 7).
- On the up side, 2 fins in MNUI (upb's pull-down) put the up current's 90 % point, where the overlap starts,
  8.8 ps after up at ss. The up dump switch (MPSD, 8 fins) was driven by pass gates from up (MNUG, MPUG,
  3 fins), which loaded up with that switch's gate.
- On the dn side, the 3-fin always-on pass gates (MNTG, MPTG) loaded dn with the output switch's gate. They
  also turned the output switch off before the dump switch turned on.

**Fix (in commit 4e909d8, before this note).** pll_pfd: MPR2r and MPR2f go from 1 fin to 2. MNEVr, MNEAr,
MNEVf and MNEAf go from 4 fins to 6 (per the comment, 6 fins give a dead time of 66.75 ps against 66.0 at ss
and an overlap of 20.0 ps against 17.75 at ff, so they were kept for the overlap). pll_cp: MNUI goes from 2
fins to 4. The up dump switch's gate upd comes from an inverter on upb (MNUD 2 fins, MPUD 3 fins), so the dump
turns on only after the output switch is off, as on the dn side. MNTG and MPTG go from 3 fins to 1.

**Runs.** Bench pfdcp, cells of 4e909d8: `signoff sim signoff/pll.toml pfdcp --corner C [--at wire=2] -j 1
--out build/signoff/check-pfdcp[-w2]-C-HHMM`, 2026-12-22, at most two runs at a time on a shared machine.
dead_ps is set by the later of "pump recovered" and "reset released" at phi = +1.9 ns (ep) and -1.9 ns (em).
The phi = 0 edge (e0) is logged but is not part of dead_ps. CPU is user + system of `/usr/bin/time -v`
around signoff sim.

| corner, wire | codes | dead_ps | em: pump recovered / reset released | ep: same | reset_ps (overlap at 0) | overlap em, ep | linear_max_ns | gain_err_pct | q0_fc | CPU s | UTC |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 5, 6 | 52.00 | 52.0 / 48.2 | 51.0 / 48.0 | 28.25 | 20.5, 27.0 | 1.96 | 2.434 | 0.0654 | 342.5 | 15:58-16:04 |
| ss, 1 | 7, 9 | 67.50 | 67.5 / 63.0 | 64.7 / 63.0 | 35.75 | 23.7, 35.5 | 1.95 | 2.199 | 0.0404 | 331.5 | 15:58-16:03 |
| ss_cold, 1 | 5, 6 | 58.75 | 58.7 / 55.1 | 58.3 / 55.1 | 29.75 | 22.3, 30.5 | 1.95 | 2.319 | 0.0673 | 344.6 | 16:03-16:09 |
| ff, 1 | 4, 5 | 42.50 | 42.5 / 38.4 | 42.2 / 38.0 | 20.75 | 17.7, 20.2 | 1.97 | 2.746 | 0.0698 | 358.8 | 16:04-16:10 |
| ff_hot, 1 | 6, 7 | 48.50 | 48.5 / 43.6 | 46.5 / 43.1 | 27.50 | 18.3, 24.7 | 1.96 | 2.592 | 0.0723 | 311.6 | 16:09-16:14 |
| ss, 2 | 7, 9 | **84.75** | 84.7 / 79.1 | 84.3 / 79.9 | 44.75 | 29.0, 43.5 | 1.93 | 2.581 | 0.0412 | 338.8 | 16:33-16:39 |
| ss_cold, 2 | 5 | **74.00** | 74.0 / 69.3 | 73.2 / 69.9 | 37.50 | 24.2, 37.0 | 1.94 | 2.640 | 0.0754 | 269.8 | 16:33-16:38 |
| tt, 2 | 5, 6 | 64.25 | 64.3 / 59.5 | 63.0 / 59.8 | 34.50 | 22.8, 32.8 | 1.95 | 2.864 | 0.0729 | 390.0 | 16:41-16:47 |
| ff, 2 | 4 | 51.25 | 51.2 / 46.3 | 51.2 / 46.2 | 28.25 | 20.2, 25.7 | 1.96 | 3.132 | 0.0739 | 281.8 | 16:41-16:46 |
| ff_hot, 2 | 6, 7 | 58.50 | 58.5 / 52.6 | 57.7 / 52.4 | 33.00 | 21.7, 29.3 | 1.95 | 2.918 | 0.0766 | 379.4 | 16:47-16:54 |

At wire = 1 the dead time is met at all five corners, with 2.5 ps to spare at ss (3.6 % of the limit). This
agrees with the CI run on this commit, whose figures were not kept. At every corner and both wires the
pump's recovery after phi = -1.9 ns sets it, 3.6-5.9 ps after the detector's reset is released. Against
RUN_CI the detector's reset is released 14 ps sooner at ss (63.0 against 77.1 ps), and the pump follows it
4.5 ps later instead of 10.7. linear_max_ns rose from 1.92-1.95 to 1.95-1.97.

**Still open.**
- DR-2 at wire = 2: 84.75 ps at ss and 74.0 ps at ss_cold, both over 70. Going from wire 1 to wire 2 adds
  15-17 ps at the slow corners and 9-12 ps at tt, ff and ff_hot. At ss and ss_cold the reset is released
  14-17 ps later and the overlap at phi = 0 grows by 8-9 ps. The pump still recovers about 5 ps after the reset. Which nets of the reset loop carry the wire
  load's share was not isolated.
- Overlap at ff: 20.75 ps at wire 1, unchanged, against the architecture's 25 ps (pending pfd-overlap-ff).
  At wire 2 it reads 28.25 ps.
- gain_err_pct rose at every corner, from 0.55-1.31 % to 2.20-2.75 % at wire = 1, and reads 2.58-3.13 % at wire = 2 (limit 10 %). At every corner
  the worst points are at phi = -1.9 ns and beyond, with 1.8-2.75 % of error, while +1.9 ns and beyond
  stay within 1.2 %. The full up and dn currents differ by only 0.15-1.3 %. Not analysed.
- At phi = 0 the detector's reset is released 70.9 ps after the later edge at ss, wire 1, and 89.2 ps at
  wire 2. dead_ps does not count this edge.

**Not run.** The scratch decks behind the comments' figures (above). Monte Carlo. Code 0 to 3, which no
corner picks (note 28 has the code-0 figures of the second attempt).
