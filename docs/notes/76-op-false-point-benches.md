# 76: the benches' transients started from operating points that nothing tested

**Seen.** Note 75: ngspice gave bench model's held ring a false operating point (an internal drain node at
-9099 V after "Source stepping completed", no warning), and model/noise.py now rejects such a point. The
pending row op-false-point lists the other benches that take an operating point. Where their points come
from (read from the code and the saved logs of CI's run, build/signoff/pll/spec of that run's clone):
- pfdcp: every `tran` of decks `edges` (3) and `gain_cN` (11-12 a code) solves its own point (solver aids
  OP_AIDS: rshunt, gminsteps=0, noopiter); spe: every `tran`, two a (vctrl, code) group, six groups a
  deck, 21 decks a corner and the aid decks (AIDS); spur: decks `charge` (2), `charge2` (3, when run) and
  `ripple` (1, vctrl and C1 at v_lock by .ic); loop: bias_state(), one `op` of pll_bias and pll_cp whose
  node voltages become the .ic of the loop deck.
- power: none. Its deck and the ring decks (benches/ringtune.py) start from zero with 'uic'.
- bandtemp: the ring decks ('uic') and one `op` of a deck whose only node is a B-source of `temper`; the
  bench already stops unless that node is the temperature asked for. Neither file was changed.
Two facts found on the way, at tt on CI's deck pfdcp/tt/gain_c4 replayed in build/scratch (22:05 UTC):
1. A transient's operating point depends on what the process ran before it. With `op` run ahead of the
   first `tran`, q_p0 moved from 3.0475285e-17 to 3.0364800e-17 C; with `op` then `reset`, it stayed
   byte for byte. So testing a separate `op` does not test the point a transient used, and adding one moves
   figures.
2. In one deck the second and later transients start 0.02-0.3 mV (largest node gap) from the first's point
   (edges, gain and spe decks, every corner): each transient's own point must be read.
And one point outside the sources' span in the saved runs, listed under Replays below.

**Cause.** ngspice's convergence test let note 75's point through; nothing in these benches read the
point a transient started from. spe's run_deck() also takes a point that ngspice reached by its
"Transient op" after "source stepping failed" (_POINT_FAIL lets that line through) when the point's
values printed.

**Fix.** benches/opcheck.py: fault(point, lo, hi) is the test (as model/noise.py's op_fault): every value
a number, and no node, device-internal nodes (n.X#di, n.X#t) included, outside lo - 5 mV .. hi + 5 mV,
where lo..hi is the span of the deck's sources (0..vdd in every deck here; the .ic values lie inside it).
The point a transient used is its first time point: watch() puts after each transient of a deck a `print`
of every vector at index 0 into t0_TAG.txt (no extra solve; the names come from node_names(), a 1 fs 'uic'
transient of the same circuit, which solves nothing). deck_fault() needs one t0 file per "Initial
Transient Solution" table of the log and tests each. pfdcp.run_deck() and spur.run_deck() run the deck
again with the next aid when a point fails, as for a failed operating point, and the bench fails with
SimError when no aid gives true points. spe.run_deck() drops a (vctrl, code) group whose `a` or `b` point
fails; it runs again with the next aid (run_seed()), and a group that fails with every aid fails the bench.
loop.bias_state() writes its `op` to op.txt (wrdata all) and tests it; the next BIAS_AIDS entry runs when
it fails.

**Runs** (this worktree, a32bd79 plus this change; `signoff sim signoff/pll.toml BENCH --corner tt --out
build/signoff/opcheck-BENCH-tt`):
- pfdcp, 22:09:37-22:14:44 UTC: gain_err_pct 2.434, linear_max_ns 1.96, dead_ps 52.25, reset_ps 25.75,
  q0_fc 0.0644, q0_lo_fc 0.0634, codes 4/5. command.log identical to CI's line for line, every .dat of
  edges, gain_c4 and gain_c5 identical byte for byte; 26 transients, 26 points on file, all true.
- spur, 22:09:39-22:10:51 UTC: spur_dbc -83.929, ripple_mv 0.00968, kvco 6.5751 GHz/V, spe_ps -2.254,
  band 12, code 5, vctrl 0.3735 V: command.log and q0/q1/rip.dat identical to CI's.
- spe, 22:12:32-22:20:27 UTC: spe_max_ps 19.614, spe_nominal_ps 5.387, codes 4/5, 20 seeds: command.log
  identical to CI's but for the CPU lines; 268 points, all true (lowest node -1.4e-18 V, highest vdd).
- loop, 22:23:04-22:36:56 UTC: locked 1, settle_ns 211, phase0_ps 283.96, phase_final_ps -2.9532,
  djcc_pp_ps 0.19634, model_err_pct 3.75: command.log identical to CI's but for the run folder's path.
  The standby point: 266 vectors (192 device-internal), all within 0..0.7 V.
- spe at ss_cold (`--corner ss_cold --out build/signoff/opcheck-spe-ss_cold`), 22:37:50-22:48:59 UTC, run
  because of the replays below: "seed05: vctrl 0.35 V code 5: false operating point, not used: ... qn at
  -0.0105804 V"; that group ran again with the next aid (rshunt 1e8, seed05_aid1, true points): zero at
  -16.22 ps (CI: -16.77 ps from the rejected point). spe_max_ps 23.446 and spe_nominal_ps 7.235, as CI's;
  every other line of command.log as CI's but for the CPU lines.
- pfdcp at ss_cold (`--out build/signoff/opcheck-pfdcp-ss_cold`), 22:54:10-23:00:57 UTC: gain_err_pct 2.219,
  linear_max_ns 1.95, dead_ps 59, reset_ps 28, q0_fc 0.0649: command.log identical to CI's.
- spur at ss_cold (`--out build/signoff/opcheck-spur-ss_cold`), 23:00:57-23:02:16 UTC: spur_dbc -85.239,
  ripple_mv 0.00687, kvco 7.9586 GHz/V, spe_ps -1.906: command.log identical to CI's.
- The other corners, same command with `--corner C --out build/signoff/opcheck-BENCH-C`, 23:07:41-23:20:55
  UTC, two at a time: pfdcp ff (gain_err_pct 2.746, dead_ps 43), ff_hot (2.801, 48.75), ss (2.316, 67.5);
  spur ff (-79.183 dBc), ff_hot (-83.697), ss (-89.621); spe ff (spe_max_ps 19.343, spe_nominal_ps 4.903,
  520 CPU-s in ngspice, CI 559): each command.log identical to CI's but for spe's CPU lines.
- A stand-in runner that writes note 75's point (-9099.2 V on an internal node, supply -9.1e6 A) for every
  transient (build/scratch/fake/fake.py, 22:53 UTC): pfdcp.run_deck() fails with SimError after its 4 aids,
  spur.run_deck() after its 5, loop.bias_state() after its 3, each naming the node.

**Replays** (scratch scripts in build/scratch/census, not project files; the saved folders read only).
- Every pfdcp, spur and spe deck of CI's run (five corners, wire = 1) and of the wire study's
  (build/wire-study/spec of that run's clone, five corners, wire = 2): 310 decks (30 pfdcp, 20 spur, 260 spe),
  22:15-22:43 UTC (census.py). (a) The 2858 "Initial Transient Solution" tables of their logs (each
  transient's circuit nodes and source currents) tested with fault(): one (vctrl, code) group fails, in
  both runs: spe at ss_cold, seed 5, vctrl 0.35 V, code 5, both transients, node qn at -10.58 mV (wire
  study -10.71 mV). Its log shows "source stepping failed", then ngspice's "Transient op" for those two:
  that pseudo-transient does not hold qn at its .ic of 0 V (qn integrates i(Vsense) on Cq), so the point
  is not the deck's DC point. spe took it (zero at -16.77 ps in CI's run, -20.30 ps in the study's;
  the worst seed is seed 14 in both, +23.45 and +28.57 ps, so spe_max_ps did not rest on it). In both
  runs these are the only two transients whose "Transient op" succeeded (126 started). (b) Each transient
  again from its deck's circuit and alters ('reset', the alters, 'tran 1p 2p', the t = 0 print): 3496
  points, every vector, device-internal nodes included: no fault. These points meet the saved tables
  within 0.3 mV at every circuit node (fact 2 above), except in 38 spe decks whose saved runs had failed
  operating points.
- Those 38 decks in full with watch() (full.py, 22:53-23:07 UTC): printed values identical to the saved
  logs, every transient's point read exactly (one per table): all true except the seed-5 group above
  (qn only; no internal node outside the span).
- Seven CI decks at tt in full, as saved and with watch() (pfdcp edges, gain_c4, gain_c5; spur charge,
  ripple; spe nominal, seed01), 22:43-22:53 UTC: printed values and every .dat identical to the saved
  ones, every point true.
- loop_bias of CI's ff, ss, tt and the study's ff, ss, tt (wire = 2) with the wrdata line, 22:43 UTC:
  printed values identical to the saved logs, 266 vectors each, all true (nodes 0..vdd).

**CPU.** What the change adds: one names run a deck (0.05-0.13 CPU-s, pfdcp's gain deck, three runs) and
one print block a transient (15-23 ms, measured over 100 blocks): about 1 CPU-s a corner for pfdcp (3
decks, 26 transients), 7-9 for spe (21 decks, about 270 transients), under 1 for spur and loop. Back to
back on the same machine (22:43-22:53 UTC), CI's tt decks as saved / with watch(), CPU-s: pfdcp edges
40.3/41.6, gain_c4 105.1/96.0, gain_c5 96.5/92.1; spur charge 21.3/20.1, ripple 16.2/16.5; spe nominal
16.4/16.8, seed01 20.8/19.4: the change is inside the run-to-run spread of the shared machine. Whole
benches (`time`, user): pfdcp tt 279 s, spur tt 65 s, spe tt 453 s in ngspice (CI 571), spe ss_cold
662 (CI 682), loop tt 755 s; the ring table, which did not change, took 53 (CI 71) and 63 (CI 101)
CPU-s, so CI's totals came from a busier machine and are no "before".

**Not run.** spe at ff_hot and ss, loop at ff and ss, and every bench at wire = 2: their saved decks
were replayed instead (above). Bench model and model/noise.py (not changed here). Points still untested,
outside this change: benches/divider.py stop_level() (`op` of the stopped ring), model/blocks.py's
pump-current and leakage `op`s and its wake deck when it runs without 'uic' (bench model, and bench
loop's model comparison).
