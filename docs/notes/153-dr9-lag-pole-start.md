# 153: DR-9's planted lag pole, first two forms voided the bench

Failure: the first two forms of the planted lag pole (tests/faults/dr9_lag_pole.patch) did not
reach the closed loop; bench loop at tt exited 1 before judging lock.
- A 100 kOhm and 0.5 pF RC inside pll_vco, between vctrl and the V-to-I gates (run 02:20-02:30 UTC,
  2026-12-24): the ring bench's points run with uic for a few ns each, so the RC node sat near 0 V;
  "the logic's band search finds no band for 6.000 GHz at tt".
- The same RC at the top level, the filter and pump on a new node vf (run 02:35-02:45 UTC): vf had
  no .ic, C2 started at 0 V, and the pump's xcp.vp read 0.3728 V at the wake against 0.3348 V in
  the standby state; the bench's wake check failed.

Cause: any state of a 3 MHz pole whose equilibrium follows vctrl starts at 0 V under uic, which
neither the ring points nor the loop's start can absorb.

Fix: the lag as vctrl less its high-pass (53 fF from vctrl to a node with 1 MOhm to vss, a VCVS
giving the difference to the V-to-I gates). The high-pass node is 0 V in equilibrium, so the start
is unchanged. Run 02:46-02:56 UTC (docs/dr9-lag-pole.md): locked 0, phase spread 123 ps over the
last 20 cycles, final phase -129 ps; row lock_typical missed.
