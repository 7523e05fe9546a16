# 168: a standby that stops the ring together with en cuts clkout's last pulse and can leave the flop set

**Seen.** The retimed pll_obuf keeps clkout's pulses whole only while the ring runs. The ring's own stop
can cut a cycle. pll_ctrl as merged for review L-10 gates ring_en and obuf_en with the standby pin in
one time step, so both fall together, asynchronous to the ring. Bench obuf's deck was copied to
scratch at tt (band 12, vctrl 0.36035 V, 6.0026 GHz, the cell of commit feb9635). The ring ran with en
high, then en's source and ring_en fell together at eight phases of the ring, an eighth of a cycle
apart. The ring restarted 2 ns later with en low and en rose 0.5 ns after that. The run was
2026-12-24 15:42-15:43 UTC:

| stop at ring phase (vco rise = 0) | last pulse's high time (ps) | pulses with en low after the next restart |
|---|---|---|
| 0.85 | 83.0 | 0 |
| 0.89 | 83.7 | 1 |
| 0.02 | 48.8 | 0 |
| 0.14 | 78.0 | 0 |
| 0.27 | 85.0 | 0 |
| 0.39 | 83.1 | 0 |
| 0.52 | 81.3 | 0 |
| 0.64 | 82.2 | 0 |

clkout's steady high time there is 83.9 ps. The stop at phase 0.02 gave a 48.8 ps runt, under the
66.67 ps of rows s2_obuf_min_high and s2_obuf_min_low. After the stop at phase 0.89, the next restart
passed one whole pulse with en low (note 166). Once the ring had stopped, clkout was low in every case.

**Cause.** When ring_en falls while vco is low, pll_vco's stop switch pulls the ring to vco = 1 before
its half cycle ends. Inside pll_obuf the gated phase (clock, the inverted vco) is then cut short, and
the flop can't prevent it because the pulse is already passing. When the ring stops without a rising
edge of vco after en's fall has reached latch 1, latch 1 keeps "enabled" through the standby.

**Fix (not in this cell; for the logic).** en must fall at least two ring cycles at the slowest ring
before ring_en falls: 1.2 ns at 1.68 GHz, ss's slowest band. Then the flop closes the gate on a
whole pulse and samples disabled before the ring stops. pll_seq's STOPPUMP gave a whole reference cycle
(2 ns) when ring_en came from the register. The L-10 gating could keep obuf_en on the standby pin and
give ring_en the standby pin through a delay of kit cells longer than that. The cell's ports give it no
way to see a stop coming. Bench obuf runs the ring free and does not cover this case.

**Fix taken (rtl/pll_ctrl.sv).** ring_en is no longer gated by the standby pin: it keeps the
sequencer's registered order, so the ring stops at STANDBY, at least two reference edges (4 ns) after
obuf_en fell on the pin. pump_en and obuf_en still fall on the pin. With the reference stopped the ring
runs on with the pump and clkout off until the reference returns (the datasheet gives it). The logic
bench's rule `stop_order` now also fails a ring stop with obuf_en high or low for less than 1.2 ns, in
every case; bench logic read failures = 0 over 28 cases (`signoff sim signoff/pll.toml logic`,
2026-12-24 15:55-15:57 UTC, on the merge of the logic and buffer work). An asynchronous reset while
running still stops both at once: it can cut the last pulse, and latch 1 can keep "enabled" so that the
ring's next start passes one pulse (signoff/pending `obuf-reset-running`).
