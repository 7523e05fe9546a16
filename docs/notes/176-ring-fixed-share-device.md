# 176: review X-1: with slow devices and fast passives no band held 6 GHz

**Seen.** Bench ring at the crossing x_ss_rc (ss devices, 125 C, 0.665 V, R -20 %, C -15 %;
`signoff sim benches/crossings.toml ring --corner x_ss_rc`, commit 31e4942, 2026-12-24 18:37-18:39
UTC): the bench stopped with "the band search fails for 6 GHz". Band 13 ended at 5.946 GHz at vhi and
band 14 began at 6.111 GHz at vlo; K/f at vmid fell to 0.45-0.55 /V (0.68-0.86 at ss, same commit,
18:37-18:40 UTC); the top bands' overlaps were 21, 19, 13 and 11 %; 5.0 GHz had lockable bands but the
search picked none (margin -0.3 %). With bench ring printing its figures when no band holds 6 GHz
(commit 1c44022's bench on the old cell, 19:20-19:24 UTC) the same crossing reads targets_missed 2,
margin_min_pct -0.90 and overlap_min_pct 10.89, and row x1_ring_crossing_targets misses.

**Cause.** The V-to-I's fixed share was 700 Ohm x rfac from vp to vss. At ss it carried about 59 % of
the V-to-I's current (vp 0.188 V over 840 Ohm, 224 of 382 uA at vmid; a DC scratch deck of the V-to-I
alone, 18:40-18:50 UTC). At R -20 % the resistor is 560 Ohm, its share 1.5 times that of ss's own
corner (R +20 %), and the gain against the whole current falls: the DC K/I at vmid read 1.13 /V
against 1.55 at ss. The corners pair slow devices with slow resistors, so the resistor's share had
followed the devices only through that pairing.

**Tried** (`signoff sim ... --out` a folder each, scratch copies of the tree with only pll_vco's
netlist changed; the fixed device's gate from a ratio divider of vdd, so it does not follow rfac):

| fixed share in place of the resistor | ring ss: overlap %, target margin % | x_ss_rc: overlap %, missed | bandtemp ss / ff margin, mV | UTC |
|---|---|---|---|---|
| 700 Ohm x rfac (before) | 30.9, 1.76 | fails (6 GHz) | 42.86 / 55.29 (RUN_CI) | 18:37 |
| slvt 34 fins, gate 0.525 vdd | 47.9, 1.71 | 53.7, 0 | -24.2 (1 miss) / 24.33 | 18:52-18:58 |
| slvt 29 fins, gate 0.55 vdd (kept) | 49.1, 2.74 | 54.9, 0 | 42.7 / 15.98 | 19:00-19:06 |
| slvt 24 fins, gate 0.60 vdd | 47.7, 2.18 | not run | 14.32 / 13.12 | 19:00-19:06 |

The fins were chosen so that the share carries about the resistor's current at tt (DC scratch runs).
At 0.525 vdd the share rose hot at ss more than the resistor's: the ring at band 12 ran 3.4 % faster
hot, and a 4 GHz pick made cold at 0.296 V needed 0.226 V hot. At 0.60 vdd it fell hot at both
processes, and both margins shrank.

**Fix** (cells/pll_vco.sch): MR, 29 fins slvt at 2x min L, drain on vp, gate at 0.55 vdd from RGT
4.5 k and RGB 5.5 k x rfac (64 uA at tt), in place of RMR. The device's current saturates (it no longer
falls with vp as vctrl rises), so the counted gain rises at every corner. Bench ring on the kept cell
(`signoff sim benches/crossings.toml ring --corner tt,ss_cold,ff,ff_hot,x_ss_rc,x_ss_cold_rc -j 6`,
commit 077a01a's cell, 19:13-19:18 UTC):

| figure | tt | ss | ss_cold | ff | ff_hot | x_ss_rc | x_ss_cold_rc |
|---|---|---|---|---|---|---|---|
| overlap_min_pct | 52.8 | 49.1 | 49.4 | 61.5 | 61.7 | 54.9 | 58.3 |
| margin_min_pct | 6.87 | 2.74 | 2.88 | 6.88 | 7.14 | 2.62 | 2.72 |
| f_low_ghz (row <= 4) | 2.298 | 1.554 | 1.446 | 3.588 | 3.442 | 1.924 | 1.806 |
| f_high_ghz (row >= 6) | 9.11 | 7.03 | 7.36 | 11.75 | 10.53 | 7.04 | 7.37 |
| counted K, GHz/V | 4.80-7.37 | 4.82-6.17 | 5.52-7.75 | 5.74-8.45 | 5.00-7.49 | 4.58-6.17 | 5.40-7.58 |
| codes | 4-5 | 5-6 | 4-5 | 3-4 | 4-5 | 5-6 | 4-5 |
| ring_power_mw | 1.912 | 1.158 | 1.082 | 3.161 | 3.122 | 1.175 | 1.269 |

(ss's column is from the 19:00-19:06 run.) Bench model at x_ss_cold_rc (same commit, 19:13-19:18
UTC): bandwidth 11.89-16.83 MHz (the review's run read 7.78 before), phase margin 63.8 deg, relock 26
cycles, rj 1.60 ps, l_ring_1mhz -78.76 dBc/Hz.

**Costs.** The C-3 margin at ff falls from 55.3 to 16.0 mV (met). ff's lowest frequency rises from
3.458 to 3.588 GHz (10.3 % under the row's 4 GHz, 13.6 % before). The pump codes drop to 3-6 as the
counted gain rises, where one code step is 17-25 % of the current.

**Not run here.** The other crossings, the wire = 2 load and every bench but ring, bandtemp and model
(the crossings run and CI).
