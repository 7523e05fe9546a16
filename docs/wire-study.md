Generated file: written by `python3 docs/wire_study.py write --wire1 /tmp/ci10/main/build/signoff/pll --wire2 build/wire-study --out docs/wire-study.md --commit1 4bb2f0a --commit2 4bb2f0a`; do not edit, rerun it. Generator: docs/wire_study.py.

# Wire study: every bench at doubled wire loads (issue 7)

Wire loads are 0.15 fF x wire on every local net and 1 fF x wire on every net between blocks; wire = 1
is the corner grid, wire = 2 the study. Rows and limits are those of signoff/pll.toml and
signoff/pll.limits.toml in the tree the record was written from. Margin is in % of the limit:
(limit - value)/|limit| for a max, (value - limit)/|limit| for a min. A row with a limit of 0 gives
its count (or its value, where it has a unit), and a pass/fail row (at least 1, no unit, every value
0 or 1: the loop's lock) says met or fails; neither has a margin in %. A row is marked where at
wire = 2 it fails, is not measured, or keeps under 10 % of margin.

## The two runs

| | wire = 1 | wire = 2 |
|---|---|---|
| folder | `/tmp/ci10/main/build/signoff/pll` | `build/wire-study` |
| command | `signoff run signoff/pll.toml` (a whole sign-off run) | `signoff sim signoff/pll.toml loop spe model ring bandtemp pfdcp spur lockwin divider power --at wire=2 -j 8 --out build/wire-study` |
| commit | 4bb2f0a (given) | 4bb2f0a28c217951674cd73871b2b19d90bc6be4 |
| tree | not read (the commit was given) | no uncommitted change to tracked files |
| started | 2026-12-22 19:15:12 UTC (time of the folder's .signoff mark) | 2026-12-22 19:51:09 UTC |
| ended | 2026-12-22 20:01:26 UTC (time of report.json) | 2026-12-22 20:17:38 UTC |
| exit | verdict OPEN (report.json) | 1 (a row missed or a run failed: see the record) |
| wall, CPU | not recorded | 26.5 min wall, 166.5 CPU-min (signoff sim and every run it started) |
| scope | every row at its corners | benches loop, spe, model, ring, bandtemp, pfdcp, spur, lockwin, divider, power; each row at its own corners |

## Detector reset paths (bench pfdcp, command.log at each corner)

As benches/pfdcp.py defines them: dead_ps, from the later input edge (phase +-1.9 ns) until the pump
has recovered and the detector accepts a new edge, the worse sign; reset_ps, the overlap at phase 0
(both up and dn currents at 90 % of full or more); linear_max_ns, the largest phase error within 10 %
of the mid-range slope; gain_err_pct, the worst gain error from 20 ps to 1.9 ns, both signs, the worse
of the lowest and highest pump code that the logic picks at the corner (code_lo, code_hi as printed).

| corner | dead_ps w1 | dead_ps w2 | reset_ps w1 | reset_ps w2 | linear_max_ns w1 | linear_max_ns w2 | gain_err_pct w1 | gain_err_pct w2 | codes w1 | codes w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 52.25 | 64.5 | 25.75 | 34.5 | 1.96 | 1.95 | 2.434 | 2.864 | 4, 5 | 4, 5 |
| ss | 67.5 | 85 | 36 | 44.75 | 1.95 | 1.93 | 2.316 | 2.747 | 6, 7 | 6, 7 |
| ss_cold | 59 | 75.25 | 28 | 37.5 | 1.95 | 1.94 | 2.219 | 2.64 | 4, 5 | 4, 5 |
| ff | 43 | 52.75 | 20.5 | 25.75 | 1.97 | 1.96 | 2.746 | 3.132 | 3, 4 | 3, 4 |
| ff_hot | 48.75 | 58.75 | 27.5 | 33 | 1.96 | 1.95 | 2.801 | 3.179 | 5, 6 | 5, 6 |

## Lock window: tau_ld - overlap (bench lockwin; bench model's detector and window stage)

lockwin's tau_ld_margin_min_ps and _max_ps: the leading pulse's width where the window reads out,
less the detector's overlap, the smaller and larger of the two signs. model's tau_ld_ps (its own
lock-window bisection) and overlap_ps (its detector run at the corner's code and vctrl); their
difference is computed here.

| corner | lockwin margin min w1 | w2 | lockwin margin max w1 | w2 | model tau_ld w1 | w2 | model overlap w1 | w2 | model tau_ld - overlap w1 | w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.1 | 60.4 | 65.1 | 62.8 | 96 | 104.7 | 36.4 | 45 | 59.6 | 59.7 |
| ss | 72.1 | 65.1 | 72.2 | 67.5 | 116.1 | 124 | 48 | 60.4 | 68.1 | 63.6 |
| ss_cold | 69.8 | 65 | 69.8 | 67.5 | 109.7 | 116 | 40.7 | 51.5 | 69 | 64.5 |
| ff | 60.4 | 58 | 60.5 | 58.1 | 89.4 | 95.6 | 29.4 | 35.5 | 60 | 60.1 |
| ff_hot | 62.8 | 60.4 | 62.8 | 60.5 | 93.9 | 101.1 | 34.4 | 41.5 | 59.5 | 59.6 |

## Every row: worst over its corners at wire = 1 and wire = 2

| Row | Limit | wire 1: worst | margin | wire 2: worst | margin | move | margin's move | mark |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V (range_low) | at most 4 GHz | 3.3582 at ff | +16.0 % | 3.357 at ff | +16.1 % | -0.00115 | +0.0 points |  |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V (range_high) | at least 6 GHz | 6.8287 at ss | +13.8 % | 6.7667 at ss | +12.8 % | -0.06209 | -1.0 points |  |
| Least overlap of adjacent bands, in % of the narrower band (band_overlap) | at least 10 % | 25.734 at ss | +157.3 % | 27.232 at ss | +172.3 % | +1.498 | +15.0 points |  |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest (dr8_div2_speed) | at least 1.15 | 1.5 at tt | +30.4 % | 1.5 at tt | +30.4 % | +0 | +0.0 points |  |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) (static_phase_error) | at most 30 ps | 23.446 at ss_cold | +21.8 % | 28.568 at ss_cold | +4.8 % | +5.122 | -17.1 points | **MARKED: margin under 10 %** |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain (ref_spur) | at most -35 dBc | -79.183 at ff | +126.2 % | -81.487 at ff | +132.8 % | -2.304 | +6.6 points |  |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_low) | at least 8 MHz | 11.184 at ff | +39.8 % | 10.994 at ff | +37.4 % | -0.1904 | -2.4 points |  |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_high) | at most 25 MHz | 15.724 at ff | +37.1 % | 16.021 at ff | +35.9 % | +0.2974 | -1.2 points |  |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz (phase_margin) | at least 55 deg | 63.453 at ff | +15.4 % | 63.256 at ff | +15.0 % | -0.1968 | -0.4 points |  |
| Reference cycles from wake after a 10 us standby to lock-detect assertion (relock) | at most 100 cycles | 27 at tt | +73.0 % | 29 at ss | +71.0 % | +2 | -2.0 points |  |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise (random_jitter) | at most 5 ps | 2.029 at ss | +59.4 % | 3969.3 at ss_cold | -79285.8 % | +3967 | -79345.2 points | **MARKED: fails** |
| Power at 6 GHz, analog blocks and loaded buffer (power) | at most 12 mW | 1.9854 at tt | +83.5 % | 2.008 at tt | +83.3 % | +0.02263 | -0.2 points |  |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner (lock_typical) | at least 1 | 1 at tt | pass/fail: met | 1 at tt | pass/fail: met | +0 | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz (lock) | at least 1 | 1 at tt | pass/fail: met | 0 at ff | pass/fail: fails | -1 | - | **MARKED: fails** |
| Model against transistors on the response to a phase step (model_agreement) | at most 20 % | 8.985 at ss | +55.1 % | 8.789 at ss | +56.1 % | -0.196 | +1.0 points |  |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop (det_jitter, stretch) | at most 1 ps | 0.19634 at tt | +80.4 % | 0.2144 at tt | +78.6 % | +0.01806 | -1.8 points |  |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) (pfdcp_gain) | at most 10 % | 2.801 at ff_hot | +72.0 % | 3.179 at ff_hot | +68.2 % | +0.378 | -3.8 points |  |
| Failed checks of the self-checking logic bench, loops closed around the model (logic_failures) | at most 0 | 0 at tt | count 0, limit 0 | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Cases run by the logic bench, the one where calibration can't succeed among them (logic_cases) | at least 6 | 21 at tt | +250.0 % | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Outputs unknown after reset, in Icarus (logic_reset_x) | at most 0 | 0 at tt | count 0, limit 0 | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| Routing violations of the routed logic (flow_violations) | at most 0 | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| On-chip variation derate applied at sign-off timing of the logic (flow_derate) | at least 5 % | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs (dr1_lockwin_two_sided) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered (dr2_dead_time) | at most 70 ps | 67.5 at ss | +3.6 % | 85 at ss | -21.4 % | +17.5 | -25.0 points | **MARKED: fails** |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs (dr2_linear_range) | at least 1.9 ns | 1.95 at ss | +2.6 % | 1.93 at ss | +1.6 % | -0.02 | -1.1 points | **MARKED: margin under 10 %** |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring (dr5_div_modulus) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-6: first fdiv rise not exactly N ring cycles after reset release (dr6_div_first_edge) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other (c3_band_temp_misses) | at most 0 | 3 at ff | count 3, limit 0, fails | 3 at ff | count 3, limit 0, fails | +0 | count +0 | **MARKED: fails** |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) (c3_band_temp_margin) | at least 0 mV | -127.29 at ff | -127.29 mV, limit 0, fails | -131.79 at ff | -131.79 mV, limit 0, fails | -4.5 | count -4.5 | **MARKED: fails** |

## Each analog row at each of its corners

### range_low (ring.f_low_ghz), at most 4 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.2776 | +43.1 % | 2.2768 | +43.1 % | -0.00079 |
| ss | 1.5685 | +60.8 % | 1.5679 | +60.8 % | -0.00055 |
| ss_cold | 1.5708 | +60.7 % | 1.5703 | +60.7 % | -0.00056 |
| ff | 3.3582 | +16.0 % | 3.357 | +16.1 % | -0.00115 |
| ff_hot | 3.1572 | +21.1 % | 3.1561 | +21.1 % | -0.00102 |

### range_high (ring.f_high_ghz), at least 6 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 8.7123 | +45.2 % | 8.642 | +44.0 % | -0.07033 |
| ss | 6.8287 | +13.8 % | 6.7667 | +12.8 % | -0.06209 |
| ss_cold | 7.7501 | +29.2 % | 7.6743 | +27.9 % | -0.07573 |
| ff | 10.762 | +79.4 % | 10.69 | +78.2 % | -0.0718 |
| ff_hot | 9.124 | +52.1 % | 9.0671 | +51.1 % | -0.05693 |

### band_overlap (ring.overlap_min_pct), at least 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 43.359 | +333.6 % | 44.564 | +345.6 % | +1.205 |
| ss | 25.734 | +157.3 % | 27.232 | +172.3 % | +1.498 |
| ss_cold | 36.097 | +261.0 % | 37.413 | +274.1 % | +1.316 |
| ff | 62.37 | +523.7 % | 63.202 | +532.0 % | +0.8312 |
| ff_hot | 53.891 | +438.9 % | 54.872 | +448.7 % | +0.9815 |

### dr8_div2_speed (divider.div2_speed_ratio), at least 1.15

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.5 | +30.4 % | 1.5 | +30.4 % | +0 |
| ss | 1.5 | +30.4 % | 1.5 | +30.4 % | +0 |
| ss_cold | 1.5 | +30.4 % | 1.5 | +30.4 % | +0 |
| ff | 1.5 | +30.4 % | 1.5 | +30.4 % | +0 |
| ff_hot | 1.5 | +30.4 % | 1.5 | +30.4 % | +0 |

### static_phase_error (spe.spe_max_ps), at most 30 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 19.614 | +34.6 % | 22.684 | +24.4 % | +3.07 |
| ss | 19.92 | +33.6 % | 23.36 | +22.1 % | +3.44 |
| ss_cold | 23.446 | +21.8 % | 28.568 | +4.8 % | +5.122 |
| ff | 19.343 | +35.5 % | 22.119 | +26.3 % | +2.776 |
| ff_hot | 13.996 | +53.3 % | 16.005 | +46.6 % | +2.009 |

### ref_spur (spur.spur_dbc), at most -35 dBc

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | -83.929 | +139.8 % | -82.641 | +136.1 % | +1.288 |
| ss | -89.621 | +156.1 % | -87.512 | +150.0 % | +2.109 |
| ss_cold | -85.239 | +143.5 % | -83.08 | +137.4 % | +2.159 |
| ff | -79.183 | +126.2 % | -81.487 | +132.8 % | -2.304 |
| ff_hot | -83.697 | +139.1 % | -82.128 | +134.7 % | +1.569 |

### bandwidth_low (model.bw_min_mhz), at least 8 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 11.761 | +47.0 % | 12.898 | +61.2 % | +1.137 |
| ss | 11.919 | +49.0 % | 11.803 | +47.5 % | -0.1159 |
| ss_cold | 12.289 | +53.6 % | 12.713 | +58.9 % | +0.4239 |
| ff | 11.184 | +39.8 % | 10.994 | +37.4 % | -0.1904 |
| ff_hot | 11.336 | +41.7 % | 11.14 | +39.2 % | -0.1965 |

### bandwidth_high (model.bw_max_mhz), at most 25 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 15.695 | +37.2 % | 14.517 | +41.9 % | -1.178 |
| ss | 12.288 | +50.8 % | 12.615 | +49.5 % | +0.327 |
| ss_cold | 14.581 | +41.7 % | 14.892 | +40.4 % | +0.311 |
| ff | 15.724 | +37.1 % | 16.021 | +35.9 % | +0.2974 |
| ff_hot | 14.945 | +40.2 % | 14.783 | +40.9 % | -0.1621 |

### phase_margin (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 65.632 | +19.3 % | 65.853 | +19.7 % | +0.2219 |
| ss | 66.198 | +20.4 % | 65.96 | +19.9 % | -0.2373 |
| ss_cold | 65.096 | +18.4 % | 64.829 | +17.9 % | -0.2667 |
| ff | 63.453 | +15.4 % | 63.256 | +15.0 % | -0.1968 |
| ff_hot | 63.55 | +15.5 % | 63.355 | +15.2 % | -0.1949 |

### relock (model.relock_cycles), at most 100 cycles

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 27 | +73.0 % | 28 | +72.0 % | +1 |
| ss | 27 | +73.0 % | 29 | +71.0 % | +2 |
| ss_cold | 27 | +73.0 % | 29 | +71.0 % | +2 |
| ff | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ff_hot | 25 | +75.0 % | 26 | +74.0 % | +1 |

### random_jitter (model.rj_ps), at most 5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.5459 | +69.1 % | 1.5422 | +69.2 % | -0.00379 |
| ss | 2.029 | +59.4 % | 1.98 | +60.4 % | -0.04902 |
| ss_cold | 1.8068 | +63.9 % | 3969.3 | -79285.8 % | +3967 |
| ff | 1.2477 | +75.0 % | 1.247 | +75.1 % | -0.00071 |
| ff_hot | 1.3224 | +73.6 % | 1.3217 | +73.6 % | -0.0007 |

### power (power.power_mw), at most 12 mW

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.9854 | +83.5 % | 2.008 | +83.3 % | +0.02263 |

### lock_typical (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | 1 | pass/fail: met | +0 |

### lock (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | 1 | pass/fail: met | +0 |
| ss | 1 | pass/fail: met | 1 | pass/fail: met | +0 |
| ff | 1 | pass/fail: met | 0 | pass/fail: fails | -1 |

### model_agreement (loop.model_err_pct), at most 20 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 3.75 | +81.2 % | 3.036 | +84.8 % | -0.714 |
| ss | 8.985 | +55.1 % | 8.789 | +56.1 % | -0.196 |
| ff | 3.496 | +82.5 % | 2.542 | +87.3 % | -0.954 |

### det_jitter (loop.djcc_pp_ps), at most 1 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.19634 | +80.4 % | 0.2144 | +78.6 % | +0.01806 |

### pfdcp_gain (pfdcp.gain_err_pct), at most 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.434 | +75.7 % | 2.864 | +71.4 % | +0.43 |
| ss | 2.316 | +76.8 % | 2.747 | +72.5 % | +0.431 |
| ss_cold | 2.219 | +77.8 % | 2.64 | +73.6 % | +0.421 |
| ff | 2.746 | +72.5 % | 3.132 | +68.7 % | +0.386 |
| ff_hot | 2.801 | +72.0 % | 3.179 | +68.2 % | +0.378 |

### dr1_lockwin_two_sided (lockwin.errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss_cold | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff_hot | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

### dr2_dead_time (pfdcp.dead_ps), at most 70 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 52.25 | +25.4 % | 64.5 | +7.9 % | +12.25 |
| ss | 67.5 | +3.6 % | 85 | -21.4 % | +17.5 |
| ss_cold | 59 | +15.7 % | 75.25 | -7.5 % | +16.25 |
| ff | 43 | +38.6 % | 52.75 | +24.6 % | +9.75 |
| ff_hot | 48.75 | +30.4 % | 58.75 | +16.1 % | +10 |

### dr2_linear_range (pfdcp.linear_max_ns), at least 1.9 ns

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.96 | +3.2 % | 1.95 | +2.6 % | -0.01 |
| ss | 1.95 | +2.6 % | 1.93 | +1.6 % | -0.02 |
| ss_cold | 1.95 | +2.6 % | 1.94 | +2.1 % | -0.01 |
| ff | 1.97 | +3.7 % | 1.96 | +3.2 % | -0.01 |
| ff_hot | 1.96 | +3.2 % | 1.95 | +2.6 % | -0.01 |

### dr5_div_modulus (divider.div_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss_cold | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff_hot | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

### dr6_div_first_edge (divider.first_edge_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss_cold | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff_hot | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

### c3_band_temp_misses (bandtemp.c3_misses), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 1 | count 1, limit 0, fails | 1 | count 1, limit 0, fails | +0 |
| ff | 3 | count 3, limit 0, fails | 3 | count 3, limit 0, fails | +0 |

### c3_band_temp_margin (bandtemp.c3_vmargin_mv), at least 0 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | -50 | -50 mV, limit 0, fails | -50 | -50 mV, limit 0, fails | +0 |
| ff | -127.29 | -127.29 mV, limit 0, fails | -131.79 | -131.79 mV, limit 0, fails | -4.5 |

## Bench runs at wire = 2

Each run's figures (lines 'name = number' of its command.log) and its wall minutes from file times
(header.spice, written as the run starts, to the last write of command.log); '-' is outside the run.

| bench | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| loop | ok: 9 figures, 11.6 min | ok: 9 figures, 11.3 min | - | ok: 9 figures, 11.9 min | - |
| spe | ok: 5 figures, 10.3 min | ok: 5 figures, 8.9 min | ok: 5 figures, 11.9 min | ok: 5 figures, 10.5 min | ok: 5 figures, 8.2 min |
| model | ok: 17 figures, 5.0 min | ok: 17 figures, 5.1 min | ok: 17 figures, 6.1 min | ok: 17 figures, 4.7 min | ok: 17 figures, 4.5 min |
| ring | ok: 14 figures, 2.2 min | ok: 14 figures, 2.6 min | ok: 14 figures, 2.6 min | ok: 14 figures, 1.9 min | ok: 14 figures, 1.8 min |
| bandtemp | - | ok: 11 figures, 3.4 min | - | ok: 11 figures, 3.0 min | - |
| pfdcp | ok: 8 figures, 5.6 min | ok: 8 figures, 5.6 min | ok: 8 figures, 6.3 min | ok: 8 figures, 6.1 min | ok: 8 figures, 5.3 min |
| spur | ok: 7 figures, 1.4 min | ok: 7 figures, 1.4 min | ok: 7 figures, 1.3 min | ok: 7 figures, 1.2 min | ok: 7 figures, 1.2 min |
| lockwin | ok: 3 figures, 1.0 min | ok: 3 figures, 1.0 min | ok: 3 figures, 1.0 min | ok: 3 figures, 1.0 min | ok: 3 figures, 1.0 min |
| divider | ok: 7 figures, 2.1 min | ok: 7 figures, 2.3 min | ok: 7 figures, 2.4 min | ok: 7 figures, 2.1 min | ok: 7 figures, 2.1 min |
| power | ok: 2 figures, 1.4 min | - | - | - | - |
| logic | not rerun: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on |  |  |  |  |
