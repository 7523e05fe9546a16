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

Every row below is from RUN_CI, `.ci/run` on a clean clone of commit f36149b (2026-12-23 09:08-09:33 UTC,
CI=true, empty HOME): exit 0, `SIGNOFF PASS`, **25 min 8 s wall on 8 cores and 195.6 CPU-minutes**
(spec 1163 s; faults 4 of 4 caught, 343 s; on 2 cores that CPU time needs at least about 98 minutes, an
estimate, not run); its every figure at every corner is in docs/figures.md. The runs of commits 5b3724f
(08:40-09:05 UTC, 25 min 10 s, 196.4 CPU-minutes) and bb615a8 (07:58-08:23 UTC, 25 min 13 s, 195.9
CPU-minutes, without the flow's two project rows), both `SIGNOFF PASS`, gave the same figures; the commits
after f36149b change only docs and the text of signoff/pending. Every figure of the transistor benches
equals that of the run of commit c5a48d2 (06:25-06:54 UTC, 28 min 8 s, 217.7 CPU-minutes, `SIGNOFF OPEN`
with the flow rows not built); why these runs took about 21 CPU-minutes less with the flow's runs added (about 8
CPU-minutes each, bench and fault) was not measured. signoff's
verdict covers its rows at wire = 1 on netlists in which no FinFET carries a junction area or perimeter
(review J-1, issue 13; signoff/pending `j1-junction-areas`), so every transistor figure is optimistic: the
review's case with areas added reads the top band at ss 5.88 GHz at vhi, where no band locks 6 GHz. The
project's own open items (signoff/pending: J-1, the corners review's L-1 to L-9, DR-2 at wire = 2, the
architecture's budgets) stand beside the verdict. "Worst" is over the row's corners; "Margin" is in % of
the limit ((limit - value)/|limit| for a most, the other way for a least). The two right-hand columns are
from the wire study (`make wire-study`, docs/wire-study.md): every bench with corners rerun at doubled wire
loads (--at wire=2) on commit f93d927 (2026-12-22 23:23-23:51 UTC), which has this design's cells and rule;
its bench model ran the 48 kicks of the noise bench in one transient, where this run splits them over
three (docs/notes/134: rj_ps moved by -0.08 to +0.16 % at wire = 1, no other figure). A mark there flags a
row that fails at wire = 2 or keeps under 10 % of margin.

| Row | Limit | Worst | Unit | Where | Margin | Status | Worst at wire = 2 | Margin at wire = 2 |
|---|---|---|---|---|---|---|---|---|
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner | at least 1 | 1 |  | tt | pass/fail: met | met on the schematic | 1 at tt | pass/fail: met |
| Closed transistor loop reaches and holds lock at 6 GHz | at least 1 | 1 |  | tt | pass/fail: met | met on the schematic | 1 at tt | pass/fail: met |
| Model against transistors on the response to a phase step | at most 20 | 14.321 | % | ff | +28.4 % | met on the schematic | 14.595 at ff | +27.0 % |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop | at most 1 | 0.043621 | ps | tt | +95.6 % | met on the schematic (stretch) | 0.11661 at tt | +88.3 % |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.1283 | ns | slow library | 0.1283 ns, limit 0 | met | not rerun: the logic's flow, no wire load (no_corners) | - |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.0219 | ns | fast library | 0.0219 ns, limit 0 | met | not rerun: the logic's flow, no wire load (no_corners) | - |
| Routing violations of the routed logic | at most 0 | 0 |  | router | count 0, limit 0 | met | not rerun: the logic's flow, no wire load (no_corners) | - |
| On-chip variation derate applied at sign-off timing of the logic | at least 5 | 5 | % | both libraries | +0.0 % | met | not rerun: the logic's flow, no wire load (no_corners) | - |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) | at most 30 | 17.799 | ps | ss_cold | +40.7 % | met on the schematic | 19.661 at ss_cold | +34.5 % |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 8 | 9.1781 | MHz | tt | +14.7 % | met on the schematic | 9.4785 at tt | +18.5 % |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at most 25 | 18.686 | MHz | ff | +25.3 % | met on the schematic | 18.923 at ff | +24.3 % |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 55 | 62.385 | deg | ff_hot | +13.4 % | met on the schematic | 62.468 at ff_hot | +13.6 % |
| Reference cycles from wake after a 10 us standby to lock-detect assertion | at most 100 | 27 | cycles | ss_cold | +73.0 % | met on the schematic | 28 at ss_cold | +72.0 % |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise | at most 5 | 1.6377 | ps | ss_cold | +67.2 % | met on the schematic | 1.6134 at ss_cold | +67.7 % |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) | at most 10 | 2.776 | % | ff_hot | +72.2 % | met on the schematic | 3.14 at ff_hot | +68.6 % |
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V | at most 4 | 3.4205 | GHz | ff_hot | +14.5 % | met on the schematic | 3.4193 at ff_hot | +14.5 % |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V | at least 6 | 7.1821 | GHz | ss | +19.7 % | met on the schematic | 7.1167 at ss | +18.6 % |
| Least overlap of adjacent bands, in % of the narrower band | at least 10 | 23.703 | % | ss | +137.0 % | met on the schematic | 25.506 at ss | +155.1 % |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain | at most -35 | -77.25 | dBc | ff | +120.7 % | met on the schematic | -80.292 at ff_hot | +129.4 % |
| Power at 6 GHz, analog blocks and loaded buffer | at most 12 | 1.9938 | mW | tt | +83.4 % | met on the schematic | 2.0166 at tt | +83.2 % |
| Failed checks of the self-checking logic bench, loops closed around the model | at most 0 | 0 |  | tt | count 0, limit 0 | met | not rerun: RTL in Icarus, no wire load (no_corners) | - |
| Cases run by the logic bench, the one where calibration can't succeed among them | at least 6 | 21 |  | tt | +250.0 % | met | not rerun: RTL in Icarus, no wire load (no_corners) | - |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | count 0, limit 0 | met | not rerun: RTL in Icarus, no wire load (no_corners) | - |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other | at most 0 | 0 |  | ss | count 0, limit 0 | met on the schematic | 0 at ss | count 0, limit 0 |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) | at least 0 | 13.03 | mV | ff | 13.03 mV, limit 0 | met on the schematic | 11.69 at ff | 11.69 mV, limit 0 |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic | 0 at tt | count 0, limit 0 |
| DR-6: first fdiv rise not exactly N ring cycles after reset release | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic | 0 at tt | count 0, limit 0 |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest | at least 1.15 | 1.5 |  | tt | +30.4 % | met on the schematic | 1.5 at tt | +30.4 % |
| DR-1 model case: the relock loop woken 5 % fast counts no cycle beyond the lock window toward lock | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic | 0 at tt | count 0, limit 0 |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered | at most 70 | 67.25 | ps | ss | +3.9 % | met on the schematic | 84.75 at ss | -21.1 % (**MARKED: fails**) |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs | at least 1.9 | 1.95 | ns | ss | +2.6 % | met on the schematic | 1.93 at ss | +1.6 % (**MARKED: margin under 10 %**) |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs | at most 0 | 0 |  | tt | count 0, limit 0 | met on the schematic | 0 at tt | count 0, limit 0 |
| Endpoints of the routed logic that no timing check reaches, worse library corner (standby's first synchroniser flop, its input a false path) | at most 1 | 1 |  | both libraries | count 1, limit 1 | met | not rerun: the logic's flow, no wire load (no_corners) | - |
| Slew and load limits broken in the routed logic, worse library corner | at most 0 | 0 |  | both libraries | count 0, limit 0 | met | not rerun: the logic's flow, no wire load (no_corners) | - |

At wire = 2 every row of the specification keeps at least 13.6 % of margin (phase margin at ff_hot) and
the loop locks at tt, ss and ff. The study marks only the detector's two own rows: the dead time at ss
and ss_cold (84.75 and 73.75 ps over 70; out of reach by four attempts, docs/notes/21, 28, 32, 33) and
the linear range (1.93 ns against 1.9: bounded by the reference period less the dead time, so no design
keeps 10 %).

The closed transistor loop at 6 GHz (bench `loop`, 400 ns, band and code by the logic's rule, started in
standby): tt settled in 191 ns from +273 ps (band 12, code 6), ss in 209 ns from +299 ps (band 14, code 9),
ff in 157 ns from +253 ps (band 8, code 4); model against transistors 7.3, 4.7, 14.3 %. Plots:
docs/plots/lock_tt.png (lock transient at tt with the behavioural model's from the same start) and
docs/plots/tuning.png, both from RUN_CI; docs/plots/phase_noise.png, a design run of `model/noise.py
bench` at ss_cold (cells of commit e796fbe, 2026-12-23 00:28-00:31 UTC, the single kicked transient:
1.49 ps with the rule's nominal 17.5 uA; bench model's rj_ps there is 1.64 ps in RUN_CI with the pump
current measured at the picked code).

The planted faults, each a patch that signoff applies to a copy (tests/faults/): `logic_one_sided_accept`
(a one-sided band accept in rtl/, caught by `logic_failures`), `lf_r1_decimal_slip` (R1 of pll_lf written
as 700 for 7k, caught by `phase_margin`), `div456_five_decode_slip` (a /5 decode slip in pll_div456,
caught by `dr5_div_modulus`), `flow_derate_dropped` (the on-chip variation derate left out of the
flow's constraints, caught by `flow_derate`): all four caught in RUN_CI.

The logic through the kit's stock OpenROAD flow (bench `flow`, `flow/`: ORFS asap7, synthesis at the slow
corner, repair at slow and fast, sign-off timing with one library corner loaded a session, the derate
measured on the worst register path with it and without): 3194 instances on 1110.1 um2 of core, routed
with no DRC or antenna violation; setup slack 128.3 ps (slow), hold slack 21.9 ps (fast), derate 5 %,
no slew or load limit broken, and every endpoint timed but standby's first synchroniser flop, whose
input is a false path (RUN_CI). The routed block is docs/plots/flow_routed.png (RUN_CI). The first run missed setup by 180 ps
at the slow corner: the fdiv counter now carries between 4-bit digits through registers (docs/notes/135).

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

The main job was tried as a new user would on a fresh clone of commit bb615a8 (this design; the commits
after it change the flow bench's printout and docs only) with an empty HOME and a bare environment (PATH,
PDK_ROOT, FLOW_HOME only), 2026-12-23 08:28:54-08:39:47 UTC: the pip line found every package in place,
the loop locked at tt (settled in 191 ns), the plot was drawn and the job exited 0, in 10 min 53 s. The test
command ran as RUN_CI above.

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
