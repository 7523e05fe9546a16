# 165: a single retiming latch in pll_obuf lets a runt through (review S-2)

**Seen.** pll_obuf's enable comes from the reference-clocked logic and is asynchronous to the ring.
The first retimed cell had one latch ahead of the gating NAND, open while the gated phase (clock, the
inverted ring output) is low, as a clock-gating cell has it. Bench obuf's deck (benches/obuf.sp) was run
on a scratch copy of the cell with that one latch fed from en. The run was at tt, band 12, vctrl
0.3591 V, 5.995 GHz, 2026-12-24 15:11-15:12 UTC, on the cell of commit d509222 with its first latch taken
out of the path. The width measurement of benches/obuf_widths.tcl was run on its waveform:

| cell | min_high_ps | min_low_ps | runts | duty % |
|---|---|---|---|---|
| one latch | 39.3 | 82.7 | 1 | 50.36 |
| two latches (the flop of d509222) | 83.5 | 82.6 | 0 | 50.19 |

The runt came when en fell at ring phase 0.470 (vco's rise at 0), 0.8 ps before vco fell. Latch 2 then
closes about three gate delays later, as clock rises. Its node was still moving when the NAND opened,
so the pulse started late and came out 39.3 ps high. The row asks 66.67 ps.

**Cause.** With one latch, an enable edge inside the latch's data-to-output time before it closes
reaches the NAND while clock is already rising. No time is left to resolve a late or metastable value,
because the latch closes on the very edge that opens the gate.

**Fix.** Two latches, a flop, ahead of the NAND. Latch 1 is open while clock is high. It samples en as
vco rises, and latch 2 is open while clock is low. Latch 1 then has half a ring cycle (about 80 ps at
6 GHz, less latch 2's delay) to settle before latch 2 closes on clock's rise. Both latches are C2MOS on
the same clock pair (clock and clockn), and latch 2's data is latch 1's own node. During the overlap of
the two clocks only the p side or only the n side of both latches conducts, so no new value runs
through both latches at one edge. Bench obuf at the five corners reads no runt and at least 81 ps
high and low (note 166 gives the final cell's runs). The flop adds one ring cycle of latency. At en's pin, en's rise shows on clkout
after 0.90-2.23 ring cycles, and clkout's last pulse ends 0.34-1.59 cycles after en's fall (bench obuf,
commit feb9635, every corner).
