# 90: spe charge per cycle read from the held source's current depended on the time step (fixed)

**Failure.** Scratch decks of the spe bench (pll_pfd + pll_cp + pll_bias, first-cut pump, tt, code 0,
phi = 0, iout held at 0.35 V through 100 Ohm as in pfdcp; 2026-12-22, a scratch folder outside the project): the net charge
of the sixth cycle from `meas tran integ i(Vout)` read 0.1786 fC at a 1 ps step cap, 0.2026 fC at
2 ps and 0.2125 fC at 5 ps (trap), 0.196 fC at 2 ps with gear. At 5 uA, 0.025 fC is 5 ps of static
phase error.

**Cause.** The held node (100 Ohm, 1 fF: 0.1 ps) is far stiffer than the step, and its current
changes sharply within a step at each pump edge. `meas integ` integrates the saved points of that
current after the fact, so the result depends on where the steps fall; the simulator's own charge
balance does not.

**Fix.** benches/spe.py integrates inside the simulation: a current-controlled current source copies
the current out of the pump's pin (a 0 V source at the pin) into 1 pF, and the charge of a cycle is
1 pF times the change of that node's voltage across the cycle (`.ic` holds it at 0 V at the
operating point). Same decks: 0.1774 fC at 0.5 ps (trap, meas integ), 0.1776 fC at 1 ps and 0.1761 fC
at 2 ps (gear, integrator), 0.1779 fC at 2 ps (trap, integrator). The bench's solver settings were then
chosen on the integrator's figure (note 91).
