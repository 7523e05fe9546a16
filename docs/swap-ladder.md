# Swap ladder: behavioural blocks swapped for transistors, one stage at a time

Tool: `model/swap.py` (its docstring has the deck, the start and the lock rule). The loop runs at 6 GHz,
N = 12, tt (its own header: 7nm_TT.pm, 25 C, vdd 0.7, rfac = cfac = wire = 1), from vctrl 10 MHz fast
and the feedback 250 ps ahead of the reference at the first cycle after pump_en. Lock rule: model/beh.py's
(the last 20 reference cycles: as many divided edges, every |phase error| < 5 ps, spread < 2 ps);
settle_ns is counted from pump_en. The pump code is model/loop.py's rule (f_c = 9 MHz from the
oscillator's gain): code 3 (20 uA) for the behavioural oscillator's 5 GHz/V; at stage 4 from the
measured ring gain. Runs are from the work tree at 19:44 to 20:44 UTC, on a shared machine (eight to
ten ngspice processes on eight cores: times are wall times under that load). Logs:
build/model/logs/sN.{out,err,meta}; run folders build/model/swap_stageN/.

| stage | on transistors | command | locked | settle_ns | phase_err_ps (last 20) | spread_ps | phase_err0_ps | run |
|---|---|---|---|---|---|---|---|---|
| 0 | none | `python3 model/swap.py --stage 0 --tstop 600n` | 1 | 180.63 | 0.000 | 0.000 | -255.75 | 600 ns, 44 s |
| 1 | pll_pfd, pll_cp, pll_bias | `python3 model/swap.py --stage 1 --tstop 400n --tmax 0.5p` (judged with `--reuse`, see below) | 1 | 196.62 | 1.300 | 0.500 | -250.00 | 400 ns, 1932 s |
| 2 | + pll_lf (clamp 00) | not run | - | - | - | - | - | see below |
| 3 | + pll_lf (clamp 00), pll_div2, pll_div456 (nsel 2) | `python3 model/swap.py --stage 3 --tstop 260n` | 1 | 184.63 | 2.227 | 1.491 | -250.00 | 260 ns, 1221 s |
| 4 | + pll_vco (band 12), pll_lockwin, pll_obuf | `python3 model/swap.py --stage 4 --tstop 100n --ring 12,0.344531,11.23` | 0 (run too short to settle) | -1 | 22.796 | 4.747 | -250.00 | 100 ns, 1144 s |

Stage 0 is this tool's own all-behavioural deck, the reference for the others (model/beh.py with its
pulse reference: locked, 176.38 ns). Stage 0 and the stages with the behavioural divider (0 to 2) read
the divided edge through an XSPICE adc bridge: the phase error moves in steps of the 0.5 ps max step.

## Stage 1: pll_pfd + pll_cp + pll_bias

Locked. Against stage 0 the acquisition is a little slower and overshoots a little more (first
positive phase error at 56.4 ns against 50.4 ns; peak +21.5 ps at 88 ns against +19.25 ps at 78 ns)
and settles 16 ns later; the static phase error in lock is +1.3 ps (feedback lags), spread 0.5 ps (one
step). vctrl ends at 0.3500 V, where the behavioural oscillator's law puts 6 GHz.

What broke on the way (docs/notes/51-swap-pulse-breakpoint.md): the first deck stopped in its pre-run
with "timestep too small" at a breakpoint of the reference's pulse source; it needs the transistor
detector, the Verilog-A oscillator and the XSPICE divider together. Fix: smooth B-source reference and
pump_en at every stage. The 400 ns run then finished (801033 points, log clean but for "gmin stepping
failed" before source stepping found the operating point), but the tool of that moment refused those
two warnings as pllsim.run does. The tool now accepts an operating point that source stepping found,
and `--reuse` reads a finished run whose deck and cells are unchanged instead of running 32 minutes
again; the stage-1 figures above are that reading of the 19:47-20:19 run.

## Stage 2: + pll_lf

Not run, for time: each transistor stage took 30 minutes or more on the shared machine and two runs
at a time were allowed; stage 3, which holds pll_lf as well, went first. pll_lf's netlist built
(build/cells/pll_lf.spice; C1's node is `vr`, preset with vctrl).

## Stage 3: + pll_div2 + pll_div456

Transistor detector, pump, bias, filter (clamp off) and both dividers, driven by the behavioural
oscillator; no XSPICE is left in the loop (1 ps max step). Locked by the rule: divided count equal,
|phase error| at most 3.04 ps over the last 20 cycles, spread 1.49 ps. The acquisition is stage 1's:
first positive phase error at 56.6 ns, peak +20.1 ps at 88.6 ns. The run was cut to 260 ns for time,
and it shows: the last 20 cycles are still the tail of the settling, falling smoothly from 3.04 to
1.55 ps, not a settled spread; the rule passes, but the static phase error of this stage is not
known from this run (below 1.6 ps and still falling). vctrl ends at 0.3500 V.

## Stage 4: all transistors

Every cell on transistors, as in model/loop.py's deck (pll_lockwin on ref, up, dn; pll_obuf on the
ring with 20 fF). The ring measurement (benches/ringtune.py's rule, the ring loaded by pll_div2,
pll_div456 and pll_obuf) chose band 12: f(vlo) = 5.270, f(vmid) = 6.061, f(vhi) = 6.744 GHz; 6 GHz at
vctrl = 0.3445 V, gain 11.23 GHz/V, so the pump code is 1 (10 uA). It ran inside the first stage-4 run,
`python3 model/swap.py --stage 4 --tstop 400n` (20:00-20:05 UTC, build/model/logs/s4_try2.err), which
then stopped at the pre-run's operating point (see below); the run in the table took those numbers
by `--ring` (the exact vctrl from the last secant deck, build/model/swap_stage4/swap_tune_s2).

**Not shown locked: the run was too short, by choice.** The whole-transistor deck ran at about 11 s of
wall time per ns of loop under the machine's load (100 ns in 1144 s; the 12 ns pre-run in about 4
minutes), so 100 ns was what fitted before the report. The loop acquires as the behavioural one does:
phase error -250 ps at the first cycle, first positive at 48.9 ns (stage 0: 50.4 ns, stage 1: 56.4 ns), overshoot
peak +24.4 ps at 75 ns (stage 0: +19.25 ps at 78 ns, stage 1: +21.5 ps at 88 ns; a higher gain, K 11.2 GHz/V with 10 uA, gives
f_c = 10.4 MHz against 9.3 MHz), then falling by about 0.25 ps a cycle: +20.5 ps at 99 ns. vctrl went
from 0.3454 V down to 0.3394 V and back to 0.3451 V. Every reference edge had its divided edge (46 and
46). Lock and settle_ns need a run of about 300 ns (model/loop.py runs 700 ns); the final stage's
run time here: 1144 s for 100 ns (1329 s wall for the whole command, with the pre-run).

What broke on the way:
- docs/notes/52-swap-ring-deck-op.md: the ring measurement's deck had no operating point with
  pll_div456 out of reset at t = 0; my deck, fixed by holding rst_n low at the operating point.
- The whole-transistor deck finds its operating point only by source stepping ("Dynamic gmin
  stepping failed", "True gmin stepping failed", then "Source stepping completed": build/model/
  swap_stage4/pre/pre.log). pllsim.run counts the gmin lines as fatal, so the first stage-4 run
  stopped there after its ring measurement (s4_try2.err). model/swap.py now accepts an operating point
  that source stepping found (any other error line still fails the run).

## For the lead

- model/loop.py presets `v(xcore.xlf.vc1)`; pll_lf's C1 node is `vr` (build/cells/pll_lf.spice, 19:43):
  that preset names no node.
- The whole-transistor deck needs source stepping for its operating point (gmin stepping fails, stage
  4 above). benches/pllsim.run treats "gmin stepping failed" as fatal, so a bench that runs the whole
  core through pllsim.run (model/loop.py's `loop`) may stop there although the run is valid.
- pll_vco (its owner): band 12 at tt has a gain of 11.23 GHz/V at 6 GHz; the architecture's K_vco at
  lock is 3 to 8 GHz/V. The pump code falls to 1 (10 uA) by model/loop.py's rule.
- No cell was found broken. The cells changed while the ladder ran; each run folder keeps the
  netlists it used (build/model/swap_stageN/cells.spice). Stage 1 (19:46) and stage 4 (20:11) ran
  pll_div2 and pll_div456 from before their 20:21 change, stage 3 (20:22) ran them after it; pll_cp and
  pll_pfd changed again at 20:43, after every run here. The figures belong to those versions.

## Stage 4 in the loop bench

The same all-transistor deck is bench `loop` (model/loop.py, spice/pll_core.spice). Its run of
`signoff sim signoff/pll.toml loop --corner tt` at 20:37-21:05 UTC (320 ns; band 12, pump code 1,
K 11.27 GHz/V, initial phase error +315 ps) settled into a 5 ps band at 203 ns from pump enable and
ended at -1.5 ps, but a slow 0.1 mV excursion of vctrl near 285 ns moved the phase error to -6 ps and
back, so the last 20 cycles spanned 5.65 ps and `locked` read 0 (its rule: at most 5 ps). The bench
now runs 500 ns (docs/notes/60-loop-run-length.md); in the CI run of commit a327228 it locked at tt, ss and ff.
