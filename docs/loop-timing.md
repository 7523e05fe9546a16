# Timing of the closed transistor loop (DR-9)

Written by `make loop-timing` (benches/loop_timing.py) on 2026-12-22 07:14 UTC, on commit ece9e7e, clean: bench `loop` run by
`signoff sim signoff/pll.toml loop --corner C` at tt, ss and ff in parallel, one ngspice thread
each, on this project's machine (8 cores). A corner whose full run took at most 30 minutes
is served by the full transistor loop; a longer one by the specification's two runs. The
choice is made from this record, before and apart from any result. Exit 1 with figures is
signoff sim's verdict on a row of the bench (locked, model_err_pct, djcc_pp_ps), not a failed
run; a failed run prints no figures. CPU minutes are those of signoff sim and all it ran.

| corner | minutes | CPU minutes | exit | figures printed | run that serves |
|---|---|---|---|---|---|
| tt | 14.2 | 14.2 | 0 | locked=1, settle_ns=191, phase0_ps=287.91, phase_final_ps=-6.6, djcc_pp_ps=0.16803, band=13, pump_code=6, kvco_ghz_per_v=6.3139, model_err_pct=11.222 | full transistor loop |
| ss | 13.9 | 13.9 | 0 | locked=1, settle_ns=239, phase0_ps=313.53, phase_final_ps=-9.3814, djcc_pp_ps=0.1179, band=15, pump_code=9, kvco_ghz_per_v=4.1228, model_err_pct=3.365 | full transistor loop |
| ff | 14.2 | 14.2 | 0 | locked=1, settle_ns=277, phase0_ps=265.77, phase_final_ps=-2.5964, djcc_pp_ps=0.05239, band=8, pump_code=4, kvco_ghz_per_v=7.8334, model_err_pct=10.061 | full transistor loop |
