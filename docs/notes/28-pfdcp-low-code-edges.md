# 28: steered pump, dead time and overlap at code 0 set by switch feedthrough (open at code 0)

**Failure.** The bench's edge deck (two pumps, phi = 0 and +-1.9 ns) on the steered pump of note 25 at
tt, code 0 (2.5 uA), scratch runs of 2026-12-22: dead time 78.25 ps (pump recovered 63.0, 67.7,
78.2 ps after the later edge; detector's reset released 58.9-60.0 ps) and overlap 17.0 ps. The same
deck at code 3 (10 uA): 66.5 ps and 24.25 ps. The first cut's pump at its code 3 (20 uA) had read
63.75 ps and 32.0 ps (note 21).

**Cause.** At 2.5 uA the 10 % recovery threshold is 0.25 uA, and the 90 % overlap threshold leaves
0.25 uA of slack. The output switches' gates swing 0.7 V on iout's side: with the detector's dn falling
in about 35 ps (0.59 to 0.05 V from 50 to 75 ps after the later edge, phi = -1.9 ns), the dn current at
iout read -1.08, -0.86, -0.85, -0.49, -0.19 uA at 60, 65, 70, 75, 80 ps, while the dn switch's gate
(dnd, 0.30 V at 60 ps) was already below nd (0.30-0.37 V): the current left is the gate's coupling,
which does not scale with the code. Every fin that the pump puts on up and dn also slows the detector's
outputs (reset released 58.9-60.0 ps against 55.6-58.3 ps with the first cut's pump).

**Attempts (same deck, tt, code 0: dead time / overlap).** Half-size dummy switches on iout driven by
the opposite phase: 89.5 / 26.75 ps (worse: their phase is not the switches'). Smaller switches and
drivers: up switch 4 fins, dn switch 2 fins: 72.75 / 22.75 ps, but the sink legs lost 7-10 % at
code 15, vctrl 0.25 V (ss, ff_hot); 4 and 4 fins: 77.75 / 16.0 ps; 4 and 3 fins: 75.75 / 17.75 ps, with
the source legs 9.6 % short at code 15, 0.45 V, ss; 6 and 4 fins: 77.25 / 15.75 ps. Kept: up switch
8 fins, dn switch 3 fins, smaller dn drivers: 74.75 / 15.25 ps at code 0.

**Where it stands.** The bench measures the edges at code_lo, the lowest code that the logic can pick
at each corner (`signoff sim signoff/pll.toml pfdcp --corner X`, 2026-12-22): dead time / overlap
tt 66.5 / 25.75 ps (code 5), ss 87.75 / 35.25 (code 7), ss_cold 74.25 / 29.5 (code 5), ff 52.25 /
20.75 (code 4), ff_hot 59.25 / 25.0 ps (code 6); the first cut's pump at code 3 read 63.75, 89.0, 71.5,
50.25, 60.5 ps and 26.75 ps at ff. The overlap at ff is now under the architecture's 25 ps: the steered
current reaches 90 % at iout only once the output switch carries nine tenths of it against the dump
switch. At ss the pump's recovery after +1.9 ns (87.8 ps) now sets the dead time, 10 ps after the
detector's reset (77.1 ps). A corner whose code_lo is 0 to 2 would read about the code-0 figures above. Ways left: a driver stage that gives the switches sharper edges at
a matched delay (each stage adds to the pump's turn-off and so to the dead time), or switches driven
between narrower levels.
