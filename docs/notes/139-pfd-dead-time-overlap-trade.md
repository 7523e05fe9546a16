# 139: the dead time at ss met again, for overlap at ff (the junction rework, second attempt)

**Seen.** With note 137's detector (k6) the dead time at ss read 76.75 ps against 70 (bench pfdcp,
run pfd-ss-k6 of note 137), while the overlap at ff kept 25.5 ps, 0.5 ps over the architecture's 25.

**Cause.** As note 137: the later side ends only through the whole reset loop, and the overlap at ff
is the same loop, so at ss each ps gained costs overlap at ff. DR-2's dead time is a row of the
project (`dr2_dead_time`, every corner); the overlap at ff is a budget of the architecture, already
unmet before the junctions (20.75 ps in RUN_CI of f36149b, `pfd-overlap-ff` in signoff/pending), and
the gain row from 20 ps up (pfdcp_gain) judges what a short overlap would cost. The row is kept; the
budget stays open.

**Tried.** Note 137's scratch edge deck (`scratch/batch.sh CORNER 1 CODE TAG:CHANGES` in the design copy,
not kept), on k6 with the ring of note 138 (codes 7 at ss, 3 at ff), 2026-12-23 13:20-13:22 UTC:

| change on k6 | ss dead ps | ff overlap ps |
|---|---|---|
| k8: reset AND MNAU/MNAD slvt 3 fins | 72.75 | 21.25 |
| k9: reset AND slvt 4 fins | 70.50 | 19.75 |
| k10: k9 + first reset path MNRST/MNIN 4 fins | 65.00 | 15.00 |
| k11: k8 + first reset path MNRST/MNIN 3 fins | 68.00 | 18.00 |

**Fix.** k11: MNAU, MNAD nmos_slvt 3 fins; MNRSTr/f, MNINr/f nmos_lvt 3 fins (from 2), with note 137's
flavours. Bench pfdcp on the committed cells and the ring of note 138, `signoff sim signoff/pll.toml
pfdcp --corner C --out build/signoff/pfd-C-k11`, 13:23-13:29 UTC:

| corner | dead_ps (row <= 70) | reset_ps (overlap) | gain_err_pct (row <= 10) | linear_max_ns (row >= 1.9) | codes |
|---|---|---|---|---|---|
| tt | 51.75 | 23.75 | 2.917 | 1.96 | 5, 6 |
| ss | 68.00 | 30.00 | 2.238 | 1.94 | 7, 9 |
| ss_cold | 58.50 | 25.00 | 2.711 | 1.95 | 6, 7 |
| ff | 42.00 | 18.00 | 3.380 | 1.96 | 3, 4 |
| ff_hot | 47.75 | 23.50 | 3.149 | 1.96 | 5, 5 |

Bench lockwin at ss (`--out build/signoff/lw-ss-k11`, 13:23-13:24 UTC): errors 0, tau_ld - overlap
79.2-81.5 ps (budget 40-100).

**Costs.** Overlap at ff 18.0 ps against the 25 ps budget (pfd-overlap-ff, signoff/pending); slvt in
the reset AND and the output stages (note 137) leaks more at ff_hot and in standby: bench model's
leakage stage judges it in the CI run.

**Not run.** pfdcp at wire = 2 on k11 (the wire study runs it); spe, spur, model and loop before the
CI run.
