# 154: the loop at N = 10, ss_cold, stopped on a timestep too small

Failure: `make loop-modes` on 6aab034 (the merged pump, detector and reference buffer of reviews L-2 and L-8),
2026-12-24 04:03-04:05 UTC: bench loop at ss_cold with `--at n_div=10` stopped at 31.45 ns, "Timestep
too small ... trouble with node vk0#branch". The same case had locked on the branch before the merge
(note 148). N = 8 at tt and the leading start at ss (N = 12) locked in the same run.

Cause: the step cap followed the modulus, 1/50 of the target's cycle: 4 ps at 5 GHz, against
3.333 ps at 6 GHz. Scratch copies of the failing deck run to 40 ns (04:19-04:27 UTC): with the 4 ps
cap it stopped again at 31.45 ns; with rshunt 1e12 it stopped too; with a 3.333 ps or 2 ps cap, or
chgtol 1e-16, it ran through. Why the merged netlists need the finer cap at this point was not
analysed.

Fix: model/loop.py's cap is 1/50 of the fastest target's cycle (3.333 ps) at every modulus, so CI's
N = 12 deck is unchanged; `make loop-modes` rerun (docs/loop-modes.md).
