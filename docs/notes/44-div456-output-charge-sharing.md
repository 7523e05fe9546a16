# 44: pll_div456, first /4 interval counted 7 at ss_cold (output flop's ob sagging by charge sharing)

**Seen.** `signoff sim signoff/pll.toml divider --corner ss_cold` on the redesigned ring (f_ring_max =
7.6293 GHz, T = 131.07 ps) printed div_errors = 1: deck div_max, nsel 0 (N = 8), "first fdiv rise 1181.3 ps
after input edge 0 = N periods + 132.7 ps, 10 input edges before it; intervals [7, 8, 8, 8, 8]". N = 10 and 12
in the same deck, every N at 4, 5, 6 GHz and at f_ring_min were right; the first-cut ring (8.17 GHz) passed.

**What the waveforms show.** The same deck, chain nsel 0 alone, with the cell's inner nets saved
(a scratch file outside the project, not kept). Every d2 period holds two input cycles, and every fdiv period after the first
is 1048.6 ps = 8 T; the first is 1045.5 ps. The counter counts right; the delay from d2 to fdiv is 72.3 ps at
the first fdiv rise and 69.1 ps at every later one (in /4 only: fdiv fell just two d2 periods before each later
rise; N = 10 and 12 show 72.8 and 72.4 ps at every rise). So the chain's delay (d2 about 60.5 ps after the
input edge, plus the above) was 132.7 ps at the first rise and 129.6 ps later: on either side of one input
period, and the bench's count of input edges between fdiv rises read 7 for the first interval. The bench
counts as its docstring says (it assumes a fixed chain delay); the cell's delay was not fixed to 3 ps.

**Cause.** At the d2 rise that makes fdiv rise, oa is low and ob must stay high, but MNo3 (clocked top of the
output flop's stage 2) connects ob to os, which is left near vss by the last time oa was high (note 40's order:
`b -> n(clk) -> n(a)`; os was not saved, but with d2 high and oa at 6 to 11 mV MNo3 is ob's only path). ob shared its charge with os and sagged from 0.665 V to about 0.36 V at ss_cold (0.356 V
60 ps after the d2 edge), so yo's pull-down MNo5 ran from a half-rail gate: yo was still at 0.25 V 40 ps after the d2 edge and fdiv rose
slowly through its skewed-low inverter. On so slow an edge the /4 rises that follow an fdiv fall two d2 periods
earlier came 3.1 ps sooner than the first rise; which node carries that residue was not isolated. Flops 1 to 3 share charge the same way (2b sags with y2 falling slowly), but their outputs set only
the next state, not the output edge.

**Fix.** MPo4 and MNo5 (the output flop's stage 3, driven by ob) from 2 to 3 fins each. The same probe on the
fixed cell (a scratch file outside the project, not kept) shows ob sagging as before (0.354 V 60 ps after the d2 edge): the fix
does not remove the sag, it drives yo harder from the sagged ob (yo 0.288 V at 20 ps, 0.336 V before) and
starts yo higher (0.60 V before the edge, 0.58 V before), so the first and the later d2-to-fdiv delays become
53.0 and 51.5 ps and the chain's delay falls well under one ring period. The part that MPo4 alone plays was
not isolated beyond the rows below. The clocked gates on d2 are unchanged (the divider bench's stand-in of
12 p and 16 n fins still holds), and so is the device count (66).
Scratch copies of the div_max deck with the subcircuit edited (a scratch file outside the project, not kept), d2 to fdiv at
the first and the later rises, nsel 0, ss_cold, 7.6293 GHz:

| variant | first, later (ps) | input edges per fdiv period |
|---|---|---|
| as in git HEAD | 72.3, 69.1 | 7, 8, 8, 8, 8, 8 |
| MNo3, MNo2 of 1 fin (less charge on os) | 49.3, 47.5 | 8 x 6 |
| MPo4, MNo5, MNo4 of 3 fins | 43.1, 41.9 | 8 x 6 |
| MPo4, MNo5 of 3 fins (kept) | 53.0, 51.5 | 8 x 6 |
| MNo5 of 3 fins | 62.2, 59.9 | 8 x 6 |

The second and third rows change clocked fins on d2 (MNo3 or MNo4: 15 or 17 n fins against the bench
stand-in's 16), so the fourth is kept. With it fdiv stays below 6 mV while low and before its first rise, at
ss_cold (7.6293 GHz) and at ff (13 GHz, 0.4 ps between the first and later d2-to-fdiv delays).

**Runs.** `signoff sim signoff/pll.toml divider --corner C`, one ngspice process at a time, on the final cell:

| corner | div_errors | first_edge_errors | div2_speed_ratio | fdiv_high_min_ps | fdiv_high_fmax_ps | f_ring_min, max GHz | chain delay at f_ring_max, ps (T) | run time |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 1.50 | 638.3 | 495.0 | 1.699, 7.629 | 113.5 (131.1) | 2 min 26 s |
| ss | 0 | 0 | 1.50 | 654.0 | 590.3 | 1.657, 6.627 | 95.5 (150.9) | 2 min 31 s |
| tt | 0 | 0 | 1.50 | 653.5 | 444.5 | 2.429, 8.725 | 78.2 (114.6) | 2 min 34 s |
| ff | 0 | 0 | 1.50 | 655.8 | 344.6 | 3.604, 11.242 | 61.2 (89.0) | 2 min 31 s |
| ff_hot | 0 | 0 | 1.50 | 662.1 | 419.7 | 3.353, 9.416 | 55.7 (106.2) | 2 min 27 s |

Wake (a scratch deck outside the project, not kept): pll_vco at band 15, vctrl = vdd (nsel 0, 1, 2) and band 0,
vctrl = 0.25 V (nsel 0, 2), each into its own pll_div2 + pll_div456; rst_n released at 0.2 ns while the ring
is stopped (en = 0, vco resting high), en raised at 1.2 ns. At ss_cold and at ff every d2 rise j up to M comes
between the ring's falls 2j and 2j + 1, the first fdiv rise follows d2 rise M (N ring falls after the first
one), every later fdiv period holds M d2 rises, and fdiv stays below 6 mV before its first rise.

**Watch.** The chain's delay at f_ring_max sits 17.6 ps under one ring period at ss_cold. The bench's count
of input edges between fdiv rises reads a wrong interval whenever the delay moves by more than the margin to
a whole period between the first rise and the later ones; a faster ring at ss_cold, or a slower divider,
should be checked against this first.
