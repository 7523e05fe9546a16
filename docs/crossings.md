Generated file: written by `tclsh benches/crossings.tcl -j 2 -benches ring,clamp -crossings x_tt_r08,x_ss_rc` (make crossings) from the run folders under build/crossings; do not edit, rerun it. Generator: benches/crossings.tcl.

# Corners' crossings

Each block's shortest bench runs once at each crossing of benches/crossings.toml, by `signoff sim benches/crossings.toml BENCH --corner CROSSING`, so every row of the bench is judged there. The crossings set the devices against the passives (R and C), and ff_hot at the low supply. These runs are not part of CI.

| Crossing | Devices | vdd (V) | Temperature (°C) | R | C |
|---|---|---|---|---|---|
| x_ss_rc | ss | 0.665 | 125 | -20 % | -15 % |
| x_tt_r08 | tt | 0.7 | 25 | -20 % | typical |

Commit f43fb99, clean. Runs from 2026-12-24 19:44:35 to 2026-12-24 19:47:33 UTC, 2 min 58 s wall, at most 2 at once, one ngspice thread a run (benches model and divider run up to 8 and 3 of their own).

This record holds 4 of the 77 runs: benches ring, clamp at x_ss_rc, x_tt_r08.

Margin is in % of the limit: (value - limit) / |limit| for a least, (limit - value) / |limit| for a most, the nearer end for a row with both. A row whose limit is 0 gives its distance in the row's unit. A negative margin is a miss. Values are the rows' worst as signoff sim wrote them (spec/values.csv).

## x_ss_rc (ss, 0.665 V, 125 °C, R -20 %, C -15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.0009539 | at most 0.5 mV | +99.8 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 11.176 | at least 5 | +123.5 % | met |

Figures no row judges:

- clamp: v0_v=0.266, vend_v=0.399, vhi_v=0.399, step_mv=133, vhi_err_mv=-0.0008, l1_clamp_tau_ns=137.4, l1_clamp_wait_ns=1536

Failures:

- ring: the command of bench ring exited with 1: bench failed: the band search fails for 6 GHz: no power point; see build/crossings/x_ss_rc/ring/signoff/spec/ring/x_ss_rc/command.log; rows not measured: range_low, range_high, band_overlap

## x_tt_r08 (tt, 0.7 V, 25 °C, R -20 %, C typical)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 2.5321 | at most 4 GHz | +36.7 % | met |
| ring | range_high | ring.f_high_ghz | 9.2424 | at least 6 GHz | +54.0 % | met |
| ring | band_overlap | ring.overlap_min_pct | 33.48 | at least 10 % | +234.8 % | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.0028 | at most 0.5 mV | +99.4 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 10.007 | at least 5 | +100.1 % | met |

Figures no row judges:

- ring: f_max_ghz=10.811, kvco_min_ghz_per_v=3.4598, kvco_max_ghz_per_v=5.1897, code_min=6, code_max=7, band_spread=3.1109, targets_missed=0, margin_min_pct=1.2126, ring_power_mw=2.091, ibias_ua=6.1577, bias_settle_ns=99.373
- clamp: v0_v=0.28, vend_v=0.42, vhi_v=0.42, step_mv=140, vhi_err_mv=-0.0005, l1_clamp_tau_ns=153.5, l1_clamp_wait_ns=1536

## Misses and failures

- x_ss_rc, ring: failed, the command of bench ring exited with 1: bench failed: the band search fails for 6 GHz: no power point; see build/crossings/x_ss_rc/ring/signoff/spec/ring/x_ss_rc/command.log; rows not measured: range_low, range_high, band_overlap

## Runs

| Crossing | Bench | Start (UTC) | End (UTC) | Wall | Exit |
|---|---|---|---|---|---|
| x_ss_rc | ring | 2026-12-24 19:44:35 | 2026-12-24 19:47:26 | 2 min 51 s | 1 |
| x_ss_rc | clamp | 2026-12-24 19:47:25 | 2026-12-24 19:47:33 | 0 min 08 s | 0 |
| x_tt_r08 | ring | 2026-12-24 19:44:35 | 2026-12-24 19:47:17 | 2 min 42 s | 0 |
| x_tt_r08 | clamp | 2026-12-24 19:47:17 | 2026-12-24 19:47:25 | 0 min 08 s | 0 |
