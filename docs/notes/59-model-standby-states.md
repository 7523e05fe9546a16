# 59: the model's standby states: a bias still starting, failed operating points, rshunt's current

**Seen.** Bench `model` at tt and ss (`signoff sim signoff/pll.toml model --corner tt`, 02:38-02:45
UTC, and `--corner ss`, 02:45-02:53 UTC): the wake stage, run from zero (uic, vdd ramped in 100 ps,
ring_en 8.5 ns later), read the wrong sign of pump charge in the first compares with fdiv late by
+185 ps (tt, code 5: -0.02 -0.70 +2.65 +4.60 fC ...) and +212 ps (ss, code 8: -0.06 -1.15 -1.17 -0.08
+2.49 fC ...): the bench's check failed both (relock_cycles = 999).

**Cause.** Not the pump's standby: the bias cell had not settled 8.5 ns after vdd rose. The same deck
with the wake 60 ns after vdd (tt, code 5, scratch run 02:59 UTC) gave +1.56 fC in the first compare
for fdiv +97 ps late (I_cp x phi = +1.44 fC). After a 10 us standby the bias is long settled.

**Fix.** The wake stage starts from the standby operating point (bias on, pump and ring off, dividers
in reset, vctrl held), found by source stepping with 1 GOhm from every node to ground, which holds the
dividers' dynamic nodes that float in reset: without it the operating point failed at ff
("source stepping failed"), and with 10 GOhm at tt the solver warned of a singular matrix on a lock
window node before source stepping. A 60 ns standby from zero would have cost 150 CPU-s more a corner.

**Also seen.** Bench `model` at ss_cold (03:13-03:17 UTC): the pump stage's DC operating points
(`.options rshunt=1e10 gminsteps=0`) failed at code 6, source stepping included ("Transient op failed,
timestep too small"). The pump, detector and wake decks now try a list of solver aids in turn
(model/blocks.py `run_op()`, as bench pfdcp does): 1 or 10 GOhm to ground, with or without gmin
stepping and the first direct iteration.

**Also seen.** The standby leakage on vctrl read -0.25 nA at 0.25 V to -0.49 nA at 0.45 V at tt and
ss_cold alike (bench `model` at tt, 03:05-03:12 UTC, rshunt 10 GOhm): a straight line through zero
of 1 nS. At ss_cold the same points read -2.500 / -3.510 / -4.524 nA with rshunt 1 GOhm and -25.0 /
-35.0 / -45.0 nA with 100 MOhm: the current was the solver's rshunt on the nodes that sit at vctrl,
not the blocks'. Without rshunt the standby operating point did not converge (three aids, 5 CPU-minutes
at ss_cold). `blocks.leakage()` now runs the points at 1 GOhm and 100 MOhm and takes the current at
1/rshunt = 0: -0.000, -0.010, -0.024 nA at ss_cold (from 10 and 1 GOhm: -0.001, -0.005, -0.020 nA).
