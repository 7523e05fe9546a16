# 137: detector-pump dead time after the junction areas (ss_cold fixed, ss open)

**Seen.** Bench pfdcp on commit 99a5d1e (junction areas and perimeters on every FinFET), `signoff sim
signoff/pll.toml pfdcp --corner ss -j 1 --out build/signoff/pfd-ss-base` (2026-12-23 11:47-11:51 UTC,
262.9 CPU-s): dead_ps 84.0 (row dr2_dead_time, limit 70), reset_ps 44.0, gain_err_pct 2.364,
linear_max_ns 1.93, q0_fc 0.0285, codes 8 and 9. The edge lines: phi = +1.9 ns pump recovered 82.2 ps,
reset released 80.0; phi = -1.9 ns 84.0 / 79.4. ss_cold (`--out build/signoff/pfd-ss_cold-base`,
11:47-11:53 UTC, 354.4 CPU-s): dead_ps 73.5, also over 70. Before the junctions the same cells read 67.5
at ss and 58.75 at ss_cold (note 32). The junctions also lengthened the loop at ff: the overlap there
reads 28.25 ps (`--out build/signoff/pfd-ff-base`, 11:57-12:01 UTC), against 20.75 ps in note 32, so
the ff overlap row (>= 25 ps) is now met at 99a5d1e.

**Cause.** Node times after the later edge at ss, phi = -1.9 ns (ref later; scratch copy of the bench's
edge deck, `python3 scratch/edge.py ss 1 8 base`, header and cells of pfd-ss-base, 11:52 UTC; it gives
the bench's 84.0 / 44.0 ps to the 0.25 ps grid): ref rises 0; br falls 6.1; up rises 14.0; rstb falls
27.7; rst rises 36.5; ar falls 50.9; br rises 60.9; up falls 72.7; rstb rises 74.0; rst falls 79.4
(reset released); the up current is under 10 % at 84.0. The later side ends only through the first
reset path (rst, ar, br), since its evaluation pair holds br against MPR2r until ar falls, so the whole
loop from up's rise to its fall (58.7 ps) and the pump's turn-off (11.3 ps) sit in the dead time. The
junctions add most where a node carries wide drains: rstb (MPAU and MPAD 4 fins each, MNAU, MNAE),
up and dn (MPO 8, MNO 5), yr (two 6-fin diffusions). The overlap at ff is the same loop at ff less the
pump's turn-on, so each stage of the loop that is made faster shortens both (note 33).

**Tried.** Scratch edge deck (bench pfdcp's edge_deck(), full_current() and analyse_edges() called
from `scratch/edge.py CORNER 1 CODE TAG`, netlist variants by `scratch/variant.py`, both in the design
copy and not kept in the repository; one ngspice a variant, at most three at a time; code_lo of the
bench runs: 8 at ss, 4 at ff). Dead time at ss, wire 1 / overlap at ff, wire 1; 99a5d1e: 84.0 / 28.25
ps (`scratch/edge.py ff 1 4 base`, 12:11 UTC, as the bench). Devices named without r or f are both
sides. UTC is the end of the ss run, then of the ff run.

| change | ss dead | ff overlap | UTC |
|---|---|---|---|
| reset AND MNAU/MNAD 2 -> 4 fins | 76.75 | 23.50 | 12:02, 12:11 |
| first reset path MNRST/MNIN 2 -> 4 fins | 80.27 | 24.25 | 12:03, 12:12 |
| second reset path MPR2 2 -> 4 fins | 83.25 | 23.25 | 12:03, 12:13 |
| MNO 5 -> 8 fins | 82.75 | 25.75 | 12:04, 12:11 |
| MPO 8 -> 12 fins | 83.75 | 28.75 | 12:04, 12:12 |
| MNEV/MNEA 6 -> 4 fins | 82.75 | 25.50 | 12:05, 12:13 |
| MPO slvt, 8 fins | 82.75 | 28.50 | 12:06, 12:13 |
| MNO slvt, 5 fins | 82.25 | 27.00 | 12:06, 12:12 |
| MNAU/MNAD slvt, 2 fins | 81.00 | 26.75 | 12:07, 12:13 |
| MPRS/MNRS slvt | 82.75 | 27.75 | 12:07, 12:13 |
| MPAU/MPAD/MPAE slvt, 4 fins | 85.25 | 28.00 | 12:29, 12:31 |
| k1: MPO slvt, MNAU/MNAD slvt, MPRS/MNRS slvt | 78.50 | 26.50 | 12:28, 12:28 |
| k2: k1 + MPAU/MPAD/MPAE slvt | 79.50 | 26.75 | 12:29, 12:29 |
| k3: k1 with MNAU/MNAD slvt 3 fins | 74.50 | 23.75 | 12:29, 12:30 |
| k4: k1 with MNAU/MNAD lvt 4 fins | 74.25 | 23.25 | 12:28, 12:30 |
| k5: k1 with MPO slvt 12 fins | 79.25 | 27.50 | 12:35, 12:35 |
| k6: k1 + MNO slvt | 76.75 | 25.50 | 12:36, 12:36 |
| k7: k5 + MNO slvt | 77.25 | not run | 12:35 |

Dead time bought at ss per ps of overlap lost at ff: reset AND 1.5 (4 fins lvt) and 2.0 (slvt), first
reset path 0.9, MNO 1.4 (slvt) and 0.5 (8 fins), MPRS/MNRS slvt 2.5; MPO slvt gains at both. Slvt on
the pull-up MPAU/MPAD/MPAE lost 1.25 ps at ss. With the overlap at ff held at 25 ps or more, k6 is the
shortest: 76.75 ps at ss. Node times of k6 at ss, phi = -1.9 ns (`scratch/edge.py ss 1 8 k6`,
12:36 UTC): up rises 12.8, rstb falls 24.1, rst rises 31.5, ar falls 45.5, br rises 55.7, up falls
65.6, reset released 71.8, up current under 10 % at 76.7.

**Fix (partial).** Kept: k6. pll_pfd MPOr, MPOf pmos_slvt 8 fins; MNOr, MNOf nmos_slvt 5 fins; MNAU,
MNAD nmos_slvt 2 fins; MPRS pmos_slvt 2 fins; MNRS nmos_slvt 3 fins. No device that holds a node against
a 1-fin rvt keeper (MNRST, MNIN, MPEV, MPR2, MNEV, MNEA) is in slvt (note 33). Bench pfdcp on these
cells, `signoff sim signoff/pll.toml pfdcp --corner C [--at wire=2] -j 1 --out build/signoff/pfd-C[-w2]-k6`
(2026-12-23); CPU is user + system of `/usr/bin/time -v` around signoff sim, at most three runs at a
time on a shared machine. 99a5d1e in brackets (runs pfd-C-base, same command; ff_hot from a clone checked out at 99a5d1e,
12:56-13:00 UTC, 241.8 CPU-s).

| corner, wire | codes | dead_ps | pump recovered / reset released, +1.9 ns; -1.9 ns | reset_ps | gain_err_pct | linear_max_ns | q0_fc | CPU s | UTC |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 5, 6 | 58.75 (64.0) | 58.5 / 54.5; 58.7 / 54.5 | 30.50 (34.5) | 3.120 (3.187) | 1.95 (1.95) | 0.0551 (0.0541) | 282.5 | 12:43-12:48 |
| ss, 1 | 8, 9 | **76.75** (84.0) | 74.3 / 71.8; 76.7 / 71.8 | 38.25 (44.0) | 2.299 (2.364) | 1.94 (1.93) | 0.0293 (0.0285) | 250.6 | 12:37-12:41 |
| ss_cold, 1 | 6, 7 | 66.00 (73.5) | 65.8 / 62.6; 66.0 / 62.3 | 32.25 (37.75) | 2.902 (2.991) | 1.95 (1.94) | 0.0598 (0.0598) | 286.5 | 12:37-12:42 |
| ff, 1 | 4, 5 | 48.00 (51.5) | 48.0 / 42.8; 47.5 / 43.1 | 25.50 (28.25) | 3.582 (3.629) | 1.96 (1.96) | 0.0590 (0.0574) | 275.0 | 12:37-12:42 |
| ff_hot, 1 | 5, 6 | 55.00 (58.5) | 53.5 / 48.7; 55.0 / 49.2 | 30.00 (32.75) | 3.407 (3.443) | 1.96 (1.95) | 0.0658 (0.0619) | 252.9 | 12:43-12:47 |
| ss, 2 | 8, 10 | **91.75** | 91.0 / 86.5; 91.7 / 85.9 | 45.50 | 2.680 | 1.93 | 0.0297 | 269.4 | 12:43-12:48 |
| ss_cold, 2 | 6, 7 | **79.25** | 75.2 / 75.5; 79.3 / 74.7 | 37.50 | 3.307 | 1.94 | 0.0714 | 288.5 | 12:48-12:53 |

At wire = 1 the dead time is met at tt, ss_cold, ff and ff_hot and missed at ss by 6.75 ps; at every
corner the pump's recovery sets it (after phi = -1.9 ns; at ff after +1.9 ns), 3.7-5.8 ps after the
reset is released. The overlap at ff is 25.5 ps, 2.75 ps under 99a5d1e's 28.25 and 0.5 ps over the architecture's 25 ps.
gain_err_pct fell at all five corners, linear_max_ns held or rose, q0_fc rose by 0.0008-0.0039 fC at
tt, ss, ff and ff_hot (no row of pfdcp reads it; its
share in the static phase error is bench spe's, not run).

At wire = 2 the dead time is over 70 at both slow corners. Against 99a5d1e's detector (scratch edge
deck, same codes, `scratch/edge.py ss 2 8 base99` and `ss_cold 2 6 base99` with the pll_pfd netlist
of 99a5d1e, 12:56 UTC): ss 101.25 -> 91.75 ps, ss_cold 88.75 -> 79.25 ps; the k6 figures of the
scratch deck (12:55 UTC) equal the bench's. Bench pfdcp at ss, wire = 2 on a clone of the repository's
head, 0041bc3 (pll_pfd as 99a5d1e, the ring of note 138), `--out build/signoff/pfd-ss-w2-base` of that
clone (12:48-12:52 UTC, 248.0 CPU-s): dead_ps 101.5, reset_ps 52.75, gain_err_pct 2.895, linear_max_ns
1.92, codes 7 and 9 (its ring gives other codes than 99a5d1e's).

Codes. Every run here used 99a5d1e's ring except the one just named. At ss that ring locks 4 and 5 GHz
only (N = 8, band 12, code 8; N = 10, band 14, code 9): no band for 6 GHz, so the bench's codes come
from the 4 and 5 GHz bands; the bench did not fail for it.

**Other benches on k6.** `signoff sim signoff/pll.toml loop --corner tt -j 1 --out
build/signoff/pfd-loop-tt-k6` (12:49-13:00 UTC, 689.9 CPU-s): locked 1, settle_ns 195, phase_final_ps
-3.33, model_err_pct 7.065, djcc_pp_ps 0.076 (band 13, code 6). `signoff sim signoff/pll.toml lockwin
--corner ss -j 1 --out build/signoff/pfd-lockwin-ss-k6` (13:00-13:01 UTC, 58.1 CPU-s): errors 0,
tau_ld margin 72.1 / 72.2 ps. `signoff sim signoff/pll.toml spe --corner ss_cold -j 1 --out
build/signoff/pfd-spe-ss_cold-k6` (13:00-13:10 UTC, 561.7 CPU-s): spe_max_ps 19.09 (row 30),
spe_nominal_ps 3.78, codes 6 and 7, 20 seeds; the nominal deck and 13 seeds needed the bench's second
solver aid for some groups, as many as on 99a5d1e. The same bench on a clone checked out at 99a5d1e
(`--out build/signoff/pfd-spe-ss_cold-base` of that clone, 13:10-13:19 UTC, 587.8 CPU-s): spe_max_ps
19.536, spe_nominal_ps 4.333, codes 6 and 7, the nominal deck and 13 seeds on the second aid.

**Why 70 ps is not met at ss.** The dead time at ss and the overlap at ff are the same reset loop, and
the loop stages tried buy 0.9-2.5 ps at ss for each ps lost at ff. k6 leaves 0.5 ps of overlap above
25 ps at ff; the 6.75 ps still over the limit at ss would cost about 3.4-4.5 ps more of it at the reset
AND's ratios. The stages outside the loop (the evaluation pair, MPO) gave 1.25 ps
at most each. Ways left are the ones of note 33: an overlap that does not come from the reset loop (the
pump's turn-on at ff), or a decision on the ff overlap budget against the dead time at ss.

**Not run.** Bench pfdcp at tt, ff and ff_hot at wire = 2 on k6; k7 at ff;
benches spur, power and model on k6, spe at other corners than ss_cold and lockwin at other corners
than ss (slvt in the reset AND, the reset inverter and the
output stage: their leakage at ff_hot and in standby is not measured; note 33 saw spe's operating point
fail at ss_cold with slvt in the pump's drivers, not in these devices alone); bench loop at any corner
but tt (at ss 99a5d1e's ring has no band for 6 GHz); Monte Carlo.
