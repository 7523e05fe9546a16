# 17: ring range held 3.6 % of margin at ss and 7.1 % at ff with doubled wire loads (the wire study)

**Seen.** Bench ring on the HEAD f4fd355 cell at wire = 2, `signoff sim signoff/pll.toml ring --corner C
--at wire=2 --out build/signoff/ring-head-C-w2-1557` (C = ss, ff, ss_cold; 15:57-16:00 UTC): f_high_ghz
6.2186 at ss (3.6 % over the 6.0 GHz row; the issue asks 10 %, 6.6 GHz), f_low_ghz 3.7155 at ff (7.1 %
under 4.0 GHz; asks 3.6), overlap_min_pct 14.35 at ss, 35.8 at ss_cold, 67.0 at ff; f_high 7.0575 at
ss_cold. The top band at ss runs at K/f 0.73 /V (0.83 in the bottom bands), and its range over
0.25-0.45 V (14.5 %) is barely wider than the step from band 14 (13 %).

**Cause.** The range rows are set by two far ends: band 15 at 0.45 V at ss (125 C, 0.665 V, band
capacitors x 1.15) and band 0 at 0.25 V at ff (-40 C, 0.735 V, capacitors x 0.85). Moving one end with a
plain current scale moves the other by about as much (a header 10 % wider: ss top +3.2 %, ff bottom
+4.2 %), so the bands must spread about 9.5 % wider (6.6 / 3.6 against 6.22 / 3.72), and with a binary
bank a wider spread means a larger top step at ss (note 15), where the overlap was already the least.
Two parts of the top band's load and drive were not the bands' own: the off band switches' drain
capacitance (35 fins a 10.4 fF unit) and the rvt ring n devices, which at ss still set part of the
top bands' falling edge (K/f falls from 0.83 to 0.73 /V from band 0 to band 15).

**Tried.** Scratch runs of four to six ring points a corner at wire = 2 (ss bands 13-15 and ss_cold bands
14-15 at 0.25 and 0.45 V, ff and ff_hot band 0 at 0.25 V, ff band 8 over vlo..vhi; the cell's netlist
written from a dict of sizes, benches/ringtune.py's measure() on the ring bench's deck;
a scratch file outside the project, not kept; 16:02-16:17 UTC; the scratch HEAD point agreed with the bench to
0.04 %), each change alone from HEAD, ss top / ff bottom / ss overlap of bands 14-15 / ff gain of band 8:

| change from HEAD | ss f(15, 0.45 V) GHz | ff f(0, 0.25 V) GHz | ss overlap 14-15 % | ff K band 8 GHz/V |
|---|---|---|---|---|
| none | 6.221 | 3.716 | 14.3 | 7.17 |
| MV 26, MB 14 | 6.293 | 3.614 | 27.3 | 8.43 |
| switches 25 fins a unit (not 35) | 6.346 | 3.748 | 20.2 | 7.34 |
| ring n devices lvt | 6.687 | 3.946 | 21.2 | 7.79 |
| band unit 11.4 fF | 6.219 | 3.523 | 7.8 | 6.98 |
| headers 370 fins | 6.423 | 3.871 | 11.8 | 7.30 |

Combined (lvt ring n and stop switch, unit 12.2-13.2 fF, switches 20-30 fins a unit, MV/MB 20-24/14-16):
the range ends met at many of them, but the whole table (a scratch file outside the project: the ring bench's
table, overlap and model/rule.py's lockable() and search(), no f_max, power or bias runs; 16:17-16:41
UTC, all five corners at wire 1 and 2 for two of them) showed the second limit: at ss the bands'
counted windows vlo..vhi (0.266-0.399 V: 10.6-13 %) are narrower than the top steps (12-13 %), so a
target can fall between two bands. MV 21, MB 15 with lvt, unit 13.2 fF and 22-fin switches gave ss
f_high 6.873 GHz and ff f_low 3.49 at wire = 2, but no band could lock 6 GHz at ss at wire = 2 (band 14
reached 5.999 GHz at vhi, band 15 started at 6.047 at vlo). Headers 324 and 330 fins on the kept sizes
(lower ss) gave ss margins of 1.3-1.9 % but counted K up to 8.29 and 8.45 GHz/V at ff (a higher band
becomes lockable for 6 GHz there); not kept.

**Fix.** Ring n devices and the stop switch lvt (396 fins, 45 nm as before); band unit 13.2 fF (13.2,
26.4, 52.8, 105.6 fF x cfac); band switches 22 fins a unit (22, 44, 88, 176; on-resistance x cap about
2 ps); MV 20 fins and MB 14 (from 22 and 15), which places band 15's counted window at ss around 6 GHz
and widens K/f (ss 0.81-0.99 /V, ss_cold 1.12-1.35). Headers, footers and mirrors unchanged. Bench
ring on the committed cell, `signoff sim signoff/pll.toml ring --corner C [--at wire=2] --out
build/signoff/ring-C-w{1,2}-1641`, 16:41-16:48 UTC:

| figure | tt w1/w2 | ss w1/w2 | ss_cold w1/w2 | ff w1/w2 | ff_hot w1/w2 |
|---|---|---|---|---|---|
| f_low_ghz (row <= 4.0) | 2.278/2.277 | 1.569/1.568 | 1.571/1.570 | 3.358/3.357 | 3.157/3.156 |
| f_high_ghz (row >= 6.0) | 8.712/8.642 | 6.829/6.767 | 7.750/7.674 | 10.762/10.690 | 9.124/9.067 |
| overlap_min_pct (row >= 10) | 43.4/44.6 | 25.7/27.2 | 36.1/37.4 | 62.4/63.2 | 53.9/54.9 |
| counted K, GHz/V | 4.46-6.86 both | 3.76-4.93/3.76-5.11 | 5.29-7.23/5.40-7.23 | 5.31-7.97/5.21-8.13 | 3.61-5.74/3.72-5.74 |
| pump codes | 4-5 | 6-7 | 4-5 | 3-4 | 5-6 |
| margin_min_pct | 4.6/4.2 | 0.77/1.70 | 4.2/4.8 | 7.2/7.1 | 5.6/5.3 |
| ring_power_mw at 6 GHz | 1.825/1.837 | 1.042/1.057 | 1.159/1.173 | 2.906/2.915 | 2.681/2.693 |
| f_max_ghz (top band at vdd) | 9.436/9.360 | 7.259/7.193 | 8.369/8.288 | 11.879/11.800 | 9.911/9.850 |

At wire = 2: ss f_high 6.767 GHz (12.8 % over 6.0), ss_cold 7.674; ff f_low 3.357 (16.1 % under 4.0),
ff_hot 3.156. Every target 4, 5, 6 GHz is lockable at every corner and wire (targets_missed 0). Costs:
the counted gain reaches 8.13 GHz/V at ff (wire 2; 7.65 before), over the datasheet's 3-8 budget,
inside the rule's codes (3-7, none clipped); ss's 6 GHz pick sits at vctrl 0.275 V (wire 1), 0.77 %
inside band 15's counted window (band-target-margin, signoff/pending: ss_cold 0.5 % before); ring power
at tt +12 % (1.83 mW against 1.63); f_max 10 % higher at ss_cold (8.37 GHz) and 6 % at ff (11.88 GHz).

Other benches on this cell (wire = 1, `signoff sim signoff/pll.toml BENCH --corner C --out
build/signoff/BENCH-C-w1-1648`, 16:48-16:55 UTC): divider at ss_cold div_errors 0, first_edge_errors 0
(f_ring_max 8.3716 GHz, 10 % above HEAD's 7.63, note 44's watch; its log: the first fdiv rise
N periods + 89.6 ps after the first edge, at a ring period of 119.5 ps); divider at ff div_errors 0, fdiv_high_fmax_ps 333.7 (344.6 before,
fdiv-high-fmax in signoff/pending) at f_ring_max 11.881 GHz; power at tt power_mw 1.9854 (row <= 12).
Bench model at wire = 1 (`--out build/signoff/model-C-w1-1659`, 16:59-17:06 UTC), every row met:
ff bw 11.18-15.72 MHz, pm 63.45 deg, rj 1.25 ps, local K 5.56-8.65 GHz/V; ff_hot bw 11.34-14.95 MHz,
pm 63.55 deg, local K 3.49-5.98 GHz/V (2.89 before: kvco-local-ff-hot in signoff/pending); ss bw
11.92-12.29 MHz, pm 66.20 deg, rj 2.03 ps. At wire = 2 (`--at wire=2 --out
build/signoff/model-C-w2-1707`, 17:07-17:14 UTC), every row met: ff bw 10.99-16.02 MHz, pm 63.26 deg;
ff_hot 11.14-14.78 MHz, 63.36 deg; ss 11.80-12.62 MHz, 65.96 deg. tt and ss_cold at wire = 1
(`--out build/signoff/model-C-w1-1716`, 17:16-17:24 UTC), every row met: tt bw 11.76-15.70 MHz, pm
65.63 deg; ss_cold 12.29-14.58 MHz, 65.10 deg. C-3 in note 18.

**Not run.** Benches loop, spe, pfdcp, spur and noise on this cell; model at tt and ss_cold at wire = 2; divider and power at wire = 2; bandtemp at ff at wire = 2; ring at other rfac/cfac than the corners'.
