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

RESULTS_TABLE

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
