RUN_CI: `.ci/run` on a clean clone of commit 4fef3f8, 2026-12-23 23:32:11-23:56:38 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF PASS** (no row of the specification failed; signoff/pending still lists the
project's budgets and the review items not built), 24 min 26 s wall on 8 cores (make test 24 min 25 s)
and 188.0 CPU-minutes (user + system of the whole job). The spec stage took 1082 s; faults 4 of 4 were
caught in 382 s. On 2 cores that CPU time needs at least about 94 minutes (an estimate, not run).
Netlists: every FinFET with its junction area and perimeter (docs/notes/136); the ring of note 138, the
detector of notes 137 and 139; bench spe on its first solver setting with gmin stepping (note 140);
the ring's points shared by the benches of a corner (note 141); bench loop's 300 ns run, the divider
decks shared by benches divider and model, and the flow's padded placement (note 142).

Against the run of commit 65b66be (19:53:38-20:23:50 UTC, 30 min 12 s, 227.7 CPU-minutes, SIGNOFF
PASS; spec 1401 s, faults 407 s), every bench figure line at every corner is equal except bench loop's
and bench flow's, which note 142 changed (values.csv: model_agreement 5.012 / 4.578 / 8.772 % at
tt / ss / ff against 5.336 / 5.475 / 8.899; det_jitter 0.150 ps against 0.043; flow_setup 0.1242 ns
against 0.1283; flow_hold 0.0225 ns against 0.0219).

The closed transistor loop at 6 GHz (bench loop, 300 ns): tt settled in 185 ns (band 12, code 6), ss
in 95 ns (band 14, code 9), ff in 171 ns (band 8, code 4).

Faults, each a patch applied to a copy (tests/faults/): `logic_one_sided_accept` (logic_failures),
`lf_r1_decimal_slip` (phase_margin), `div456_five_decode_slip` (dr5_div_modulus), `flow_derate_dropped`
(flow_derate): all four caught.

A check run of commit 7492184 (records only since 4fef3f8, and a docstring in 2ef87bc), `.ci/run` on a
clean clone, 2026-12-24 00:27:48-00:56:12 UTC: exit 0, SIGNOFF PASS, 28 min 24 s wall (make test
28 min 22 s) and 217.3 CPU-minutes (spec 1275 s, faults 424 s); every bench figure line at every corner
(43 logs) and values.csv equal to RUN_CI's. The same work took 15 % more CPU time than in RUN_CI; on
2 cores it needs at least about 109 minutes (an estimate, not run).
