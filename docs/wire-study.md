Generated file: written by `python3 docs/wire_study.py write --wire1 /tmp/ci13/main/build/signoff/pll --wire2 /tmp/ws7/main/build/wire-study --out docs/wire-study.md --commit1 d874f70 --commit2 f93d927`; do not edit, rerun it. Generator: docs/wire_study.py.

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
| folder | `/tmp/ci13/main/build/signoff/pll` | `/tmp/ws7/main/build/wire-study` |
| command | `signoff run signoff/pll.toml` (a whole sign-off run) | `signoff sim signoff/pll.toml loop spe model ring bandtemp pfdcp spur lockwin divider power --at wire=2 -j 6 --out build/wire-study` |
| commit | d874f70 (given) | f93d9277554c2aa0cd758a743c633426d47ca314 |
| tree | not read (the commit was given) | no uncommitted change to tracked files |
| started | 2026-12-23 01:13:42 UTC (time of the folder's .signoff mark) | 2026-12-22 23:23:37 UTC |
| ended | 2026-12-23 01:46:28 UTC (time of report.json) | 2026-12-22 23:51:08 UTC |
| exit | verdict OPEN (report.json) | 1 (a row missed or a run failed: see the record) |
| wall, CPU | not recorded | 27.5 min wall, 157.7 CPU-min (signoff sim and every run it started) |
| scope | every row at its corners | benches loop, spe, model, ring, bandtemp, pfdcp, spur, lockwin, divider, power; each row at its own corners |

## Detector reset paths (bench pfdcp, command.log at each corner)

As benches/pfdcp.py defines them: dead_ps, from the later input edge (phase +-1.9 ns) until the pump
has recovered and the detector accepts a new edge, the worse sign; reset_ps, the overlap at phase 0
(both up and dn currents at 90 % of full or more); linear_max_ns, the largest phase error within 10 %
of the mid-range slope; gain_err_pct, the worst gain error from 20 ps to 1.9 ns, both signs, the worse
of the lowest and highest pump code that the logic picks at the corner (code_lo, code_hi as printed).

| corner | dead_ps w1 | dead_ps w2 | reset_ps w1 | reset_ps w2 | linear_max_ns w1 | linear_max_ns w2 | gain_err_pct w1 | gain_err_pct w2 | codes w1 | codes w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 52 | 64.25 | 28.25 | 34.25 | 1.96 | 1.95 | 2.38 | 2.809 | 5, 6 | 5, 6 |
| ss | 67.25 | 84.75 | 35.5 | 44.25 | 1.95 | 1.93 | 2.064 | 2.479 | 8, 9 | 8, 9 |
| ss_cold | 58.75 | 73.75 | 29.75 | 37.5 | 1.95 | 1.94 | 2.246 | 2.696 | 5, 6 | 6, 6 |
| ff | 42.5 | 51.25 | 20.75 | 28.25 | 1.97 | 1.96 | 2.699 | 3.09 | 4, 4 | 4, 4 |
| ff_hot | 48.75 | 58.75 | 27.5 | 33 | 1.96 | 1.95 | 2.776 | 3.14 | 5, 6 | 5, 6 |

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
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V (range_low) | at most 4 GHz | 3.4205 at ff_hot | +14.5 % | 3.4193 at ff_hot | +14.5 % | -0.00128 | +0.0 points |  |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V (range_high) | at least 6 GHz | 7.1821 at ss | +19.7 % | 7.1167 at ss | +18.6 % | -0.06533 | -1.1 points |  |
| Least overlap of adjacent bands, in % of the narrower band (band_overlap) | at least 10 % | 23.703 at ss | +137.0 % | 25.506 at ss | +155.1 % | +1.803 | +18.0 points |  |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest (dr8_div2_speed) | at least 1.15 | 1.5 at tt | +30.4 % | 1.5 at tt | +30.4 % | +0 | +0.0 points |  |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) (static_phase_error) | at most 30 ps | 17.799 at ss_cold | +40.7 % | 19.661 at ss_cold | +34.5 % | +1.862 | -6.2 points |  |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain (ref_spur) | at most -35 dBc | -77.25 at ff | +120.7 % | -80.292 at ff_hot | +129.4 % | -3.042 | +8.7 points |  |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_low) | at least 8 MHz | 9.1781 at tt | +14.7 % | 9.4785 at tt | +18.5 % | +0.3004 | +3.8 points |  |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_high) | at most 25 MHz | 18.686 at ff | +25.3 % | 18.923 at ff | +24.3 % | +0.2373 | -0.9 points |  |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz (phase_margin) | at least 55 deg | 62.385 at ff_hot | +13.4 % | 62.468 at ff_hot | +13.6 % | +0.083 | +0.2 points |  |
| Reference cycles from wake after a 10 us standby to lock-detect assertion (relock) | at most 100 cycles | 27 at ss_cold | +73.0 % | 28 at ss_cold | +72.0 % | +1 | -1.0 points |  |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise (random_jitter) | at most 5 ps | 1.6351 at ss_cold | +67.3 % | 1.6134 at ss_cold | +67.7 % | -0.0217 | +0.4 points |  |
| Power at 6 GHz, analog blocks and loaded buffer (power) | at most 12 mW | 1.9938 at tt | +83.4 % | 2.0166 at tt | +83.2 % | +0.02279 | -0.2 points |  |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner (lock_typical) | at least 1 | 1 at tt | pass/fail: met | 1 at tt | pass/fail: met | +0 | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz (lock) | at least 1 | 1 at tt | pass/fail: met | 1 at tt | pass/fail: met | +0 | - |  |
| Model against transistors on the response to a phase step (model_agreement) | at most 20 % | 14.321 at ff | +28.4 % | 14.595 at ff | +27.0 % | +0.274 | -1.4 points |  |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop (det_jitter, stretch) | at most 1 ps | 0.043621 at tt | +95.6 % | 0.11661 at tt | +88.3 % | +0.07299 | -7.3 points |  |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) (pfdcp_gain) | at most 10 % | 2.776 at ff_hot | +72.2 % | 3.14 at ff_hot | +68.6 % | +0.364 | -3.6 points |  |
| Failed checks of the self-checking logic bench, loops closed around the model (logic_failures) | at most 0 | 0 at tt | count 0, limit 0 | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Cases run by the logic bench, the one where calibration can't succeed among them (logic_cases) | at least 6 | 21 at tt | +250.0 % | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Outputs unknown after reset, in Icarus (logic_reset_x) | at most 0 | 0 at tt | count 0, limit 0 | not rerun: RTL in Icarus, no wire load (no_corners) | - | - | - |  |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| Routing violations of the routed logic (flow_violations) | at most 0 | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| On-chip variation derate applied at sign-off timing of the logic (flow_derate) | at least 5 % | no bench yet (no [[bench]] named flow) | - | no bench yet (no [[bench]] named flow) | - | - | - |  |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs (dr1_lockwin_two_sided) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-1 model case: the relock loop woken 5 % fast counts no cycle beyond the lock window toward lock (dr1_fast_start) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered (dr2_dead_time) | at most 70 ps | 67.25 at ss | +3.9 % | 84.75 at ss | -21.1 % | +17.5 | -25.0 points | **MARKED: fails** |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs (dr2_linear_range) | at least 1.9 ns | 1.95 at ss | +2.6 % | 1.93 at ss | +1.6 % | -0.02 | -1.1 points | **MARKED: margin under 10 %** |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring (dr5_div_modulus) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-6: first fdiv rise not exactly N ring cycles after reset release (dr6_div_first_edge) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other (c3_band_temp_misses) | at most 0 | 0 at ss | count 0, limit 0 | 0 at ss | count 0, limit 0 | +0 | count +0 |  |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) (c3_band_temp_margin) | at least 0 mV | 13.03 at ff | 13.03 mV, limit 0 | 11.69 at ff | 11.69 mV, limit 0 | -1.34 | count -1.34 |  |

## Each analog row at each of its corners

### range_low (ring.f_low_ghz), at most 4 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.3603 | +41.0 % | 2.3595 | +41.0 % | -0.00086 |
| ss | 1.686 | +57.9 % | 1.6853 | +57.9 % | -0.00063 |
| ss_cold | 1.5835 | +60.4 % | 1.5829 | +60.4 % | -0.00057 |
| ff | 3.4093 | +14.8 % | 3.4083 | +14.8 % | -0.00106 |
| ff_hot | 3.4205 | +14.5 % | 3.4193 | +14.5 % | -0.00128 |

### range_high (ring.f_high_ghz), at least 6 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 8.9246 | +48.7 % | 8.8526 | +47.5 % | -0.07204 |
| ss | 7.1821 | +19.7 % | 7.1167 | +18.6 % | -0.06533 |
| ss_cold | 7.7117 | +28.5 % | 7.6363 | +27.3 % | -0.07536 |
| ff | 10.811 | +80.2 % | 10.739 | +79.0 % | -0.0723 |
| ff_hot | 9.7483 | +62.5 % | 9.6879 | +61.5 % | -0.06039 |

### band_overlap (ring.overlap_min_pct), at least 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 42.32 | +323.2 % | 43.55 | +335.5 % | +1.23 |
| ss | 23.703 | +137.0 % | 25.506 | +155.1 % | +1.803 |
| ss_cold | 32.004 | +220.0 % | 33.407 | +234.1 % | +1.403 |
| ff | 60.991 | +509.9 % | 61.845 | +518.5 % | +0.8542 |
| ff_hot | 54.302 | +443.0 % | 55.297 | +453.0 % | +0.9951 |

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
| tt | 13.897 | +53.7 % | 15.518 | +48.3 % | +1.621 |
| ss | 10.56 | +64.8 % | 12.239 | +59.2 % | +1.679 |
| ss_cold | 17.799 | +40.7 % | 19.661 | +34.5 % | +1.862 |
| ff | 10.335 | +65.5 % | 11.889 | +60.4 % | +1.554 |
| ff_hot | 11.171 | +62.8 % | 12.4 | +58.7 % | +1.229 |

### ref_spur (spur.spur_dbc), at most -35 dBc

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | -84.839 | +142.4 % | -82.42 | +135.5 % | +2.419 |
| ss | -84.451 | +141.3 % | -82.07 | +134.5 % | +2.381 |
| ss_cold | -86.093 | +146.0 % | -84.03 | +140.1 % | +2.063 |
| ff | -77.25 | +120.7 % | -81.347 | +132.4 % | -4.097 |
| ff_hot | -81.498 | +132.9 % | -80.292 | +129.4 % | +1.206 |

### bandwidth_low (model.bw_min_mhz), at least 8 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 9.1781 | +14.7 % | 9.4785 | +18.5 % | +0.3004 |
| ss | 10.499 | +31.2 % | 11.081 | +38.5 % | +0.5827 |
| ss_cold | 12.517 | +56.5 % | 14.191 | +77.4 % | +1.675 |
| ff | 10.665 | +33.3 % | 10.81 | +35.1 % | +0.1449 |
| ff_hot | 9.9539 | +24.4 % | 10.071 | +25.9 % | +0.1174 |

### bandwidth_high (model.bw_max_mhz), at most 25 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 17.503 | +30.0 % | 17.757 | +29.0 % | +0.2536 |
| ss | 16.21 | +35.2 % | 16.634 | +33.5 % | +0.4236 |
| ss_cold | 13.921 | +44.3 % | 15.11 | +39.6 % | +1.189 |
| ff | 18.686 | +25.3 % | 18.923 | +24.3 % | +0.2373 |
| ff_hot | 18.379 | +26.5 % | 18.427 | +26.3 % | +0.0477 |

### phase_margin (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 65.085 | +18.3 % | 64.936 | +18.1 % | -0.1489 |
| ss | 64.238 | +16.8 % | 63.922 | +16.2 % | -0.3163 |
| ss_cold | 65.488 | +19.1 % | 64.805 | +17.8 % | -0.6828 |
| ff | 63.079 | +14.7 % | 63.161 | +14.8 % | +0.0826 |
| ff_hot | 62.385 | +13.4 % | 62.468 | +13.6 % | +0.083 |

### relock (model.relock_cycles), at most 100 cycles

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ss | 25 | +75.0 % | 27 | +73.0 % | +2 |
| ss_cold | 27 | +73.0 % | 28 | +72.0 % | +1 |
| ff | 25 | +75.0 % | 25 | +75.0 % | +0 |
| ff_hot | 24 | +76.0 % | 25 | +75.0 % | +1 |

### random_jitter (model.rj_ps), at most 5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.3713 | +72.6 % | 1.3628 | +72.7 % | -0.00855 |
| ss | 1.5572 | +68.9 % | 1.5353 | +69.3 % | -0.0219 |
| ss_cold | 1.6351 | +67.3 % | 1.6134 | +67.7 % | -0.0217 |
| ff | 1.1869 | +76.3 % | 1.185 | +76.3 % | -0.0019 |
| ff_hot | 1.1731 | +76.5 % | 1.1689 | +76.6 % | -0.00421 |

### power (power.power_mw), at most 12 mW

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.9938 | +83.4 % | 2.0166 | +83.2 % | +0.02279 |

### lock_typical (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | 1 | pass/fail: met | +0 |

### lock (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | 1 | pass/fail: met | +0 |
| ss | 1 | pass/fail: met | 1 | pass/fail: met | +0 |
| ff | 1 | pass/fail: met | 1 | pass/fail: met | +0 |

### model_agreement (loop.model_err_pct), at most 20 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 7.326 | +63.4 % | 7.255 | +63.7 % | -0.071 |
| ss | 4.738 | +76.3 % | 4.202 | +79.0 % | -0.536 |
| ff | 14.321 | +28.4 % | 14.595 | +27.0 % | +0.274 |

### det_jitter (loop.djcc_pp_ps), at most 1 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.043621 | +95.6 % | 0.11661 | +88.3 % | +0.07299 |

### pfdcp_gain (pfdcp.gain_err_pct), at most 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.38 | +76.2 % | 2.809 | +71.9 % | +0.429 |
| ss | 2.064 | +79.4 % | 2.479 | +75.2 % | +0.415 |
| ss_cold | 2.246 | +77.5 % | 2.696 | +73.0 % | +0.45 |
| ff | 2.699 | +73.0 % | 3.09 | +69.1 % | +0.391 |
| ff_hot | 2.776 | +72.2 % | 3.14 | +68.6 % | +0.364 |

### dr1_lockwin_two_sided (lockwin.errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss_cold | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff_hot | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

### dr1_fast_start (model.dr1_fast_out_cycles), at most 0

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
| tt | 52 | +25.7 % | 64.25 | +8.2 % | +12.25 |
| ss | 67.25 | +3.9 % | 84.75 | -21.1 % | +17.5 |
| ss_cold | 58.75 | +16.1 % | 73.75 | -5.4 % | +15 |
| ff | 42.5 | +39.3 % | 51.25 | +26.8 % | +8.75 |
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
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

### c3_band_temp_margin (bandtemp.c3_vmargin_mv), at least 0 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 33.82 | 33.82 mV, limit 0 | 43.57 | 43.57 mV, limit 0 | +9.75 |
| ff | 13.03 | 13.03 mV, limit 0 | 11.69 | 11.69 mV, limit 0 | -1.34 |

## Bench runs at wire = 2

Each run's figures (lines 'name = number' of its command.log) and its wall minutes from file times
(header.spice, written as the run starts, to the last write of command.log); '-' is outside the run.

| bench | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| loop | ok: 9 figures, 12.2 min | ok: 9 figures, 12.0 min | - | ok: 9 figures, 12.5 min | - |
| spe | ok: 5 figures, 8.6 min | ok: 5 figures, 9.3 min | ok: 5 figures, 6.1 min | ok: 5 figures, 5.9 min | ok: 5 figures, 9.0 min |
| model | ok: 18 figures, 3.4 min | ok: 18 figures, 3.2 min | ok: 18 figures, 3.4 min | ok: 18 figures, 3.2 min | ok: 18 figures, 2.2 min |
| ring | ok: 14 figures, 1.7 min | ok: 14 figures, 1.9 min | ok: 14 figures, 2.1 min | ok: 14 figures, 1.5 min | ok: 14 figures, 1.4 min |
| bandtemp | - | ok: 11 figures, 2.8 min | - | ok: 11 figures, 2.4 min | - |
| pfdcp | ok: 8 figures, 4.7 min | ok: 8 figures, 4.6 min | ok: 8 figures, 3.8 min | ok: 8 figures, 3.4 min | ok: 8 figures, 4.4 min |
| spur | ok: 7 figures, 1.1 min | ok: 7 figures, 1.3 min | ok: 7 figures, 1.6 min | ok: 7 figures, 1.0 min | ok: 7 figures, 1.2 min |
| lockwin | ok: 3 figures, 0.9 min | ok: 3 figures, 1.0 min | ok: 3 figures, 1.0 min | ok: 3 figures, 1.0 min | ok: 3 figures, 1.1 min |
| divider | ok: 7 figures, 1.0 min | ok: 7 figures, 1.3 min | ok: 7 figures, 1.2 min | ok: 7 figures, 1.0 min | ok: 7 figures, 0.9 min |
| power | ok: 2 figures, 1.5 min | - | - | - | - |
| logic | not rerun: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on |  |  |  |  |
