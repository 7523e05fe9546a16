# 74: random jitter of the resized ring: 1.31 ps at ss, 1.37 ps at tt

**Runs.** `signoff sim signoff/pll.toml noise --corner ss`, 03:45-03:49 UTC, and `--corner tt`,
03:49-03:52 UTC, 2026-12-22, on the final pll_vco of the ring's design copy (outside the project, 03:44
UTC; build/cells/pll_vco.spice of 03:41 UTC, md5 8f1058f6..., unchanged during both runs; a copy is at
a scratch file outside the project). Runs in build/signoff/pll.sim.noise/spec/noise/{ss,tt}; the plot
docs/plots/phase_noise.png is the ss run (`python3 model/noise.py plot RUN/noise.json PNG`).
CPU time: ss 218 s for the whole bench, of it budget() 91 s and the band search 126 s; tt 192 s
(budget() 100 s).

**Operating points** (the logic's band search on ringtune.table(), vctrl by secant, I_cp from the rule):

| corner | band | vctrl (V) | counted K (GHz/V) | code | I_cp (uA) | R, C1, C2 | f_c (MHz) |
|---|---|---|---|---|---|---|---|
| ss | 15 | 0.3686 | 4.23 | 9 | 25.0 | 8.4 k, 13.8 p, 0.657 p | 10.8 |
| tt | 13 | 0.3203 | 5.86 | 6 | 17.5 | 7.0 k, 12.0 p, 0.571 p | 9.1 |

**Figures** (rms, 10 kHz to 250 MHz at 6 GHz; sum of squares):

| source | ss (ps) | tt (ps) | budget (ps) | how |
|---|---|---|---|---|
| total | 1.31 | 1.37 | 2.3 (limit 5) | |
| ring | 1.14 | 1.15 | 1.5 | impulse sensitivity and .noise, through 1 / (1 + G) |
| filter R | 0.56 | 0.68 | 1.2 | 4kTR at the corner's temperature, R x rfac |
| pump | 0.32 | 0.31 | 1.0 | estimate (model/noise.py ESTIMATES) |
| pfd and dividers | 0.05 | 0.04 | 0.5 | estimate |
| bias | 0.01 | 0.01 | 0.5 | estimate |

**The ring.** C_node 47 fF at ss, 73 fF at tt (q_max 31.4 and 50.9 fC); Gamma_rms 0.68-0.71 at ss,
0.79-0.83 at tt; the kicks' line misfit 0.02 fs against shifts of up to 640-710 fs. Open loop at 1 MHz:
white -83.5 dBc/Hz at ss and -84.2 at tt (the first cut's was -68.0 at ss, note 70), flicker -87.0 and
-84.6 dBc/Hz, 1/f^3 corner 447 kHz at ss and 899 kHz at tt. Flicker by device at ss: NMB (the
fixed-current device, slvt, gate at vdd) 42 %, NMPD 18 %, NMND 15 %, NMV 11 %, NMPM 8 %; at tt NMB takes
58 %. White: spread over the mirrors (NMPM, NMND 9 % each at ss, 12 % at tt) and the ring's footers and
headers (6-8 % each). Gate-leakage generators left out (note 72): 1e-6 of the white noise at most.

**Check of the flicker path** (as in note 70). NMV alone at its ss operating point (22 fins, vgs
0.3686 V, vds 0.182 V) has 4.72e-6 V/sqrt(Hz) of gate-referred flicker at 1 Hz: with the counted K of
4.23 GHz/V a frequency noise of 4.0e8 Hz^2/Hz at 1 Hz; the impulse sensitivity route gives NMV 4.2e8.

**Earlier versions of the cell** (same bench): the redesign of 03:07 UTC (NMV 19 fins) gave 1.40 ps at
ss (ring 1.25) and 1.43 ps at tt (ring 1.22), 03:08-03:14 UTC; the version of 03:16 UTC gave 1.28 ps at
ss_cold (ring 1.08), 03:17-03:20 UTC. Neither is the final cell.

**Reading.** The ring meets its 1.5 ps share at ss and tt, and the total meets the 5 ps row with 3.6 ps
to spare at both: R-3's jitter part is closed on this cell at these two corners. The other three
corners of the row are run by the model bench, which calls budget() at every corner. The largest single
source left is NMB's flicker: a longer NMB is where the ring would gain next. The pump, detector,
divider and bias shares stand on estimates until the model bench passes its measured figures
(budget()'s keywords).
