# 31 Lock window cut from 124 to 40 devices; a fixed-capacitor delay did not track the overlap

**Why.** The loop bench (pll_core on transistors, about 390 devices) ran over its 25 minutes, and
pll_lockwin held 124 of them: 12 NAND+inverter delay pairs and two static transmission-gate flops.

**New structure (40 devices).** NOR of up and dn (xb) and its inverter (x); x through two copies of
the detector's reset NAND (second input held high) and reset inverter (xd); F1, a TSPC flop clocked
by xb (it rises at the end of every detector pulse), samples xd: a pulse longer than tau_ld has
already passed xd high when it ends (q1b = 0, out). Clocking on the pulse's end means a short pulse
that the delay swallows reads in, and every cycle clocks F1 (the overlap pulse comes every cycle), so
F1's dynamic nodes hold at most one reference period (lvt off current 5.5 nA n, 11.7 nA p a fin at
ff_hot, under 0.1 V of droop in 2 ns). F2, a TSPC flop on ref, retimes the flag; one inverter drives
inwin. The delay loads are two nmos gates of 80 fins (l = 20n) on the NAND outputs.

**Failure met: a fixed capacitor as the delay load.** With 2.7 fF fixed capacitors on three line
nodes (scratch bench runs, a scratch folder outside the project, same bench as committed): margin 58.0 ps at tt, 79.1 at
ss_cold, but 44.1 at ff_hot, where phi = +-50 ps read out (errors = 4). A characterisation deck of
the two-pair line alone (ideal 15 ps input edge) showed why: with fixed capacitors the line's delay
moves 1.53x from ff_hot to ss_cold (79 to 121 ps), while the detector's overlap moves 1.24x (33 to
41 ps); the margin, a difference, moved 1.8x. Loaded with gates instead the line moves 1.16x (80-fin
nmos gate: 103, 108, 119 ps at ff_hot, tt, ss_cold), as the detector's gate-loaded reset nodes do.
With the 80-fin gates (scratch bench runs): margin 62.8 ps at ff_hot and 67.4 ps at ss_cold, errors
0 at both, phi = 0 (in) read in.

**Also met.** A 1 ps maximum step aborted ngspice ("Timestep too small ... time = 3.415e-09") at
phi = +-47.5 ps exactly, at tt, with three different line loads, while 47.4 ps or a 2 ps maximum
step ran; the same deck without the lock window did not abort (3.415 ns is the end of a reference
fall: the same kind of stop as in note 51). The bench now steps at most 2 ps; its final runs below
did not stop, but nothing shows the stop cannot come back at another phase or corner.
Against a 1 ps run of the final design at tt (scratch copy of the bench, bracket 11..161 ps; its
positive side aborted the same way at 48.5 ps) the negative threshold moved about 1 ps: 1 ps step,
in at 62.6 ps and a half level at 64.9 ps; 2 ps step, in at 61.6 ps and out at 63.9 ps.

**Open: half level at the threshold.** That 1 ps run read inwin = 0.436 V half a period after the
edge at |phi| = 64.9 ps: the TSPC flops do not regenerate, so within about a picosecond of the
threshold a partial evaluation can hold a half level on inwin for a cycle. The bench's bisection
decides on vdd/2; the listed points are far from the threshold. A keeper on F2's output (2 devices)
would regenerate it; not added (device budget), for the lead to decide.

**Bench.** One ngspice process a corner: 23 transients of one detector and one window (the ten
phase points plus phi = 0, and a 6-step bisection of the threshold on each sign), about 2 minutes a
corner, against two decks of 10 and 12 parallel pairs at 0.5/1 ps before.

**Final runs** (final files, one at a time, 21:07-21:15 UTC): `signoff sim signoff/pll.toml lockwin
--corner tt`: errors 0, margin 62.7 / 62.8 ps (tau_ld 98.7 ps, overlap 36.0 ps), 2 min 44 s;
`--corner ss_cold --out build/signoff/pll.sim.lockwin_ss_cold`: errors 0, 67.4 / 67.5 ps (tau_ld
108.4, overlap 41.1), 2 min 44 s; `--corner ff_hot --out build/signoff/pll.sim.lockwin_ff_hot`:
errors 0, 62.8 / 62.8 ps (tau_ld 96.0, overlap 33.2), 2 min 28 s.
