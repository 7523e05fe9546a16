# 135: the logic misses setup at the slow corner: the fdiv counter's ripple and the code table's path

**Seen.** The first run of the logic through ORFS asap7 (flow/config.mk with CORE_UTILIZATION 45,
PLACE_DENSITY 0.60; flow/constraint.sdc with fdiv at 550 ps and a 5 % derate; a run outside signoff in a
scratch folder outside the project, 2026-12-23 07:35-07:41 UTC, RTL of commit ced724d): routed with no violation, but worst setup
slack -179.9 ps at the slow corner (finish report of the flow). Two paths:
- fdiv domain, -179.9 ps: pll_fcount's 12-bit count, `cnt_f + 1` with its saturation compare, became
  a chain of twelve half adders (arrival 759 ps at the capture flop against a 550 ps period).
- reference domain, -96.3 ps: pll_bandsearch's winner select (two 13-bit sums, their distances from
  512 and a compare), then `win_hi - win_lo` and pll_codetab, into cal_code: about 2.1 ns in one cycle.

**Why 550 ps.** fdiv is the ring over N; the ring's fastest is 13.73 GHz at ff (top band, vctrl = vdd,
bench divider, RUN_CI of the README), so at N = 8 fdiv reaches 1.72 GHz (582 ps). The counter must
count a runaway ring too: the lock monitor and the search read it to see a ring that is too fast.

**Fix.**
1. rtl/pll_fcount.sv: the count as three 4-bit digits with registered carries (c0 into d1, c1 into
   d2); the count saturates once the top digit is full (at least 3840, against about 880 for the
   fastest ring over 256 cycles). The carries settle two fdiv edges after the window, so the drain
   before the read is 24 reference cycles (was 16; four edges of the slowest fdiv, 100 MHz, take 20).
2. rtl/pll_bandsearch.sv: the code is looked up from the counts registered in S_DECIDE (chi - clo),
   and cal_band is the registered `found`, so the winner select and the table no longer share a cycle.
   Same values: in S_CAL the registered counts are the winner's.

**After.** Bench flow, design run `signoff sim signoff/pll.toml flow` (07:47-07:52 UTC, with the
floorplan at CORE_UTILIZATION 30, PLACE_DENSITY 0.45): setup slack 128.3 ps at slow, 344.6 at fast;
hold 49.1 ps at slow, 21.9 at fast; no routing or antenna violation; derate 5 %. Bench logic (design
run 07:43 UTC): 0 failures over 21 cases, 0 unknown outputs; the cold start at N = 12 takes 3440 cycles
to lock (was 3370: the longer drain of each of the eight counts).

**CI.** The CI runs of commits bb615a8 (07:58-08:23 UTC), 5b3724f (08:40-09:05 UTC) and f36149b (RUN_CI of the README, 09:08-09:33 UTC) gave the same flow figures, and the same
3440 cycles for the cold start; the planted derate slip (fault `flow_derate_dropped`) read derate 0 %
and was caught by row `flow_derate`.
