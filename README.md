# sutcoreclock: core clock PLL on ASAP7

An integer-N charge-pump PLL for the core clock of a many-core processor, on the ASAP7 predictive
FinFET models at 0.70 V +-5 %, -40 to 125 C, pre-layout. It multiplies a 500 MHz board reference by
8, 10 or 12 to 4.0, 5.0 or 6.0 GHz, and calibrates itself: its control logic finds the ring's band,
counts the band's gain and sets the pump's current from it. Its detector is a precharged dynamic
phase-frequency detector with two reset paths; the oscillator is a three-stage current-starved
inverter ring of about 1.9 mW with a 16-band switched-capacitor bank; the pump steers 16 steps of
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

Every row below is from RUN_CI, `.ci/run` on a clean clone of commit 690bddd (2026-12-23 14:37-15:04 UTC; exit 0, `SIGNOFF OPEN`, 26 min 36 s wall on 8 cores, 206.1 CPU-minutes, so
about 103 min on 2 cores by that CPU time, not run), on
netlists in which every FinFET carries its junction area and perimeter; its verdict, times, faults and
every figure at every corner are in docs/figures.md.

| Row | Limit | Worst | Unit | Where | Margin | Status |
|---|---|---|---|---|---|---|
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner | at least 1 | 1 |  | tt | pass/fail: met | met on the schematic |
| Closed transistor loop reaches and holds lock at 6 GHz | at least 1 | 1 |  | tt | pass/fail: met | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 | 8.899 | % | ff | +55.5 % | met on the schematic |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop | at most 1 | 0.043119 | ps | tt | +95.7 % | met on the schematic (stretch) |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.1283 | ns | slow, fast libraries | 0.1283 ns, limit 0 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.0219 | ns | slow, fast libraries | 0.0219 ns, limit 0 | met |
| Routing violations of the routed logic | at most 0 | 0 |  | slow, fast libraries | count 0, limit 0 | met |
| On-chip variation derate applied at sign-off timing of the logic | at least 5 | 5 | % | slow, fast libraries | +0.0 % | met |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) | at most 30 | 18.670 | ps | ff (ss_cold not measured) | +37.8 % of the four corners | not measured at ss_cold (signoff/pending), met at the other four |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 8 | 9.6234 | MHz | ff | +20.3 % | met on the schematic |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at most 25 | 19.68 | MHz | ff | +21.3 % | met on the schematic |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 55 | 62.013 | deg | ff | +12.8 % | met on the schematic |
| Reference cycles from wake after a 10 us standby to lock-detect assertion | at most 100 | 25 | cycles | tt | +75.0 % | met on the schematic |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise | at most 5 | 1.5828 | ps | ss | +68.3 % | met on the schematic |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) | at most 10 | 3.38 | % | ff | +66.2 % | met on the schematic |
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V | at most 4 | 3.5097 | GHz | ff_hot | +12.3 % | met on the schematic |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V | at least 6 | 7.0663 | GHz | ss | +17.8 % | met on the schematic |
| Least overlap of adjacent bands, in % of the narrower band | at least 10 | 30.92 | % | ss | +209.2 % | met on the schematic |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain | at most -35 | -81.95 | dBc | ff_hot | +134.1 % | met on the schematic |
| Power at 6 GHz, analog blocks and loaded buffer | at most 12 | 2.048 | mW | tt | +82.9 % | met on the schematic |
| Failed checks of the self-checking logic bench, loops closed around the model | at most 0 | 0 |  | tt | count 0, limit 0 | met |
| Cases run by the logic bench, the one where calibration can't succeed among them | at least 6 | 21 |  | tt | +250.0 % | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | count 0, limit 0 | met |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other | at most 0 | 0 |  | ss | count 0, limit 0 | met on the schematic |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) | at least 0 | 42.86 | mV | ss | 42.86 mV, limit 0 | met on the schematic |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic |
| DR-6: first fdiv rise not exactly N ring cycles after reset release | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest | at least 1.15 | 1.5 |  | tt | +30.4 % | met on the schematic |
| DR-1 model case: the relock loop woken 5 % fast counts no cycle beyond the lock window toward lock | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered | at most 70 | 68 | ps | ss | +2.9 % | met on the schematic |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs | at least 1.9 | 1.94 | ns | ss | +2.1 % | met on the schematic |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic |
| Endpoints of the routed logic that no timing check reaches, worse library corner (standby's first synchroniser flop, its input a false path) | at most 1 | 1 |  | slow, fast libraries | +0.0 % | met |
| Slew and load limits broken in the routed logic, worse library corner | at most 0 | 0 |  | slow, fast libraries | count 0, limit 0 | met |

Open (signoff/pending): the static phase error at ss_cold is not measured (bench spe's seed 8 meets a
singular matrix with every solver aid on the detector of docs/notes/139); the wire study was not rerun on
the junction netlists, so no wire = 2 figure of this design exists (docs/wire-study.md is the study of
commit f93d927, before the junctions); the architecture's budgets and the corners review's L-1 to L-9
(issue 14). The moves of every row from the junction areas: docs/notes/136.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with Icarus's d_cosim library, xschem, OpenVAF,
Icarus Verilog, Yosys, OpenROAD and KLayout, the ASAP7 kit under $PDK_ROOT, the OpenROAD flow scripts
under $FLOW_HOME and `signoff` on PATH), two commands do all the set-up:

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

The main job was tried as a new user would on a fresh clone of commit bb615a8 (before the junction areas,
the ring of docs/notes/138 and the detector of notes 137 and 139) with an empty HOME and a bare environment
(PATH, PDK_ROOT, FLOW_HOME only), 2026-12-23 08:28:54-08:39:47 UTC: the loop locked at tt, the plot was
drawn and the job exited 0, in 10 min 53 s; it was not tried again on this design (RUN_CI's bench loop,
the same command at tt, locked). The test command ran as RUN_CI above.

Other targets: `make codes` (rtl/pll_codes.svh from model/rule.py), `make plots` (tuning curves and
lock transient from the last `signoff run`), `make beh-loop` (the behavioural loop of `model/` at
typical), `make loop-timing` (the transistor loop at tt, ss and ff, timed, recorded in
`docs/loop-timing.md`), `make wire-study` (every bench with corners at wire = 2, docs/wire-study.md),
`make fc-sweep` (DR-3: phase margin with the crossover moved -30 .. +30 %, docs/fc-sweep.md, from a
`signoff run` folder's bench model logs), `make flow` (the logic through the flow and sign-off timing,
bench flow's command, in build/flow), `make flow-plot` (docs/plots/flow_routed.png from the last `signoff
run`). One bench at one corner while designing:
`signoff sim signoff/pll.toml BENCH --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`); it is not part
of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF
OPEN` means that everything that failed is on the pending list (`signoff/pending`), which is not a
sign-off. The review table of the design reviews is `docs/review.md`; design failures met on the way,
each with cause and fix, are in `docs/notes/`.

## Folders

`cells/` leaf schematics and the FinFET symbols - `spice/` the level above - `rtl/` control logic -
`flow/` the logic's OpenROAD configuration, constraints and sign-off timing script -
`tb/` logic benches - `model/` calibration rule, loop model, noise budget and the loop benches -
`benches/` bench scripts - `signoff/` configuration, locked limits copy, pending - `docs/` datasheet,
review table, figures of the CI run, notes, plots - `tests/` cases (band tables), faults - `.ci/run`.
