# 43: pll_div456 from 74 to 66 devices (output flop instead of arm flop and NAND)

**Seen.** The whole transistor loop runs over its 25-minute budget; every device costs time at every step.
The first `pll_div456` had 74 devices: a three-bit counter (s1' = (!s2 + nsel1 s1)(!s3 + nor01), s2' = s1,
s3' = s2, reset 000), an arm flop that masked the counter's first pulse (DR-6), the NAND fdiv = q1 and armed,
a state inverter after each of the four flops, and a reset foot in every stage 3.

**Why 50 is out of reach in this form.** DR-6 asks for the first fdiv rise after M + 1 d2 edges (M = N/2), one
more than the period. With fdiv a function of the state (no clock in the output path, so no glitch), the
states passed before the first rise are all low: M + 1 of them, of which at most M - h are in the cycle (h =
high states a period). The reset tail is then h + 1 states and the total M + h + 1: 9 for /6 with h = 2
(fdiv high >= 400 ps at 6 GHz needs two d2 periods of 333 ps). Three flops hold 8, so four flops are needed
(checked by exhaustive search over three-bit shift counters and four-bit machines with small gates). Four
TSPC flops with reset cost 4 x 7 = 28 before any logic; /4, /5, /6 with the tail, self-correction and the
decode need about 9 gate literals (2 devices each in a static stage 1) and three inverters.

**Fix.** Same counter, reset now to s = 010, a state outside every cycle whose successor 001 is the
successor of 011, the state that the output flop decodes: o' = !s1 s3 (s2 + o), fdiv = o. From reset the
counter passes 010, 001, ... and reaches 011 after M edges, so fdiv rises at d2 edge M (N ring cycles after
the ring's first edge); o holds for the next edge at 001 and falls at the one after: high two d2 periods in
every mode. The flops' raw outputs alternate polarity along the shift chain (y1 = !s1, y2 = s2, y3 = !s3, yo
= !o), so that every flop resets high with one pmos and flops 2 and 3 need no inverter in front; the reset
foot of each stage 3 is gone (pll_div2 holds d2 low while rst_n is low, so the clocked foot is off then).
fdiv = !yo through one inverter skewed low (3 p, 4 n fins) against the dip of a held-high yo. The logic was
checked in Python from all 16 states for nsel 0..3 (nsel 3 acts as /6) before it was drawn.

**Runs.** Scratch decks from every one of the 16 states (.ic on y1, y2, y3, yo), ideal d2 at 3 GHz (6 GHz
ring), tt (a scratch file outside the project, not kept): every state settles to /6 (nsel 2) and /5 (nsel 1), fdiv high
647 ps, fdiv at most 5.4 mV while low after settling (nsel 0 and 3 likewise: /4 and /6). Glitch margin
(note 40): one cell, nsel 2, ideal d2 at 3 GHz with 15 ps edges (a scratch file outside the project, not kept): a raw output
held high across a d2 edge dips to 0.53 V at tt (y3; yo 0.55 V), 0.55 V at ff_hot, 0.51 V at ss_cold, against
0.24 V for the held arm bit of the first cell; fdiv and the q inverters stay below 7 mV.

`signoff sim signoff/pll.toml divider --corner C` (one ngspice process) on the final files:

| corner | div_errors | first_edge_errors | div2_speed_ratio | fdiv_high_min_ps (4/5/6 GHz) | fdiv_high_fmax_ps | f_ring_min, max GHz | run time |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 1.50 | 647.4 | 372.7 | 1.827, 10.174 | 6 min 29 s |
| ss | 0 | 0 | 1.50 | 650.4 | 530.2 | 1.216, 7.308 | 6 min 17 s |
| ff | 0 | 0 | 1.50 | 650 | 266 | 2.914, 14.117 | 5 min 30 s |
| ss_cold | 0 | 0 | 1.50 | 619 | 441.1 | 1.146, 8.171 | 6 min 53 s |
| ff_hot | 0 | 0 | 1.50 | 660.9 | 322.7 | 2.887, 12.145 | 4 min 54 s |

The chain's delay from the input edge to fdiv fell from about 105 ps to 80 ps at tt (one inverter after the
output flop instead of a NAND and an inverter).
