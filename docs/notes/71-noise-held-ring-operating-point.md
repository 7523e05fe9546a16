# 71: .noise at the ring's bias points stopped on "singular matrix"

**Seen.** `python3 model/noise.py bench` at ss on the first-cut ring (02:12-02:20 UTC, a scratch folder outside the project):
the deck of .noise with the three ring nodes held at their voltages of the running ring stopped with
"Warning: singular matrix: check nodes xvco.o1 and vdd#branch" (also "xvco.o1 and vh3#branch",
"n.xvco.nmpm#t"), first at the mid-swing point of the node capacitance deck, then at bias points 8 and 11
of 32. ngspice went on through gmin or source stepping and found the operating point, but the project's
runner (benches/pllsim.py) voids a run on that line, rightly: an operating point reached through a
singular first guess is not one to trust unread.

**Cause.** The first Newton step from an all-zero or poorly guessed state: with r3 held low, the output
inverter's node o1 sits within microvolts of vdd (its p device at vds near 0) and the kit's model gives
that device's row no usable pivot; the devices' thermal nodes (#t) join in. A first guess from the
running ring (`.nodeset` of every cell node) did not remove it; nor did `rshunt` of 1e7 to 1e9 Ohm with or
without `noopiter`, `gmin=1e-13` or KLU: each left the warning at one point or more (saved decks of
points 8 and 11, then all 32).

**Fix.** The held-ring decks use `.options sparse rshunt=1e9 noopiter gminsteps=0` (model/noise.py,
held_ring): no first Newton step from the guess, the operating point by source stepping, every node
1e9 Ohm to ground (0.6 nA at most; its 2e-29 A^2/Hz is five decades under the devices'). All 32 points
and the capacitance deck then run with no such warning; the noise of point 8 agrees with the gmin route
to 0.01 %. Each bias point keeps its running-ring `.nodeset` and is its own small deck, run one after the
other.

**Seen again.** The first-cut ring rerun with the bench as it now stands (04:00 UTC,
a scratch folder outside the project; vctrl 0.3348 V where the first run had 0.3347 V): bias point 26 (r1 0.015,
r2 0.579, r3 0.416 V) met the same warning during source stepping, where gmin stepping, or ngspice's
own order, ran clean. No single way is clean at every point.

**Fix.** Each held-ring deck tries the ways of OP_OPTIONS in order (source stepping, gmin stepping,
ngspice's own) and keeps the first that runs with no warning; the way used is logged and counted in the
result (`op_options`). Three tries at most; the last failure voids the bench. In that rerun point 26
took gmin stepping and the figure was 6.96 ps, as before; in the resized ring's runs of note 74 every
point ran by source stepping.

