# 169: bench obuf's runs at the corners and crossings, and the ring and power against RUN_CI

Every run was `signoff sim CONFIG BENCH --corner C` on 2026-12-24, with at most two at once.
Bench obuf's cell is that of commit feb9635 (the flop of notes 165 and 166). The bench files are
those of 108c499. Each run's CPU time is user time of the whole command: the operating point (about
half) and the 20.9 ns transient.

## Corners

The runs were at 15:27:52-15:31:05 UTC, commit feb9635:

| corner | band | vctrl V | min_high_ps | min_low_ps | runts | stray_pulses | duty % | rise ps | fall ps | GHz | phase gaps % | on latency cycles | off latency cycles | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 0.36035 | 83.85 | 82.59 | 0 | 0 | 50.37 | 13.24 | 12.54 | 6.0026 | 6.51 / 6.51 | 1.07-2.00 | 0.50-1.43 | 64.8 |
| ss | 14 | 0.37917 | 81.94 | 84.39 | 0 | 0 | 49.26 | 20.45 | 18.15 | 6.0044 | 6.48 / 6.48 | 1.29-2.23 | 0.65-1.59 | 68.4 |
| ss_cold | 14 | 0.38300 | 82.49 | 83.98 | 0 | 0 | 49.56 | 16.24 | 15.55 | 6.0030 | 6.48 / 6.48 | 1.20-2.14 | 0.56-1.49 | 65.9 |
| ff | 8 | 0.37278 | 84.63 | 81.90 | 0 | 0 | 50.83 | 8.80 | 8.86 | 6.0023 | 6.51 / 6.51 | 0.90-1.83 | 0.34-1.27 | 58.7 |
| ff_hot | 8 | 0.39447 | 83.93 | 82.51 | 0 | 0 | 50.44 | 10.97 | 10.56 | 6.0042 | 6.49 / 6.49 | 0.96-1.90 | 0.39-1.33 | 57.9 |

Each run switched en 17 times each way: the steady stretch, then 16 bursts. The phase gaps are the
largest gaps between the measured phases of en's rises and of its falls in the ring's cycle. A
sixteenth is 6.25 %. The on latency runs from en's rise at the cell's pin to clkout's first rise. The
off latency runs from en's fall to the end of clkout's last pulse. Both are at vdd/2, in ring cycles.
Every row (s2_obuf_min_high, s2_obuf_min_low, l9_clkout_duty, l9_clkout_rise, l9_clkout_fall) is met.

The first cell (commit d509222, without the input inverter of note 166) gave the same edges, duty
within 0.1 points and widths within 0.9 ps. Those runs were at 15:14-15:18 UTC, on a4b2612 and 3e1309a.

At wire = 2 (`--at wire=2`, commit aa68ff7, 15:40:29-15:41:49 UTC) ss read 79.14 / 87.19 ps, duty
47.57 %, rise 21.33 ps, fall 18.93 ps (79.6 CPU-s), and ff read 83.33 / 83.19 ps, duty 50.04 %, 9.17 /
9.23 ps. Both had no runt and no stray pulse. The one-fin input stage (the ring's old load) charges
vcob's extra wire slowly, so ss's duty falls 1.7 points at wire = 2.

## Ring and power against RUN_CI (docs/figures.md)

Bench ring at ss (15:30:07-15:32:45 UTC, feb9635, 157 CPU-s) reads every figure as RUN_CI does within
0.005 %: overlap_min_pct 30.9188 (30.9202), margin_min_pct 1.76294 (1.76289), band_spread 3.61398
(3.61399), ring_power_mw 1.30461 (1.3046). f_low, f_high, f_max, the gains, the codes, ibias and the
settling time are equal. The new cell keeps the ring's load at 1 p fin and 2 n fins. At tt, bench obuf's ring runs at
6.0026 GHz at 0.36035 V. L-9's run read 5.995 GHz at 0.3591 V, and with band 12's counted gain of
6.19 GHz/V that is the same curve within 2 MHz. Bench ring no
longer runs its clkout transients, which note 151 put at 13.6-15.1 CPU-s a corner. The run above took
157 CPU-s against 135 in note 151, on a machine shared with other work.

Bench power at tt (15:32:45-15:35:16 UTC, feb9635): 2.19594 mW against 2.18505 (+0.011 mW, +0.5 %),
f_vco 5.99433 GHz (5.99434). The first cell read the same 2.19594 mW (15:18-15:20 UTC, 3e1309a).

## Crossings

These runs used a scratch configuration that includes signoff/pll.toml and adds the four passive
crossings as corners (not committed), plus `--at` on signoff/pll.toml. They ran at
15:32:45-15:39:16 UTC on commit feb9635. The tt runs had only a comment of signoff/pll.toml changed.

| case | band | vctrl V | min_high_ps | min_low_ps | runts | stray | duty % | rise ps | fall ps | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, R -20 %, C -15 % | - | - | failed: no band accepted for 6 GHz (note 167) | | | | | | | 30.1 |
| ss_cold, R -20 %, C -15 % | 13 | 0.38612 | 81.63 | 84.87 | 0 | 0 | 49.04 | 16.24 | 15.55 | 81.0 |
| ff, R +20 %, C +15 % | 11 | 0.36021 | 85.66 | 80.88 | 0 | 0 | 51.45 | 8.80 | 8.86 | 80.4 |
| ff_hot, R +20 %, C +15 % | 11 | 0.36085 | 85.25 | 81.22 | 0 | 0 | 51.21 | 10.97 | 10.56 | 77.0 |
| ff_hot at 0.665 V | 11 | 0.31268 | 84.15 | 82.37 | 0 | 0 | 50.55 | 12.39 | 11.71 | 75.5 |
| tt, R -20 % | 11 | 0.40890 | 82.93 | 83.51 | 0 | 0 | 49.82 | 13.24 | 12.54 | 80.8 |
| tt, R +20 % | 12 | 0.39146 | 83.85 | 82.59 | 0 | 0 | 50.37 | 13.24 | 12.54 | 80.8 |

Every phase gap was 6.47-6.53 %. At ss with fast passives the buffer was run on a scratch copy of the
deck instead (note 167): 80.97 / 85.53 ps, duty 48.62 %, 20.45 / 18.15 ps.

## Over the control window

Bench obuf runs at the 6 GHz lock point. The buffer was also run at the window's ends, on scratch copies
of RUN_CI's bench obuf decks (commit 2ecb466) with vctrl and the deck's period and length set for the
band's frequency there (bench ring's bands.csv of RUN_CI), measured by benches/obuf_widths.tcl, 2026-12-24
17:44-17:47 UTC:

| corner, band | vctrl V | ring GHz | min_high_ps | min_low_ps | runts | stray_pulses | duty % | rise / fall ps |
|---|---|---|---|---|---|---|---|---|
| ss, 14 | 0.25 | 5.490 | 91.13 | 90.79 | 0 | 0 | 50.09 | 20.45 / 18.15 |
| ss, 14 | 0.45 | 6.424 | 75.46 | 79.97 | 0 | 0 | 48.54 | 20.45 / 18.15 |
| ff, 8 | 0.25 | 5.275 | 97.45 | 92.07 | 0 | 0 | 51.43 | 8.80 / 8.86 |
| ff, 8 | 0.45 | 6.758 | 74.22 | 73.65 | 0 | 0 | 50.19 | 8.80 / 8.86 |

Every switching gave a whole pulse; the phases' largest gap was 6.59-6.84 % of a cycle, since the
deck's period was set from the table, not measured. These runs are not in CI.
