# 163: lock declared on a phase overshoot and lost five cycles later

**Seen.** Logic bench, case s1_write_n_sweep, run n8_from10_d1 (15:13 UTC, commit ba33200; a write
after the search's end, so S-1 had no part in it). TRACK started at vmid in band 7 at N = 8 with a phase
error of 360 ps. The phase passed through zero and overshot to -72.6 ps. The lock detector counted 16
cycles in the window on the way through (from +39 to -69 ps), so lock rose. The phase then stayed beyond
the 70 ps window for 4 cycles, so lock fell, the sticky loss flag was set and the loop searched again.
With obuf_en as in note 161 this gives clkout for about 5 cycles. The same run on the mended RTL (15:22
UTC, commit b44ba04) started TRACK at another phase and did not show it, so the case passes now.

**Cause.** The model's loop overshoots 2.6 ps past the 70 ps window after a large starting phase
error, and K = 16 in-window cycles fit inside the overshoot's crossing. Whether it happens depends
on the phase of fdiv when the pump starts.

**Open.** This is not mended here. Possible mends are a longer K, or lock counted only after the phase
error has settled. Either must be checked against the relock budget. A case that starts TRACK at a
chosen phase would show it on purpose.
