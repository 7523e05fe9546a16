RUN_CI: `.ci/run` on a clean clone of commit 690bddd, 2026-12-23 14:37:14-15:03:50 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF OPEN** (everything that failed is on signoff/pending: the static phase error
at ss_cold, not measured), 26 min 36 s wall on 8 cores and 206.1 CPU-minutes (user + system of the
whole job); faults 4 of 4 caught (367 s). On 2 cores that CPU time needs at least about 103 minutes (an
estimate, not run). Netlists: every FinFET with its junction area and perimeter (docs/notes/136); the
ring of note 138, the detector of notes 137 and 139.

The run of commit f6b0b1e (13:29-13:57 UTC, 28 min 29 s, 220.2 CPU-min) gave the same values.csv and
ended SIGNOFF FAIL: the same spe failure at ss_cold, not yet on the pending list.

The closed transistor loop at 6 GHz (bench loop): tt settled in 195 ns (band 12, code 6), ss in 93 ns
(band 14, code 9), ff in 171 ns (band 8, code 4); model against transistors 5.3, 5.5, 8.9 %.

Faults, each a patch applied to a copy (tests/faults/): `logic_one_sided_accept` (logic_failures),
`lf_r1_decimal_slip` (phase_margin), `div456_five_decode_slip` (dr5_div_modulus), `flow_derate_dropped`
(flow_derate): all four caught.

Not rerun on this design: the wire study (wire = 2), the main job on a fresh clone, the phase-noise
plot's design run.
