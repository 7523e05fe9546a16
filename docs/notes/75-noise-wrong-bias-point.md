# 75: random jitter read 3969 ps at ss_cold, wire = 2: one bias point's operating point was false

**Seen.** The wire study (`make wire-study` on 4bb2f0a, 2026-12-22 19:51-20:17 UTC) ran
`signoff sim signoff/pll.toml model --corner ss_cold --at wire=2`: rj_ps = 3969.29 (limit 5 ps; 1.25-2.03
ps at the other corners and at wire = 1). Run folder build/wire-study/spec/model/ of that run's clone
ss_cold_wire_2.0. Its log names bias point 26 (a singular-matrix warning under source stepping, then a
clean run with gmin stepping), but point 26 is not where the figure came from. Its nz.txt was read again
(21:33 UTC) and summed as budget() sums it, point by point. All points except one have a white density
at f0 of 2.0e5-9.4e5 (rad/s)^2/Hz; point 26 has 8.66e5, between its neighbours 25 (8.88e5) and 27
(6.48e5). **Point 10** (r1 0.681, r2 0.058, r3 0.277 V) has **1.30e14**, all of it on the output
inverter's p device `n.xvco.nmo1p`: its source-resistance generator `rs` 1.30e14, with `igs` at 3.9e30
(left out already, note 72). Point 10 ran by source stepping with no warning, so nothing was logged
for it. One point 3e8 times over its neighbours lifts the mean over 32 points about 9e6 times, and
sqrt(9e6) x 1.3 ps gives the 3969 ps. No other point of the ten model runs (that CI run, five
corners at wire = 1; the study, five corners at wire = 2) is more than 1.05e6.

**Cause.** Point 10's operating point is not a solution of the held cell. Its deck was run again with
`op` and every node and source current put on file, with the options it had used ('noopiter
gminsteps=0', build/rj-probe in the rj worktree, 21:33 UTC). That run shows the internal drain node
of nmo1p, `n.xvco.nmo1p#di`, at **-9099 V**, o1 at 0.327 V (r3 is held at 0.277 V, so o1 should be at
vdd), vco at 0.633 V (should be near 0), the supply at -9.1e6 A and vh3 at 9.0e15 A (2^53, a clamped
value). As in notes 71 and 72, this is nmo1p at vds near 0 with o1 pulled to vdd. ngspice reported
"Source stepping completed" and no warning, so the runner had nothing to reject. Why ngspice's
convergence test let this point through was not looked into. The same deck with the next aid,
'noopiter' (gmin stepping), and with ngspice's own order ('') gives o1 0.6639 V, vco 1.9 nV, vh3
1.2 mA and supply 1.8 mA, in line with point 9 (o1 0.6650 V, vh3 1.2 mA, supply 1.8 mA).

**Fix.** model/noise.py: each held-ring deck (bias points and node capacitance) now runs `op`, puts it
on file (op.txt) and runs `reset` before its analysis. The reset makes the analysis find its operating
point again from the same start by the same steps, so the point on file is the one the analysis uses.
Evidence: all 320 saved bias decks of the ten runs above, rerun with these lines, give nz.txt identical
byte for byte to the saved files, point 10's false one included. The ten node-capacitance decks give the
same cn values. `op_fault` then tests the point against a physical fact. In DC the cell is transistors,
capacitors and resistors fed by 0, vdd, vctrl and the three held voltages, so no node, including
device-internal ones, can lie outside the span of those voltages by more than 5 mV. The held nodes must
also be within 1 mV of their running-ring values, and every value must be finite. A point that fails
is not used: the next aid of OP_OPTIONS is tried. If no aid gives a true point, the bench fails with
SimError (tried with a stand-in runner that always writes point 10's false point: it fails after three
tries and names each one). Over the 320 saved points the test fails at point 10 of ss_cold wire = 2
only. No node of any other point is outside the span at all.

**Runs after the fix** (rj worktree, ed40ae9 plus this change):
- `signoff sim signoff/pll.toml model --corner ss_cold --at wire=2 --out build/signoff/rj-ssc-w2`,
  21:39-21:46 UTC. Point 10: "false operating point, not used: ... n.xvco.nmo1p#di at -9099.2 V", then
  'noopiter' (white 2.67e5, between points 9 and 11). **rj_ps = 1.78519** (row random_jitter met).
  Every other figure is the same as in the study's run.
- `signoff sim signoff/pll.toml model --corner ss_cold --out build/signoff/rj-ssc-w1` (wire = 1),
  21:46-21:52 UTC: **rj_ps = 1.80682**. This and every other figure are identical to CI's run
  (build/signoff/pll/spec/model/ss_cold/command.log of that run's clone). CI's 2.03 ps is at ss, not ss_cold.

**Not run.** Bench model at ff, ff_hot, ss and tt (either wire) with the fix. Instead, their saved
decks were replayed as above (identical nz.txt and cn, the op test passes at every point), so their rj
figures cannot move. Bench noise (`model/noise.py bench`) was not run.
