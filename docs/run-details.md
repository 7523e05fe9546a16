RUN_CI: `.ci/run` on a clean clone of commit 65b66be, 2026-12-23 19:53:38-20:23:50 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF PASS** (no row of the specification failed; signoff/pending still lists the
project's budgets and the review items not built), 30 min 12 s wall on 8 cores (make test 30 min 10 s)
and 227.7 CPU-minutes (user + system of the whole job). The spec stage took 1401 s; faults 4 of 4 were
caught in 407 s. On 2 cores that CPU time needs at least about 114 minutes (an estimate, not run).
Netlists: every FinFET with its junction area and perimeter (docs/notes/136); the ring of note 138, the
detector of notes 137 and 139; bench spe on its first solver setting with gmin stepping (note 140);
the ring's points shared by the benches of a corner (note 141).

The run of commit 4d1ea12 (18:47-19:17 UTC, 29 min 26 s, 229.6 CPU-min, SIGNOFF PASS; spec 1358 s,
faults 407 s), before the ring's points were shared, printed the same figure lines in every bench
that was compared (spe, pfdcp, model, spur at tt and ss in the design runs of note 141).

The closed transistor loop at 6 GHz (bench loop): tt settled in 195 ns (band 12, code 6), ss in 93 ns
(band 14, code 9), ff in 171 ns (band 8, code 4).

Faults, each a patch applied to a copy (tests/faults/): `logic_one_sided_accept` (logic_failures),
`lf_r1_decimal_slip` (phase_margin), `div456_five_decode_slip` (dr5_div_modulus), `flow_derate_dropped`
(flow_derate): all four caught.

A check run of commit d423e7b (documents, pending and out-of-CI generators changed since 65b66be),
`.ci/run` on a clean clone, 2026-12-23 21:38:38-22:11 UTC: exit 0, SIGNOFF PASS, 32 min 14 s wall and
243.5 CPU-minutes (spec 1453 s, faults 476 s), over both aims; every bench figure line at every corner
and values.csv equal to RUN_CI's.
