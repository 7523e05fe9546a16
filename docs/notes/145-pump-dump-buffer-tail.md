# 145: the pump's dump buffer returned at most its tail current (review L-2, fixed)

**Bench.** benches/cpdump.sp with post script benches/cpdump_post.py, a plain deck. It runs
pll_pfd, pll_cp and pll_bias as in the loop, with 1 fF x wire on every net between blocks. vctrl is
held at 0.25 V and at 0.45 V (the control window's ends) through 100 pF to a source, as in bench
pfdcp. The pump code is fixed at 9 and at 15; the deck does not take it from model/rule.py at the
corner. Code 9 is the highest code any corner picks (ss, docs/figures.md), and code 15 is the top
code, a harder case. Both signs run. ref is at 500 MHz. fb is in phase for 3 cycles, then leads (or
lags) by 600 ps for 10 cycles, then is in phase for 10 more.

The deck prints the net charge per cycle through the holding source: the steady in-phase cycle
before the burst, the burst's first and last cycles, the first two cycles after it, and the last
cycle. It also prints the dump node's (vbuf's) largest distance from vctrl and beyond each end of
the window. The post script takes the worst of the 8 cases:
- `recover_ps`: the first in-phase cycle after the burst, off the steady charge, divided by the leg
  current (the burst's first cycle less the steady charge, over 600 ps). This is the phase error that
  the leftover charge is worth.
- `recover2_ps`: the same for the second cycle after the burst.
- `burst_droop_pct`: the burst's last cycle against its first.
- `dump_exc_mv`: the largest |vbuf - vctrl|.
- `dump_out_mv`: how far vbuf goes beyond 0.25-0.45 V.

The post script fails the run when code 15's burst charge is not 1.6 times code 9's, to within
10 %. That is the check that the bias cell and the legs came up as designed. It was added after a
scratch copy of the deck at ff_hot gave code 15 only 33 uA (not analysed).

**Seen.** The main branch's pump (pll_cp.sch of 5a07375) was run in a copy of this worktree with
that schematic (`signoff sim signoff/pll.toml cpdump --corner ss`, 2026-12-24 02:43-02:46 UTC):

| case (vctrl, code, sign) | burst 1st / 10th, fC | steady, fC | 1st / 2nd after, fC | vbuf - vctrl, mV |
|---|---|---|---|---|
| 0.25 V, 9, fb leads | -11.069 / -10.782 | +0.006 | +0.203 / +0.120 | 139.7 |
| 0.25 V, 15, fb leads | -17.248 / -16.756 | +0.023 | +0.359 / +0.223 | 244.6 |
| 0.45 V, 9, fb lags | +11.459 / +11.141 | +0.021 | -0.223 / -0.126 | 132.2 |
| 0.45 V, 15, fb lags | +17.943 / +17.520 | -0.008 | -0.372 / -0.248 | 235.0 |

Worst of all 8 cases: recover_ps 12.82, recover2_ps 7.99, burst_droop_pct 2.85, dump_exc_mv 244.6,
dump_out_mv 117.0.

**Cause.** The buffer is a five-transistor amplifier in class A. It can pull vbuf either way by at
most its tail current: 4 fins from the 5 uA diode, 3.9 uA at ss. In a one-sided pulse one leg is on
iout and the other dumps into vbuf, so vbuf takes the whole leg current for the pulse (19.3 uA at
code 9 at ss, 30 uA at code 15). The dumped charge of a cycle (I x 600 ps) is more than the tail
returns in the cycle, so vbuf walks until the dumped leg loses its headroom. It moved up to 245 mV
from vctrl. Once the inputs are back in phase, vbuf is still off. Each pulse then starts with its
leg's node (pd or nd) away from vctrl, and the leg's current off. The first in-phase cycle is off by
0.20-0.37 fC, which is 11-13 ps of phase at the leg current. The second cycle keeps about 60 % of
that.

**The bound on dump_out_mv.** It comes from the legs' DC compliance at code 15. These were scratch
DC sweeps of iout with up (or dn) held on, 2026-12-24 02:34 UTC, and are not a bench. The table
gives how far past the window's end the current first falls by 2 %:

| corner | source, past 0.45 V | sink, below 0.25 V |
|---|---|---|
| tt | 56 mV | 31 mV |
| ss | 21 mV | 23 mV |
| ss_cold | 45 mV | 40 mV |
| ff | 106 mV | 36 mV |
| ff_hot | 60 mV | 20 mV |

So the row's 20 mV costs a dumped leg at most about 2 % at the window's ends.

**Fix (pll_cp.sch), three attempts.** The tail comes from the reference diode, like the legs, so its
ratio to a leg holds at every corner. The pair and the loads were scaled with the tail at the same
current densities, so the tail keeps its headroom at vctrl 0.25 V. At DC with attempt 2, bt read
0.133 V at ss and 0.061 V at ss_cold, against 0.137 and 0.062 V before.

1. Tail MBT 4 -> 64 fins (32 units: 80 uA at tt, twice the top code's leg). Pair MB1/MB2 8 -> 128
   fins, loads MBL1/MBL2 2 -> 32 fins, CBUF 200 fF unchanged. This was a scratch run of the deck at
   ss, 0.45 V, code 15, fb lagging (02:30-02:32 UTC), with pll_cp's netlist edited, outside signoff.
   vbuf - vctrl reached 29.8 mV, and the first cycle after the burst was 0.010 fC off the steady
   charge (0.3 ps).
2. The same with CBUF 1 pF (x cfac). The same case (02:32 UTC) reached 16.3 mV and was 0.008 fC off.
   Bench runs on this branch:

   | corner (UTC) | recover_ps | recover2_ps | burst_droop_pct | dump_exc_mv | dump_out_mv |
   |---|---|---|---|---|---|
   | ss (02:43-02:46) | 0.533 | 0.331 | 0.813 | 24.69 | 13.06 |
   | tt (02:47-02:51) | 0.566 | 0.252 | 0.959 | 22.18 | 13.65 |
   | ss_cold (02:51-02:55) | 0.593 | 0.328 | 1.025 | 16.07 | 9.59 |
   | ff (02:56-03:00) | 0.400 | 0.137 | 0.885 | 23.07 | 15.25 |
   | ff_hot (03:01-03:05) | 0.490 | 0.152 | 0.857 | 34.16 | **24.15** |

   At ff_hot the code-15 leg (54 uA) with fb leading lifted vbuf 24.1 mV past 0.45 V, which misses
   the 20 mV row. Even code 9 went 16.1 mV past it. Also on this attempt: pfdcp at ss (02:47-02:52
   UTC) read gain_err_pct 0.842, dead_ps 68.25, reset_ps 30.25, q0_fc 0.0421. spe at ss_cold
   (02:54-03:02 UTC) read spe_max_ps 11.273, and spe at ff (03:02-03:11 UTC) read 11.339.
3. Tail MBT 128 fins (64 units: 160 uA at tt, four times the top code's leg). Pair 256 fins, loads
   64 fins. Scratch runs of the bench's own ff_hot deck, 0.45 V, code 15, fb leading (03:08-03:10
   UTC): with CBUF 1 pF, vbuf went 16.3 mV past 0.45 V; with 2 pF, 13.4 mV. CBUF 2 pF (x cfac) is
   the design kept.

**After (attempt 3).** `signoff sim signoff/pll.toml cpdump --corner C` on this branch. Rows:
l2_dump_recovery (recover_ps <= 1.5 ps, 5 % of the static phase error's limit) and l2_dump_headroom
(dump_out_mv <= 20 mV).

| corner (UTC) | recover_ps | recover2_ps | burst_droop_pct | dump_exc_mv | dump_out_mv | CPU |
|---|---|---|---|---|---|---|
| ss (03:11-03:15) | 0.696 | 0.334 | 0.845 | 16.98 | 6.09 | 3.9 min |
| ff_hot (03:16-03:20) | 0.522 | 0.152 | 0.866 | 23.10 | 13.40 | 3.5 min |
| tt (03:22-03:26) | 0.633 | 0.245 | 0.971 | 14.07 | 5.78 | 3.9 min |
| ss_cold (03:27-03:31) | 0.676 | 0.337 | 1.041 | 9.76 | 3.41 | 4.1 min |
| ff (03:32-03:37) | 0.425 | 0.136 | 0.883 | 14.22 | 6.78 | 4.5 min |

At ff_hot the largest dump_exc_mv is at 0.25 V, code 15, with fb leading. vbuf rises there, which
is the direction in which the dumped source leg gains headroom. About 12 mV of it is the buffer's DC
offset at 0.25 V (see below).

**Other benches on attempt 3** (main branch figures from docs/figures.md, RUN_CI of 4fef3f8):
- pfdcp, ss (03:11-03:17 UTC, 5.2 CPU-min). gain_err_pct 0.810 against 2.238. linear_max_ns 1.940,
  unchanged. reset_ps 30.00, unchanged. q0_fc and q0_lo_fc 0.0424 against 0.0290. Codes 7 and 9.
  dead_ps 68.75 against 68.00; the limit is 70 ps. The dead time is set by the sign with fb leading
  (em): there the dn pump recovered 68.8 ps after the later edge, against 68.0. The edge deck was
  rerun by hand with pll_cp's buffer edited (03:20-03:23 UTC), giving dead_ps of 68.00 for the
  main branch's buffer (as RUN_CI), 68.25 for a 128-fin pair with CBUF 2 pF, and 68.50 for a
  256-fin pair with CBUF 200 fF. In pfdcp's edge deck, each pump sees one input only. In the main
  branch, that pump's vbuf walked far from vctrl, and when the dump switch turned on at the pulse's
  end, it pulled the leg's node toward that vbuf. This probably ended the output current sooner.
  That is an inference: vbuf was not printed in those runs.
- spe, ss_cold (03:18-03:26 UTC, 8.4 CPU-min). spe_max_ps 11.116 against 17.675. spe_nominal_ps
  4.311 against 4.308. Codes 6 and 7, 20 seeds, aided_groups 0.
- spe, ff (03:27-03:36 UTC, 8.6 CPU-min). spe_max_ps 10.824 against 18.670. spe_nominal_ps 3.498
  against 3.443. Codes 3 and 4, aided_groups 0 (6 on the main branch).
- spur, ss (03:37-03:38 UTC, 1.3 CPU-min). spur_dbc -84.738 against -84.719, ripple_mv 0.01081
  against 0.01083, spe_ps -1.576 against -1.620. Band 14, code 9.
- spur, ff_hot (03:37-03:38 UTC, 1.2 CPU-min). spur_dbc -81.514 against -81.950, ripple_mv 0.0120
  against 0.01141, spe_ps -2.221 against -2.348. Band 8, code 5.
- spe, ss (03:39-03:47 UTC, 8.3 CPU-min). spe_max_ps 9.088 against 15.095. spe_nominal_ps 3.107
  against 2.218. Codes 7 and 9.
- spe, tt (03:39-03:48 UTC, 8.5 CPU-min). spe_max_ps 8.937 against 14.965. spe_nominal_ps 3.445
  against 3.359. Codes 5 and 6.
- spe, ff_hot (03:48-03:53 UTC, 4.6 CPU-min). spe_max_ps 7.598 against 12.384. spe_nominal_ps
  3.642 against 3.494. Code 5.
- pfdcp, ff (03:48-03:54 UTC, 5.7 CPU-min). gain_err_pct 0.563 against 3.380. linear_max_ns 1.960,
  unchanged. dead_ps 43.50 against 42.00. reset_ps 17.50 against 18.00. q0_fc 0.0546 against
  0.0539, and q0_lo_fc 0.0524 against 0.0520. Codes 3 and 4.
- pfdcp, ss_cold (03:55-04:01 UTC, 5.6 CPU-min). gain_err_pct 0.785 against 2.711. linear_max_ns
  1.950, unchanged. dead_ps 59.25 against 58.50. reset_ps 24.75 against 25.00. q0_fc 0.0581
  against 0.0584, and q0_lo_fc 0.0572 against 0.0565. Codes 6 and 7.
- pfdcp, ff_hot (03:57-04:00 UTC, 3.2 CPU-min). gain_err_pct 0.822 against 3.149. linear_max_ns
  1.960, unchanged. dead_ps 48.75 against 47.75. reset_ps 23.00 against 23.50. q0_fc and q0_lo_fc
  0.0662 against 0.0632. Code 5.
- pfdcp, tt (04:01-04:06 UTC, 5.5 CPU-min). gain_err_pct 0.649 against 2.917. linear_max_ns
  1.960, unchanged. dead_ps 52.75 against 51.75. reset_ps 23.50 against 23.75. q0_fc 0.0552
  against 0.0540, and q0_lo_fc 0.0545 against 0.0529. Codes 5 and 6.
- Not run on attempt 3: spur at tt, ss_cold and ff; the power, model and loop benches; the wire study
  (wire = 2).

The static phase error with mismatch fell by 6-8 ps. This is probably the buffer pair's own mismatch
offset: sigma 10 mV / sqrt(8), about 3.5 mV, at 8 fins, against 0.6 mV at 256. That offset put pd and
nd off vctrl while dumped (R-2). This was not analysed further.

**Cost.** Scratch operating points at tt, code 5, no pulses, pump and bias (02:56 UTC, attempt 3 at 03:32): the supply
current was 92.1 uA on the main branch, 186.3 uA with attempt 2 and 286.8 uA with attempt 3.
Attempt 3 adds 195 uA, about 136 uW at 0.7 V. Bench power was not run. The power row reads 2.05 mW of 12 mW on the main branch. The buffer stays on in standby
(R-5), so the added current flows there too. In standby at ff_hot, the current into vctrl (the pair's
gate tunnelling included) read 27.5 pA at 0.25 V, against 15 pA before.

The buffer's DC offset vbuf - vctrl was read in scratch operating points at code 15, with both legs
dumped (02:41 UTC, and 03:32 UTC for attempt 3):

| corner | main, at 0.25 / 0.35 / 0.45 V | attempt 2 | attempt 3 |
|---|---|---|---|
| ss | +17.7 / +8.0 / -9.4 mV | +9.7 / +5.5 / -1.4 mV | +9.4 / +5.4 / -1.0 mV |
| ss_cold | +6.6 / +4.1 / +0.1 mV | +3.5 / +1.1 / -1.9 mV | +3.4 / +1.0 / -2.0 mV |
| ff_hot | +22.0 / +12.4 / +3.3 mV | +12.7 / +8.6 / +3.7 mV | +12.3 / +8.4 / +3.7 mV |

Doubling the transconductance from attempt 2 to attempt 3 moved it little. So what is left is
mostly systematic, not the legs' mismatch over the transconductance. The likely source is the mirror
load: ba sits near 0.46 V (ss) while vbuf follows vctrl down to 0.25 V. This was not analysed
further. pd and nd therefore still sit up to about 12 mV off vctrl while dumped (R-2).

**Later change of the bench (after the merge).** Bench cpdump runs code 10 in place of 9 (since review
L-6 the logic picks code 10 at ss) and stops three in-phase cycles after the burst (the first two are
measured; the last cycle of the old run was printed for information only); its two rows hold at ss and
ff_hot, for CI's time. Design run at ss on the merged tree, 04:08-04:11 UTC: recover_ps 0.701,
dump_out_mv 6.09, 152 CPU-s.
