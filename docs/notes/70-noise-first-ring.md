# 70: random jitter of the first-cut ring at ss: 6.96 ps against 5

**Run.** `python3 model/noise.py bench` at ss (0.665 V, 125 C, rfac 1.2, cfac 1.15, wire 1), 02:25 UTC
on 2026-12-22, on a copy of build/cells/pll_vco.spice taken at 02:08 UTC: the first-cut ring of git
HEAD 5a65b3d (cells/pll_vco.sch then unmodified), with pll_div2 and pll_obuf of the tree. The ring was
being resized in the tree during the run, so the copy ran through the bench's own decks under
a scratch folder outside the project, with a header equal to the one that `signoff sim signoff/pll.toml noise
--corner ss` writes (build/signoff/pll.sim.noise/spec/noise/ss/header.spice; it differs only by
`.option seed=1`). CPU time 123 s (30 s of it the band search and vctrl). A rerun at 04:00 UTC with
the bench as it now stands (band search on ringtune.table(), kicks of 2 %, notes 71 and 73;
a scratch folder outside the project) gave the same figures to 0.1 %: 6.96 ps, ring 6.86 ps.

**Operating point.** Band 15, vctrl 0.3347 V (6.0012 GHz in the kicked deck), K 8.26 GHz/V, dcount 47,
pump code 4, I_cp 12.5 uA; R 8.4 kOhm, C1 13.8 pF, C2 0.657 pF; open-loop crossover 10.4 MHz.

**Figure.** rj = 6.96 ps rms, 10 kHz to 250 MHz at 6 GHz. Shares (sum of squares):

| source | rj (ps) | budget (ps) | how |
|---|---|---|---|
| ring | 6.86 | 1.5 | impulse sensitivity and .noise, through 1 / (1 + G) |
| filter R | 1.10 | 1.2 | 4kTR at 125 C, R x 1.2 |
| pump | 0.45 | 1.0 | estimate: 4 x 4kT gm, gm/I = 12, 60 ps on a cycle |
| pfd and dividers | 0.05 | 0.5 | estimate: sqrt(kT/C)/slew, 1 fF, 10 ps edges, 2 x 12 gates |
| bias | 0.02 | 0.5 | estimate: reference current noise through 5 % up/dn mismatch |

**The ring.** C_node 1.3-1.7 fF (q_max 0.95 fC); 48 kicks of 0.0095 fC (1 % of q_max; the bench now
kicks with 2 %); Gamma_rms 0.93-1.00 on the three nodes, Gamma_dc -0.003 to 0.06; with kicks three
times as large (a second run, 02:30 UTC) Gamma_rms moves by 0.05 % at most: the kicks are in the linear
regime. Open loop, L(1 MHz) = -66.7 dBc/Hz: white -68.0 dBc/Hz at 1 MHz
(review R-3's ideal ring at 0.06 mW: -76 dBc/Hz), flicker -72.7 dBc/Hz at 1 MHz, 1/f^3 corner 335 kHz.
Flicker by device: NMB (the fixed-current device) 33 %, NMPD 22 %, NMND 12 %, NMV 12 %, NMPM 7 %: the
V-to-I and its mirrors, as R-3 expects. White: spread over the ring's header and footer devices
(NMF3 10 %, NMF2 9 %, NMH1-3 about 7.5 % each) and NMPD 8 %.

**Check of the flicker path.** NMV's gate is vctrl, so its flicker is a noise on vctrl: alone at its
operating point (vgs 0.3347 V, vds 0.229 V, ss, 125 C) its gate-referred flicker is 1.23e-5 V/sqrt(Hz)
at 1 Hz, which with K = 8.26 GHz/V gives a frequency noise of 1.03e10 Hz^2/Hz at 1 Hz; the impulse
sensitivity route gives NMV 1.26e10 (0.9 dB more; that route takes each device's flicker as one sign
over the cycle, an upper bound).

**Reading.** The ring alone is 4.6 times its 1.5 ps share and takes the row over its 5 ps limit at ss:
R-3 stands. The figure is the closed loop's: the ring's noise is suppressed below the 10 MHz crossover
and dominates from 1 to 30 MHz. The resized ring (about 1.5-2 mW) is run in note 74.
