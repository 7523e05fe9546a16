# 142: CI over 30 minutes: the loop's long tail and the dividers run twice

**Seen.** RUN_CI of 65b66be took 30 min 12 s and 227.7 CPU-minutes; a check run of d423e7b took
32 min 14 s and 243.5 (note 141). Both stages are bound by CPU time on 8 cores:
- The spec stage: about 180 CPU-minutes (bench CPU from RUN_CI's run folders).
- The faults stage: 407 s; lf_r1 reruns bench model and div456 bench divider at five corners each,
  and flow_derate_dropped reruns the flow.

**Cause.**
- Bench loop ran 400 ns of transient at tt, ss and ff, 943 s of the 1014 s bench at tt in RUN_CI.
  The loop settles in 93-195 ns (RUN_CI), so the run needs 5.5 + 195 + 40 ns (the 20 cycles judged).
  The 400 ns came from the ring of an earlier cut, which settled in 277 ns at ff.
- Bench model ran the same divider decks as bench divider at the same corner: the stopped ring's
  level, band 15 at vdd, the three chains at 4, 5, 6 GHz and at the fastest ring. That is 85-88
  CPU-s a corner (`model tt: dividers 85 CPU-s`, `divider tt: ... div_ops 49, div_max 38`).
  Only the first run's guess of the fastest ring differed (6 GHz against the table's band 15 at
  0.45 V), which changed the run's length and the fifth digit of its frequency.
- Bench bandtemp's copy of the header for the other temperature end differed from that corner's own
  header only in its title line (`* ss` for ss_cold), so its ring points were not shared with the
  benches at ss_cold or ff_hot.

**Fix.**
- model/loop.py: `RUN_NS = 300`.
  - A replay of RUN_CI's loop waveforms cut at 300 ns (model/loop.py's `analyse()` on edges.txt)
    read locked = 1 at all three corners.
  - Settling: tt 185 ns (195 at 400 ns), ss 95 (93), ff 171 (171).
  - Spread over the last 20 cycles: 0.61, 0.06 and 0.56 ps against 5.
  - djcc_pp_ps 0.150 at tt (0.043 at 400 ns): the tail at tt still drifts by about 1 ps in 40 ns.
- benches/divider.py: `stop_level()`, `ring_freq()` and `divider_deck()` go through
  `pllsim.run_shared()`, and both benches start the fastest ring from `FMAX_GUESS_GHZ = 6.0`. The
  first bench at a corner runs each deck, and the other takes its waveforms.
  - blocks.dividers(), which nothing called, is removed.
  - modelbench.py no longer fetches band 15 at 0.45 V for that guess.
- benches/bandtemp.py names the other end in its header copy's title line.
- flow/config.mk: `CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`. The flow ran twice in CI (spec stage and
  flow_derate_dropped), and its detailed route took 404-425 CPU-s a run. Pin access ran in global
  route and again in the router, about 45-50 CPU-s each. With one free site each side of every cell it
  costs about 13 CPU-s each.

**Runs.**
- Design run `signoff sim signoff/pll.toml loop --corner tt`, 23:06-23:16 UTC, out folder outside
  the project: locked = 1, settle_ns 185, phase_final_ps -3.79, djcc_pp_ps 0.150, model_err_pct
  5.012 (5.336 at 400 ns). 10 min 24 s on a shared machine.
- Design runs of divider, then model, at tt (22:52-22:58 UTC): every figure line equals RUN_CI's at tt.
  The four divider decks of bench model had the same keys as bench divider's in the shared store.
- Six design runs of the flow, one change each (23:02-23:30 UTC, out folders outside the project):
  - `MAX_ROUTING_LAYER = M5` was worse: 472 CPU-s, with an extra pass of the router.
  - The router's `-no_pin_access`: 333 CPU-s with the same route as before. Not kept: it needs
    ORFS's override of the router's whole argument list.
  - Tracks up to M7 only, or clock nets allowed on M2: no gain within the noise.
  - The two full passes of the router (iterations 0 and 1) stayed at 140-160 CPU-s each in every
    run, whatever the density, layers or violations.
  - The padding alone: route 330.5 CPU-s (404 before), global route 27.5 (64.5). Figures: setup
    0.1242 ns, hold 0.0225 ns (0.1283 and 0.0219), 0 violations, 0 slew or load faults, 1 untimed
    endpoint, derate 5 %, 3194 instances, core 1110.1 um2.
- Design run of bandtemp at ss (23:20-23:23 UTC): its ss_cold header equals RUN_CI's ss_cold header to
  the byte, and every figure line equals RUN_CI's.

**Result in CI.** RUN_CI of 4fef3f8 (`.ci/run` on a clean clone, 2026-12-23 23:32:11-23:56:38 UTC):
- SIGNOFF PASS, 24 min 26 s wall and 188.0 CPU-minutes (30 min 12 s and 227.7 before).
- The spec stage took 1082 s (1401 before) and the faults 382 s (407).
- Bench loop took 661-739 s a corner (990-1030 before). Bench divider ran none of the shared decks
  at any corner: bench model had run them first (`div_ops 0, div_max 0`).
- Every figure line equals the run of 65b66be's except bench loop's (as in the design run above at
  tt; ss settled in 95 ns, model_err_pct 4.578 %; ff 171 ns, 8.772 %) and bench flow's (setup
  0.1242 ns, hold 0.0225 ns, as in the padded design run).
- The fall in CPU time (40 CPU-minutes) is larger than the work removed (about 25 by the bench logs):
  the same work varies by about 7 % from run to run (note 141).
- The wire study against RUN_CI (`make wire-study`, J = 6, 2026-12-23 23:59 to 2026-12-24 00:22 UTC,
  22.7 min wall, 141.6 CPU-minutes; 26.3 and 170.5 before) read every figure as before except bench
  loop's: settled in 175, 109, 169 ns at tt, ss, ff (189, 109, 171 in 400 ns runs); model against
  transistors 5.03, 4.01, 8.84 %; djcc_pp_ps 0.166 at tt.
- A check run of 7492184 (records only since 4fef3f8), 2026-12-24 00:27:48-00:56:12 UTC: SIGNOFF PASS,
  28 min 24 s and 217.3 CPU-minutes (spec 1275 s, faults 424 s), every figure line equal to RUN_CI's.
  The same work took 15 % more CPU time than in RUN_CI. Both runs are within the 30 min and 240
  CPU-minutes, but the check run left 1.6 min of margin.
