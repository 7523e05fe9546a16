# 34: pfdcp bench time, a third asked for, a sixth to a fifth cut with the same figures (partly fixed)

**Seen.** `signoff sim signoff/pll.toml pfdcp --corner tt -j 1 --out build/signoff/pfdspeed-tt-base` and
the same at ss (2026-12-22, 16:55-17:01 UTC, both at once on the shared machine, `/usr/bin/time -v`):
359.7 and 354.4 CPU-s. At tt: ring table 61 s wall (48 points, 2 runs), code 5 deck 128 s (15 transients),
code 6 deck 127 s (13), edge deck 44 s (3). The issue asks for a cut of a third with every figure the same.

**Cause.** The cost is transients times steps times devices (note 24). A scratch copy of the code 5 deck
at tt (`ngspice -b t.sp`, build/scratch/op, 17:03 UTC): matrix load 13.7 s of 15.0 s for two 13 ns
transients, the operating point 0.1 s, so reusing an operating point saves nothing. What can go without
moving a figure is whole transients and the part of a run after what is read of it:
- above 1.9 ns a DR-2 probe enters no gain figure, and both signs of the failing magnitude had run
  although one failing sign decides it (at tt and ss every failing magnitude failed at both signs);
- linear_max_ns is the lesser of the two codes', yet the second code probed the step above the first
  code's answer (two transients a corner at tt and ss that could only raise its own, unused, value);
- the first code's halving started at 1.94 ns while the answers lie at 1.95-1.96 ns;
- a charge point ran to 13.0 ns where what is read ends at 12.82 ns (the window's last input edge plus
  count_edges()'s 300 ps), and the edge points at phi = 0 and -1.9 ns ran to 9.0 ns where what is read
  ends at 7.1 and 8.1 ns.

**Fix.** benches/pfdcp.py, all in the deck's own order of probes and its stop times:
1. Above 1.9 ns, -m runs only when +m passed; the analysis checks that -m ran exactly then.
2. The second code, above 1.9 ns, probes nothing above the first code's answer (it walks down from it as
   before); below 1.9 ns, where the probes enter gain_err_pct, its search is unchanged.
3. The edge deck runs first; the first code's first probe above 1.9 ns is the largest magnitude that leaves
   K_GUESS = 2/3 dead times (dead_ps) before the next leading edge, then its neighbour, then halving.
   At tt (dead 52 ps) the first failing probe left 30 ps, the last passing one 40 ps; at ss (67.5 ps) 40
   and 50 ps: 0.58-0.59 and 0.74-0.77 dead times. The guess orders the probes only; under the search's
   own assumption (every magnitude below the first failing one passes) the answer is the same.
4. Each point stops once what is read of it has happened (point_stop(); EDGE_STOP). The data of the
   shortened runs equal the full runs' row by row, bit for bit, up to the last step before the new stop
   (tt: every gain point of codes 5 and 6 compared, and e0, em, ep; base against pfdspeed-tt-v2).

Result (same commands, --out build/signoff/pfdspeed-C-v2, 17:16-17:22 UTC, tt and ss at once): every
figure the same as the base, every log line that the two runs share identical (Q of each point to four
digits, slopes, edge times), the charges the decks print equal to all ten digits. Transients a corner
31 -> 26 (gain 28 -> 23), accepted time points of the gain decks -19 % (tt 129763 -> 105262, ss
120278 -> 97628), of the edge deck -11 %; the ring table is as it was. CPU-s (`/usr/bin/time -v`, user):
the shared machine moves the same work a lot (ring_1 at ss took 43-68 s wall in three runs), so base and
change also ran side by side from a copy of HEAD (build/scratch/basetree): tt 389.3 -> 321.4 (-17 %,
17:24-17:31 UTC), ss 401.0 -> 321.8 (-20 %, 17:31-17:38 UTC). Run apart: tt 359.7 -> 314.2, ss
354.4 -> 325.6. Figures of all runs, tt: gain_err_pct 2.434, linear_max_ns 1.96, dead_ps 52.00,
reset_ps 28.25, q0_fc 0.0654, q0_lo_fc 0.0644, codes 5/6; ss: 2.199, 1.95, 67.50, 35.75, 0.0404, 0.0404,
codes 7/9.

**Risk.** K_GUESS is fitted on two corners of today's cells. Where it misses, the first code spends
up to two probes more than halving would; the answer changes only where the search's assumption fails
(a magnitude passing above one that fails), which the halving order assumed as well.

**Not reached.** A third. The ring table (61-74 s a corner, ringtune.py and model/rule.py, not this
bench's file) is untouched: lockable() reads vlo and vhi of all 16 bands for three moduli; with the bands
monotone in frequency (the logic's own band search assumes it) the lockable bands are a run of adjacent
bands per modulus, and about 20 of those 32 points would decide the same codes (an estimate, not run).
Tried and not taken: a 10 ps maximum step in the gain deck (`ngspice -b t3.sp`, build/scratch/op, tt, code
5, 17:05 UTC): 25-29 % fewer time points a transient, but Q at +20 ps moved +0.08 %, Q at 0 +0.05 %
(q0 0.02941 -> 0.02942 fC) and at +1.9 ns 2e-5: the figures would move in their last digits, and note 26
shows the step moving the gain at +-20 ps by points at low codes; that is not "provably the same".
Not run: ss_cold, ff, ff_hot, and any corner at wire = 2.
