# 45: pll_div456, first fdiv rise 21 ps early at ss_cold, wire = 2 (output flop's ob sharing charge with os)

**Seen.** A design run at wire = 2 on the cell before commit 4e909d8 (signoff/pending, line wire-study) read
div_errors 1 at ss_cold. Rerun here on a copy of the worktree with cells/pll_div456.sch of 8dff1b3 and every
other file of 4e909d8: `signoff sim signoff/pll.toml divider --corner ss_cold --at wire=2 -j 1 --out
build/signoff/check-pre-w2-ss_cold-1629` (ss_cold: 7nm_SS, -40 C, 0.665 V; 16:29-16:32 UTC, 2026-12-22):
div_errors 1 (row dr5_div_modulus missed), first_edge_errors 0, f_ring_max 7.5586 GHz (T = 132.30 ps). Deck
div_max, nsel 0 (N = 8): intervals [9, 8, 8, 8, 8], first fdiv rise N T + 128.0 ps. A probe of that deck
(chain nsel 0 alone, inner nets of the output flop saved: a scratch file outside the project, not kept; ngspice
16:33 UTC) gives the first fdiv interval as 8.162 T, and the chain's delay (fdiv rise - N T - input edge 0)
as 128.0 ps at the first rise and 149.4 ps at every later one: the first edge is 21.4 ps early. The later
delay is over one period and the first under it, so the bench counts 9 input edges in the first interval.
N = 10 and 12, and every deck at wire = 1 (RUN_CI, commit c2fed8f), read right.

**Cause.** The one of note 44, larger at wire = 2. The old stage 2 was `ob -> n(d2) MNo3 -> os -> n(oa) MNo2 ->
vss`. At the d2 rise that makes fdiv rise, oa is low and ob must stay high, but MNo3 joins ob to os, left at
vss. Probe, same run, at that d2 edge: ob 0.689 V at the edge, 0.423 V 20 ps later, while os rises from
-0.006 to 0.306 V. yo is pulled down by MNo5 from the sagged ob and falls slowly (0.241 V 20 ps after the
edge), so d2 to fdiv is 47.2 ps at the first rise. At every later rise ob sags further (0.401 V at +20 ps;
os starts at -0.036 V), yo is at 0.300 V at +20 ps, and d2 to fdiv is 68.6 ps. Which node's history
sets the 21.4 ps between first and later rises was not isolated (note 44 saw 3.1 ps, with the later rises
sooner, at wire = 1 on the cell before its own fix).

**Fix (in commit 4e909d8, before this note).** Stage 2 of the output flop is reordered to
`ob -> n(oa) MNo2 (2 fins) -> os -> n(d2) MNo3 (3 fins) -> vss`: while oa is low MNo2 is off, and ob
shares no charge with os. MNo4 (stage 3's clocked foot) goes from 2 fins to 1. MPo4 and MNo5 stay at 3 fins
(note 44). The clocked fins on d2 are still 12 p and 16 n, as the divider bench's stand-in assumes, and
the cell still has 66 devices (counted in both netlists). This is the order that note 40 left for stage 2.
With oa high, os now charges towards ob while d2 is low, so ob falls later at the d2 rise, and stage 3
(`yo -> n(ob) -> n(d2)`) pulls a held-high yo down until it does: the hold race of note 40. MNo4 of 1 fin
bounds that dip. The same probe on the mended cell runs on the decks of the runs below (ngspice, 16:29-16:31 UTC):

| run (div_max deck, nsel 0) | first, later chain delay (ps) | T (ps) | d2 to fdiv (ps) | ob at +20 ps (V) | held-high yo least (V) | fdiv while low, max (mV) |
|---|---|---|---|---|---|---|
| before, ss_cold, wire 2 | 128.0, 149.4 | 132.30 | 47.2, 68.6 | 0.423, 0.401 | 0.466 | 4.4 |
| mended, ss_cold, wire 2 | 120.0, 120.0 | 132.30 | 39.2 | 0.609 | 0.489 | 4.0 |
| mended, ss_cold, wire 1 | 89.6, 89.6 | 131.07 | 29.2 | 0.538 | 0.551 | 3.7 |
| mended, ff, wire 1 | 52.9, 52.8 | 88.95 | 17.6 | 0.532 | 0.626 | 4.3 |
| mended, ff, wire 2 | 68.7, 68.7 | 89.53 | 22.7 | 0.600 | 0.557 | 5.1 |

"Held-high yo least" is the least yo within 80 ps of the 10 to 13 d2 rises with oa high and fdiv held low.
On the mended cell os stays at vss (within 30 mV) through the d2 rise that makes fdiv rise. ob still
falls from 0.689 to 0.538 V in 20 ps at ss_cold, wire 1, and to 0.489 V at +59 ps, while yo falls. That is taken to be coupling through
the gates of MPo4 and MNo5; it was not isolated. The mended cell's first and later delays agree to 0.1 ps.

**Runs.** `signoff sim signoff/pll.toml divider --corner C [--at wire=2] -j 1 --out
build/signoff/check-div-wW-C-HHMM`, cells of 4e909d8, 2026-12-22, two runs at a time. The chain delay is
the first fdiv rise of div_max, nsel 0, less N T. CPU is user + system of `/usr/bin/time -v` around
signoff sim:

| corner, wire | div_errors | first_edge_errors | div2_speed_ratio | fdiv_high_min_ps | fdiv_high_fmax_ps | f_ring_max GHz (T ps) | chain delay ps | CPU s | UTC |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | 0 | 0 | 1.50 | 662.9 | 454.7 | 8.7245 (114.62) | 68.1 | 148.0 | 16:17-16:19 |
| ss, 1 | 0 | 0 | 1.50 | 662.2 | 599.1 | 6.6266 (150.91) | 87.1 | 153.1 | 16:17-16:20 |
| ss_cold, 1 | 0 | 0 | 1.50 | 661.3 | 519.0 | 7.6293 (131.07) | 89.6 | 142.2 | 16:12-16:14 |
| ff, 1 | 0 | 0 | 1.50 | 663.6 | 352.8 | 11.2420 (88.95) | 52.8 | 143.3 | 16:19-16:22 |
| ff_hot, 1 | 0 | 0 | 1.50 | 663.9 | 422.0 | 9.4161 (106.20) | 53.6 | 141.7 | 16:20-16:22 |
| tt, 2 | 0 | 0 | 1.50 | 662.3 | 457.7 | 8.6567 (115.52) | 90.3 | 133.7 | 16:22-16:24 |
| ss, 2 | 0 | 0 | 1.50 | 661.0 | 603.3 | 6.5678 (152.26) | 119.6 | 150.5 | 16:22-16:25 |
| ss_cold, 2 | 0 | 0 | 1.50 | 660.6 | 523.1 | 7.5586 (132.30) | 120.0 | 148.5 | 16:09-16:12 |
| ff, 2 | 0 | 0 | 1.50 | 663.5 | 354.8 | 11.1700 (89.53) | 68.7 | 146.6 | 16:24-16:27 |
| ff_hot, 2 | 0 | 0 | 1.50 | 663.5 | 424.1 | 9.3584 (106.86) | 70.0 | 148.4 | 16:25-16:27 |

Before the mend (RUN_CI, c2fed8f, wire 1): fdiv_high_min_ps 638.3-662.1, fdiv_high_fmax_ps 344.6 at ff, and
chain delay 113.5 ps at ss_cold (note 44). The fdiv high time at the operating points (N 8, 10, 12) reads
994-998, 794-797 and 661-664 ps at every corner and wire. At f_ring_max ff stays under 400 ps: 352.8 at
wire 1 and 354.8 at wire 2, reported and not budgeted.

**Fault.** tests/faults/div456_five_decode_slip.patch, applied with `patch -p1` to a copy of this worktree
(a scratch folder outside the project), then `make netlists`. The run's netlist has MP1E and MN1E gated by nsel0. Command:
`signoff sim signoff/pll.toml divider --corner C -j 1 --out build/signoff/check-fault-C-1614`, 16:14-16:17
UTC. tt: div_errors 20, first_edge_errors 2 (N = 8 counts 10 and N = 10 counts 8 in every deck, N = 12
right), CPU 154.0 s. ss_cold: div_errors 18, first_edge_errors 2, the same pattern, CPU 176.9 s. The
mended cell still catches the fault.

**Not run.** Probes at tt, ss and ff_hot. The wake deck of note 44 on the mended cell. Monte Carlo. A
chain delay that differs between the first and later rises is what the bench's count is sensitive to,
not the delay itself. At ss_cold, wire 2 the mended delay sits 12.3 ps under one ring period; it was 17.6 ps
under at wire 1 before the mend, and is 41.5 ps under now.
