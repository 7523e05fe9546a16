# 91: spe transients stopped with "timestep too small", an op that failed in one seed, a missing cell

**Failure 1.** To bring a transient of the spe deck (136 BSIM-CMG devices on the 4-bit pump, six
reference cycles, 12.2 ns) under the 2 ps step cap of pfdcp (about 8-15 s of CPU each), the cap was
raised. Scratch decks at tt (2026-12-22, a scratch folder outside the project): with the default reltol (1e-3) every cap
of 6 ps or more ended the run with "Timestep too small ... trouble with node up", at the detector's
enable or at the first reset after the second reference edge (about 2.56 ns), for trap and gear
alike; at 4 and 5 ps the charge was off by +0.006 and -0.015 fC.

**Cause.** Not shown. The failures sit at the reset of the dynamic detector; a tighter Newton
tolerance removes them, which points at a large step accepted on an inexact state before the reset.

**Fix 1.** reltol = 1e-4 with gear and trtol 1 or 2: the steps then follow the edges and the quiet part of
the cycle takes the cap (200 ps). Against trap at a 1 ps cap (the bench's own deck, nominal, codes
0 and 15, vctrl 0.25, 0.35, 0.45 V): zero crossings within 1.6 ps (trtol 1) and 2.3 ps (trtol 2) at
code 0, 0.4 ps at code 15; seed 3 at code 5: 0.3 ps (trtol 2), 1.0 ps (trtol 3); trtol 5 stopped
at the first reset. The bench uses trtol 2, about 1.5 s of CPU a transient.

**Failure 2.** With reltol = 1e-4 operating points failed in some seeds' decks ("source stepping
failed ... Transient op failed, timestep too small; trouble with node up"). tt, seed 3 (4-bit pump
being redesigned, vctrl 0.35 V, code 7): an op-only copy of the deck solved 4 of 12 points with
rshunt 10 GOhm and 12 of 12 with 1 GOhm. ff (-40 C), seed 2: the first run of the bench at ff
(`signoff sim signoff/pll.toml spe --corner ff`, 2026-12-22) failed there with every aid of the first
list, which reran the whole deck (1 GOhm with and without gmin stepping, then a 3 ps cap with gmin
stepping off); ss_cold needed 9 reruns and took 12.4 CPU-minutes. In seed 2's deck at ff, a pmos of
1 fin in pll_pfd's enable inverter at -11.3 mV was enough (bisection over the 136 devices); op-only
copy, 12 ops: 5 solved at 1 GOhm with gmin stepping, 0 without, 12 at reltol 5e-4 (whose transients
then stopped at the edges), 12 with rshunt 100 MOhm.

**Fix 2.** Only the (vctrl, code) groups that failed run again, in a new deck, with the next aid:
rshunt 1 GOhm without gmin stepping, then 100 MOhm, then 100 MOhm with gmin 1e-10, then a 3 ps cap
with the default reltol. The shunt on the pump's pin draws vctrl / rshunt ahead of the current
sensor (0.45 nA at 1 GOhm, 4.5 nA at 100 MOhm: 0.9 and 9 aC a cycle); the bench adds that charge
back. Seed 2 at ff: every group solved with the first two aids, 44 s of CPU for the seed.

**Failure 3.** The first tt run of the bench's ring table stopped at once: "unknown subckt: xd2 ...
pll_div2". benches/ringtune.py's ring deck loads pll_vco with pll_div2 and pll_obuf as in the loop;
the bench's cell list named pll_vco only. **Fix 3.** The spe block in signoff/pll.toml lists
pll_div2 and pll_obuf too.
