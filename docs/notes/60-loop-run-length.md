# 60: the closed transistor loop read unlocked at 320 ns

**Seen.** `signoff sim signoff/pll.toml loop --corner tt`, 20:37-21:05 UTC, 320 ns of the whole
transistor loop (band 12, pump code 1, K 11.27 GHz/V): the phase error fell from +315 ps into a 5 ps
band by 203 ns after pump enable (`settle_ns = 203`), but near 285 ns vctrl sagged by 0.1 mV for about
20 ns and came back, and the phase error went from -3 ps to -6 ps and back to -0.5 ps. Over the last
20 reference cycles it spanned 5.65 ps, over the bench's 5 ps rule for a settled loop, so `locked = 0`.
An earlier run of the same deck with a smaller initial error (41 ps, a misplaced wake edge, since
fixed) read 2.7 ps over its last 20 cycles at 320 ns.

**Cause.** The run was cut while the loop's slow tail (the filter zero at about f_c/4.7, 2 MHz) was
still moving the phase error by a few picoseconds; 320 ns had been chosen from the behavioural loop,
which settles in 176 ns from 250 ps and has no such excursion. The excursion's own cause is not yet
known (candidates: the pump's behaviour within the detector's overlap near zero phase error, note 23;
kick-back of the detector onto fdiv).

**Fix.** The bench runs 400 ns, then 500 ns once ss (285 ns to settle at 400 ns, loop-timing run of
22:29 UTC) and ff (pump code 0, slower) were seen (model/loop.py, RUN_NS), the rule unchanged. In the
CI run of commit a327228 it locked at tt (217 ns), ss (323 ns) and ff (213 ns). The excursion's cause is left
open for the next issue, whose comparison of model and transistors will show it.
