# 151: clkout's duty cycle and edges had no bench figure (review L-9)

**Seen.** The plan budgets pll_obuf at 20-80 % edges of at most 25 ps and a duty cycle of 45-55 % at
6 GHz into 20 fF (architecture.md, Blocks). No bench printed either figure. The buffer's sizing
comments (MP4, MN4 in cells/pll_obuf.sch) give one design point at ss 125 C, and no run is named.
clkout follows the ring's own waveform. The ring's rising and falling edges are starved by different
devices, so its duty cycle moves with vctrl and the corner.

**Fix.** Bench ring gets one more ngspice run, on benches/ringtune.py's ring deck as the table uses it
(pll_div2, pll_obuf, en = vdd). The run adds clkout's 1 fF x wire, because spice/pll_core.spice puts it
beside the bench's 20 fF. It has three transients on the band that model/rule.py's search() picks for
N = 12:
- at the vctrl of 6 GHz that the power point found;
- at 0.25 V and at 0.45 V.

Each transient takes steps of at most 1 ps and skips 0.35 ns and 6 cycles. It then judges 16 cycles of
clkout at vdd/2:
- the duty cycle, as the mean of the 16 cycles;
- the slowest 20-80 % rise and the slowest 20-80 % fall.

New figures: clkout_duty_pct, clkout_rise_ps and clkout_fall_ps at the 6 GHz point, with project rows
l9_clkout_duty (45-55 %), l9_clkout_rise and l9_clkout_fall (at most 25 ps) in signoff/pll.toml.
clkout_duty_025_pct and clkout_duty_045_pct are for information and have no row.

Step: the run's deck at tt was run alone at both steps (02:20-02:22 UTC). A 0.5 ps step gave the same
duty cycle to 0.01 % and a rise 0.1 % faster (13.48 against 13.49 ps), for 26.6 CPU-s against 16.1.

**Runs.** `signoff sim signoff/pll.toml ring --corner C --out build/signoff/ring-C`, 2026-12-24:
tt and ff 02:27:55-02:29:54 UTC, ss_cold and ff_hot 02:31:06-02:33:42, ss and ss at `--at wire=2`
02:35:22-02:38:13. After the code's last edit (labels only), tt again at 02:41:56-02:44:02 gave every
figure equal. Every row is met. Every earlier ring figure equals docs/figures.md's at all five
corners.

| corner | band | vctrl V | clkout GHz | duty % | rise ps | fall ps | duty at 0.25 / 0.45 V | ring's own duty % |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 0.3591 | 5.995 | 49.48 | 13.49 | 12.73 | 48.91 / 50.28 | 47.47 |
| ss | 14 | 0.3772 | 5.994 | 50.26 | 20.79 | 18.45 | 49.50 / 50.94 | 47.45 |
| ss_cold | 14 | 0.3822 | 5.998 | 50.07 | 16.51 | 15.76 | 49.28 / 50.69 | 47.52 |
| ff | 8 | 0.3720 | 5.996 | 49.25 | 9.00 | 9.00 | 48.66 / 49.91 | 47.83 |
| ff_hot | 8 | 0.3925 | 5.991 | 49.70 | 11.25 | 10.75 | 48.90 / 50.21 | 48.06 |
| ss, wire 2 | 14 | 0.3848 | 5.996 | 51.48 | 21.69 | 19.24 | 50.54 / 52.21 | 47.70 |

- The ring itself runs at 47-48.5 % at vdd/2. Through the buffer, clkout is at 48.7-50.9 % over the
  whole control window at every corner, and at 52.2 % at ss, wire 2, 0.45 V. The cell's comment gives
  MP3's fin more than MN3 as the reason; that was not tried apart.
- The edges are the buffer's own. They are equal to 0.01 ps at the three vctrl points of one corner.
- The slowest edge is ss's rise: 20.8 ps, and 21.7 ps at wire 2.
- No repair of pll_obuf was needed, and the cell is unchanged.

**Cost.** The new run at each corner, ngspice alone on the bench's deck: tt 15.1 CPU-s, ss 13.6,
ss_cold 15.0, ff 14.4, ff_hot 14.9. The whole bench ring: tt 119.5, ss 135.2, ss_cold 156.5, ff 107.1,
ff_hot 113.2 CPU-s (user time of the runs above).
