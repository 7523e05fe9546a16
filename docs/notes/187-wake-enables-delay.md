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
- Model. The wake deck raises ring_en at its reference edge plus 288.4 ps and pump_en at its falling
  edge plus 320.9 ps: the later corner of the flow run below (model/blocks.py RING_EN_DELAY,
  PUMP_EN_DELAY). The clamp stays none from standby to lock, as the logic now drives it (review W-1).
  Relock's pump_en takes the same delay. The ring's start is already in the measured wake offset.
  pll_ctrl's clock pin is taken to see the reference edge when pll_core's ref does.

**Runs.**
- Bench flow, commit 681be75, 2026-12-25 00:08-00:15 UTC (router on two threads in a copy of the
  branch). ring_en 288.4 ps at slow and 143.1 at fast; pump_en 320.9 and 157.3. Setup slack 0.0316 ns
  at slow: ring_en's bound now binds.
- Bench model at tt, commit 98eb59f, 00:16-00:21 UTC. Against RUN_CI:
  - wake_offset_ps 172.7 -> 456.1. The ring's first edge comes 114.1 ps after ring_en; the divider's
    delay is 66.5 ps.
  - relock_cycles 25 -> 29.
  - Every other figure is the same.
- Bench model at ss, commit 98eb59f, 00:22-00:28 UTC. Against RUN_CI:
  - wake_offset_ps 179.4 -> 462.8.
  - relock_cycles 27 -> 32.
  - dr1_in_window_cycles 19 -> 20.
  - Every other figure is the same.

Each run of bench model also ran its R -20 %, C -15 % case, which row x2_bandwidth_crossing names, at
the same corner. The forced-leakage cases of DR-7 are logged only. Against an earlier run whose
figures equal RUN_CI's:

| case | before | now |
|---|---|---|
| tt, forced +2 nA | 24 cycles | 53 cycles |
| tt, R -20 %, C -15 %, measured leakage | 25 cycles | 56 cycles |
| tt, R -20 %, C -15 %, forced +2 nA | 24 cycles | 63 cycles |
| ss, R -20 %, C -15 %, forced +2 nA | 26 cycles | 73 cycles |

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
- ss_cold (203.6 ps before), ff and ff_hot were not run here.
- Bench loop's wake (model/loop.py) still raises its enables on the edge.
