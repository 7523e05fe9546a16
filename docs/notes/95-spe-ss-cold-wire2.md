# 95: static phase error at ss_cold, wire = 2, set mostly by the pump's one-unit replica (fixed)

**Seen.** The wire study on commit 4bb2f0a (`make wire-study`, 19:51-20:17 UTC; bench spe at ss_cold with
`--at wire=2`, run folder build/wire-study/spec/spe/ss_cold_wire_2.0 of that run) read spe_max_ps 28.568 ps.
The limit is 30 ps, so the margin was 4.8 % against the wire study's aim of 10 %. The worst point was seed 14, vctrl 0.25 V,
code 4, at +28.57 ps, and spe_nominal_ps was 7.458. RUN_CI (wire = 1) read 23.446 ps at ss_cold, from the same
seed and group. That seed's Q(0) was -0.194 fC at wire = 2 and -0.158 fC at wire = 1. Its slope, which is the
up current for phi > 0, was 6.8 uA against the nominal 9.5 uA. Over the 20 seeds the slope at code 4 ran from
5.4 to 12.0 uA (0.25 V).

**Cause.** Method: a per-device sensitivity in a scratch run (`python3 build/scratch/sens/sens.py
build/scratch/sens 0 4`, 21:36-21:40 UTC, 8.1 CPU-minutes, two ngspice at a time; not kept in the
repository). It uses the header and cells of the wire study's ss_cold, wire = 2 folder and bench spe's own
deck() at vctrl 0.25 V, code 4, with rshunt 100 MOhm. One deck was run per FinFET of pll_pfd, pll_cp and
pll_bias (136 decks). Each deck gives that device alone delvtrand = +1 sigma (10 mV / sqrt(fins)) and reads
the net charge per cycle at phi = 0 and +30 ps.

Results, as the standard deviation of Q(0) that each device's sigma adds (nominal Q(0) -0.006 fC, slope
9.42 uA):

| device | fins | dQ(0) per sigma | share of the variance |
|---|---|---|---|
| pll_cp MNR, replica sink leg | 2 | +0.078 fC | 52 % |
| pll_cp MPR, replica source leg | 3 | -0.057 fC | 28 % |
| pll_cp MNL3, 4-unit sink leg | 8 | -0.034 fC | 9 % |
| pll_cp MPL3, 4-unit source leg | 12 | +0.024 fC | 5 % |
| pll_cp MNL0 / MPL0, unit legs | 2 / 3 | -0.017 / +0.012 fC | 4 % |
| all of pll_pfd (40 devices) | | 0.012 fC rss | 1.1 % |
| all of pll_bias | | 0.001 fC rss | 0.01 % |

The sum over devices of these linear terms, taken with each seed's own draws from the wire study's
cells_seedNN.spice files, gives the bench's Q(0) - Q_nominal(0) for all 20 seeds to within 0.024 fC.
For seed 14 it gives -0.210 fC against the bench's -0.188 fC. So the detector's up and dn paths and the bias
cell do not matter here. The pump's up/dn current ratio does.

The replica loop (note 25) holds the replica's midpoint at iout by trimming vp. As a result:
- I_up = (source legs / MPR) x I(MNR);
- I_dn = sink legs / MND x I_ref;
- so I_up / I_dn = (MNR / sink legs) x (source legs / MPR).

MND and the bias cancel out of this ratio. MNR and MPR, at one unit each (2 and 3 fins), carry the largest
sigma in the pump. At ss_cold, 2.5 uA per 2 fins sits near weak inversion, so a few mV of delvtrand there
moves the ratio by tens of per cent. At phi = 0 the charge is that current difference over the overlap of
the two pulses. Doubling the wires lengthens the overlap (reset_ps at ss_cold: 28.0 ps at wire = 1 in
RUN_CI, 37.5 ps at wire = 2 in the wire study), and seed 14's error grows by about as much (23.45 to
28.57 ps).

**Fix.** pll_cp's replica goes from one unit to four, at the same current density, so it has the same
operating point:
- MNR: 2 to 8 fins.
- MPR: 3 to 12 fins.
- Their leg-switch replicas MNRC and MPRC: 1 to 4 fins.
- The output-switch replicas MNRS and MPRS: 1 to 4 and 2 to 8 fins.
- CREP: 200 to 800 fF. The four-unit replica puts four times the conductance on rep, and the larger CREP keeps
  the replica loop's pole where it was.

The cost is 7.5 uA more in the replica (3 x 2.5 uA).

Why four units: the same linear model, with the sigma of MNR and MPR divided by sqrt(k), gives these
largest errors at this group (it reads 34.2 ps for the cells before the fix, against the bench's 28.6, so it
overstates):

| replica size | largest error |
|---|---|
| k = 2 | 23.4 ps |
| k = 4 | 17.2 ps |
| k = 8 | 13.4 ps |
| k = 4 with every leg at 2x fins | 15.5 ps |

At k = 4 the replica and the legs each hold about half of the remaining variance. Doubling the legs was not
tried: it doubles the drain capacitance on pd and nd and the gate load on vp and ibias, and the switch edges
of notes 28 and 32 depend on those.

**Runs after the fix.** The cells of this change (a worktree outside the project, uncommitted), `signoff sim signoff/pll.toml BENCH --corner C
[--at wire=2] --out build/signoff/pump-...-r4`, 2026-12-22, at most two at a time. CPU is `/usr/bin/time`'s
user time.

| bench, corner, wire | figures after (before: RUN_CI at wire = 1, the wire study at wire = 2) | UTC | CPU s |
|---|---|---|---|
| spe, ss_cold, 2 | spe_max_ps **20.023** (28.568), nominal 6.514 (7.458); worst seed 5, 0.45 V, code 5; seed 14 at 0.25 V, code 4: +16.10 (+28.57) | 21:43-21:55 | 720 |
| spe, ss_cold, 1 | spe_max_ps **17.799** (23.446), nominal 6.150 (7.235); worst seed 5, 0.45 V, code 5 | 21:58-22:08 | 610 |
| spe, tt, 1 | spe_max_ps **13.897** (19.614), nominal 5.326 (5.387); worst seed 5, 0.45 V, code 5 | 22:06-22:14 | 444 |
| spe, ss, 1 | spe_max_ps **14.165** (19.920), nominal 3.901 (4.000); worst seed 4, 0.45 V, code 6 | 22:22-22:28 | 402 |
| spe, ff, 1 | spe_max_ps **16.780** (19.343), nominal 3.480 (4.903); worst seed 5, 0.45 V, code 3 | 22:24-22:34 | 571 |
| spe, ff_hot, 1 | spe_max_ps **11.171** (13.996), nominal 3.792 (3.837); worst seed 5, 0.45 V, code 5 | 22:28-22:35 | 396 |
| pfdcp, ss, 1 | gain_err 2.25 % (2.316), dead 67.5 (67.5), reset 36.0 (36.0), linear 1.95 (1.95), q0 0.0426 (0.0439) fC | 21:58-22:02 | 246 |
| pfdcp, ss_cold, 1 | gain_err 2.147 % (2.219), dead 59.0 (59.0), reset 28.0 (28.0), linear 1.95 (1.95), q0 0.0640 (0.0649) fC | 22:13-22:18 | 282 |
| pfdcp, tt, 1 | gain_err 2.380 % (2.434), dead 52.25 (52.25), reset 25.75 (25.75), linear 1.96 (1.96), q0 0.0634 (0.0644) fC | 22:58-23:03 | 269 |
| pfdcp, ff, 1 | gain_err 2.699 % (2.746), dead 43.0 (43.0), reset 20.5 (20.5), linear 1.97 (1.97), q0 0.0667 (0.0669) fC | 22:08-22:13 | 292 |
| pfdcp, ff_hot, 1 | gain_err 2.776 % (2.801), dead 48.75 (48.75), reset 27.5 (27.5), linear 1.96 (1.96), q0 0.0722 (0.0739) fC | 23:03-23:07 | 246 |
| pfdcp, ss, 2 | gain_err 2.682 % (2.747), dead 85.0 (85.0), reset 44.75 (44.75), linear 1.93 (1.93), q0 0.0437 (0.0453) fC | 22:14-22:18 | 245 |
| pfdcp, ss_cold, 2 | gain_err 2.564 % (2.640), dead 75.25 (75.25), reset 37.75 (37.50), linear 1.94 (1.94), q0 0.0740 (0.0754) fC | 22:18-22:23 | 289 |
| spur, ss_cold, 1 | spur -84.753 dBc (-85.239), spe_ps -1.818 (-1.906), code 5 | 22:18-22:19 | 67 |
| spur, ss, 1 | spur -89.547 dBc (-89.621), spe_ps -0.796 (-0.883), code 7 | 22:19-22:20 | 69 |
| spur, ff, 1 | spur -83.950 dBc (-79.183), spe_ps -2.134 (-1.745), code 4 | 22:20-22:22 | 88 |
| spur, tt, 1 | spur -83.890 dBc (-83.929), spe_ps -2.184 (-2.254), code 5 | 23:06-23:07 | 61 |
| spur, ff_hot, 1 | spur -81.536 dBc (-83.697), spe_ps -1.737 (-1.789), code 6 | 23:07-23:08 | 63 |
| power, tt | power_mw 1.9939 (1.98537) | 22:23-22:25 | 95 |

The bench's solver aids were used as before (ss_cold, wire = 2: 17 decks reran groups with the second aid,
16 before). Some decks logged a singular matrix during the first operating point, at rshunt 1 GOhm:
- ss_cold, seed 17, at both wires ('check nodes xc.enb and vpen#branch');
- ff, wire = 1, the nominal deck (same nodes) and seed 3 ('check node n.xc.nmpsw#di');
- ff, wire = 2, seed 3.

As note 94 provides, each of these decks kept none of its values, and every one of its groups ran again with
the next aid, which solved it. Before the fix, such warnings appeared once in the five RUN_CI corners (tt)
and once in the wire study (tt). With these cells they appear more often; how close that brings the bench
to needing its third aid was not measured.

The dead time at wire = 2 (pending dr2-dead-time-wire2) is unchanged by this fix, as expected: the replica
sets no edge.

**Wire = 2 at other corners.** The same cells, `... spe --corner C --at wire=2 --out
build/signoff/pump-spe-C-w2-r4`. The figures in brackets are the wire study's.
- tt: spe_max_ps 15.518 (22.684), nominal 5.342 (5.416). Run 22:37-22:46 UTC, 522 CPU-s.
- ss: spe_max_ps 16.310 (23.360), nominal 3.377 (3.500); worst seed 4, 0.45 V, code 6. Run 22:46-22:54 UTC,
  488 CPU-s.
- ff: spe_max_ps 19.081 (22.119), nominal 4.539 (4.585); worst seed 5, 0.45 V, code 3. Run 22:46-22:57 UTC,
  619 CPU-s.
- ff_hot: spe_max_ps 12.400 (16.005), nominal 3.743 (3.796); worst seed 5, 0.45 V, code 5. Run 22:58-23:06
  UTC, 443 CPU-s.

With ss_cold's 20.023, the largest figure at wire = 2 over all five corners is 20.0 ps, a margin of 33 %.

**Pump match without mismatch.** A DC scratch deck as in note 25 (`python3 build/scratch/match/match.py
cp_old.spice` and `... cp_new.spice`, 22:36-22:37 UTC, not kept in the repository). It holds pll_cp and
pll_bias with up or dn high and iout at 0.25, 0.35 and 0.45 V, at codes 0, 4, 7 and 15, at the five corners,
wire = 1. The figure is the worst |up - dn| / mean, before and after the fix:

| corner | before | after |
|---|---|---|
| tt | 1.99 % | 1.90 % |
| ss | 3.76 % | 3.66 % |
| ss_cold | 1.79 % | 1.95 % (code 0, 0.45 V) |
| ff | 1.42 % | 1.35 % |
| ff_hot | 4.58 % | 4.52 % (code 15, 0.25 V) |

The replica sets the ratio at the same density, so the systematic match is essentially unchanged. Pending
cp-match (4.5 % at ff_hot, code 15) stands as it was.

**What is left.** The same sensitivity was run on the fixed cells at the new worst group, vctrl 0.45 V,
code 5 (`python3 build/scratch/sens2/sens.py build/scratch/sens2 2 5`, cells and header of the ss_cold,
wire = 2 run above, 22:37-22:46 UTC, 529 CPU-s). Results:
- Q(0) has a standard deviation of 0.085 fC, about 7 ps at its 11.7 uA slope.
- MNR and MPR hold 55 % of the variance.
- The legs hold 40 % (MNL3 18 %, MPL3 9 %, the 2- and 3-fin unit and code-bit-0 legs 14 %).
- The detector holds 3 %.
- The nominal Q(0) is +0.049 fC; the bench's nominal zero at that group is -6.5 ps.

The worst seeds now sit at 0.45 V, where the mismatch adds to that nominal offset.

Further cuts would come from an eight-unit replica (10 uA more) or from more fins a unit in every leg and
both diodes. Neither was tried.

**Not run.**
- pfdcp at wire = 2 at tt, ff and ff_hot.
- Spur at wire = 2.
- Benches loop, model, lockwin, noise and bandtemp. The replica's wake from standby and its loop's settling
  in the closed loop are covered by benches model and loop, which were not run; CREP was scaled so that the
  replica loop's pole stays where it was, but that pole was not measured.
- A replica of eight units.
