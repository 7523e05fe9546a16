# sutcoreclock: core clock PLL on ASAP7

An integer-N charge-pump PLL for the core clock of a many-core processor, on the ASAP7 predictive
FinFET models at 0.70 V +-5 %, -40 to 125 C, pre-layout. It multiplies a 500 MHz board reference by
8, 10 or 12 to 4.0, 5.0 or 6.0 GHz, and calibrates itself: its control logic finds the ring's band,
counts the band's gain and sets the pump's current from it. Its detector is a precharged dynamic
phase-frequency detector with two reset paths; the oscillator is a three-stage current-starved
inverter ring of about 1.8 mW with a 16-band switched-capacitor bank; the pump steers 16 steps of
2.5 uA into a branch held at vctrl. Every leaf cell is transistors (xschem, `cells/`); the level
above is `spice/pll_core.spice`; the logic is SystemVerilog (`rtl/`); the behavioural loop model and
the noise budget are in `model/`. The rows it is held to are the specification's
(`signoff/pll.limits.toml`, locked); the datasheet is `docs/datasheet.md`.

```
 ref 500 MHz --+----------------------------------------------------> pll_ctrl (rtl/: sequencer, band
               |         up  +--------+ iout +--------+ vctrl +------------------+ vco   search, lock detector,
               +-> pll_pfd ->| pll_cp |----->| pll_lf |------>| pll_vco          |--+   registers)
            +----> dual      | icp[3:0]     | clamp  |       | 3-stage starved  |  |  +----------+
            |      reset  dn +--------+      +--------+       | ring, band[3:0]  |  +->| pll_obuf |-> clkout (20 fF)
            |        | up,dn                   ^ vlo vmid vhi +------------------+  |  +----------+
            |        v                         |                                    v
            |   pll_lockwin -> inwin -> ctrl   pll_bias (R-referenced mirror) -> ibias, clamp levels
            |                                                                        |
         fdiv <------------ pll_div456 (/4/5/6, nsel[1:0]) <-------- pll_div2 (TSPC /2) <+
```

## Results

Every row of the specification and the project's own design-review rows, from the table
(build/signoff/pll/spec/table.md) of RUN_CI: `.ci/run` on a clean clone of commit 4bb2f0a, 2026-12-22
19:15-20:01 UTC, CI=true with an empty HOME: **46 min 16 s wall on 8 cores, 227 CPU-minutes** (bash `times` of
the run: 225.2 user + 2.2 system); over the 30-minute aim (spec 1677 s, then the three faults side by side 1097 s; the faults' last 10 minutes shared the machine with the start of the wire study, 19:51 UTC, so that phase reads long: in the run of 40d7b4d alone it took 873 s, and that run's whole time was 40 min 33 s), within the 240 CPU-minutes (signoff/pending `ci-time`); exit 0, verdict `SIGNOFF OPEN`. Not signed off. On a 2-core
machine the same CPU time would need at least about 114 minutes (an estimate, not run). "Worst" is over
the row's corners; "Margin" is in % of the limit ((limit - value)/|limit| for a most, the other way for a
least). The two right-hand columns are from the wire study (`make wire-study`, docs/wire-study.md):
every bench with corners rerun at doubled wire loads (--at wire=2) on the same commit, 19:51-20:17 UTC,
26.5 min wall, 166.5 CPU-minutes (its first 10 minutes beside RUN_CI's faults); a mark there flags a row that fails at wire = 2 or keeps under 10 % of margin. Every figure of every
bench at every corner of RUN_CI is in docs/figures.md. The commits after 4bb2f0a change only docs, the project's own rows of signoff/pending
and a comment in signoff/pll.toml; `.ci/run` was not repeated on them (a whole run takes about 46 minutes). The four flow rows have no bench yet (next issue).

| Row | Limit | Worst | Unit | Where | Margin | Status | Worst at wire = 2 | Margin at wire = 2 |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V | at most 4 | 3.3582 | GHz | ff | +16.0 % | met on the schematic | 3.357 at ff | +16.1 % |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V | at least 6 | 6.8287 | GHz | ss | +13.8 % | met on the schematic | 6.7667 at ss | +12.8 % |
| Least overlap of adjacent bands, in % of the narrower band | at least 10 | 25.734 | % | ss | +157.3 % | met on the schematic | 27.232 at ss | +172.3 % |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) | at most 10 | 2.801 | % | ff_hot | +72.0 % | met on the schematic | 3.179 at ff_hot | +68.2 % |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) | at most 30 | 23.446 | ps | ss_cold | +21.8 % | met on the schematic | 28.568 at ss_cold | +4.8 % (**MARKED: margin under 10 %**) |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain | at most -35 | -79.183 | dBc | ff | +126.2 % | met on the schematic | -81.487 at ff | +132.8 % |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 8 | 11.184 | MHz | ff | +39.8 % | met on the schematic | 10.994 at ff | +37.4 % |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at most 25 | 15.724 | MHz | ff | +37.1 % | met on the schematic | 16.021 at ff | +35.9 % |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 55 | 63.453 | deg | ff | +15.4 % | met on the schematic | 63.256 at ff | +15.0 % |
| Reference cycles from wake after a 10 us standby to lock-detect assertion | at most 100 | 27 | cycles | tt | +73.0 % | met on the schematic | 29 at ss | +71.0 % |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise | at most 5 | 2.029 | ps | ss | +59.4 % | met on the schematic | 3969.3 at ss_cold | -79285.8 % (**MARKED: fails**) |
| Power at 6 GHz, analog blocks and loaded buffer | at most 12 | 1.9854 | mW | tt | +83.5 % | met on the schematic | 2.008 at tt | +83.3 % |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner | at least 1 | 1 |  | tt | pass/fail: met | met on the schematic | 1 at tt | pass/fail: met |
| Closed transistor loop reaches and holds lock at 6 GHz | at least 1 | 1 |  | tt | pass/fail: met | met on the schematic | 0 at ff | pass/fail: fails (**MARKED: fails**) |
| Model against transistors on the response to a phase step | at most 20 | 8.985 | % | ss | +55.1 % | met on the schematic | 8.789 at ss | +56.1 % |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop | at most 1 | 0.19634 | ps | tt | +80.4 % | met on the schematic (stretch) | 0.2144 at tt | +78.6 % |
| Failed checks of the self-checking logic bench, loops closed around the model | at most 0 | 0 |  | tt | count 0, limit 0 | met | not rerun: RTL in Icarus, no wire load (no_corners) | - |
| Cases run by the logic bench, the one where calibration can't succeed among them | at least 6 | 21 |  | tt | +250.0 % | met | not rerun: RTL in Icarus, no wire load (no_corners) | - |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | count 0, limit 0 | met | not rerun: RTL in Icarus, no wire load (no_corners) | - |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  | - | not measured | no bench yet (no [[bench]] named flow) | - |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  | - | not measured | no bench yet (no [[bench]] named flow) | - |
| Routing violations of the routed logic | at most 0 |  |  |  | - | not measured | no bench yet (no [[bench]] named flow) | - |
| On-chip variation derate applied at sign-off timing of the logic | at least 5 |  | % |  | - | not measured | no bench yet (no [[bench]] named flow) | - |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic | 0 at tt | count 0, limit 0 |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered | at most 70 | 67.5 | ps | ss | +3.6 % | met on the schematic | 85 at ss | -21.4 % (**MARKED: fails**) |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs | at least 1.9 | 1.95 | ns | ss | +2.6 % | met on the schematic | 1.93 at ss | +1.6 % (**MARKED: margin under 10 %**) |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic | 0 at tt | count 0, limit 0 |
| DR-6: first fdiv rise not exactly N ring cycles after reset release | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic | 0 at tt | count 0, limit 0 |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest | at least 1.15 | 1.5 |  | tt | +30.4 % | met on the schematic | 1.5 at tt | +30.4 % |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other | at most 0 | 3 |  | ff | count 3, limit 0, fails | missed on the schematic | 3 at ff | count 3, limit 0, fails (**MARKED: fails**) |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) | at least 0 | -127.29 | mV | ff | -127.29 mV, limit 0, fails | missed on the schematic | -131.79 at ff | -131.79 mV, limit 0, fails (**MARKED: fails**) |

At wire = 2 the study marks seven rows (docs/wire-study.md; each is in signoff/pending, none repaired yet):
the lock at ff (the loop settles, 205 ns, but its last 20 cycles hold 7.5 ps peak-to-peak of phase
error against the 5 ps of the lock test); random jitter at ss_cold (bench model printed 3969 ps: a failed
noise computation, not a physical figure, not analysed); the static phase error at ss_cold (28.6 ps, 4.8 %
of margin); the dead time at ss and ss_cold (85 and 74 ps over 70; four attempts, docs/notes/21, 28, 32,
33); the linear range (1.93 ns against 1.9: bounded by the reference period less the dead time, so no
design keeps 10 %); and C-3's two rows, missed at wire = 1 as well.

The closed transistor loop at 6 GHz in RUN_CI (bench `loop`, 400 ns, band and code by the logic's rule,
started in standby): tt locked, settled in 211 ns from +284 ps (band 12, code 5); ss locked, 229 ns from +308 ps (band 15, code 7); ff locked, 215 ns from +260 ps (band 8, code 4); final phase error -3.0, -4.7, -0.8 ps; model against transistors 3.8, 9.0, 3.5 %. Lock transient at tt with the behavioural model's from the same start:
docs/plots/lock_tt.png. Tuning curves: docs/plots/tuning.png. Phase noise by source:
docs/plots/phase_noise.png (a design run on the ring before its resize, signoff/pending).

The planted faults, each a patch applied to a copy by signoff (tests/faults/): `logic_one_sided_accept`
(a one-sided band accept in rtl/, caught by `logic_failures`), `lf_r1_decimal_slip` (R1 of pll_lf written
as 700 for 7k, caught by `phase_margin`), `div456_five_decode_slip` (a /5 decode slip in pll_div456,
caught by `dr5_div_modulus`): all three caught in RUN_CI (faults 3 of 3).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with Icarus's d_cosim library, xschem, OpenVAF,
Icarus Verilog, Yosys, the ASAP7 kit under $PDK_ROOT and `signoff` on PATH), two commands do all the
set-up:

    python3 -m pip install -r requirements.txt && make lock-plot    # main job
    bash .ci/run                                                      # tests

The first builds every view (`make netlists`, `make osdi`), runs the closed transistor loop at the
typical corner (`python3 model/loop.py main tt`: `signoff sim signoff/pll.toml loop --corner tt`),
plots its lock transient with the behavioural model's from the same start to `docs/plots/lock_tt.png`
and prints the bench's verdict, failures included. It exits non-zero only when the loop itself did not
lock or the run printed no figures. The second installs what the project uses and runs the test
command, `make test`: every view built from source, `signoff run` on each configuration in `signoff/`
(every bench at its corners, and the planted faults), and the list of open items, `signoff/pending`,
printed; it ends with its wall time and CPU time.

The main job was tried as a new user would on a fresh clone of commit c2fed8f (an earlier ring and
detector) with an empty HOME and a bare environment (PATH, PDK_ROOT, FLOW_HOME only), 2026-12-22
06:11-06:26 UTC: it locked at tt (settled in 191 ns), drew the plot and exited 0, in about 15 minutes; it
was not rerun on this commit, whose loop at tt locked in RUN_CI. The test command ran as RUN_CI above.

Other targets: `make codes` (rtl/pll_codes.svh from model/rule.py), `make plots` (tuning curves and
lock transient from the last `signoff run`), `make beh-loop` (the behavioural loop of `model/` at
typical), `make loop-timing` (the transistor loop at tt, ss and ff, timed, recorded in
`docs/loop-timing.md`). One bench at one corner while designing:
`signoff sim signoff/pll.toml BENCH --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`); it is not part
of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF
OPEN` means that everything that failed is on the pending list (`signoff/pending`), which is not a
sign-off. The review table of the design reviews is `docs/review.md`; design failures met on the way,
each with cause and fix, are in `docs/notes/`.

## Folders

`cells/` leaf schematics and the FinFET symbols - `spice/` the level above - `rtl/` control logic -
`tb/` logic benches - `model/` calibration rule, loop model, noise budget and the loop benches -
`benches/` bench scripts - `signoff/` configuration, locked limits copy, pending - `docs/` datasheet,
review table, figures of the CI run, notes, plots - `tests/` cases (band tables), faults - `.ci/run`.
