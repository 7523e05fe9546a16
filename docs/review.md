# Review table

The project's review table of the specification's `design-review.md`: the review of the plan (DR-1 to
DR-9), the second review's cases (C-1 to C-3, filed as an issue), the review of the first cut (R-1 to
R-5), the review of the corners (J-1, L-1 to L-9), the review of the junction rework (S-1, S-2,
L-10 to L-15), the review of the corners repairs (X-1, X-2, W-1, W-2, M-1 to M-5) and, of the review of the crossings and wake repairs, Y-3 alone; that review's other items and the review of the fractional-N plan have no row yet. Each item names the test or run that shows it and its state: met (with the run), pending (why), or
not yet built (in which part). RUN_CI is the `.ci/run` on a clean clone named in the README; its figures
are in the README's table. "Design run" is a `signoff sim` run of one bench at one corner while designing,
named by bench, corner and time (UTC, 2026-12-22 to 25).

| item | finding, in short | test or run that shows it | state |
|---|---|---|---|
| DR-1 | lock window blind to a leading feedback edge | bench `lockwin` (own row `dr1_lockwin_two_sided`: +-20, 50, 200, 1000, 1900 ps, every corner); logic-bench case `dr1_fb_leads_300ps`; the model case (model/dr1case.py, own row `dr1_fast_start`): bench model's relock loop woken 5 % fast, the RTL lock detector through d_cosim, the cycles counted toward lock while beyond the window | met: `lockwin.errors` = 0 at every corner (RUN_CI, and at wire = 2 in the wire study); logic case `dr1_fb_leads_300ps`: lock never rises, the track timeout returns to search (bench `logic`, RUN_CI); model case: `dr1_fast_out_cycles` = 0 at every corner, run until lock rises (review L-3): 18-20 cycles in the window before lock, none beyond it (RUN_CI); tau_ld - overlap 64.4-77.8 ps over corners with the pump and drivers on the lock window's inputs (bench lockwin, RUN_CI) |
| DR-2 | detector dead time is one budget, <= 70 ps | bench `pfdcp` (own rows `dr2_dead_time`, `dr2_linear_range`; periodic inputs, the DR-2 sweep where it decides linear_max_ns); the wire study at wire = 2 (docs/wire-study.md) | met at wire = 1 with junctions: dead time 43.78-69.72 ps over corners, worst ss (69.22 ps at ss with R -20 %, C -15 %, docs/crossings.md), linear range 1.94 ns at ss (RUN_CI, on the ring of docs/notes/176, with the drivers and loads of L-4 and L-8 and the pump of L-2; notes 137, 139, 150); at wire = 2 the dead time fails: 82.97 ps at ss and 72.75 at ss_cold (the wire study against the run of ad1e263, 2026-12-24 07:27-07:53 UTC, docs/wire-study.md as of commit 4b5f74b; 81.5 and 70.5 ps before the drivers and loads of review L-4 and L-8), and the linear range keeps 1.6 % of margin (1.93 ns at ss); out of reach by the attempts of notes 21, 28, 32, 33, and with junctions notes 137 (91.75 ps at ss) and 139 (signoff/pending `dr2-dead-time-wire2`); overlap at ff 18.0 ps against 25 (`pfd-overlap-ff`) |
| DR-3 | phase margin capped by C1/C2 = 12 | `pll_lf` with C1 13.5 pF, C2 0.45 pF (C1/C2 = 30, docs/notes/66); bench `model`: pm_min_deg from the sampled loop (divider and pump delays, hold over T_ref) for every band and code the logic can pick; the filter fault `lf_r1_decimal_slip` | met: `phase_margin` 62.6-64.0 deg over corners, each band at its own lock vctrl's pump current (RUN_CI); R1 written as 700 for 7k is caught by `dr3_phase_margin_tt`, the same limit at tt (RUN_CI's fault run); `make fc-sweep` (model/fc_sweep.py, docs/fc-sweep.md, generated 2026-12-24 05:23 UTC from RUN_CI's bench model logs): with f_c moved -30 .. +30 % on every lockable loop of every corner, the least margin is 57.6 deg (ff, N 8, band 1, code 3, f_c -30 %; docs/fc-sweep.md from RUN_CI) |
| DR-4 | band search keeps a band that cannot reach the target | logic-bench cases `dr4_ss_two_bands` (ends in band 15, vctrl settled in the window), `top_band_5p9` (search fails, lock never rises), `top_band_5p7_6p3` (succeeds), `bands_not_monotonic`; the logic fault `logic_one_sided_accept` | met: bench `logic`, failures = 0 (RUN_CI); the one-sided accept planted as a fault is caught by `logic_failures` (RUN_CI's fault run) |
| DR-5 | dividers' /8 and /10 never run on transistors | bench `divider` (own row `dr5_div_modulus`, every corner); bench `model` prints div_errors at 4, 5, 6 GHz and the fastest ring and fails relock on a wrong modulus; the cell fault `div456_five_decode_slip` | met: `div_errors` = 0 at every corner in both benches (RUN_CI) and at wire = 2 (the wire study); the planted /5 decode slip (N = 8 divides by 10) is caught by `dr5_div_modulus_tt`, the same limit at tt (RUN_CI's fault run) |
| DR-6 | wake alignment rests on reset states nothing checks | bench `divider` (own row `dr6_div_first_edge`); bench `model`'s wake stage: three reference cycles of transistor wake in the logic's order, pump charge per cycle, first-edge offset; the logic bench checks the wake order (pump_en on a falling edge) in every case | met for the dividers (`first_edge_errors` = 0, RUN_CI and the wire study; docs/notes/45); pll_div2's stage 2 reordered (docs/notes/67); wake offset 473.3-510.8 ps over corners with the enables at the flow's bounds (bench model, RUN_CI), used by the relock run |
| DR-7 | standby droop twice its budget | bench `model`: leakage on vctrl in standby measured on transistors (pump off, clamps off, V-to-I gate), relock with it of both signs and, logged, with +-2 nA | met: `relock` 29-59 cycles at every corner (RUN_CI; 59 at ff, where the overshoot from the wake offset reaches the window's edge, docs/notes/187), leakage at most 0.46 nA (ss), droop in 10 us at most 0.031 mV (ss), under the 2.4 mV budget (RUN_CI, bench model, docs/datasheet.md) |
| DR-8 | slow and fast may swap with temperature | ring rows at all five corners; `ring.f_max_ghz`; own row `dr8_div2_speed` | met: ring rows and `div2_speed_ratio` = 1.5 at every corner (RUN_CI), at the ring's fastest frequency (14.46 GHz at ff with the ring of docs/notes/138); 1.5 at every corner at wire = 2 (the wire study against the run of ad1e263) |
| DR-9 | CI fallback chosen by failure | `make loop-timing` record decides the run at each corner beforehand; planted lag pole in the V-to-I fails `lock` | met for the record: on an otherwise idle machine the loop took 14.2, 13.9, 14.2 min at tt, ss, ff (docs/loop-timing.md, 07:00-07:16 UTC), so the full transistor loop serves every corner, and a loop that does not settle fails `lock`; RUN_CI: the loop at tt, ss, ff locked (175, 95, 181 ns, 300 ns runs); the planted lag pole is a recorded make target outside CI (`make dr9-lag-pole`, tests/fault_run.py, tests/faults/dr9_lag_pole.patch: the V-to-I gates see vctrl through a first-order lag of about 3 MHz that the ring bench's static fit omits): on a copy of 6aab034, bench loop at tt read locked 0, the phase spread 123 ps over the last 20 cycles, final phase -129 ps, so row `lock_typical` missed: caught (docs/dr9-lag-pole.md, 2026-12-24 04:03-04:15 UTC; the first two forms of the pole voided the bench, docs/notes/153); CI's times are in the README |
| C-1 | changing N in standby leaves the loop in track with no lock and no flag | logic-bench cases `c1_standby_write_n` (lock at N = 8, standby, write N = 12, wake), `c1_standby_write_band`, `wake_no_write`, `standby_mid_search`, `write_n_locked` | met: bench `logic`, failures = 0 (RUN_CI) |
| C-2 | static phase error passes at a mid code and fails at the code the logic picks | bench `spe` at the lowest and highest code the logic can pick at the corner (rule.code_range on the ring measured in the bench); `pfdcp` at the same two codes | met: `static_phase_error` 7.4-12.9 ps over corners, worst ss_cold (RUN_CI; codes 3-10, with the drivers and loads of L-4, L-8 and the pump of L-2); 12.4-18.7 ps before the corners review's repairs; the pump's replica at four units (docs/notes/95) took it from 23.4 / 28.6 ps |
| C-3 | a band found at one temperature may not hold at the other | bench `bandtemp` (own rows `c3_band_temp_misses`, `c3_band_temp_margin` at ss and ff): the ring at both temperature ends of the process, the logic's search at each, each band and code held at the other end on transistors | met: 0 of 6 cases missed at ss and at ff, least vctrl margin 42.69 mV (ss) and 15.98 mV (ff) (RUN_CI, on the ring of docs/notes/176; 42.9 and 55.3 mV before it), 51.4 and 54.4 mV at wire = 2 (the wire study against the run of ad1e263); third attempt (docs/notes/68): a V-to-I whose current and gain hold between -40 and 125 C (an sram device under threshold on vctrl, a fixed share through 700 Ohm x rfac, a smaller fixed device), after two recorded attempts (docs/notes/19, 18); for targets other than 4, 5, 6 GHz C-3 at ss is out of reach by note 68's analysis (signoff/pending `c3-other-targets`) |
| R-1 | the gain row passes at code 3 and fails at the codes the loop uses | bench `pfdcp` sweeps at the lowest and highest code the logic can pick at its corner, and the row is the worse | met: `pfdcp_gain` 0.48-1.08 % at every corner, worse of the two codes (codes 3-10 over corners; RUN_CI; 2.2-3.4 % before the pump's buffer of L-2) |
| R-2 | charge sharing makes the static phase error follow vctrl | `pll_cp` redesigned: each side's legs on one drain node steered to iout or to a branch held at vctrl by a unity-gain buffer; bench `spe` at vctrl 0.25, 0.35, 0.45 V, 20 seeds, both codes; `pfdcp` prints q0 over the window | met: `static_phase_error` 7.4-12.9 ps (RUN_CI); nominal zero-charge phase 3.9-6.8 ps over corners (bench spe's spe_nominal_ps, RUN_CI) against -79 to -19 ps in the first cut |
| R-3 | the ring's power is too low for the random-jitter row | `model/noise.py` on the first-cut ring at ss (6.96 ps, docs/notes/70), then the ring resized to about 1.6 mW at 6 GHz (tt); bench `model` prints rj_ps at every corner; docs/plots/phase_noise.png | met: `random_jitter` 1.24-2.14 ps over corners, worst ss (RUN_CI; before the false operating point of docs/notes/75 was mended, the first wire study read 3969 ps at ss_cold); the pump, detector, divider and bias shares are estimates (signoff/pending `noise-estimates`); docs/plots/phase_noise.png is a design run at ss_cold on the header and cells of RUN_CI's bench model (2026-12-23 20:38-20:40 UTC: 1.37 ps at the rule's nominal code 7; bench model 1.456 ps) |
| R-4 | ring gain too high for the pump's steps; a bench picks a code the logic wouldn't | ring with counted K_vco 3.6-8.0 GHz/V; pump of 16 steps of 2.5 uA; model/rule.py is the one rule, the RTL's table is generated from it; every bench (pfdcp, spe, spur, model, loop, power, bandtemp) picks band and code by it on its own ring measurement; logic cases `r4_code_sweep`, `r4_code_table` | met: codes 3-6 over corners with both counter readings (bench ring, RUN_CI, on the ring of docs/notes/176; 3-10 before it; review L-6); the rule's crossover moved to 9.5 MHz for the note 68 ring (docs/notes/69); counted K_vco 4.80-8.45 GHz/V and local K near lock up to 9.84 GHz/V at ff, over the 3-8 budget (signoff/pending `kvco-budget-ff`); the RTL's code equals the rule's over every dcount (bench logic, RUN_CI); bandwidth 10.13-20.42 MHz at every band and code (RUN_CI) |
| R-5 | after standby the pump restarts late and with the wrong sign | pump references biased in standby, en cuts the legs; bench `model`'s wake stage (charge per cycle after wake); bench `loop` starts in standby | met on the cell: the first cycle after a true standby gives 99.3 % of the steady charge at ss and 98.3 % at tt (scratch decks, docs/notes/65 and 25-29); the loop bench's slow first cycles at ss were its own start (a node without .ic, docs/notes/65), mended in model/loop.py: model against transistors 6.2 % at ss in RUN_CI (21.4 % before the mend); relock 29-59 cycles (RUN_CI) |
| J-1 | no FinFET carries junction area or perimeter | the rule in cells/nfet.sym and pfet.sym (ASEJ = ADEJ = nfin x 27 nm x 34 nm, PSEJ = PDEJ = nfin x 27 nm + 68 nm) and in the benches' own devices; cells/check_netlist.sh refuses a FinFET line without the four or a placed FinFET missing from the netlist; every row rerun (docs/notes/136, its table of row moves) | built and every row closed at wire = 1 (RUN_CI): every FinFET line of build/cells carries the four; ring at 36 nm with a 14 fF unit (note 138): 6 GHz locks at ss (band 14, 1.8 %) and ss_cold, range 7.07 GHz at ss and 3.51 at ff_hot; detector resized (notes 137, 139, 150): dead time 43.8-69.0 ps; the loop locks at tt, ss and ff; static phase error 12.4 ps at ss_cold (note 140; RUN_CI); the wire study rerun on the junction netlists (docs/wire-study.md): range 7.0085 GHz at ss and 3.5085 at ff_hot, 6 GHz locks at ss and ss_cold on band 14 (1.2 % and 1.1 % margin), the loop locks at tt, ss and ff; pending: DR-2's dead time at wire = 2 fails (82.97 ps at ss, 72.75 at ss_cold in the study against RUN_CI of ad1e263; `dr2-dead-time-wire2`) |
| L-1 | clamp wait short of 5 tau | bench `clamp` (benches/clamp.sp, a plain deck: pll_bias, pll_lf and the pump off, the clamp stepped vlo to vhi, vctrl read when the RTL's CLAMP_WAIT ends); rows `l1_clamp_settle` (at most 0.5 mV) and `l1_clamp_wait_tau` (at least 5), every corner | met: the wait is 768 cycles (rtl/pll_bandsearch.sv, docs/notes/143); RUN_CI reads 0.2086 mV and 5.78 tau at ss, at most 0.19 mV elsewhere (tau 265.7 ns at ss: 5.8 tau, 0.21 mV left, against 2.53 tau and 5.39 mV with 336 cycles); the search takes about 5400 cycles (10.7 us), cold start to lock 5598 cycles at N = 12 (bench `logic`) |
| L-2 | the pump's dump buffer returns at most its tail current | bench `cpdump` (benches/cpdump.sp, a plain deck: detector, pump and bias, vctrl held at 0.25 and 0.45 V, codes 10 and 15, fb leading and lagging by 600 ps for 10 cycles, then in phase); rows `l2_dump_recovery` and `l2_dump_headroom` at ss and ff_hot; `make loop-modes`: the transistor loop at ss from a 300 ps lead | met: buffer tail four times the top code's leg, pair and loads scaled, hold capacitor 2 pF (docs/notes/145, third attempt); RUN_CI reads 0.70 ps at ss and 0.53 ps at ff_hot, the dump node 6.1 and 13.4 mV beyond the window (design runs of note 145 at all five corners: first cycle after the burst 0.43-0.70 ps off steady, dump node at most 13.4 mV beyond the window, against 12.82 ps and 117 mV on the old buffer at ss); the loop at ss from -302.6 ps locked, settled in 225 ns, model error 3.8 % (docs/loop-modes.md, 04:27-04:38 UTC); the dead time at ss rose by about 0.75 ps with it |
| L-3 | the DR-1 model case passes without being tried | bench `model`: the DR-1 case runs until lock rises (200 cycles, then 480; 99 when it never rises, which fails `dr1_fast_start`), new figure `dr1_in_window_cycles` with row `l3_dr1_tried` (at least 16) | met: RUN_CI reads 18-20 cycles in the window and none beyond it at every corner (design runs of docs/notes/147: lock at cycle 128 at tt, 160 at ss, 158 at ss_cold, 19 cycles in the window, none beyond it) |
| L-4 | the detector's outputs benched without each other's loads | pll_lockwin on ref, up and dn in benches pfdcp and spe (less its delay line's two MOS capacitors, docs/notes/149), pll_cp with pll_bias on up and dn in bench lockwin; dead time at ss with and without pll_lockwin | met: at ss the dead time read 68.00 ps without, 68.5 ps with the lock window alone (docs/notes/149), 71.48 ps with the lock window and the drivers, over 70, mended by slvt evaluation devices (docs/notes/150); with the pump of L-2 68.97 ps at ss (design run 04:27-04:38 UTC); RUN_CI: dead time 43.78-68.97 ps over corners, 68.97 at ss (1.03 ps of margin, signoff/pending `dr2-dead-time-margin`), overlap 18.5-30.75 ps; lockwin errors 0 at every corner with the pump (RUN_CI); signoff/pending `l4-lockwin-caps` |
| L-5 | every band's loop gain uses the 6 GHz point's pump current | bench `model`: one DC run of the pump at every (code, lock vctrl) the logic can pick (model/blocks.py pump_points()) | met: each band's bandwidth and margin at its own lock vctrl; bw_min moved by -0.13 to -0.19 MHz at tt, ss, ss_cold (design runs of docs/notes/147); RUN_CI: bandwidth 10.13-20.42 MHz, phase margin 61.9 deg at least |
| L-6 | the rule's count is exact, the counter's is not | model/rule.py lockable() takes both readings (floor and floor + 1) at vlo and vhi; logic-bench cases `l6_top_count_255p5` and `l6_top_count_255p5_c115` on a table whose top band counts 255.5 at vhi | met: the RTL read 255 (search failed) and 256 (band 15, code 7, locked), both inside the new set, which was empty before (bench `logic`, docs/notes/144); the code ranges widened: 7-10 at ss, 4-6 at ff_hot (RUN_CI) |
| L-7 | the loop bench's model side is fixed at N = 12 | one modulus through bench loop (`--at n_div`); `make loop-modes` (model/loop_modes.py, docs/loop-modes.md, not in CI) | met: N = 8 at tt locked (settled 195 ns, final -6.0 ps, model error 3.4 %), N = 10 at ss_cold locked (193 ns, -8.5 ps, 6.1 %) (docs/loop-modes.md, 04:27-04:38 UTC); the first run on the merged tree stopped at N = 10 on a timestep too small (docs/notes/154) |
| L-8 | the detector's clocks come from ideal sources | ref through the kit's BUFx4 on transistors (spice/pll_refbuf.spice) and fb through a copy of pll_div456's output stage (spice/pll_fbdrv.spice), each with its wire, in benches pfdcp, spe and lockwin; ref through pll_refbuf in bench loop; dead_ps, reset_ps and gain at ss with the drivers | met: see L-4 for the dead time; RUN_CI with the drivers: pfdcp gain error 0.48-1.08 %, static phase error 7.4-12.9 ps, lockwin errors 0; signoff/pending `l8-spur-model-drivers` (bench spur and bench model's block stage still use ideal sources); bench spur and bench model's detector and wake decks drive ref and fb through the same drivers, bench power ref through its buffer on its own supply (docs/notes/170, 171): spur -80.90 dBc at worst (ff_hot), relock 25-28 cycles (RUN_CI) |
| L-9 | clkout's duty cycle and edges have no bench figure | bench `obuf` (its steady stretch): clkout at the 6 GHz point of the band the logic picks, 20 fF and 1 fF of wire; rows `l9_clkout_duty` (45-55 %), `l9_clkout_rise` and `l9_clkout_fall` (at most 25 ps), every corner (bench ring's clkout runs, docs/notes/151, until pll_obuf's flop) | met: RUN_CI reads duty 49.94-50.52 % and the slowest edge 20.45 ps (ss) on the retimed pll_obuf; 49.3-50.3 % and 20.8 ps on the earlier buffer |
| S-1 | a write of N or band in a search's last cycle is taken as the new search's result | logic-bench cases `s1_write_n_sweep` (a write of N at each of the last 16 cycles of a search for 10 -> 8, 10 -> 12, 12 -> 10, 8 -> 12, 12 -> 8: 80 runs), `s1_write_band_sweep` (a forced band written at the same cycles), `s1_write_after_fail` | met: pll_seq drops a done that meets its own restart in flight and stores the found band only in the cycle where it takes the search's end (docs/notes/160); on the RTL before the mend the cases failed 37 checks (N 10 -> 8, 10 -> 12, 12 -> 10 locked in the old band with vctrl at 0.159, 0.646 and 0.133 V; a design run of bench logic, 15:13 UTC); bench logic, failures = 0 over 28 cases (RUN_CI): each of the 80 runs locks in the rule's band with one search, vctrl 0.319-0.382 V, the forced band kept in all 16, the write after a failed search locks band 6 |
| S-2 | clkout runs through a new search after a loss of lock; its gate can cut a pulse | logic case `s2_loss_output_off` (the table stepped 3 % after lock) and the rule `obuf_with_lock` in every case; bench `obuf` (rows `s2_obuf_min_high`, `s2_obuf_min_low`, every corner: pll_vco at the logic's 6 GHz point, en from the kit's BUFx2, switched at 16 measured ring phases each way) | met: obuf_en only while locked (docs/notes/161), high in 0 of 5463 cycles from the loss to the next lock; pll_obuf retimes en by a two-latch flop clocked from the ring and gates the inverted ring phase (docs/notes/165, 166); shortest high time 83.12-84.12 ps and low time 82.40-83.30 ps against 66.67, no runt, no pulse with en low (RUN_CI); at the crossings 80.9-85.7 ps (docs/notes/169; ss with R -20 %, C -15 % finds no 6 GHz point, X-1, note 167); the ring stops in the sequencer's order, at least two reference edges after obuf_en falls (docs/notes/168); open: an asynchronous reset while running (signoff/pending `obuf-reset-running`); the datasheet's section on the output clock gives clkout, lock and the loss flag at every mode change |
| L-10 | standby needs about four more reference edges | logic case `l10_standby_ref_stops` (the reference stops one edge after standby rises, 10 us, returns with standby high; the other order reported for 0-5 edges) | met: pump_en and obuf_en fall with the standby pin (docs/notes/162), in the same time step; vctrl held; STANDBY reached once the reference returns; relock 22 cycles without a search (bench logic, RUN_CI); the datasheet gives the rule, five rising edges with standby high before it falls; the ring runs on while the reference is stopped (signoff/pending `standby-ring-no-ref`, docs/notes/168) |
| L-11 | bench spe lives on solver aids at ss_cold; seed 8 singular at xp.af | bench spe at ss_cold, every seed on the first solver setting; `aided_groups` printed at every corner | met: the singular matrix came from Newton iterates in the armed node's keeper, and the first setting now has ngspice's gmin stepping (docs/notes/140); aided_groups 0 at every corner (RUN_CI); the singular node xc.enb of ff's seed 16 on the pump before review L-2 was not analysed and no longer appears (signoff/pending `spe-solver-aids`) |
| L-12 | documents name the machine's folders | generators write paths relative to the project | met: docs/figures.py, docs/wire_study.py and model/fc_sweep.py write a run's folder relative to the project, or by its last parts marked outside the project (docs/figures.md, wire-study.md and fc-sweep.md regenerated from RUN_CI); every note names scratch folders as outside the project; no document names a machine folder (the before-stop hook's search, 2026-12-23 21:40 UTC) |
| L-13 | model/swap.py does not run with the 4-bit pump | mend or remove | met: model/swap.py and its record docs/swap-ladder.md removed; the loop on transistors is bench loop |
| L-14 | wake offset 160-195 ps against 100 ps, not listed | bench model's `wake_offset_ps` | listed: signoff/pending `wake-offset`, 473.3-510.8 ps over the corners with ref through its buffer and the enables at the flow's bounds (RUN_CI; 156.8-203.6 ps with ideal enables in the run before, review M-5) against the plan's 100 ps; relock 29-59 cycles against 100 |
| L-15 | the ring's phase noise is printed nowhere | bench model's `l_ring_1mhz_dbc` at every corner | met: -80.96 / -80.45 / -80.01 / -82.29 / -83.36 dBc/Hz at tt / ss / ss_cold / ff / ff_hot (RUN_CI), in the datasheet beside the ring's power; bench model saves its budget, and `make plots` draws docs/plots/phase_noise.png from it |
| X-1 | with slow devices and fast passives 6 GHz can't be locked | `make crossings` (benches/crossings.toml, benches/crossings.tcl, docs/crossings.md: every block's shortest bench at seven crossings); own rows `x1_ring_crossing_targets` and `x1_ring_crossing_overlap` (bench ring at ss with R -20 %, C -15 %) | met: the V-to-I's fixed share is a 29-fin slvt device with its gate at 0.55 vdd from a ratio divider in place of 700 Ohm x rfac (docs/notes/176, three gate ratios tried); at ss with R -20 %, C -15 % 0 targets missed, overlap 54.9 %, target margin 2.62 % (RUN_CI; the old cell read 2 targets missed there, note 176); every corner's overlap 49.1-61.7 % and C-3 margins 42.69 mV (ss) and 15.98 mV (ff; 55.29 before) (RUN_CI); the crossings run of a6c2764 missed 0 rows of 77 runs, bench obuf included (signoff/pending `obuf-ss-fast-passives` closed) |
| X-2 | with slow devices and fast passives at -40 C the bandwidth falls under 8 MHz | own row `x2_bandwidth_crossing` (bench model at ss_cold with R -20 %, C -15 %); the crossings run | met: with the ring's gain no longer following R, the pump's R-referenced current keeps I_cp R K: least bandwidth 11.89 MHz there (RUN_CI; 7.78 in the review's run); at ff with R +20 %, C +15 % 9.14-19.86 MHz, and 9.14-20.83 MHz over the seven crossings (docs/crossings.md); the rule (model/rule.py) is unchanged |
| W-1 | every wake clamps vctrl to vmid for one cycle | logic case `w1_wake_no_clamp` (lock, 10 us of standby, wake with a valid search; fails on any clamp but none from standby to lock); bench model's wake and relock with the clamp none and the enables as the logic drives them | met: rtl/pll_seq.sv clamps at vmid in DIVUP only after the bias wait (docs/notes/177); clamp 00 on every edge from standby to lock, vctrl's step at the ring's start 0.0 mV (bench logic, RUN_CI; 15.5 mV on the old RTL, design run of note 177); bench model's wake deck drives clamp none (model/blocks.py, note 187) |
| W-2 | the dead-time row is judged on a lighter fb net than the core's | pfdcp at ss and ss_cold with the divider's whole output load; spe, lockwin and spur on the same driver | met: spice/pll_fbdrv.spice carries MPOD and MNOD in their own stacks and pll_ctrl's clock root, the kit's BUFx8 that the flow puts on fdiv (spice/pll_clkroot.spice, also in pll_core; docs/notes/180); dead time 69.72 ps at ss (ref the later edge; fb's side 68.11 ps, design run of note 180) and 62.28 ps at ss_cold, spe 6.97-12.94 ps, lockwin errors 0 at five corners (RUN_CI); the lock window's two MOS capacitors are still off in pfdcp and spe (note 181, signoff/pending `l4-lockwin-caps`) |
| M-1 | inwin is sampled on the edge that retimes it | bench lockwin prints `inwin_delay_ps` and `inwin_delay_min_ps` at every corner; lockdet_alone's edge checks | met: pll_lockdet samples inwin on the falling edge of ref (docs/notes/178); flow/constraint.sdc takes inwin at 10-50 ps after ref's rise from the measured delays (note 182); inwin_delay 22.1-41.4 ps and inwin_delay_min 14.9-27.1 ps over the corners (RUN_CI) |
| M-2 | the lock detector runs before the pump | logic case `m2_compared_cycles` (fails on a counted verdict from a cycle with pump_en low, or a count other than K) | met: the detector is enabled with pump_en's flop and counts from the first whole cycle with the pump (docs/notes/178); 16 verdicts counted at the cold and the wake lock, none without the pump (bench logic, RUN_CI; 3 of 16 came from cycles without the pump at the wake on the old RTL, note 178) |
| M-3 | a forced band runs on the reset pump code | logic case `m3_forced_band_ss` on ss's band table (tests/cases/bands_ring_ss.csv); bench model at the code it leaves | met: a forced band is counted at vlo and vhi and gets the code of its counted gain (docs/notes/179); band 13 at N = 10 on ss's table: counts 236 and 275, code 5 over the reset code 6; bench model at ss at that pick (N = 10, band 13, code 5): bandwidth 13.90 MHz, phase margin 65.4 deg (RUN_CI's model log) |
| M-4 | the pump's buffer tail stays on in standby | own row `m4_pump_standby` (bench power's `standby_cp_mw` at ff_hot, at most 0.1 mW); `standby_mw` at every corner bench power runs | met: the buffer's tail is a 24-fin standby tail, always on, and a 120-fin tail switched by en (docs/notes/185); 0.040 mW at tt and 0.059 mW at ff_hot, standby_mw of the core 0.818 and 1.287 mW (RUN_CI; 0.154 and 0.228 mW at tt and ff_hot on the old cell, design runs of note 185) |
| M-5 | ring_en's delay at wake is bounded by nothing | bench flow prints ring_en's and pump_en's clock-to-output delays at both library corners; own rows `m5_ring_en_delay` (at most 320 ps) and `m5_pump_en_delay` (at most 500 ps) | met: flow/constraint.sdc bounds them (docs/notes/187); 289.9 / 144.8 ps and 348.0 / 169.9 ps at the slow / fast library corner (RUN_CI); bench model's wake and relock run with the bounds, so the wake offset reads 473-511 ps and relock 29-59 cycles (RUN_CI) and 71 cycles at ss with R -20 %, C -15 % (docs/crossings.md, runs of e019d28; signoff/pending `wake-offset`) |
| Y-3 | a supply move inside +-5 % after the search takes the lock point out of the window | none yet | not yet built: the datasheet says band and code do not hold across a later supply move (docs/datasheet.md, Band temperature) |
