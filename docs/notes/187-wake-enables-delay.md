# 187: ring_en and pump_en leave pll_ctrl 290-320 ps after their edges, and the wake model left it out

**Seen.** Review M-5. flow/constraint.sdc bounded ring_en and pump_en only by the 400 ps output delay
on every output, so each could arrive up to 1600 ps after its launching edge. Bench model's wake deck
and relock raised both enables exactly on their reference edges. Sign-off timing of the routed block
(main's 0923b3a with fdiv at 540 ps, 2026-12-24 23:55-00:02 UTC) gave these paths at the slow library
corner, with the 5 % derate:

| port | launching edge | clock tree | flop | gate | output buffer | clock to output |
|---|---|---|---|---|---|---|
| ring_en | rise | 149.1 ps | 89.3 ps | 18.1 ps (inverter) | 34.1 ps | 290.7 ps |
| pump_en | fall | 172.6 ps (with the falling-edge inverter) | 91.3 ps | 20.7 ps (NOR with standby) | 36.1 ps | 320.7 ps |

Every ps of ring_en's delay moves the ring's start, and so the first fdiv edge, later against the
reference: the wake offset grows by it. The plan's relock budget gives the whole wake 100 ps of
offset, and the ring's start-up and divider alone already take 157-204 ps (pending `wake-offset`).

**Cause.** ring_en and pump_en are registered in pll_ctrl behind its clock tree, and nothing bounded
them more tightly than the other outputs. The model measured the wake with ideal enables.

**Fix.**
- Flow. ring_en at most 320 ps after the reference's rise and pump_en at most 500 ps after its fall,
  both at pll_ctrl's clock pin (output delays of 1680 and 500 ps on the rise).
  - ring_en: the budget has no room left for it, so the bound is what the routed logic gives at the
    slow corner plus 10 %. Most of it is the clock tree, which the flow cannot take off one flop.
  - pump_en does not move the first edge. It must free the detector before the rise of the first
    compare, 1000 ps after the fall, with room for the detector's re-arm (73 ps at ss). 500 ps leaves
    more than six re-arm times.
  - Bench flow prints each delay at both library corners, and the later of the two. Rows
    m5_ring_en_delay and m5_pump_en_delay hold them to the bounds.
- Model. The wake deck raises ring_en at its reference edge plus the later corner's delay, and
  pump_en at its falling edge plus its own (model/blocks.py RING_EN_DELAY, PUMP_EN_DELAY). The clamp
  stays none from standby to lock, as the logic now drives it (review W-1). Relock's pump_en takes
  the same delay. The ring's start is already in the measured wake offset. pll_ctrl's clock pin is
  taken to see the reference edge when pll_core's ref does.

**Runs.** Bench flow ran with the router on two threads, in a copy of the branch. Bench model ran at
two workers, then one, since signoff also ran the row x2_bandwidth_crossing's case (R -20 %,
C -15 %) beside each corner.
- Bench flow, commit 681be75 (RTL of 0923b3a), 2026-12-25 00:08-00:15 UTC:
  - ring_en 288.4 ps at slow and 143.1 at fast; pump_en 320.9 and 157.3;
  - setup slack 0.0316 ns at slow: ring_en's bound now binds.
- Bench flow, commit 0b856da (the logic of reviews W-1 and M-1 to M-3 merged), 00:51-00:57 UTC:
  - ring_en 286.6 / 140.9 ps; pump_en 346.1 / 167.1 ps (pump_en's flop now also enables the lock
    detector);
  - setup slack 0.0334 ns; 3290 instances, 1144.5 um2; no routing violations.
  - The model's delays are this run's.
- Bench model against RUN_CI, on commit 616298f (the pump's cell of note 185 merged as well).
  Besides the table:
  - the standby leakage of that cell: leak_max_na 0.0359 -> 0.0349 at tt and 0.582 -> 0.457 at ss,
    leak_lock_na -0.0150 -> -0.0125 and 0.0414 -> 0.0499, droop_max_mv 0.0107 -> 0.0090 and
    0.0258 -> 0.0311;
  - 0.0002 MHz of bw_max and 0.0003 deg of pm_min at tt, and 0.0001 deg of pm_min at ss: the
    divider's delay read in the wake, 66.4 in place of 66.5 ps.
  - Every other figure is the same.

| corner | commit, UTC | wake_offset_ps | relock_cycles | dr1_in_window_cycles |
|---|---|---|---|---|
| tt | 616298f, 01:18-01:27 | 172.7 -> 454.2 | 25 -> 29 | 19 |
| ss | 616298f, 01:28-01:37 | 179.4 -> 461.1 | 27 -> 32 | 19 -> 20 |
| ss_cold | e891bdc (RTL of 0923b3a, enables 288.4 and 320.9 ps), 00:38-00:48 | 203.6 -> 487.0 | 28 -> 32 | 18 -> 19 |

  Earlier runs read the same relock and wake offsets within 2 ps:
  - on 98eb59f (the lock detector before reviews M-1 and M-2, the enables of the first flow run),
    tt 00:16-00:21 and ss 00:22-00:28;
  - on 5a86714 (before the pump's cell), tt 00:58-01:07 and ss 01:07-01:17.

  At ss_cold the wake deck started from zero: its standby operating point failed, as in RUN_CI
  (note 171).

The forced-leakage cases of DR-7 are logged only. These runs and the crossing cases are compared with
an earlier run whose figures equal RUN_CI's:

| case | before | now |
|---|---|---|
| tt, forced +2 nA | 24 cycles | 53 cycles |
| tt, R -20 %, C -15 %, measured leakage | 25 cycles | 55 cycles |
| tt, R -20 %, C -15 %, forced +2 nA | 24 cycles | 62 cycles |
| ss, R -20 %, C -15 %, forced +2 nA | 26 cycles | 73 cycles |
| ss_cold, R -20 %, C -15 %, measured leakage (row x2's case) | 26 cycles | 29 cycles |
| ss_cold, R -20 %, C -15 %, forced +2 nA | 24 cycles | 57 cycles |

**Cause of the longer relocks.** From about 460 ps the loop pulls in and overshoots. At tt with fast
passives the phase error reaches -75 ps, and -93 ps with +2 nA. That is at or past the lock window's
edge (in at 66.2 ps, out at 75.6 ps at tt). The in-window run starts again each time a cycle reads
out, and lock waits until the phase error comes back inside, 20-40 cycles later. The relock row (at
most 100 cycles) holds in every case run. Its margin now rests on the overshoot against the window,
not on the offset alone.

**Open.**
- Taking the delay out needs the ring to start ahead of the reference edge by its start-up and the
  enable's delay (review L-14's fix), or ring_en from a flop ahead of pll_ctrl's clock tree. Both are
  in the logic or the core, not in the flow.
- ff and ff_hot were not run here, and ss_cold only on the logic before the merge.
- Bench loop's wake (model/loop.py) still raises its enables on the edge.

**At the bounds.** The flow's delays move when the logic or its constraints change: on commit 90a1216 (inwin's
constraint added) bench flow read ring_en 289.9 and pump_en 348.0 ps at the slow
corner (design run 2026-12-25 01:38-01:45 UTC), against the 286.6 and 346.1 ps that the model had
taken. The model's wake and relock now take the constraint's bounds, 320 and 500 ps, the latest that
any routed logic meeting rows m5_ring_en_delay and m5_pump_en_delay may give. Bench model at tt on
commit e019d28 (01:46-01:53 UTC): wake_offset 489.3 ps (454.2 at 286.6 ps), relock 29 cycles (the
same), and 59 cycles in the case logged beside it with R -20 %, C -15 %.
