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
analyse_edges() on the changed netlist, /tmp/h14scratch/edge/edge.py, not kept), 02:55-03:01 UTC:
- ss, code 7: dead 68.22 ps (phi = +1.9 ns: 68.08; phi = -1.9 ns: 68.22).
- ff, code 3: overlap 18.50 ps.
Kept: cells/pll_pfd.sch MNEVr, MNEVf nmos_slvt.

**Result.** Bench runs on the committed cells and benches (pll_lockwin_load of note 149, pll_fbdrv
without MPOD/MNOD):

| run | UTC | figures | CPU-s (5a07375) |
|---|---|---|---|
| pfdcp ss | 03:04-03:12 | dead 68.22, reset 30.75, gain 2.25 %, linear 1.94 ns, q0 0.0469 fC, codes 7, 9 | 460 (275) |

**Costs.**
- q0_fc rose from 0.029 fC to 0.047-0.085 fC. Phase 0 is now taken at the detector's inputs, with a
  fast reference edge and a slow feedback edge, so the detector sees the two inputs' thresholds
  differently.
- slvt on the evaluation devices leaks more at ff_hot; bench pfdcp at ff_hot was not run.
- The benches' CPU time: the tables above and the final report.

**Not run.** pfdcp at tt, ss_cold and ff_hot, and at wire = 2. spur, model and loop with the changed
detector. The loop bench is not run with the reference buffer: a scratch deck at tt (03:16 UTC) shows
the buffered ref rising through vdd/2 at 0.50005 ns and 2.50005 ns, with 31 mV on ref at the start
under uic.
