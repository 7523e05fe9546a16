RUN_CI: `.ci/run` on a clean clone of commit 2ecb466, 2026-12-24 17:00:35-17:35:23 UTC, CI=true, empty
HOME: exit 0, **SIGNOFF PASS** (45 of 45 spec items; signoff/pending still lists the project's budgets,
the finds and the open review items), 34 min 46 s wall on 8 cores and 259.8 CPU-minutes (256.5 user +
3.3 system of the whole job): over CI's aim of 30 min and 240 CPU-minutes (signoff/pending `ci-time`).
The spec stage took 1806 s; faults 4 of 4 were caught in 278 s. On 2 cores that CPU time needs at least
about 130 minutes (an estimate, not run), over CI's 120.
The run before it, of commit 52163e3 (2026-12-24 15:53:37-16:28:43 UTC), was also SIGNOFF PASS, in 35 min
4 s and 253.8 CPU-minutes (spec 1860 s, faults 242 s), with every figure at every corner the same.
2ecb466 adds records, issue numbers worded out of the notes, one Tcl proc in bench obuf's measurement
(bench obuf's figures the same), a comment banner in rtl/pll_seq.sv, and bench cpdump's rows moved first
of the project's own: in the run of 52163e3 cpdump started last (16:22:01) and ended the spec stage
alone at 16:24:41; here it ran 17:25-17:28 and the spec stage ended with bench lockwin at 17:30:46.

What changed since the run of 4b5f74b: the logic's write race, output enable and standby (reviews S-1,
S-2, L-10: rtl/, five logic cases, docs/notes/160-163, 168), pll_obuf with its enable retimed by a flop
clocked from the ring and the new bench obuf, which also carries L-9's rows (docs/notes/165-169; bench
ring no longer runs clkout), ref and fb through their drivers in bench spur and bench model's detector
and wake decks, ref through its buffer in bench power (review L-8, docs/notes/170, 171), and bench
model's ring phase noise at 1 MHz (review L-15).

Against the run of 4b5f74b (2026-12-24 08:11-08:41 UTC, 29 min 42 s, 214.6 CPU-minutes):
- Bench obuf is new: min_high_ps 81.94-84.63 and min_low_ps 81.90-84.39 against 66.67, no runt and no
  stray pulse; L-9's duty 49.26-50.83 % and slowest edge 20.45 ps (ss) now come from it (49.3-50.3 % and
  20.8 ps from bench ring's clkout before).
- Bench spur with the drivers: spur -81.07 dBc at worst (ff_hot; -81.87 before), its spe_ps 2.47-4.45 ps
  negative (1.25-2.37 before): the driven fb edge is slower than the ideal one (docs/notes/170).
- Bench model with the drivers: overlap_ps 0.2-0.9 ps less, rearm_ps up to 1.2 ps more, bandwidth within
  0.002 MHz, phase margin within 0.01 deg, dr1_in_window_cycles 20 at ss and 18 at ss_cold (19, 20), wake
  offset within 0.2 ps (203.0 ps at ss_cold as before; a design run of docs/notes/171 read 195.0 there),
  and the new l_ring_1mhz_dbc -83.36 to -80.01 dBc/Hz.
- Bench power 2.196 mW (2.185): pll_obuf's flop.
- The loop: locked at tt, ss and ff as before, model against transistors 3.93 / 4.30 / 6.03 % (3.81 /
  4.29 / 5.99), settled at tt in 173 ns (175), and the cycle-to-cycle jitter of clkout 0.462 / 0.087 /
  0.108 ps (0.044 / 0.137 / 0.056): clkout now passes pll_obuf's flop-gated NAND; not analysed
  (signoff/pending `djcc-obuf`); the stretch row asks at most 1 ps at tt.
- The flow: setup slack 0.1231 ns (0.1244), hold 0.0219 ns (0.0241), 3230 instances on 1124.5 um2.
- Bench logic: 28 cases (23), failures 0, x_outputs 0.
- Every figure of benches ring, bandtemp, pfdcp, spe, lockwin, divider, clamp and cpdump the same to
  the printed digit or within 0.005 %; spe's aided_groups 0 at every corner (review L-11).

CPU time of the heaviest benches, from their logs (ngspice children): spe 572-690 s a corner (3088 s in
all; 2814 s in the run of 4b5f74b), model 397-515 s (2192 s; 1662 s), lockwin 130-144 s (681 s; 575 s),
divider 68-93 s, obuf 39-51 s wall a corner, logic 143 s. Benches whose decks did not change took more
CPU than in the run of 4b5f74b (spe 10 %, lockwin 18 %, divider about 16 %), and bench model, whose
detector and wake decks gained the drivers, 32 % more (a design run of docs/notes/170 read its CPU time
within the run-to-run spread); the same work has varied by 7-10 % between runs on this machine before
(docs/notes/141, 156), and these figures were not taken apart further.
CPU and wall times above are those of the run of 52163e3; in the run of 2ecb466 spe took 581-691 CPU-s
a corner and model 376-489. Wall time from the run folders' file times in the run of 52163e3: the loop
13.8-14.7 min a corner (started first), spe 10.5-13.0 min, pfdcp 6.6-13.2 min (ss_cold the longest),
model 4.5-7.4 min.
