# 51: swap ladder stage 1 stopped at a pulse breakpoint ("timestep too small")

**Symptom.** The first stage-1 run of the swap ladder (pll_pfd + pll_cp + pll_bias on transistors,
Verilog-A oscillator and filter, XSPICE divider), `python3 model/swap.py --stage 1 --tstop 40n`
(19:36 UTC), stopped in its 12 ns pre-run: `doAnalyses: TRAN: Timestep too small; time = 5e-09,
timestep = 6.25e-25` (the node that ngspice names changes from run to run: vc2#branch, vc1#branch,
vpump#branch, all plain DC sources). The all-behavioural deck (stage 0) ran clean.

**What was tried** (each a copy of the pre-run deck, build/model/swap_s1_short/t*):

| change | result |
|---|---|
| `.options rshunt=1e12` | stops at 5 ns |
| reference delay 123 ps instead of 0 | stops at 5.143 ns (the end of that reference fall) |
| max step 1 ps instead of 0.5 ps | stops at 3 ns (a reference fall) |
| first step 0.05 ps | stops at 5 ns |
| no pll_cp; or pll_bias replaced by ideal sources | stops at 5 ns |
| pll_pfd alone, same pulses, en low (build/model/pfdtest) | runs |
| divided clock from a pulse source, not the XSPICE dac_bridge | runs |
| oscillator from a pulse source, not the Verilog-A model | runs |
| dac_bridge edges 5 ps; a 100 Ohm resistor after the dac_bridge; trtol = 7; gear | stop at 5 ns |
| reference from a smooth B-source, vdd/2 (1 + tanh(32 sin(2 pi t / 2 ns))), no breakpoint | runs |

**Cause.** Not fully known: the stop needs all of the transistor detector, the Verilog-A oscillator,
the XSPICE divider with its dac_bridge, and a breakpoint of a pulse source. The circuit did nothing
at that instant (every node steady, the detector held in reset); the time step collapsed at the
breakpoint itself. It is a simulator matter of this mixed deck, not a fault of pll_pfd: the cell ran
the same pulses alone. With a max step of 1 ps, the end of the run (12 ns, a breakpoint too) stopped
it as well (build/model/logs/s1_try1_tmax1p.err).

**Fix.** model/swap.py drives the reference and pump_en with smooth B-sources (no breakpoints):
the reference is vdd/2 (1 + tanh(32 sin(2 pi (t - td) / 2 ns))), 22 ps from 10 to 90 %, crossing vdd/2
at td + k x 2 ns; pump_en is vdd/2 (1 + tanh((t - t_en) / 10 ps)). Stages with the XSPICE divider
(0 to 2) run with a 0.5 ps max step (with 1 ps and the smooth reference, the stage-1 pre-run still
stopped at its last point, 12 ns: build/model/logs/s1_try1_tmax1p.err). Stage 1 then ran its 400 ns:
`python3 model/swap.py --stage 1 --tstop 400n --tmax 0.5p`, locked = 1, settle_ns = 196.62
(docs/swap-ladder.md). The same smooth reference is used at every stage, so the stages
stay comparable; stage 0 with it: `python3 model/swap.py --stage 0 --tstop 600n`, locked = 1,
settle_ns = 180.63 (model/beh.py: 176.38 with its pulse reference).

**Rule.** In a deck that mixes Verilog-A, XSPICE bridges and ASAP7 transistors, keep pulse-source
breakpoints out of the run, or expect the step to collapse at one of them.
