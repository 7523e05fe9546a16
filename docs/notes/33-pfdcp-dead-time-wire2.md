# 33: detector-pump dead time at doubled wire loads (the wire study, DR-2 repair; open)

**Seen.** Bench pfdcp on the committed cells (commit 4e909d8), `signoff sim signoff/pll.toml pfdcp
--corner ss --at wire=2` (design run 2026-12-22 16:18-16:28 UTC): dead_ps 84.75 (row 70, the wire study's
10 % margin 63), reset_ps 44.75, gain_err_pct 2.58, linear_max_ns 1.93, q0_fc 0.0412. At wire = 1 the
same cells read dead_ps tt 52.0, ss 67.5, ss_cold 58.75, ff 42.5, ff_hot 48.5 and an overlap of
20.75 ps at ff.

**Where the time goes** (scratch copy of the bench's edge deck outside the project, `run.py ss 2
base`, code 7, 16:29 UTC; times after the later edge, phi = +1.9 ns, fb late). fb rises; bf falls 5.6 ps;
dn rises 15.0; rstb falls 31.1 (the 2-fin series pair of the reset AND, 16 ps); rst rises 39.8; af falls
53.6 (first reset path, 14 ps); bf rises 62.4; dn falls 76.3 (14 ps into 2 fF of wire at wire = 2); the
dn current is under 10 % at 84.3. The reset is released at 79.9 ps through the other side: rstb falling
lifts br by MPR2r at 48.5, up falls 63.9, rstb rises 74.3. Both the release (about 80 ps) and the
pump's recovery (about 85 ps) sit more than 15 ps over 63 ps.

**Cause.** The dead time at ss is the input-to-output delay (15 ps), the reset loop from an output's
rise to its fall (61 ps) and the pump's turn-off (8-12 ps). The overlap at ff (20.75 ps, wire = 1) is
the same loop at ff (29 ps) less the pump's turn-on. The loop's delay is 2.1 times longer at ss,
wire = 2 than at ff, wire = 1, and every sizing of a loop stage shortens both: a loop stage bought
0.7-2.7 ps of dead time at ss, wire 2, for each ps of overlap lost at ff (table below).
With 15 + 8 ps outside the loop, 63 ps at ss leaves a loop of about 40 ps there, that is about 19 ps at ff: an overlap near
10 ps against 20.75 now. Only the stages outside the loop (input evaluation, output rise, the pump's
switch drivers) can shorten the dead time without the overlap, and they hold about 23 ps in all.

**Tried.** (Same scratch deck, not committed, 16:29-16:53 UTC, dead time at ss, wire 2, code 7 / overlap at ff,
wire 1, code 4; committed 84.75 / 20.75 ps.)

| change | ss w2 dead | ff w1 overlap |
|---|---|---|
| MNO 5 -> 8 fins | 82.75 | 20.00 |
| MPO 8 -> 12 fins | 84.00 | 21.75 |
| reset AND pair MNAU/MNAD 2 -> 4 fins | 78.00 | 17.25 |
| second reset path MPR2 2 -> 4 fins | 82.75 | 18.00 |
| first reset path MNRST/MNIN 2 -> 4 fins | 80.12 | 17.00 |
| MPO slvt, 8 fins | 83.25 | 21.00 |
| MPO slvt, 12 fins | 83.00 | 22.25 |
| MNEV/MNEA slvt | 86.50 | 22.25 |
| pump switch drivers (pll_cp MPUI..MPTG) slvt | 83.75 | 21.75 |
| every reset-loop device slvt | 73.75 | 16.50 |
| MPO slvt 12 + drivers slvt (c1) | 81.75 | 23.25 |
| c1 with MPO slvt 16 | 85.04 | 24.00 |
| c1 + AND pair slvt (c4) | 79.25 | 22.25 |
| c1 + AND pair, reset inverter MPRS/MNRS slvt (c6) | 78.00 | 22.00 |
| c6 + MNO, MPAU/MPAD/MPAE slvt (c5) | 76.50 | 21.00 |
| c5 + MNUD slvt 4 fins | 77.00 | 20.75 |

slvt gains more at ss (0.665 V) than at ff (0.735 V): every loop device in slvt bought 2.6 ps at ss per
ps of overlap at ff, against 0.7-1.9 for more fins (2.7 for MNO at 8
fins, but 2 ps in all). slvt was kept off the devices that hold a node against a 1-fin rvt keeper
(MNRST, MNIN, MPEV, MPR2, MNEV, MNEA) for their leakage at ff_hot (not measured); MNEV/MNEA in slvt
were tried once and lost at ss. c5 was
the shortest with the overlap held, but bench pfdcp at ff (`... pfdcp --corner ff --out
build/signoff/pfd-ff-w1-1653`, 16:53 UTC) failed: the gain deck's operating point ('trouble with node
"up"') failed with all four solver aids (note 27); its ss run was stopped and c5 dropped. c6 in the bench (16:58 UTC):
ss, wire 2: dead 78.0, reset 43.25, gain_err 2.17 %, linear 1.93 ns, q0 0.0519 fC (0.0412
committed); ff: dead 40.5, overlap 22.0, gain_err 2.41 %, linear 1.97 ns, q0 0.0702 fC.

c9 (c6 with the pump's drivers back in lvt, pll_cp as committed), bench pfdcp 17:05 UTC (`--out
build/signoff/pfd-ss-w2-1705`, `pfd-ff-w1-1705`): ss, wire 2: dead 79.25, reset 42.25, gain_err
2.32 %, linear 1.93 ns, q0 0.0532 fC; ff: dead 41.0, overlap 20.5 ps (under 20.75), gain_err 2.64 %,
q0 0.0774 fC. So the larger q0 at ss comes with the detector's changes, and the slvt drivers are what
hold the overlap at ff.

Committed cells at ff for comparison (`signoff sim signoff/pll.toml pfdcp --corner ff` from a scratch
copy of the worktree with the committed cells, out build/signoff/pfd-base-ff-w1-1712, 17:12 UTC):
dead 42.5, overlap 20.75, gain_err 2.75 %, linear 1.97 ns, q0 0.0698 fC.

c6 against the committed cells (bench pfdcp): ss, wire 2: dead 78.0 / 84.75, overlap 43.25 / 44.75,
gain_err 2.17 / 2.58 %, linear 1.93 / 1.93 ns, q0 0.0519 / 0.0412 fC (worse); ff, wire 1: dead 40.5 /
42.5, overlap 22.0 / 20.75, gain_err 2.41 / 2.75 %, linear 1.97 / 1.97, q0 0.0702 / 0.0698 fC (worse).
Bench spe at ss_cold on c6 (`signoff sim signoff/pll.toml spe --corner ss_cold`, from the c6 copy, out
build/signoff/pfd-c6-spe-sscold-1712, 17:12 UTC) failed: 'Warning: singular matrix: check nodes vhi
and vss#branch' during source stepping of the nominal deck's operating point, which the bench reads
as a failed run; no static phase error. c6 misses the goal (78.0 against 63 ps, and still over the
row's 70 ps), is worse in q0 at both corners run and its spe check fails, so **the cells stay as
committed** (commit 4e909d8). c6 is, against the committed cells: pll_pfd MPOr, MPOf pmos_slvt 12 fins;
MNAU, MNAD nmos_slvt 2; MPRS pmos_slvt 2; MNRS nmos_slvt 3; pll_cp MPUI, MNUI, MNUD, MPUD, MPDI,
MNDI, MNTG, MPTG in slvt at their committed fins.

c6 at ss, wire 1 (`signoff sim signoff/pll.toml pfdcp --corner ss`, c6 copy, out
build/signoff/pfd-c6-ss-w1-1724, 17:24 UTC): dead 63.25 (committed 67.5), overlap 35.5 (35.75),
gain_err 1.87 %, linear 1.95 ns, q0 0.0504 fC. Bench lockwin at ss on c6 (out
build/signoff/pfd-c6-lockwin-ss-1721, 17:21 UTC): errors 0, tau_ld margin 72.2 / 72.3 ps.

Final cells (the committed ones): `signoff sim signoff/pll.toml lockwin --corner ss --out
build/signoff/pfd-lockwin-ss-1719` (17:19 UTC): errors 0, tau_ld margin 72.1 / 72.2 ps;
`signoff sim signoff/pll.toml spe --corner ss_cold --out build/signoff/pfd-spe-sscold-1717`
(17:17-17:29 UTC): spe_max_ps 25.30 (row 30), spe_nominal_ps 6.24, codes 5 and 6, 20 seeds.

**Not run.** Bench pfdcp on c6 at tt, ss_cold and ff_hot (wire 1) and at ff, wire 2; any bench other
than pfdcp, spe and lockwin on c6 (spur, power, loop and model would see the slvt leakage at ff_hot
and in standby); spe on c6 again with another solver aid (the bench has none for this case). The scratch deck is only the bench's edge deck at code_lo (7 at ss, 4 at ff);
its figures matched the bench's to the 0.25 ps grid for the committed cells (84.75 / 20.75 ps).

**Still open.** 63 ps at ss, wire = 2 with an overlap of 20.75 ps or more at ff is out of reach of
sizing in this topology: the loop has to be about 1.75 times, not 2.1 times, longer at ss, wire 2
than at ff, wire 1, or the overlap has to come from somewhere other than the loop. Ways left: a
shorter turn-on of the steered pump at ff (the up current dips under 90 % at 11.9-13.5 ps and again
3.7 ps before up falls, at ff: about 4 ps of overlap lost to switch feedthrough, see note 28), which
would let the loop shorten; or a decision on the ff overlap budget against the dead time at ss,
wire 2, which is the specification's and not the cells'.
