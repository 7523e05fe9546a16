# 20: detector-pump bench, operating point that would not solve

**Failure.** The first pfdcp decks (pll_pfd + pll_cp + bias, tt) stopped before the transient:
"Dynamic gmin stepping failed ... source stepping failed ... Transient op failed, timestep too
small", and in other runs "singular matrix: check nodes n.xp.nmpau#di". Each cell alone solved.
A `.nodeset` of the detector's latch nodes made it worse.

**Cause.** Nodes that sit between two off devices at the operating point: the series node of the
reset AND in pll_pfd (up = dn = 0) and, in pll_cp, the node between each leg's code switch and its
up or dn switch when that code bit is 0 and the pulse is off. Only leakage sets them, and the kit's
BSIM-CMG models leave the Jacobian near singular there. Which solver route succeeded changed with
the code and with device sizes (code 0 failed where code 3 solved, and the other way round).

**Fix.** In benches/pfdcp.py, every deck carries `rshunt` (10 GOhm a node: at most 70 pA, 0.14 aC a
reference period on iout, far below the 0.35 fC budget) and a solver route; when the operating point
fails, the same deck is rerun with the next aid of a fixed list (`OP_AIDS`: gminsteps=0, noopiter,
rshunt 1 GOhm), each logged to standard error. The deck is otherwise unchanged, so the transient
and the figures are the same circuit. Runs that showed it: scratch decks at tt on 2026-12-21
(gain0, q0c0, Ae0/Be0 variants); at ff (-40 C) every deck needed the third aid (rshunt 1 GOhm,
gminsteps=0), which solved them all. A design fix (a code-off keeper on the node between the switches)
would also remove it; not done yet.

**Update (drain-switched pump, one process a deck).** The list is now rshunt 10 GOhm with
gminsteps=0, then rshunt 1 GOhm with gminsteps=0, then noopiter and the rest; a failed op reruns the
whole deck (all its points) with the next aid. With the drain-switched pump (note 22) the nodes
between the switches are held by the mirrors, and the final tt and ss runs solved every point with
the first aid; at ff the edge deck (two pumps, two bias cells) failed its op with the first aid and
solved with the second (rshunt 1 GOhm, gminsteps=0), so that deck ran twice.
