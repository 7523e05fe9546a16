# 138: with junctions the ring at ss no longer reaches 6 GHz (the junction rework)

**Seen.** Bench ring at ss on the cells of note 136 (ring devices at 45 nm, 13.2 fF band unit;
`signoff sim signoff/pll.toml ring --corner ss`, 2026-12-23 10:46-10:48 UTC): band 15 covers
5.40-5.88 GHz over vlo..vhi and reads 6.13 GHz at 0.45 V, so no band can lock 6 GHz and the bench
fails. The other corners (scratch clones of the same commit, same bench, 11:49-11:52 UTC): f_high 6.51
GHz at ss_cold, f_low 3.31 GHz at ff and 3.32 at ff_hot, every target lockable.

**Cause.** A ring node carries 926 drain fins (MP 530, MN 396): about 12.5 fF of junction, a fixed
load that was absent before and that no band switch removes. The top band, where the bank's
capacitors hang off open switches, is set by the ring's own load, so it lost about 15 % at ss; the
bottom band, whose load is mostly the bank, lost little (ff's band 0 at 0.25 V 3.31 GHz against 3.36).

**Tried.** Scratch clones of the commit with only pll_vco.sch changed, bench ring at each corner
(`signoff sim signoff/pll.toml ring --corner C [--at wire=2] --out build/signoff/ring-C-wW`, one run
a corner, 11:58-12:16 UTC), ring devices MP, MN and the stop switch ME1 at one length:

| variant | ss f_high GHz | ff f_low | ff_hot f_low | ss margin % | ff counted K GHz/V |
|---|---|---|---|---|---|
| 45 nm, 13.2 fF (as before) | fails (6.13) | 3.315 | 3.318 | - | 7.49 |
| 38 nm, 13.2 fF | 6.840 | - | 3.560 | 0.18 | - |
| 36 nm, 13.2 fF | 7.068 | 3.588 | 3.635 | 0.92 | 8.61 |
| 30 nm, 13.2 fF | 7.834 | 3.797 | - | 1.30 | 8.45 |
| 36 nm, 14 fF | 7.066 | 3.458 | 3.510 | 1.76 | 8.45 |

A shorter ring device lowers its gate capacitance and raises its current, so both ends of the range
move up: 36 nm lifts ss's top band 15 % and ff's bottom band 8 %. The larger band unit pulls the bottom
bands down and leaves the top band, whose capacitors hang off open switches, where it was.

**Fix.** MP, MN and ME1 at 36 nm (fins unchanged), band unit 14 fF (14, 28, 56, 112 fF x cfac). Bench
ring on the kept cell, in a scratch clone outside the project, 12:08-12:16 UTC:

| figure | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| f_low_ghz (row <= 4.0), wire 1 | 2.356 | 1.676 | 1.550 | 3.458 | 3.510 |
| f_high_ghz (row >= 6.0), wire 1 | 9.009 | 7.066 | 7.374 | 11.349 | 10.408 |
| f_high / f_low at wire 2 | - | 7.009 / 1.675 | 7.311 / 1.549 | - | 10.345 / 3.509 |
| overlap_min_pct, wire 1 | 44.1 | 30.9 | 35.1 | 59.7 | 55.0 |
| margin_min_pct, wire 1 (wire 2) | 5.7 | 1.76 (1.18) | 1.78 (1.13) | 9.2 | 5.8 (5.7) |
| counted K, GHz/V | 4.24-6.19 | 3.52-4.23 | 4.23-5.64 | 5.42-8.45 | 4.25-6.54 |
| ring_power_mw at 6 GHz | 1.863 | 1.305 | 1.257 | 2.887 | 3.052 |
| f_max_ghz (top band at vdd) | 10.77 | 7.91 | 8.98 | 14.46 | 12.09 |

The range rows keep 17.8 % (ss, 7.07 GHz over 6.0) and 12.3 % (ff_hot, 3.51 under 4.0) at wire = 1 and
16.8 % and 12.3 % at wire = 2 (ff at wire = 2 not run; its wire = 1 figure is 3.46). Every target 4, 5,
6 GHz is lockable at every corner and both wire loads; 6 GHz locks at ss on band 14 with 1.8 % margin
(1.2 % at wire = 2) and at ss_cold on band 14 with 1.8 % (1.1 %). Bench divider at ff on the 36 nm,
13.2 fF cell (12:04-12:06 UTC): div2_speed_ratio 1.5 at a fastest ring of 14.47 GHz (row >= 1.15),
fdiv_high_fmax_ps 273.4 (fdiv-high-fmax in signoff/pending).

**Costs.** Counted K at ff reaches 8.45 GHz/V (7.97 in RUN_CI of f36149b; kvco-budget-ff in
signoff/pending); f_max 14.46 GHz at ff (13.73 before), which the divide-by-two still divides at
1.5 times.

**Not run.** ff at wire = 2; tt at wire = 2; ring lengths between 36 and 38 nm; other band units.
