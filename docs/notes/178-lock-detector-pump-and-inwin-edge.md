# 178: the lock detector counted cycles without the pump, and sampled inwin on its retiming edge (reviews M-2, M-1)

**Seen.** Logic bench, new case m2_compared_cycles (00:06 UTC, the tree of commit 4762fb6 with rtl/ as
at commit 0923b3a). At the wake after standby, 3 of the 16 verdicts that the lock detector counted to
lock came from cycles in which pump_en was low. The cold start's lock was not affected, because the
first verdicts after the search were out of window. Case lockdet_alone, with the enable rising on a
falling edge as pump_en does, saw lock after 16 in-window verdicts where 17 are needed, and took inwin
on the rising edge.

**Cause.** ld_enable rose with TRACK, 1.5 cycles before pump_en. While the detector is held in reset
no up or dn pulse outlasts the window, so those cycles read in window and counted toward K. Apart from
that, pll_lockwin's output flop retimes inwin on ref's rise and pll_lockdet sampled it on the same
rise, a hold race between two flops on one edge.

**Fix.** pll_ctrl enables pll_lockdet with ld_enable and pump_fall_q (pump_en's own flop). The
detector counts a verdict only when its enable was high on the two rising edges before, so the first
verdict counted is that of the first whole cycle with the pump on. The cycle in which pump_en rises
runs half without the pump, and a lead of more than half a period would not be seen in it. The
enable still falls with the sequencer's state, so lock clears as before. pll_lockdet samples inwin on
the falling edge, half a period after the retiming flop has fired, and counts it on the next rising
edge. That is the same latency as before. The flow's input constraint on inwin now meets a
falling-edge capture and is set separately.

**Runs.** Logic bench at 00:08 UTC, commit 4762fb6: m2_compared_cycles counts 16 verdicts at both
locks, none from a cycle with pump_en low and none out of window. lockdet_alone checks the sampling
edge with verdicts in window only around the falling edges (lock) or only around the rising edges (no
lock). Relock after standby moves from 22 to 25 cycles in wake_no_write and l10_standby_ref_stops,
because the 3 cycles without the pump no longer count. The cold start at N = 12 still locks after 5598
cycles. Bench model's relock cosimulates rtl/pll_lockdet.sv with enable = pump_en, and the verdict of
the cycle before pump_en and that of the half cycle after it no longer count there either, so its
relock_cycles should rise by about 2. That bench was not run here.
