# 82: the count-loss case could not see its loss

**Seen.** Logic bench, case loss_by_count (02:16 UTC): with the lock window held in window, a 2 %
frequency step after lock gave no loss of lock within 1000 cycles: "loss 0, 1000 cycles after the step".

**Cause.** The case, not the logic: the model's pump kept running, so the loop pulled the ring back in
about a hundred cycles, and the phase moved by a few hundred picoseconds, not a cycle: the fdiv count
over 256 cycles stayed within 256 +- 2, which is right. Only a frequency error that lasts can move
the count.

**Fix.** The case also sets the model's pump current to zero (a pump that delivers nothing) before the
step; the 2 % error then lasts, the count reads about 5 off, and lock is lost 258 cycles after the step
(within two windows). The check now also needs lock low and the sequencer back in SEARCH: a planted
slip that set the sticky flag without leaving LOCKED passed the first form of the check and fails the
new one (scratch copy, 02:27 UTC).
