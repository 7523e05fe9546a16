# 185: review M-4: the pump's buffer tail stayed on in standby (fixed)

**Seen.** The dump buffer's tail, MBT (128 fins, 64 units from the 5 uA reference, docs/notes/145), was
not cut by en, so it ran through standby. Scratch DC operating points of pll_bias and pll_cp (vctrl
held by a source, up and dn low, code 3, en low; pll_cp of 0923b3a; 2026-12-24 23:56-00:02 UTC) read the
pump's supply current in standby as follows:

| corner | pump in standby, vctrl 0.25 / 0.35 / 0.45 V (uA) | mW at 0.45 V |
|---|---|---|
| tt | 194 / 219 / 229 | 0.160 |
| ss | 157 / 170 / 177 | 0.117 |
| ff_hot | 282 / 305 / 316 | 0.232 |

The plan gives the whole pump 0.1 mW. Of this current, about 176-211 uA at tt is the tail. The rest is
the references, which stay on by design (R-5).

**Cause.** en cut only the legs. R-5 kept the buffer biased so that vbuf waits at vctrl for the first
pulse after a wake. Review L-2 then raised the tail from 4 to 128 fins.

**Fix (cells/pll_cp.sch).** The tail is now two devices on the same node bt:
- MBS, 24 fins rvt at L 40 nm (12 units, about 30 uA at tt). It is always on and holds vbuf on vctrl
  in standby.
- MBT, 120 fins rvt at L 40 nm. Its source goes to vss through MBTS, a 120-fin lvt switch, whose gate
  ent is driven from enb by a new inverter (MPET 3 fins, MNET 2 fins). en's own load does not change.

With en high the two tails together draw what the single 128-fin tail drew. The 16 extra fins make up
for MBTS's drop of 6-10 mV at the source. The pair, the loads and CBUF are unchanged.

**Sizing, tried in scratch DC runs** (23:56-00:02 UTC). Each variant's netlist was edited outside the
tree. Two figures set the size of the standby tail:
- The output switches' current into vctrl. The filter's budget is 2 nA at ff_hot for everything on
  vctrl.
- vbuf's offset from vctrl.

The switches MPSW and MNSW are slvt. In standby each carries its off current times
(1 - exp(-dV/kT/q)), where dV is vbuf's offset from vctrl. At 125 C a few tens of mV are enough to
draw the whole off current. At ss MPSW's off current is about 2 nA.

In the first trial the 128-fin tail went through a 64-fin switch, and each standby tail had an
always-on replica switch of half its fins in its source. These runs had no rshunt and no solver
aid:

| standby tail (large tail off) | largest standby offset, ss / ff_hot (mV) | current into vctrl at ss, 0.45 V (nA) | pump in standby, ff_hot (uA) |
|---|---|---|---|
| 2 fins (1 unit) | 72 / 77 | 1.86 | 28-29 |
| 4 fins | 47 / 53 | 0.80 | 31-33 |
| 8 fins | 32 / 37 | 0.40 | 38-40 |
| 16 fins | 22 / 27 | 0.21 | 51-53 |
| 32 fins | 16 / 20 | 0.12 | 77-81 |
| 24 fins, no replica switch (kept) | 16 / 20 | 0.117 | 76-81 |

At one unit, the load diode MBL1 (64 fins slvt) carries 1.25 uA and has only 25 mV across it at ss
(ba 0.641 V against vdd 0.665 V). That is less than kT/q, so the mirror copies unequally. Each doubling
of the tail then takes less off the offset than the one before (72, 47, 32, 22 and 16 mV at ss). The
kept tail holds the pump's share of the vctrl leakage at 0.117 nA, 6 % of the budget. That is the
largest value over 0.25-0.45 V and the five corners. Without a replica switch, 24 fins draw about what
32 fins draw with one. The pump then takes 56-60 uW at ff_hot.

The switch's drop set the split. Against the old tail, the enabled supply current at vctrl 0.25 / 0.45 V
read as follows (range over the five corners):

| variant | change in enabled supply current |
|---|---|
| 128 fins, 64-fin lvt switch | -16 to -23 % |
| 112 + 16 fins, 128-fin lvt switch | -8 to -11 % |
| 120 + 24 fins, 120-fin lvt switch (kept) | -2.4 to +0.6 % |
| 128 + 24 fins, 128-fin lvt switch | +2.2 to +5.0 % |

These are the pump's whole supply current with en high (code 3, both legs dumping), at all five
corners. With the kept split, the enabled offset stays within 0.1 mV of the old at every corner.

**Standby on the kept cell** (scratch DC, both buffers, extrapolated to 1/rshunt = 0 as
model/blocks.py's leakage() does; 00:26-00:28 UTC):

| corner | vbuf - vctrl in standby, 0.25 / 0.45 V, new (old) (mV) | into vctrl, worst over 0.25-0.45 V, new (old) (pA) |
|---|---|---|
| tt | 8.2 / 2.5 (5.8 / -0.5) | +6.2 (+3.6) |
| ss | 16.3 / 8.7 (9.0 / -0.6) | +117.4 (+12.9) |
| ss_cold | 4.6 / -0.1 (3.2 / -2.1) | +1.8 (-2.5) |
| ff | 6.9 / 1.8 (5.2 / -0.1) | -3.9 (-4.1) |
| ff_hot | 20.0 / 12.7 (11.8 / 3.8) | +46.1 (+27.6) |

**Bench power** (benches/power.py now enters standby as pll_ctrl drives it; docs/notes/186):

| corner (UTC, commit 6326c9c) | power_mw | cp_mw | standby_mw | standby_cp_mw |
|---|---|---|---|---|
| tt (00:10-00:14) | 2.244 | 0.167 | 0.818 | 0.040 |
| ff_hot (00:15-00:19) | 3.570 | 0.241 | 1.287 | 0.059 |

The same bench on the old cell ran in a copy of 0923b3a with this branch's benches/power.py (00:48-00:52
UTC). It read power_mw 2.245 and 3.572, cp_mw 0.168 and 0.243, standby_mw 0.932 and 1.455, and
standby_cp_mw 0.154 and 0.228 (tt and ff_hot). In standby the pump now draws 0.040 mW at tt and
0.059 mW at ff_hot, against the plan's 0.1 mW for the pump. That is 0.114 and 0.169 mW less than
before, which is the review's 0.11 and 0.16 mW.

With the pump running, cp_mw is 0.167 mW at tt, so the running pump exceeds its 0.1 mW allocation. That has been so since the buffer of note 145, and it is unchanged here. power_mw at
tt reads 2.244 against 2.245 in RUN_CI.

**Nothing else moved, with en high.** The bench runs below are on this branch. The comparison is with
RUN_CI (docs/figures.md).
- cpdump, ss (f3186e5, 00:03-00:06 UTC; 6326c9c, 00:28-00:31 UTC):
  - recover_ps 0.7011 and dump_out_mv 6.09, both unchanged.
  - recover2_ps 0.3490 against 0.3504, dump_exc_mv 16.92 against 16.98, burst_droop_pct 0.847
    against 0.845.
- cpdump, ff_hot (f3186e5, 00:06-00:09 UTC):
  - recover_ps 0.5354 against 0.5299, recover2_ps 0.1623 against 0.1455.
  - dump_exc_mv 23.15 against 23.10, dump_out_mv 13.54 against 13.40, burst_droop_pct 0.871 against
    0.869.
  - At ff_hot and 0.45 V the enabled tail runs 1.3 % under the old one, so vbuf's excursions grow by
    0.1 mV or less.
- pfdcp, tt (f3186e5, 00:03-00:13 UTC):
  - Unchanged: dead_ps 53.79, reset_ps 24.25, linear_max_ns 1.95, codes 4 and 5.
  - q0_fc 0.0736 against 0.0734, q0_lo_fc 0.0691 against 0.0689.
  - gain_err_pct 1.121 against 0.721. It is set at code 5, +20 ps. There Q reads +0.3427 fC against
    +0.3418, and the phase-0 charge at 0.35 V reads 0.0394 against 0.0400 fC. 0.0015 fC at 20 ps is
    0.5 % of the gain.
  - The main branch's pump rerun in a copy of 0923b3a (00:15-00:26 UTC) gave 0.721 again. So the move
    comes from the cell and not from the run. Every other phase point of the gain deck moved by
    0.0003 fC or less. The limit is 10 %.
- pfdcp, ss (8c66cb9, 00:53-01:01 UTC): every figure as in RUN_CI. gain_err_pct 0.956, linear_max_ns
  1.94, dead_ps 69.72, reset_ps 31.25, q0_fc 0.0603, q0_lo_fc 0.0595, codes 5 and 6. The dead time at ss
  keeps its 0.28 ps.
- power, tt: power_mw 2.244 against 2.245 (above).

**Wake.** en now switches the large tail, so vbuf must settle after en rises. The deck was a scratch
deck of pll_bias, pll_pfd and pll_cp at ss (00:29-00:33 UTC). It started from the standby operating
point. en rose through the kit's BUFx4 at 2 ns, the falling edge on which pll_ctrl raises pump_en. ref
and fb rose in phase at 3 ns and every 2 ns after that. vctrl was held through 100 pF as in cpdump.

| vctrl | vbuf - vctrl at en / at the first edge / final (mV) | within 1 mV / 0.5 mV of final, after en (ns) | charge in the en cycle, new (old) (fC) |
|---|---|---|---|
| 0.25 V | 16.3 / 12.5 / 9.0 | 2.56 / 3.41 | -0.379 (+0.023) |
| 0.35 V | 13.0 / 8.9 / 5.3 | 2.56 / 3.37 | -0.391 (+0.029) |
| 0.45 V | 8.8 / 4.0 / -0.6 | 2.93 / 3.81 | -0.405 (+0.024) |

The buffer settles within 1 mV about 2.6-2.9 ns after en. At the first reference edge, 1 ns after en, it
is still 3.5-4.6 mV above its final offset. The charge of the first cycles after it moves by about 0.01 fC.
From the fourth cycle on it is within 0.002 fC of the old cell's, and by the eighth within 0.0003 fC.

The en cycle's charge is new. When the large tail turns on, bt falls by 63 mV (0.268 to 0.205 V at ss,
0.35 V), and through the input device MB1's gate capacitance
(5.4 fF in standby, more as it turns on) about 0.4 fC leaves vctrl.
Standby entry gives back the same charge. A scratch cycle of en falling, then rising 10 ns later, read
+0.439 fC at entry and -0.462 fC at wake, so what stays on the filter over a standby is nil. At a wake
the charge lands on C2 first, a dip of about 0.9 mV that decays through R in about 3.5 ns. That is
worth about 4 ps of output phase at 8 GHz/V. This is an estimate from the filter's RC, not a run.

Bench model at ss shows the same. It ran in scratch copies of the tree with WORKERS = 2 in place of
8, to keep to two cores: the cell of 6326c9c at 00:33-00:38 UTC, and 0923b3a at 00:43-00:48 UTC, which
read as RUN_CI.
- The wake stage's pump charge per cycle reads -0.42, +2.39 and +2.33 fC, against -0.00, +2.42 and
  +2.38 fC.
- Rows and wake figures: relock_cycles 27, unchanged. wake_offset_ps 179.5 against 179.4.
  dr1_in_window_cycles 20 against 19. Bandwidth, phase margin and jitter are unchanged to their fifth
  digit.
- Leakage: leak_max_na 0.457 against 0.582, leak_lock_na 0.0499 against 0.0414, droop_max_mv 0.0311
  against 0.0258. The pump's share of the vctrl leakage is now positive at 0.45 V, where the rest of
  vctrl's leakage is negative.
- The row x2_bandwidth_crossing's run (ss with R -20 %, C -15 %): bw_min_mhz 9.7784 against 9.7785,
  relock 27, wake_offset_ps 191.3 against 191.4, leak_max_na 0.490 against 0.614.

**Not run:** cpdump at tt, ss_cold and ff; pfdcp at ss_cold, ff and ff_hot; spe and spur; bench model at
tt, ss_cold, ff and ff_hot; the loop; the wire study. Bench power at ff_hot is a design run. The new row
m4_pump_standby (signoff/pll.toml) judges its standby_cp_mw at ff_hot against 0.1 mW.
