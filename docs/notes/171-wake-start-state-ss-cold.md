# 171: the wake offset at ss_cold follows the deck's start, not the reference buffer

**Seen.** Bench model at ss_cold on 8bfed55 (2026-12-24 15:26-15:29 UTC) read wake_offset_ps 195.0.
RUN_CI of 4b5f74b and a run of 0cbdc67 (a copy outside the project, 15:33-15:37 UTC) read 203.0. The
row holds (relock 26 cycles in each run), but the figure moved by 8 ps.
- Before (0cbdc67): all three solver aids failed on the standby operating point. The third logged
  "singular matrix: check node n.xcore.xlw.nmcd1#di" (note 149's MOS capacitor). The deck then ran
  from zero with 20 ns of standby.
- With the buffer: the first aid failed on the same singular node and the second on source stepping.
  The third ('rshunt=1e9 gminsteps=0') solved, so the deck started from the standby operating point.

| start | phase error per cycle (ps) | pump charge per cycle (fC) | ring at the held vctrl, 12 periods at a time |
|---|---|---|---|
| from zero, 20 ns standby (before) | +203.0 +200.9 +198.8 | +0.01 +5.18 +5.17 | 6.0062, 6.0063, 6.0063 GHz |
| operating point (with the buffer) | +195.0 +184.7 +174.6 | -0.01 +3.03 +2.92 | 6.0304, 6.0307, 6.0306 GHz |

The ring's first edge (121.9 ps after ring_en) and the divider's delay (82.6 ps) are the same in
both runs. From the operating point the ring runs 0.4 % fast and stays there.

**Looked at.** Scratch copies of the two wake decks, outside the project (15:37-15:42 UTC):
- The operating point is not a false one: none of its 905 vectors at t = 0 lies outside 0..vdd.
- With 10 ns more standby after the operating point, the figures were the same: 195.0 ps, 6.0306 GHz.
  The state holds.
- Run from zero with 'rshunt=1e9' as well: 203.0 ps, 6.0063 GHz. The shunts in the transient do not
  explain the difference.
- The nodes that differ most at the end of standby (operating point against zero + 20 ns):
  - pll_vco's band-capacitor nodes whose switches are off (b11-b13, b31-b33: the capacitor to a
    ring node, a PMOS off to vdd) sit at 0.002-0.010 V at the operating point and at 0.662-0.664 V
    from zero.
  - The pump's inner nodes (off in standby) and pll_lockwin's latches also differ.
  - At the operating point the 1 GOhm shunt to ground outweighs the off switches' leakage at
    -40 °C. From zero the nodes charge up with vdd.
- With `.ic` at vdd on the twelve band-capacitor nodes (operating point, third aid):
  - ss_cold: +178.1, +176.0, +175.2 ps. The ring's first 12 periods ran at 6.0585 GHz, then 6.006.
    That run logged the singular warning that pllsim counts as fatal.
  - tt: 171.3 ps (173.0 without the `.ic`).
- From the operating point the ring runs fast in its first 12 periods at every corner run: 6.025 GHz
  at tt and 6.08 GHz at ss, settling to 6.000 in the next cycles. The first fdiv rise, the figure,
  falls in that fast stretch.

**Cause.** The first offset depends on where standby leaves nodes that only leakage sets, above all
the band-capacitor nodes of switches that are off. Neither start gives their state after a 10 µs
standby from lock:
- the operating point's shunts hold them near 0 V;
- the run from zero charges them to vdd;
- `.ic` at vdd is a third guess.

The reference buffer changed only which start the deck takes at ss_cold. How much these nodes move
during a real standby was not measured.

**Not changed.** The deck is as it was, apart from its docstring. A start that stands for standby
after lock would give these nodes the levels they have with the ring locked (a run or a saved state).
That is a change to the deck's start, not to the drivers, and it was not made here. The spread above
(175-203 ps at ss_cold) is larger than any move that the drivers caused.

**In RUN_CI (.ci/run of 52163e3, 2026-12-24 15:53-16:29 UTC).** At ss_cold all three solver settings
failed the standby operating point again (singular at n.xcore.xlw.nmcd1, then source stepping), so the
deck started from zero and read 203.0 ps, the figure of the runs before the buffer. The design run's
operating point at ss_cold was not found again in CI's run; why the same deck solved once and not the
other time was not analysed.
