# Review table

The project's review table of the design review of the plan (DR-1 to DR-9, the specification's
`design-review.md`) and of the second review's cases (filed as an issue: cases C-1 to C-3). Each item
names the test or run that shows it and its state: met (with the run), pending (why), or not yet
built (in which part). Figures name their run; RUN_CI is the `.ci/run` named in the README.

| item | finding, in short | test or run that shows it | state |
|---|---|---|---|
| DR-1 | lock window blind to a leading feedback edge | bench `lockwin` (own row `dr1_lockwin_two_sided`: reads at +-20, 50, 200, 1000, 1900 ps, every corner); logic-bench case fb leading by 300 ps; model case 5 % fast | met at every corner: `errors = 0`, tau_ld - overlap 60.4-69.9 ps (CI run, table in README); the logic-bench and model cases are not yet built (next issue) |
| DR-2 | detector dead time is one budget, <= 70 ps | bench `pfdcp` (own rows `dr2_dead_time`, `dr2_linear_range`; periodic inputs, sweep +-1.80 to +-1.98 ns in 10 ps steps); wire study at wire = 2 | pending: dead time 89.0 ps at ss and 71.5 ps at ss_cold over the 70 ps budget (tt 63.75, ff 50.25, ff_hot 60.5); linear range 1.92-1.95 ns meets 1.9 ns at every corner (CI run). Wire study not yet built |
| DR-3 | phase margin capped by C1/C2 = 12 | `pll_lf` built with C1/C2 = 21 (12 pF, 0.571 pF, R 7 kOhm); `model` bench's pm_min_deg from the sampled loop; f_c +-30 % sweep | built: filter 7 kOhm, 12 pF, 0.571 pF; the margin figure comes with the model bench (next issue); f_c sweep not yet built |
| DR-4 | band search keeps a band that cannot reach the target | logic bench cases (band 15 at ss; top band at 5.9 GHz fails; 5.7/6.3 GHz succeeds) | not yet built: the logic (rtl/, tb/) comes with the next issue; `benches/ringtune.py` already picks bands by the two-sided rule for the power and loop benches |
| DR-5 | dividers' /8 and /10 never run on transistors | bench `divider` (own row `dr5_div_modulus`: moduli 8, 10, 12 from the slowest to the fastest ring, every corner); planted /5 slip | met at every corner: `div_errors = 0` for N = 8, 10, 12 from the slowest (1.15-3.09 GHz) to the fastest ring (7.3-14.1 GHz) (CI run); the planted /5 slip (fault) not yet built |
| DR-6 | wake alignment rests on reset states nothing checks | bench `divider` (own row `dr6_div_first_edge`); `pll_pfd` leaves reset only with both inputs low; loop bench wakes in the logic's order; model's wake stage | met at every corner for the dividers: `first_edge_errors = 0` (CI run); the detector's release with both inputs low is designed (docs/notes/20-*, pll_pfd.sch) but no bench shows it yet; the model's wake stage comes with the next issue |
| DR-7 | standby droop twice its budget | `pll_lf` with C1 = 12 pF; model relock with measured leakage and +-2 nA | not yet built: the model bench (relock) comes with the next issue |
| DR-8 | slow and fast may swap with temperature | ring rows at all five corners; ring bench prints f_max_ghz; own row `dr8_div2_speed` (divide-by-two at 1.15 x f_max at the same corner) | met: ring rows at all five corners (f_low 1.22-3.10 GHz, f_high 6.77-12.63 GHz, overlap >= 50.5 %), `div2_speed_ratio = 1.50` (divides at 1.5 x f_max) at every corner (CI run) |
| DR-9 | CI fallback chosen by failure | `make loop-timing` record (docs/loop-timing.md) decides the run at each corner beforehand; planted lag pole in the V-to-I fails `lock` | pending: the first `make loop-timing` record was made beside a CI run and decides nothing (docs/loop-timing.md); CI runs the full transistor loop at tt, ss, ff, and a loop that does not settle fails. The planted lag pole is not yet built |
| C-1 | changing N in standby leaves the loop in track with no lock and no flag | logic bench case: lock at N = 8, standby, write N = 12, wake | not yet built: logic; rule written into signoff/pending (search on wake when N or band was written in standby or no search completed; loss of lock only once locked; track times out to search) |
| C-2 | static phase error passes at a mid pump code and fails at the code the logic picks | `pfdcp` prints q0_fc at codes 0, 3 and 7; `spe` at the lowest and highest codes the logic can pick | partly built: `pfdcp` prints q0_fc as the worst of codes 0, 3, 7 (0.115-0.341 fC, worst at code 0 at every corner; 0.341 fC at ff_hot is near the 0.35 fC budget); `spe` not yet built (pending, with the rule: lowest and highest codes the logic can pick) |
| C-3 | a band found at one temperature may not hold at the other | ring bench: band and code chosen at ss hold each target within 0.25-0.45 V at ss_cold and the reverse (ff, ff_hot likewise) | not yet built: needs the logic's band choice; listed in signoff/pending |
