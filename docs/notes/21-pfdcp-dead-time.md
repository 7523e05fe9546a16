# 21: detector-pump dead time over its 70 ps budget (open)

**Failure.** `signoff sim signoff/pll.toml pfdcp --corner tt` (2026-12-21, real pll_bias):
dead_ps = 75.5 (limit 70), with reset_ps = 25.0, gain_err_pct = 1.75, linear_max_ns = 1.94.
The edge decks log, from the later input edge: overlap 25-28 ps, reset released 57-61 ps, pump
recovered 66.5 ps (phi = 0), 75.5 ps (phi = +1.9 ns), 70.5 ps (phi = -1.9 ns). The detector itself
takes a new edge sooner: the periodic sweep holds every point to 1.94 ns (60 ps before the next
edge) and loses one at 1.95 ns; the time that misses is the pump's current tail.

**Cause.** pll_cp switches its mirrors at their sources. When up or dn falls, a leg's current only
stops once its mirror device has charged its own source node (mirror and switch capacitance, about
0.1 V) from iout: the current decays with a time constant of about 7 ps and reaches 10 % some 20 to
25 ps after the detector's output falls. The first version (output stage 4p/3n fins, evaluation pair
2 fins, pmos mirror 8 fins a unit) measured 78.5 ps dead and 22 ps overlap in a scratch run at tt
with an ideal 5 uA bias; a larger output stage (8p/5n) and evaluation pair (4 fins), and pmos mirror
units of 6 fins, gave the numbers above.

At ss (scratch run of the same bench with its point list cut to 0, +-20, 100, 500, 1000, 1900,
1950 ps, real pll_bias, 7nm_SS at 125 C, 0.665 V): dead 110.5 ps (pump recovered 97.5-110.5 ps,
reset released 74.5-79.4 ps), overlap 31 ps, gain error 2.2 %, +-1.95 ns lost.

At ff (same cut list, 7nm_FF at -40 C, 0.735 V): dead 55.5 ps, but overlap only 20 ps (budget
>= 25 ps at ff), gain error 1.39 %, +-1.95 ns held.

**State.** Not fixed. The two budgets pull apart: the overlap must stay >= 25 ps with the pump fully
on at ff, while the dead time counts input-to-output delay + overlap + pump turn-off. Ways forward:
a faster turn-off (drain-side switches with dummies, or a current-steering pump whose off branch
is held at vctrl by a unity-gain buffer, as the brief suggests), so that the tail no longer adds
20 ps; the detector's reset path has room (reset released at 58-61 ps).
