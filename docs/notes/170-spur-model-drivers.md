# 170: ref and fb drivers in bench spur and bench model's detector and wake decks (review L-8)

**Change.** Bench spur's charge and ripple decks and model/blocks.py's detector deck feed ref and fb
through pllsim.driver_lines() (the kit's BUFx4 on ref, the copy of pll_div456's output stage on fb).
The wake deck feeds pll_core's ref through spice/pll_refbuf.spice, as bench loop does; its fb is
pll_core's own fdiv. pllsim.clock_pulse() sets each source earlier by its driver's delay, so the
driven edge crosses vdd/2 where the ideal edge did. Delays and phases are read on the driven nets.
Bench spur lists pll_lockwin, which the drivers' delay deck places. Run counts are unchanged: the
corner's drivers deck is shared (pllsim.run_shared()), and bench model ran it already for its lock
window.

**Runs.** 2026-12-24, `signoff sim signoff/pll.toml BENCH --corner C`. "Before" is RUN_CI of 4b5f74b,
and the same figures came from design runs of 0cbdc67 (a copy outside the project: spur ss, ff_hot at
15:10-15:11 UTC; model tt, ss, ss_cold at 15:19-15:37 UTC). "After" is commit 8bfed55: spur at
15:23-15:33 UTC, model tt 15:15, ss 15:17, ss_cold 15:26 UTC.

| bench | figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|---|
| spur | spe_ps | -1.250 → -2.473 | -1.663 → -2.839 | -2.373 → -4.450 | -1.382 → -2.337 | -2.220 → -2.739 |
| spur | ripple_mv | 0.00765 → 0.00892 | 0.01102 → 0.01096 | 0.00780 → 0.00810 | 0.00994 → 0.00824 | 0.01151 → 0.01263 |
| spur | spur_dbc | -86.500 → -85.160 | -84.566 → -84.620 | -85.681 → -85.355 | -82.567 → -84.194 | -81.872 → -81.068 |
| model | overlap_ps | 34.7 → 34.1 | 46.5 → 45.8 | 39.0 → 38.1 | | |
| model | rearm_ps | 54.9 → 55.3 | 72.3 → 73.1 | 62.3 → 63.5 | | |
| model | wake_offset_ps | 172.9 → 173.0 | 188.6 → 188.6 | 203.0 → 195.0 (note 171) | | |
| model | dr1_in_window_cycles | 19 → 19 | 19 → 20 | 20 → 18 | | |

Bench spur's kvco, band, code and vctrl are unchanged at each corner. Bench model's relock_cycles
(25, 25, 26), tau_ld_ps, div_errors, rj_ps and the ring's and pump's figures are unchanged. The
bandwidth and phase margin moved in the fourth digit (tt: bw_min 10.8101 → 10.8109 MHz, pm 64.9792
→ 64.9746°; ss: 9.93198 → 9.93276 MHz, 62.3857 → 62.3798°).

**Why.**
- fb's driven edge is slow: 21.5 ps from 20 to 80 % at ss and 13.0 at ff_hot, where the ideal edge
  was 6.0. fb to dn grows more than ref to up. In the spur decks at ss, fb to dn went 11.97 → 13.4 ps
  and ref to up 11.7 → 12.1 ps. At ff_hot fb to dn went 8.65 → 8.95 ps and ref to up 8.5 → 8.4 ps.
  The detector sees fb later, so at zero net charge fb leads by about that much more. The model's
  detector reads the same effect: fb to dn 9.5 → 10.6 ps at tt, 11.9 → 13.4 ps at ss and 10.8 → 12.9
  ps at ss_cold.
- The spur decks leave pll_lockwin's load off ref, and the drivers' delays were measured with it. The
  driven ref therefore leads its placed time by about 0.15 ps. Each charge point logs its phase at
  the detector's inputs: -39.83 and +40.17 ps at ss for the placed ±40 ps. About 0.15 ps of each
  spe_ps change comes from this. spe_ps stays the zero in the placed phase.
- The ripple's 500 MHz part comes from the up and dn pulses in each cycle, and it follows their
  timing at lock. The lock point moved by 0.5-2.1 ps, and the ripple moved by -17 % to +17 %: spur
  -1.6 to +1.3 dB. The worst corner is still ff_hot, -81.068 dBc against the row's -35.
- The model's loop delay (divider + fb to dn) rises by 1.1-2.1 ps. The relock loop's phase path
  moves with it. dr1_in_window_cycles changed at ss and ss_cold, and relock_cycles did not.
- Re-arm is read from the later input's vdd/2 crossing, so it takes in the added delay before dn
  rises: +0.4 to +1.2 ps. The overlap fell by 0.6-0.9 ps; that was not analysed further.

**CPU (user + system of `signoff sim`, this machine, other work on it).**
- Spur before, two runs side by side: ss 73.2 s, ff_hot 68.4 s.
- Spur after, one at a time: ss 73.2 s, ff_hot 68.9 s, tt 69.0 s, ss_cold 77.9 s, ff 71.0 s.
  Outside CI, the drivers deck adds one 5 ns run of under 1 s.
- Model, ngspice CPU-s before → after: tt 315 → 332, ss 385 → 321, ss_cold 500 → 393.
- The changed stages, before → after: detector 12 → 15 (tt), 17 → 14 (ss), 18 → 24 (ss_cold).
  Wake 21 → 23 (tt), 29 → 21 (ss), 97 → 51 (ss_cold: no failed aid run and no 20 ns of standby).
- The spread between runs (±20 % at ss) is larger than these changes.
