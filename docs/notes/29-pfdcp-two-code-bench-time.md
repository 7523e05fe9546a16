# 29: pfdcp at two codes, bench time over the 6 CPU-minutes asked for (partly fixed)

**Failure.** The first version of the two-code bench (`signoff sim signoff/pll.toml pfdcp --corner tt`,
2026-12-22, codes 5 and 6): 6 min 40 s of CPU. The first cut, at one code, had taken about 17
CPU-minutes a corner (note 24).

**Cause.** Cost is steps times devices. The steered pump has 80 devices (the first cut's had about 35),
so a 13 ns charge point at tt costs about 8 s even at the 5 ps step of note 26, and each code needs its
charge points at 0.35 V, the DR-2 points and the charge at phase 0 at 0.25 and 0.45 V. The ring's
table (ringtune.table(), 16 bands x 5 voltages, which the bench needs for code_range()) costs 1.5
CPU-minutes by itself at tt.

**Fix.** Charge points only where the curve is not smooth: phi = 0, +-20, +-500 ps and +-1.9 ns (the
mid-range slope from five points; +-100 ps sat within 0.1 % of it at code 0, tt). The DR-2 grid
(+-1.80 .. +-1.98 ns, 10 ps) is searched by halving inside the deck's .control loop, where it decides
linear_max_ns (three magnitudes, six transients at the first code), and the second code starts at the
first code's answer and the step above it (two magnitudes). The edge deck runs at 2 ps (note 26).
Result, the same command at tt: 5 min 34 s of CPU (ring table about 90 s, code 5 deck 110 s, code 6
deck 94 s, edge deck 41 s).

**Still open.** The other corners (same command, same day): ss 6.0, ss_cold 6.7, ff 6.3, ff_hot 5.0
CPU-minutes. Left: the ring table (ringtune.py, not this bench's file), a
first DR-2 probe at the magnitude the corner's first code is likely to hold, or fewer devices in the
pump (its en logic, a nand and an inverter a leg, is 26 of the 80).
