# 68: review case C-3, third attempt: a V-to-I whose current and gain hold between -40 and 125 C

**Seen.** RUN_CI (build/signoff/pll/spec/bandtemp/ of that run's clone) on the note 17 ring: c3_misses 1 at ss
(-50 mV, a bound), 3 at ff (-127.3 mV); every target picked at -40 C at ff needs 0.53-0.58 V at 125 C.

**Analysis (it decided the attempt).** s is the shift of the lock vctrl at one band and frequency between
the ends; W the window of lock vctrl that the search can leave (one band step in volts at vmid). From
RUN_CI's bandtemp logs (s = the needed vctrl at the holding end less the pick's vctrl by the table) and
RUN_CI's ring tables at ss, ss_cold, ff, ff_hot (W; a scratch script, a scratch file outside the project, not kept):

| corner | s, picked hot, held cold (mV) | s, picked cold, held hot (mV) | W at the target bands (mV) | 2 s + W (mV) |
|---|---|---|---|---|
| ss (bands 11-15; W of 11-14) | 32, 42, over 75 (a bound) | 32, 44, 86 | 145-168 hot, 102-142 cold | 210-314 |
| ff (bands 0-10) | 67, 79, 88 | 153, 154, 196 | 48-81 hot, 30-51 cold | 244-329 |

Two things make 2 s + W <= 0.2 V stricter. (1) vmid = 0.5 vdd is not the window's centre (ss 0.3325 V,
ff 0.3675 V), and the ring was faster cold at both corners, so the short side is the one each shift
moves towards: a pick hot at ss must fall (82.5 mV of room), a pick cold at ff must rise (82.5 mV):
W/2 + s <= 82.5 mV there, i.e. s <= 0-10 mV hot to cold at ss's top bands (W/2 72-84 mV) and s <= 57-67
mV cold to hot at ff. (2) s is not one number: the counted gain is lower hot (hot/cold 0.63 at ff), so a
pick made cold at v_c lands hot at v0 + k (v_c - v0), k = K_cold/K_hot, v0 the vctrl where the two ends
run equal; a pick made hot shrinks towards v0. Picks cold fill W_cold, so the general case needs
k W_cold <= 0.2 V with v0 placed inside, and v0 near vmid. What s must become: at ff about a third (under
60 mV cold to hot), at ss zero or negative hot to cold at the low end of the window (cold no faster than
hot there) and k near 1. The shift was two things of the V-to-I: its fixed share (slvt, gate at vdd)
carries 15 % less current at 125 C, and the slvt vctrl device, near its zero-temperature-coefficient
bias (0.37-0.39 V), gains gm/I cold (DC scratch runs of the V-to-I alone, a scratch folder outside the project, not kept).

**Tried** (scratch: each variant's pll_vco through benches/bandtemp.py and ring.py with SIGNOFF_* set by
a scratch file outside the project, netlists in a scratch folder outside the project, ss and ff, wire = 1, 21:37-22:29 UTC; not kept):

| V-to-I (MV slvt, second vctrl device, MB slvt at vdd, R vp to vss x rfac) | bandtemp ss: misses, margin | ff | note |
|---|---|---|---|
| 20, -, 8, 1.5 k | 1, -27.4 mV | 2, -6.4 | band 15 picked hot at 0.266 V |
| 20, -, 2, 700 | 1 (search fails, 6 GHz) | 0, +11.1 | k 1.8; ss hot K/f too low to bridge bands 14-15 |
| 22, -, 2, 650 | 0, +35.0 | 2, -48.7 | k 1.85: cold picks above vmid spread hot |
| 12, rvt 24, 8, 1 k | 0, +44.1 | 1, -9.0 | rvt lowers k to 1.5 |
| 12, rvt 24, 6, 900 | 0, +61.2 | 0, +39.8 | counted K 9.09 GHz/V at ff |
| 12, rvt 24, 6, 800 | 0, +35.8 | 1, -6.8 | |
| 16, sram 60, 6, 1 k | 0, +57.9 | 0, +41.3 | ss 6 GHz 0.65 % inside band 14 (a gap at wire = 2); K 9.09 at ff |
| 16, sram 60, 4, 700 (kept) | 0, +33.8 | 0, +13.0 | below |

A resistor from vp gives a fixed share that rises hot (vp = vdd less the p diode's Vsg, 10 % higher at
125 C); it alone cut the offset but left k at 1.6-1.85. The sram device on vctrl sits under threshold over
0.25-0.45 V: its current and gain rise hot, so the hot end gets back the gain that MV loses, and in the DC
runs the ratio of the two ends no longer grows with vctrl at ff (rvt: it still grew).

**Fix** (cells/pll_vco.sch): MV 16 fins slvt (20 before), MV2 60 fins sram on vctrl (new), MB 4 fins (14),
RMR 700 x rfac from vp to vss (new); everything else unchanged. Runs on the committed cell, `signoff sim
signoff/pll.toml BENCH --corner C [--at wire=2] --out build/signoff/c3-BENCH-C-wN`, 22:29-22:42 UTC:

| figure | ss w1 / w2 | ff w1 / w2 | before (RUN_CI, w1) |
|---|---|---|---|
| c3_misses | 0 / 0 | 0 / 0 | 1 (ss), 3 (ff) |
| c3_vmargin_mv | 33.82 / 43.57 | 13.03 / 11.68 | -50 (ss, a bound), -127.3 (ff) |
| kvco_ratio (held gain / code's), w1 / w2 | 0.727-1.375 both | 0.729-1.368 / 0.735-1.389 | 0.68-1.57 (ss), 0.63-1.57 (ff) |
| ring at vmid, -40 C against 125 C (bands 0-15) | -3.8 to +4.0 % | +2.7 to +8.2 % (bands 0-10: 2.7-4.8) | ss +2.4 to +9.6 %, ff +10.5 to +15.3 % |

s now (bandtemp w1 logs): ss 20-37 mV, and a pick made hot moves up when held cold; ff 23-37 mV hot to
cold, 25-44 mV cold to hot. Ring bench: range_low/high with margin (ff f_low 3.409 / 3.408 GHz at wire 1
/ 2, under 3.6; ss f_high 7.182 / 7.117, over 6.6), overlap_min_pct ss 23.7 / 25.5, ss_cold 32.0, ff 61.0 /
61.8, tt 42.3, ff_hot 54.3; counted K 3.29-4.23 GHz/V (ss), 4.46-5.82 (ss_cold), 4.13-5.86 (tt), 3.83-6.06
(ff_hot), 5.21-7.97 (ff; 7.97 before); codes 3-9 (3-7 before); margin_min_pct ss 1.12 / 1.75 (0.77 / 1.70
before), ss_cold 3.82, ff 7.08, tt 4.76, ff_hot 6.45; ring_power_mw tt 1.814 (1.825 before), ss 1.228,
ff 2.900; f_max_ghz ss_cold 9.34 (8.37 before), ff 13.73 (11.88), tt 10.62 (9.44): at vctrl = vdd the
sram device is fully on.

Beyond the three targets, on the same ring tables (table interpolation, not transistors; a scratch file outside the project):
for 301 targets from 3.6 to 6.6 GHz both ways, ff misses none (least 1.5 mV; 278 misses before); ss
misses 32 (least -30.4 mV; 110 before, least -90.5), and at ss the search finds no band for 28 more picks
(1 before), targets between two bands' counted windows at 125 C (4.36-4.37, 4.88-4.92, 5.48-5.57,
6.17-6.26 GHz): the counted window at ss is narrower (K/f 0.67-0.95 /V against 0.81-0.99), so
band-target-margin is thinner away from 4, 5, 6 GHz. By the analysis C-3 at ss for any target stays out of
reach with a binary bank: ss_cold's W at bands 11-14 (146-203 mV now) times k (1.37) is over 0.2 V.

Other benches on this cell (wire = 1, same command form, 22:42-22:52 UTC): divider at ff div_errors 0,
first_edge_errors 0, div2_speed_ratio 1.5, fdiv_high_fmax_ps 288.3 at f_ring_max 13.733 GHz (333.7 at 11.88
before: fdiv-high-fmax in signoff/pending grows worse); divider at ss_cold the same zeros, 1.5, 422.7 ps at
9.346 GHz. Model, every row met: ss bw 10.51-16.23 MHz (11.92-12.29 before), pm 64.20 deg, relock 26
cycles, rj 1.56 ps, local K 2.84-4.98 GHz/V; ff bw 8.76-18.71 MHz (11.18-15.72 before), pm 60.84 deg
(63.45), rj 1.19 ps, local K 4.56-10.12 GHz/V (5.56-8.65). The cost: MV2 bends the tuning curve upward
(ff band 0: 4.3 GHz/V from vlo to vmid, 6.1 from vmid to vhi), so the gain near lock moves more with
where the band locks than the counted gain says, and the bandwidth spread at ff widens; bandwidth_low at
ff keeps 9 % (8.76 against 8 MHz). Model at ff_hot, ss_cold, tt (22:54-23:05 UTC), every row met: ff_hot
bw 9.96-18.11 MHz (11.34-14.95 before), pm 62.37 deg, local K 2.94-6.89 GHz/V; ss_cold 11.58-13.94 MHz
(12.29-14.58), pm 65.42 deg; tt 9.18-15.74 MHz (11.76-15.70), pm 65.61 deg, rj 1.37 ps.

**Not run.** Benches loop, spe, spur, pfdcp, power (the ring's power at tt is 1.814 mW by bench ring),
lockwin; the noise of RMR (thermal) and MV2 (flicker, 2x min L) is only in bench model's rj above; model
and divider at wire = 2; divider at tt, ss, ff_hot; bandtemp has no other corners; ring at other
rfac/cfac than the corners'. The ff margin (13.0 mV, 11.7 at wire = 2) rests on where 6 GHz falls in band 8
at -40 C (0.393 V, 25 mV above vmid): a small shift of the bands at ff can move it.
