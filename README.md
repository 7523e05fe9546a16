# sutcoreclock: core clock PLL on ASAP7

An integer-N charge-pump PLL for the core clock of a many-core processor, on the ASAP7 predictive
FinFET models at 0.70 V +-5 %, -40 to 125 C, pre-layout. It multiplies a 500 MHz board reference by
8, 10 or 12 to 4.0, 5.0 or 6.0 GHz. Its detector is a precharged dynamic phase-frequency detector
with two reset paths; the oscillator is a three-stage current-starved inverter ring with a 16-band
switched-capacitor bank. Every leaf cell is transistors (xschem, `cells/`); the level above is
`spice/pll_core.spice`; the behavioural loop model starts in `model/`. The rows it is held to are
the specification's (`signoff/pll.limits.toml`, locked); the datasheet is `docs/datasheet.md`.

```
 ref 500 MHz --+----------------------------------------------------> pll_ctrl (logic, not built yet)
               |         up  +--------+ iout +--------+ vctrl +------------------+ vco +----------+
               +-> pll_pfd ->| pll_cp |----->| pll_lf |------>| pll_vco          |--+->| pll_obuf |-> clkout (20 fF)
            +----> dual      | icp[2:0]     | clamp  |       | 3-stage starved  |  |  +----------+
            |      reset  dn +--------+      +--------+       | ring, band[3:0]  |  |
            |        | up,dn                   ^ vlo vmid vhi +------------------+  |
            |        v                         |                                    v
            |   pll_lockwin -> inwin -> ctrl   pll_bias (R-referenced mirror) -> ibias, clamp levels
            |                                                                        |
         fdiv <------------ pll_div456 (/4/5/6, nsel[1:0]) <-------- pll_div2 (TSPC /2) <+
```

## Results

Every row of the specification and the project's own design-review rows, copied from the table
(build/signoff/pll/spec/table.md) of the run: `.ci/run` on a clean clone of commit a327228, 2026-12-21 22:31-23:16 UTC (45 min on 8 cores), CI=true with an empty HOME; verdict `SIGNOFF OPEN` (everything that failed is on signoff/pending). "Worst" is over the row's corners; "not measured" rows
have no bench yet and stand on signoff/pending with the row that misses (DR-2's dead time).
Not signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V | at most 4 | 3.0971 | GHz | ff_hot | 1.2163 | 3.0971 | met on the schematic |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V | at least 6 | 6.7701 | GHz | ss | 6.7701 | 12.625 | met on the schematic |
| Least overlap of adjacent bands, in % of the narrower band | at least 10 | 50.504 | % | ss | 50.504 | 68.857 | met on the schematic |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) | at most 10 | 6.728 | % | ff_hot | 2.918 | 6.728 | met on the schematic |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) | at most 30 |  | ps |  |  |  | not measured |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain | at most -35 |  | dBc |  |  |  | not measured |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 8 |  | MHz |  |  |  | not measured |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz | at most 25 |  | MHz |  |  |  | not measured |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz | at least 55 |  | deg |  |  |  | not measured |
| Reference cycles from wake after a 10 us standby to lock-detect assertion | at most 100 |  | cycles |  |  |  | not measured |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise | at most 5 |  | ps |  |  |  | not measured |
| Power at 6 GHz, analog blocks and loaded buffer | at most 12 | 0.22597 | mW | tt | 0.22597 | 0.22597 | met on the schematic |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Closed transistor loop reaches and holds lock at 6 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against transistors on the response to a phase step | at most 20 |  | % |  |  |  | not measured |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop | at most 1 | 0.42808 | ps | tt | 0.42808 | 0.42808 | met on the schematic (stretch) |
| Failed checks of the self-checking logic bench, loops closed around the model | at most 0 |  |  |  |  |  | not measured |
| Cases run by the logic bench, the one where calibration can't succeed among them | at least 6 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| On-chip variation derate applied at sign-off timing of the logic | at least 5 |  | % |  |  |  | not measured |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered | at most 70 | 89 | ps | ss | 50.25 | 89 | missed on the schematic |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs | at least 1.9 | 1.92 | ns | ss | 1.92 | 1.95 | met on the schematic |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR-6: first fdiv rise not exactly N ring cycles after reset release | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest | at least 1.15 | 1.5 |  | tt | 1.5 | 1.5 | met on the schematic |

The closed transistor loop at 6 GHz in that run: tt locked, settled in 217 ns from +296 ps; ss locked,
323 ns from +320 ps; ff locked, 213 ns from +271 ps (bench `loop`, 500 ns each; figures in
docs/datasheet.md). Lock transient at tt: docs/plots/lock_tt.png.

## Set-up and use

On a fresh machine of this project's kind (ngspice 45, xschem, OpenVAF, the ASAP7 kit under
$PDK_ROOT and `signoff` on PATH), two commands do all the set-up:

    python3 -m pip install -r requirements.txt && make lock-plot    # main job
    bash .ci/run                                                      # tests

The first builds every view (`make netlists`, `make osdi`), runs the closed transistor loop at the
typical corner (`signoff sim signoff/pll.toml loop --corner tt`) and plots its lock transient to
`docs/plots/lock_tt.png`. The second installs what the project uses and runs the test command,
`make test`: every view built from source, `signoff run` on each configuration in `signoff/`, and
the list of open items, `signoff/pending`, printed.

Other targets: `make beh-loop` (the behavioural loop of `model/` at typical), `make loop-timing`
(the transistor loop at tt, ss and ff, timed, recorded in `docs/loop-timing.md`).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace (`signoff help`); it is not part
of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF
OPEN` means that everything that failed is on the pending list (`signoff/pending`), which is not a
sign-off. The review table of the design review is `docs/review.md`; design failures met on the way,
each with cause and fix, are in `docs/notes/`.

## Folders

`cells/` leaf schematics and the FinFET symbols - `spice/` the level above - `model/` loop model and
the loop bench - `benches/` bench scripts - `signoff/` configuration, locked limits copy, pending -
`docs/` datasheet, review table, notes, plots - `tests/` cases, fixtures, faults - `.ci/run`.
