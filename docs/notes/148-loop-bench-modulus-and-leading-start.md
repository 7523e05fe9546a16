# 148: bench loop's model side was fixed at N = 12, and the loop never started leading

Two faults of bench loop (review L-7 and L-2). Runs: `make loop-modes` on commit b202283, 2026-12-24
02:32-02:50 UTC, two at once, one ngspice thread each. It was run again on b7ae7aa (03:05-03:23 UTC,
docs/loop-modes.md), and every figure was the same. Minutes below are those of the first run.

## L-7: one modulus through the bench

**Seen (review).**
- N = 8, tt: the transistor loop locked, then the model's ring fit for 6 GHz failed on band 7, which
  cannot reach 6 GHz, and the bench failed.
- N = 10, ss_cold: the loop locked, and model_err_pct read 444 %.

**Cause.** model/loop.py fixed N_DIV = 12, NSEL = 2 and F_TARGET = 6 GHz. compare_model() called
blocks.loop_params() without a modulus, so the model was fitted for 6 GHz whatever the ring ran at.

**Fix.**
- N comes from `signoff sim ... --at n_div=8` (or 10), read as $SIGNOFF_N_DIV; the default is 12,
  so CI's bench loop is unchanged.
- The same N sets the band and code (rule.search(f_of, N, vdd) through spur.lock_point()), the
  dividers' nsel, the target N x 500 MHz, the run's step cap (1/50 of the ring's cycle) and the
  model's parameters (loop_params(..., n_div=N)).
- A modulus other than 8, 10 or 12 fails the bench.

**After:**

| case | corner | locked | settle_ns | phase_final_ps | model_err_pct | band, code | minutes (CPU) |
|---|---|---|---|---|---|---|---|
| N = 8 | tt | 1 | 189 | -4.62 | 7.576 | 7, 5 | 8.1 (7.4) |
| N = 10 | ss_cold | 1 | 185 | -7.33 | 4.024 | 13, 6 | 9.5 (8.8) |

Every row of the bench is met in both runs (signoff sim exit 0).

## L-2: a start with fb leading

**Seen (review).** The ring started 100 ps after the wake edge (PHASE_PS), so fb lagged at every start.
The pump's dump buffer, slow to return a one-sided pulse's charge, was never tried on the leading side.

**Fix.**
- `--at ring_start_ps=X` ($SIGNOFF_RING_START_PS) sets ring_en's delay after the wake edge; the default
  is PHASE_PS = 100.
- At ss the ring's start-up and the dividers' delay add about 215-220 ps (phase0_ps 314-321 ps with
  100 ps: docs/loop-timing.md, docs/figures.md). So `make loop-modes` starts the ring 520 ps before
  the wake edge.

**After.** N = 12, ss:
- phase0_ps -298.97 (fb leading), locked = 1.
- settle_ns 223, phase_final_ps +5.15, model_err_pct 4.162, band 14, code 9.
- 10.2 min (10.1 CPU-min).

The phase error overshoots to +39.1 ps at cycle 27, then decays slowly: +3.9 ps at 294.5 ns. The
behavioural loop from the same start overshoots to +27.6 ps (cycle 25) and decays the same way (largest gap
12.7 ps at cycle 45). The slow tail is the loop's own, not the dump buffer's.

The lagging start at ss settled in 95 ns (RUN_CI, phase0 +321 ps). The leading start's settle_ns
and phase_final_ps are read against a tail still moving at 300 ns. This run says nothing of a lead of
600 ps, the review's case for the buffer's walk; only 300 ps was run.
