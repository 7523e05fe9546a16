# sutcoreclock: core clock PLL on ASAP7

An integer-N charge-pump PLL for the core clock of a many-core processor, on the ASAP7 predictive
FinFET models at 0.70 V +-5 %, -40 to 125 C, pre-layout. It multiplies a 500 MHz board reference by
8, 10 or 12 to 4.0, 5.0 or 6.0 GHz, and calibrates itself: its control logic finds the ring's band,
counts the band's gain and sets the pump's current from it. Its detector is a precharged dynamic
phase-frequency detector with two reset paths; the oscillator is a three-stage current-starved
inverter ring of about 1.6 mW with a 16-band switched-capacitor bank; the pump steers 16 steps of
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

Every row of the specification and the project's own design-review rows, copied from the table
(build/signoff/pll/spec/table.md) of RUN_CI: `.ci/run` on a clean clone of commit c2fed8f, 2026-12-22
05:38-06:10 UTC, CI=true with an empty HOME: **32 min 6 s wall on 8 cores, 203 CPU-minutes** (201.4 user
+ 1.8 system, bash `times` of the run; over the 30-minute aim by 2 minutes, within the 240 CPU-minutes, so
a 2-core machine would need at least about 102 of its 120 minutes: an estimate, not run); exit 0, verdict `SIGNOFF OPEN`: everything that failed
is on signoff/pending. Not signed off. That commit's `.ci/run` had lost its install and tool checks to an
edit (it ran only the timed `make test`, on this machine where every tool and package was present); they
are restored in commit 7c3ac7d, which changes nothing that `make test` runs, and the whole run was not
repeated on it. "Worst" is over the row's corners; every figure of every bench at
every corner of that run is in docs/figures.md. The four flow rows have no bench yet (next issue).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V | at most 4 | 3.717 | GHz | ff | 1.7142 | 3.717 | met on the schematic |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V | at least 6 | 6.2744 | GHz | ss | 6.2744 | 10.277 | met on the schematic |
| Least overlap of adjacent bands, in % of the narrower band | at least 10 | 12.359 | % | ss | 12.359 | 66.209 | met on the schematic |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) | at most 10 | 1.308 | % | ss | 0.552 | 1.308 | met on the schematic |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) | at most 30 | 24.115 | ps | ss_cold | 13.415 | 24.115 | met on the schematic |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain | at most -35 | -85.854 | dBc | ss_cold | -88.712 | -85.854 | met on the schematic |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 8 | 10.729 | MHz | ss_cold | 10.729 | 13.102 | met on the schematic |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at most 25 | 15.585 | MHz | tt | 13.883 | 15.585 | met on the schematic |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 55 | 59.722 | deg | ff_hot | 59.722 | 62.069 | met on the schematic |
| Reference cycles from wake after a 10 us standby to lock-detect assertion | at most 100 | 29 | cycles | ss_cold | 26 | 29 | met on the schematic |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise | at most 5 | 1.4681 | ps | ss | 1.1383 | 1.4681 | met on the schematic |
| Power at 6 GHz, analog blocks and loaded buffer | at most 12 | 1.7999 | mW | tt | 1.7999 | 1.7999 | met on the schematic |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed transistor loop reaches and holds lock at 6 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 | 11.222 | % | tt | 3.365 | 11.222 | met on the schematic |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop | at most 1 | 0.16803 | ps | tt | 0.16803 | 0.16803 | met on the schematic (stretch) |
| Failed checks of the self-checking logic bench, loops closed around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Cases run by the logic bench, the one where calibration can't succeed among them | at least 6 | 21 |  | tt | 21 | 21 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| On-chip variation derate applied at sign-off timing of the logic | at least 5 |  | % |  |  |  | not measured |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered | at most 70 | 87.75 | ps | ss | 52.25 | 87.75 | missed on the schematic |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs | at least 1.9 | 1.92 | ns | ss | 1.92 | 1.95 | met on the schematic |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR-6: first fdiv rise not exactly N ring cycles after reset release | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest | at least 1.15 | 1.5 |  | tt | 1.5 | 1.5 | met on the schematic |

The closed transistor loop at 6 GHz in that run (bench `loop`, 400 ns, band and code by the logic's rule,
started in standby): tt locked, settled in 191 ns from +288 ps (band 13, code 6); ss locked, 239 ns from
+314 ps (band 15, code 9); ff locked, 277 ns from +266 ps (band 8, code 4); final phase error -6.6, -9.4,
-2.6 ps; model against transistors 11.2, 3.4, 10.1 %. Lock transient at tt with the behavioural model's
from the same start: docs/plots/lock_tt.png. Tuning curves: docs/plots/tuning.png. Phase noise by source:
docs/plots/phase_noise.png.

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

Both were tried as a new user would: the main job on a fresh clone of this repository with an empty
HOME and a bare environment (PATH, PDK_ROOT, FLOW_HOME only), 2026-12-22 06:11-06:26 UTC: it locked at tt
(settled in 191 ns), drew the plot and exited 0, in about 15 minutes; the test command as RUN_CI below.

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
