# 150: the dead time at ss over 70 ps with real loads and drivers (reviews L-4, L-8)

**Seen.** Bench pfdcp at ss, `signoff sim signoff/pll.toml pfdcp --corner ss`, runs on 2026-12-24.
The drivers' design and first load copy gave 71.48 ps; the row is dr2_dead_time, at most 70.

| detector inputs | UTC | dead_ps | reset_ps | gain_err_pct | linear_max_ns | q0_fc | CPU-s |
|---|---|---|---|---|---|---|---|
| 5a07375: ideal sources, no lock window | 02:20-02:25 | 68.00 | 30.00 | 2.238 | 1.94 | 0.029 | 275 |
| + pll_lockwin on ref, up, dn (L-4) | 02:26-02:39 | 68.5 (edge deck) | 30.2 | failed (note 149) | | | 755 |
| + drivers of ref and fb (L-8) | 02:47-02:54 | 71.48 | 30.25 | 2.239 | 1.94 | 0.0853 | 418 |

In the second and third rows the whole pll_lockwin sat on the nets, with a nodeset (note 149). In the
third, pll_fbdrv still carried MPOD and MNOD.

**Cause.** fb, the later edge at phi = +1.9 ns, comes through the copy of pll_div456's output stage.
Its edge at the detector input is 21.6 ps from 20 to 80 % at ss, against 6 ps from the 10 ps ideal
pulse. The later-edge times of the edge deck at ss (ep.dat of the runs above) show where the time
goes:

| case | fb 20 % to 80 % | dn rises | rst rises | up falls | dn falls | rst falls |
|---|---|---|---|---|---|---|
| 5a07375 | -3.0 to 3.0 | 13.1 | 30.0 | 51.6 | 58.9 | 67.1 |
| L-4 | -3.0 to 3.0 | 13.2 | 30.2 | 52.1 | 59.4 | 67.8 |
| L-4 + L-8 | -9.7 to 11.9 | 17.0 | 33.9 | 55.8 | 63.1 | 71.5 |

All times are in ps from fb's vdd/2 crossing. The slow edge adds 3.8 ps before dn rises; the reset loop
after that is unchanged. The lock window's load adds 0.5-0.7 ps. The reference edge
(the kit's BUFx4, about 7.6 ps from 20 to 80 % at ss) is no slower than the ideal one; phi = -1.9 ns
read 69.5 ps.

**Tried.** The later edge reaches the detector through MNEV (gate on the input, lvt, 6 fins). That
stage comes before the reset loop, so the overlap (the loop from the later output's rise) does not
depend on it.

Attempt 1: MNEVr and MNEVf nmos_slvt, same 6 fins. Scratch edge deck (bench pfdcp's edge_deck() and
analyse_edges() on the changed netlist, a scratch script outside the project, not kept; on the benches of the
third row above), 02:55-03:01 UTC:
- ss, code 7: dead 68.22 ps (phi = +1.9 ns: 68.08; phi = -1.9 ns: 68.22).
- ff, code 3: overlap 18.50 ps.
Kept: cells/pll_pfd.sch MNEVr, MNEVf nmos_slvt. The first attempt met the row, so no second one
was run; the bench runs below hold it at every corner.

**Result.** Bench runs on the committed cells and benches, 2026-12-24. They use pll_lockwin_load of
note 149 and pll_fbdrv without MPOD/MNOD. The 5a07375 figures come from this machine (02:20-02:39 UTC)
or, where marked, from RUN_CI.

| bench, corner | UTC | figures (5a07375) | CPU-s (5a07375) |
|---|---|---|---|
| pfdcp ss | 03:04-03:12 | dead 68.22 (68.00), reset 30.75 (30.00), gain 2.25 % (2.238), linear 1.94 ns (1.94), q0 0.0469 fC (0.029), codes 7, 9 | 460 (275) |
| pfdcp ff | 03:12-03:21 | dead 42.28 (42.00), reset 18.50 (18.00), gain 3.378 % (3.38), linear 1.96 ns (1.96), q0 0.0715 fC (0.0539), codes 3, 4 | 522 (303) |
| pfdcp ff_hot | 03:30-03:35 | dead 47.48 (47.75, RUN_CI), reset 24.0 (23.5), gain 3.147 % (3.149), linear 1.96 ns, q0 0.0737 fC, code 5 | 282 (not run) |
| pfdcp tt | 03:38-03:47 | dead 51.79 (51.75, RUN_CI), reset 24.5 (23.75), gain 2.921 % (2.917), linear 1.95 ns (1.96), q0 0.0758 fC, codes 5, 6 | 523 (not run) |
| pfdcp ss_cold | 03:38-03:54 | dead 59.87 (58.50, RUN_CI), reset 24.75 (25.0), gain 2.719 % (2.711), linear 1.95 ns (1.95), q0 0.0922 fC, codes 6, 7; every deck on the third solver aid (note 149) | 945 (not run) |
| spe ss_cold | 03:04-03:21 | spe_max 18.389 ps (17.675), nominal 5.511 ps (4.308), codes 6, 7, aided_groups 6 (0) | 997 (519) |
| lockwin tt | 03:21-03:25 | errors 0 (0), margin 70.9-71.3 ps (72.1-72.2), code 5 | 229, ring's table 53 of it (65) |
| lockwin ss | 03:25-03:29 | errors 0, margin 77.8-78.4 ps (79.2-81.5), code 7 | 234, ring's 65 (64) |
| lockwin ss_cold | 03:29-03:33 | errors 0, margin 76.5-77.5 ps (79.2-79.2), code 6 | 244, ring's 70 (65) |
| lockwin ff | 03:21-03:25 | errors 0, margin 64.4-65.9 ps (67.4-67.5), code 3 | 204, ring's 47 (67) |
| lockwin ff_hot | 03:25-03:28 | errors 0, margin 67.2-67.9 ps (69.8-69.8), code 5 | 215, ring's 52 (61) |

Notes on the runs:
- spe's six aided groups are one deck, seed 4. Its first setting logged "singular matrix: check nodes
  xc.enb", the pump's enable of note 94 and spe-solver-aids; the second setting passed.
- lockwin now measures the ring's table to pick its code. In a signoff run the benches of a corner
  share that table (note 141), so there the bench costs its CPU-s less the ring's.
- model/blocks.py's lockwin() builds its deck from benches/lockwin.py's deck(), so it now has the
  pump and the drivers too. It was called on the tt run's header and cells (03:34-03:36 UTC):
  thresholds 70.9 ps both signs, leading pulse 105.3 ps, 45 CPU-s.

**Costs.**
- q0_fc rose from 0.029 fC to 0.047-0.085 fC. Phase 0 is now taken at the detector's inputs, with a
  fast reference edge and a slow feedback edge, so the detector sees the two inputs' thresholds
  differently.
- slvt on the evaluation devices leaks more at ff_hot. Bench pfdcp at ff_hot lost no edge (above); the
  standby leakage is bench model's, not run.
- CPU time: with the ring's table shared as in CI, about +185 to +220 CPU-s a corner for pfdcp, +480
  for spe and +100 for lockwin. Over five corners that is about 65 CPU-minutes more.
- The new loads and drivers cause it: on four transients of spe's seed-1 deck at ss_cold (03:26-03:29
  UTC), 14.1 s with both, 10.1 without the lock window's load, 11.3 without the drivers, 7.7 with
  neither.

**Not run.** pfdcp at wire = 2 (the wire study); spe at any corner but ss_cold; spur, model and loop
with the changed detector. The loop bench is not run with the reference buffer: a scratch deck at tt (03:16 UTC) shows
the buffered ref rising through vdd/2 at 0.50005 ns and 2.50005 ns, with 31 mV on ref at the start
under uic.
