# 55: the detector stage read 1.6 uA from a 20 uA pump

**Seen.** First run of the model's detector stage (model/blocks.py `detector()`, first-cut pll_cp
with 3 code bits, code 3, tt, scratch run 02:22 UTC): the net charge per cycle was -0.31, -0.35 and
-1.19 fC at phase errors 0, +200 and -200 ps, where +-4 fC was due; the current into vctrl during a
200 ps up pulse was +1.58 uA, and -2.9 uA flowed for hundreds of ps after each reset.

**Cause.** The deck drove the pump's en from the same source as the detector's, low until 0.3 ns.
The first-cut pump grounds its references while en is low and needs several cycles to recover
(review R-5), so the measured cycles saw a pump still waking.

**Fix.** The pump's en is held high throughout (as bench pfdcp does); only the detector leaves reset at
0.3 ns. The new pump at code 3 then gave +1.95 and -2.04 fC at +-200 ps (10 uA) and -0.04 fC at 0.
The pump's own wake is the wake stage's business (pll_core, logic's order).
