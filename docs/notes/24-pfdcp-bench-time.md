# 24: pfdcp bench too slow for CI (fixed)

**Failure.** `signoff sim signoff/pll.toml pfdcp --corner tt` took 25 min 39 s wall and 39 min 37 s
of CPU (2026-12-21, first bench version): 70 decks (59 phase points, q0 at codes 0 and 7, three edge
decks, six decks at iout 0.25 and 0.45 V that only fed standard error), each 15 ns at a 1 ps maximum
step, two ngspice processes at a time. CI allows about 8 minutes of one process per corner.

**Cause.** Time goes into model evaluation (ngspice `rusage`, tt, one 13 ns point: 14.1 s of 16.2 s
is matrix load, 2.2 Newton iterations a step, no rejected steps, 6660 steps at a 2 ps cap): the cost
is the number of steps times the number of devices, and the op and parsing are negligible (0.6 s).

**Fix.** One ngspice process runs every charge point: the .control block alters the pulse delays of
ref and fb (and the code sources for the q0 points) and runs the transient again; a second deck, after
the first, runs the three edge points with two pumps. Six reference cycles (13 ns) a charge point,
four (8.5 ns) an edge point; the iout 0.25/0.45 V decks are gone. Maximum step 2 ps for the charge
points (against 1 ps at tt: Q moved 0.005 fC at most, the gain at +-20 ps 0.8 %), 1 ps in the edge
deck. The pump itself lost 7 devices (note 22).

**Still open.** A 4 ps step cut a charge point from about 12 s to 6-8 s, but ended 6 of 55 transients at ss
with "timestep too small" exactly at the stop time (a scratch run outside the project), which
pllsim rightly treats as a failure; 2 ps never did in about 170 transients. At 2 ps one charge point
costs 8-14 s on the shared machine, so the bench takes more than the 8 minutes asked for (the final
run times are in the report of this change).
