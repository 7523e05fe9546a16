# 27: pfdcp decks, operating point failed at the cold corners; a skipped else branch (fixed)

**Failure 1.** With the steered pump (note 25), scratch decks of pll_pfd + pll_cp + pll_bias, five
operating points each (codes 0, 3, 15 at vctrl 0.25-0.45 V), with the bench's first solver aid
(rshunt 10 GOhm, gminsteps = 0): "Transient op failed, timestep too small ... trouble with node up" at
4 of 5 points at ss_cold and 2 of 5 at ff (both at -40 C); the hot corners and tt solved. The pump of
the first cut failed 1 of 5 at ss_cold in the same deck. pll_cp and pll_bias alone solved every point,
also with source stepping forced.

**Cause.** Not found in full: the detector's latch with the pump's input stage (up drives an inverter
and a pass gate whose far side is only a gate) leaves the Newton iteration and source stepping without
a solution at -40 C, where the off devices' currents are femtoamperes.

**Fix.** OP_AIDS in benches/pfdcp.py starts with rshunt 1 GOhm and gminsteps = 0 (0.45 nA at most a
node, 0.0009 fC a cycle on iout): 35 of 35 operating points solved over the five corners (seven points
each). rshunt 10 GOhm with noopiter still failed 2 of 5 at ff; with itl1 = 1000, 5 of 7 at ss_cold and 3 of 7 at
ff; with srcsteps = 50, all 35.

**Failure 2.** The first DR-2 search in the gain deck (a halving search unrolled into nested if/else)
at tt, code 0, ran the probes 1.92 and 1.93 ns after it had found 1.94 within and 1.95 beyond.

**Cause.** ngspice 45's control language: an `if` whose then- and else-blocks are both empty,
nested inside another `if`, made the enclosing `else` run as well.

**Fix.** The deck leaves no block empty (a `set nop = 1` stands in) and drops an `if` with nothing in
either branch; the next run probed 1.94, 1.96, 1.95 only. The script still checks every probe the deck
judged against its own analysis and fails the bench on a difference.
