# 54: the behavioural step response started on the wrong divided edge

**Seen.** First runs of `beh.step_response()` (tt parameters of `blocks.loop_params()`, band 12,
code 7, K 6.09 GHz/V, phase step +300 ps, 400 ns; scratch runs 02:27-02:28 UTC):
1. first phase error +356 ps, then +492, +670 ... and a wrap to -944 ps: vctrl fell from 0.2926 to
   0.2366 V in 20 ns, though a lagging fdiv must pump up;
2. after a first fix, the first phase error read +133 ps where +300 ps was set.

**Cause.** 1. The first reference edge was put at 2 ns, so the wanted oscillator edge was its 14th
rise; the divider's initial count (i_count = 11) then also fired on the 2nd rise, an fdiv edge 1.7 ns
before the first reference edge: the detector's first act was a 1.7 ns dn pulse. 2. The oscillator's
phase at t = 0 came out exactly 0 (f0 t_e = 6.000), so its output started at mid-swing and the bridge
counted t = 0 as a rise: every divided edge came one oscillator cycle (167 ps) early.

**Fix.** model/beh.py: the oscillator starts at phase 0.75 (output low, a quarter cycle before its
first rise); the divided edge is the k-th rise with k <= N (about 1 ns in), so no divided edge comes
before it; the reference is placed phase0_s before it. The same run: first phase error +299 ps (the
1 ps bridge), settled to 0.3 ps in 400 ns (10 CPU-s). model/relock.py gates the divider's input until
half a cycle before the ring's first counted edge for the same reason.
