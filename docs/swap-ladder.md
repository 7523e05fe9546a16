# Swap ladder: behavioural blocks swapped for transistors, one stage at a time

Tool: `model/swap.py` (its docstring has the deck, the start and the lock rule). The loop runs at 6 GHz,
N = 12, tt (its own header: 7nm_TT.pm, 25 C, vdd 0.7, rfac = cfac = wire = 1), from vctrl 10 MHz fast
and the feedback 250 ps ahead of the reference at the first cycle after pump_en. Lock rule: model/beh.py's
(the last 20 reference cycles: as many divided edges, every |phase error| < 5 ps, spread < 2 ps);
settle_ns is counted from pump_en. The pump code is model/loop.py's rule (f_c = 9 MHz from the
oscillator's gain): code 3 (20 uA) for the behavioural oscillator's 5 GHz/V; at stage 4 from the
measured ring gain. Runs are from the work tree at 19:44 to 20:55 UTC, on a shared machine (eight to
ten ngspice processes on eight cores: times are wall times under that load). Logs:
build/model/logs/sN.{out,err,meta}; run folders build/model/swap_stageN/.

| stage | on transistors | command | locked | settle_ns | phase_err_ps (last 20) | spread_ps | phase_err0_ps | run |
|---|---|---|---|---|---|---|---|---|
| 0 | none | `python3 model/swap.py --stage 0 --tstop 600n` | 1 | 180.63 | 0.000 | 0.000 | -255.75 | 600 ns, 44 s |
| 1 | pll_pfd, pll_cp, pll_bias | `python3 model/swap.py --stage 1 --tstop 400n --tmax 0.5p` (judged with `--reuse`, see below) | 1 | 196.62 | 1.300 | 0.500 | -250.00 | 400 ns, 1932 s |
| 2 | + pll_lf (clamp 00) | not run | - | - | - | - | - | see below |
| 3 | + pll_div2, pll_div456 (nsel 2) | STAGE3_CMD | STAGE3 |
| 4 | + pll_vco (band 12), pll_lockwin, pll_obuf | STAGE4_CMD | STAGE4 |

Stage 0 is this tool's own all-behavioural deck, the reference for the others (model/beh.py with its
pulse reference: locked, 176.38 ns). Stage 0 and the stages with the behavioural divider (0 to 2) read
the divided edge through an XSPICE adc bridge: the phase error moves in steps of the 0.5 ps max step.

## Stage 1: pll_pfd + pll_cp + pll_bias

Locked. Against stage 0 the acquisition overshoots a little more (+19 ps at 108 ns against +15 ps) and
settles 16 ns later; the static phase error in lock is +1.3 ps (feedback lags), spread 0.5 ps (one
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

STAGE3_TEXT

## Stage 4: all transistors

STAGE4_TEXT

## For the lead

FOR_LEAD
