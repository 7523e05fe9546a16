# 180: the feedback net's whole load in benches pfdcp, spe and lockwin (review W-2)

**Seen.** Review W-2: benches pfdcp, spe and lockwin drove fb from spice/pll_fbdrv.spice, a copy of
pll_div456's output stage, which left out two loads on fdiv:
- the gates of MPOD (2 fins) and MNOD (1 fin) inside the divider, dropped in note 149 because, as
  devices with drain, source and bulk on one rail, they made the operating points singular;
- pll_ctrl's fdiv input, which no bench put on the net.

dr2_dead_time (at most 70 ps) read 69.72 ps at ss in RUN_CI (5590e89) on that lighter net.

**The cell on pll_ctrl's fdiv.** pll_ctrl was taken through the flow up to clock tree synthesis
(flow/config.mk with the ORFS Makefile, target cts, 2 cores, 2026-12-24 23:54-23:56 UTC; results in
build/, not kept):
- After synthesis (1_2_yosys.v) fdiv drives the CLK pins of 16 DFFASRHQNx1_ASAP7_75t_R, the fdiv
  counter of pll_fcount.
- fdiv is a clock (flow/constraint.sdc), so the placer's port buffering leaves it to clock tree
  synthesis.
- After clock tree synthesis (4_cts.odb) the port's only load is clkbuf_0_fdiv, a BUFx8_ASAP7_75t_R,
  pin A. It drives two more BUFx8_ASAP7_75t_R (clkbuf_1_0__f_fdiv, clkbuf_1_1__f_fdiv), which drive
  the 16 flops.
- So the block as built puts one BUFx8_ASAP7_75t_R input on fdiv: 4 + 4 fins rvt, 0.80 fF in the
  kit's slow liberty.

**Change** (spice/pll_fbdrv.spice). The subcircuit keeps the output stage and adds fdiv's whole load:
- MPOD in its own stack: MPOD from oe1 to oe, with MPOA (oe to vdd) on and MPOC (oe1 to vdd).
- MNOD in its own stack: MNOD from on2 to vss, with MNOC (on2 to vss).
- Sizes, models and the 0.15 fF x wire of oe, oe1 and on2 are as in cells/pll_div456.sch.
- No device has drain, source and bulk on one net.
- BUFx8_ASAP7_75t_R on transistors, from the kit's netlist/asap7sc7p5t_28_R.cdl:
  - input inverter 4 fins, output 24 fins, rvt;
  - junction areas and perimeters by the plan's rule;
  - 0.15 fF x wire on its inner net;
  - its output loaded by the two next BUFx8 inputs (2 x 0.80 fF) and 1 fF x wire.

The state of y2 (the gate of MPOC and MNOC):
- **First load** (commit a56904c): both MPOC and MNOC on, so that each gate sees a channel tied to its
  rail. The divider never has this state, since y2 turns one of them on.
  - Bench spe at ss_cold then logged "singular matrix" on its first setting in five decks; three were
    at MPOD (seeds 8, 14, 16: n.xdf.nmpod#di, #t). The others were the lock window's MNXA (seed 10)
    and the pump's xc.enb (seed 3, note 94).
  - Both of MPOD's nets sit at vdd and it carries no current, like the capacitors of note 181.
- **Kept** (commit 4a72739): y2 high, MPOC off, MNOC on, as the divider can be.
  - Seeds 8, 14 and 16's decks of that spe run, rerun alone with MPOC off (00:39-00:42 UTC), logged
    no singular matrix; seed 14's deck with MPOC on logged it again.
  - The bench run below needed no aid.
  - fb's driver delay is the same as with the first load to 0.02 ps.

The change reaches every bench that takes pllsim.driver_lines(): pfdcp, spe, lockwin and spur, bench
model's detector and lock window stages, and the shared drivers deck.

**Effect on fb's edge.** Figures from the drivers deck and pfdcp's edge deck (fb at the detector input,
phi = +1.9 ns):

| | ss: before, first, kept | ss_cold: before, first, kept |
|---|---|---|
| fb driver's delay (source mid-swing to vdd/2), ps | 45.53, 48.78, 48.76 | 40.98, 43.53, 43.52 |
| fb 20 % to 80 % at the detector, ps | 21.5, 25.6, 25.6 | 16.2, 19.1, 19.1 |

Times in ps from fb's vdd/2 crossing (ep.dat of the edge decks, phi = +1.9 ns, fb the later edge):

| case | fb at 20 % | dn rises | rst rises | up falls | dn falls | rst falls |
|---|---|---|---|---|---|---|
| ss, before | -9.4 | 13.5 | 30.4 | 52.3 | 60.0 | 68.1 |
| ss, kept | -10.9 | 13.5 | 30.4 | 52.4 | 60.0 | 68.1 |
| ss_cold, before | -7.4 | 12.9 | 27.3 | 45.9 | 52.4 | 59.9 |
| ss_cold, kept | -8.5 | 13.2 | 27.6 | 46.2 | 52.7 | 60.2 |

The "before" rows come from bench pfdcp's edge deck with the earlier spice/pll_fbdrv.spice
(a56904c~1), run by a scratch script outside the project (not kept) on this tree:
- ss, code 5: 00:20-00:22 UTC;
- ss_cold, code 4: 00:23-00:26 UTC. That deck solved only on the third solver aid.

The slower edge starts earlier against its vdd/2 crossing, and dn still rises 13.5 ps after that
crossing at ss. So the reset loop after it starts at the same time.

The review's estimate (0.19-0.25 ps of dead time per ps of edge, note 150) came from an ideal 6 ps
edge against the first driver copy, with lvt evaluation devices. Here the edge grew by 3-4 ps, and
the dead time by 0.02 ps at ss and 0.24 ps at ss_cold.

**Runs** (`signoff sim signoff/pll.toml BENCH --corner C -j 1 --out build/signoff/BENCH-C-x`, two at
a time; CPU-s are user seconds):
- First load: commit a56904c; lockwin f737b5a (tt, ss) and 418ea47 (ss_cold, ff).
- Kept load: commit 4a72739 for pfdcp ss and spe, and ef99514 (docstrings on top) for the others.

| bench, corner | UTC | figures, kept load | first load | RUN_CI of 5590e89 | CPU-s, kept (first) |
|---|---|---|---|---|---|
| pfdcp ss | 00:43-00:52 | dead 69.72, reset 31.00, gain 1.198, linear 1.940, q0 0.0597, q0_lo 0.0593, codes 5, 6 | 69.72, 31.00, 1.160, 1.940, 0.0598, 0.0593 (23:58-00:08) | 69.72, 31.25, 0.956, 1.940, 0.0603, 0.0595 | 500 (600) |
| pfdcp ss_cold | 00:52-01:04 | dead 62.27, reset 24.75, gain 0.703, linear 1.950, q0 0.0854, q0_lo 0.0791, codes 4, 5 | 62.28, 24.75, 0.775, 1.950, 0.0855, 0.0794 (00:10-00:22) | 62.03, 24.75, 1.092, 1.950, 0.0817, 0.0764 | 756 (700) |
| spe ss_cold | 00:43-00:56 | spe_max 13.044, nominal 7.166, codes 4, 5, aided_groups 0 | 12.797, 7.152, aided 30 (00:20-00:37) | 12.937, 6.828, aided 0 | 754 (1010) |
| lockwin tt | 00:56-01:01 | errors 0, margin 71.0-71.2 | 0, 71.0-71.2 (00:10-00:15) | 0, 70.9-71.3 | 280 (285) |
| lockwin ss | 01:01-01:06 | errors 0, margin 77.9-78.4 | 0, 77.9-78.4 (00:15-00:20) | 0, 77.8-78.4 | 335 (304) |

| lockwin ss_cold | 01:12-01:17 | errors 0, margin 76.8-77.2 | 0, 76.8-77.2 (00:38-00:43) | 0, 76.5-77.5 | 305 (311) |
| lockwin ff | 01:07-01:12 | errors 0, margin 64.3-66.0 | 0, 64.3-66.0 (00:33-00:38) | 0, 64.4-65.9 | 303 (285) |
| lockwin ff_hot | 01:18-01:22 | errors 0, margin 67.3-67.8 | not run | 0, 67.2-67.9 | 273 |
| spur ff_hot | 01:12-01:14 | spur -81.306 dBc, spe_ps -3.151, band 8, code 4 | not run | -80.903, -3.144 | 117 |
| spur ss | 01:14-01:16 | spur -88.781 dBc, spe_ps -2.413, band 15, code 6 | not run | -88.742, -2.436 | 102 |

Units: dead, reset and margin in ps; gain in %; linear in ns; q0 in fC; spe in ps.

Solver aids of pfdcp at ss_cold:
- Kept load: the edge deck and gain_c4 solved on the first aid; gain_c5's probes failed on the first
  two and it ran on the third.
- First load: the edge deck failed on the first two aids and gain_c4 and gain_c5 ran on the third.

dr2_dead_time holds at both corners:
- ss: 69.72 ps. The worst sign is phi = -1.9 ns, where ref is the later edge and fb's load does not
  enter; phi = +1.9 ns reads 68.11 ps (68.09 before).
- ss_cold: 62.27 ps, at phi = +1.9 ns.
- No mend of the detector and no buffer on fdiv was needed.

**Why the other figures moved.**
- gain_err_pct is set by the points at +-20 ps, where 1 % of gain is 2-3 aC of charge per cycle.
  - At ss the kept load's worst point is code 5 at +20 ps: 1.20 %, Q +0.2814 fC.
  - Code 5's deck with the earlier driver (scratch, 01:07-01:11 UTC) read gain_err 0.956 %, as
    RUN_CI. Its worst point was -20 ps (0.96 %); +20 ps read 0.82 %, Q +0.2807 fC.
  - So with the slower fb edge the charge at +20 ps less that at phi = 0 grows by 0.9 aC (0.4 % of
    the gain). Code 6 at +20 ps: 1.13 % against 0.83 % (scratch, 00:26-00:30 UTC), Q +0.3204
    against +0.3198 fC.
  - Ends of the range and the slopes are within 0.01 %.
  - At ss_cold the worst point fell from 1.092 % to 0.703 % (code 4, -20 ps), by the same mechanism.
- q0_fc moved by -0.0006 fC (ss) and +0.004 fC (ss_cold), and reset_ps by -0.25 ps at ss. q0 is the
  charge at phi = 0, where fb's edge shape sets the detector's response, and the overlap starts at
  the later edge.
- spe_max_ps rose 0.11 ps and spe_nominal_ps 0.34 ps at ss_cold. The zero crossing lies near
  phi = 0, as for q0. The worst case is seed 5 (code 5, vctrl 0.45 V); with the first load it was
  seed 4 (code 4, vctrl 0.45 V). RUN_CI's worst case is not in the records here.
- pfdcp's ss_cold CPU time moved with the solver aids that solved it. spe's 754 CPU-s is inside
  RUN_CI's 676-776 s a corner.

**The core's netlist.** spice/pll_core.spice had the divider on fdiv but no input of pll_ctrl, so the
loop, bench model and bench power saw a lighter fdiv than the benches' copy. The clock root moved into
its own subcircuit, spice/pll_clkroot.spice, which both pll_fbdrv and pll_core now place. Design runs
on commit 2ba7d6f and after (2026-12-25 UTC): bench lockwin at tt (01:33-01:36) read inwin_delay 30.2
ps as before; bench power at tt (01:33-01:37) 2.2459 mW (2.244 without it); bench loop at tt on
90a1216 (01:37-01:53) locked, settle 179 ns (173 in the last CI run), model error 3.45 %.
