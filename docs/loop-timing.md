# Timing of the closed transistor loop (DR-9)

Written by `make loop-timing` (benches/loop_timing.py) on 2026-12-21 22:29 UTC, on commit 85f950a, clean: bench `loop` run by
`signoff sim signoff/pll.toml loop --corner C` at tt, ss and ff in parallel, one ngspice thread
each, on this project's machine (8 cores). A corner whose full run took at most 30 minutes
is served by the full transistor loop; a longer one by the specification's two runs. The
choice is made from this record, before and apart from any result.

| corner | minutes | exit | figures printed | run that serves |
|---|---|---|---|---|
| tt | 40.0 | 1 | the command of bench loop had not finished after 40 minutes (patience = 3 triples every time-out); see build/signoff/pll.sim.loop_tt/spec/loop/tt/command.log | two runs (behavioural settling run and ten transistor cycles in lock) |
| ss | 40.0 | 1 | locked=1, settle_ns=285, phase0_ps=320.11, phase_final_ps=-33.399, djcc_pp_ps=0.11128, band=15, pump_code=1, kvco_ghz_per_v=8.2631 | two runs (behavioural settling run and ten transistor cycles in lock) |
| ff | 40.0 | 1 | the command of bench loop had not finished after 40 minutes (patience = 3 triples every time-out); see build/signoff/pll.sim.loop_ff/spec/loop/ff/command.log | two runs (behavioural settling run and ten transistor cycles in lock) |

## What this record is worth (added by hand; the table above is the script's output)

This first record does not decide DR-9. It was made while a `.ci/run` of the same commit shared the
machine (load 11 to 13 on 8 cores), so every time is inflated; tt and ff were stopped by the bench's
40-minute time-out of that commit before they ended, and the script of that commit took every wall
time at the end of the tt wait, so ss's 40.0 minutes is not its own time (it finished, locked, with
settle_ns 285). benches/loop_timing.py now takes each corner's time when it ends, and the loop runs
500 ns with a 60-minute time-out. Which run serves each corner stays open (signoff/pending,
`loop-timing`) until `make loop-timing` is run on a machine with nothing else on it; until then CI
runs the full transistor loop at tt, ss and ff, and a loop that does not settle fails.
