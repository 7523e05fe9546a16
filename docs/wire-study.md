Generated file: written by `make wire-study` (`python3 docs/wire_study.py run -j 6 --wire1 build/signoff/pll (outside the project) --out build/wire-study --record docs/wire-study.md --commit1 4fef3f8`); do not edit, rerun it. Generator: docs/wire_study.py.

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
| folder | `build/signoff/pll (outside the project)` | `build/wire-study` |
| command | `signoff run signoff/pll.toml` (a whole sign-off run) | `signoff sim signoff/pll.toml loop spe model ring bandtemp pfdcp spur lockwin divider power --at wire=2 -j 6 --out build/wire-study` |
| commit | 4fef3f8 (given) | 2ef87bc1d40effabc2db813e37add00cf121519d |
| tree | not read (the commit was given) | no uncommitted change to tracked files |
| started | 2026-12-23 23:32:14 UTC (time of the folder's .signoff mark) | 2026-12-23 23:58:58 UTC |
| ended | 2026-12-23 23:56:37 UTC (time of report.json) | 2026-12-24 00:21:39 UTC |
| exit | verdict PASS (report.json) | 1 (a row missed or a run failed: see the record) |
| wall, CPU | not recorded | 22.7 min wall, 141.6 CPU-min (signoff sim and every run it started) |
| scope | every row at its corners | benches loop, spe, model, ring, bandtemp, pfdcp, spur, lockwin, divider, power; each row at its own corners |

## Detector reset paths (bench pfdcp, command.log at each corner)

As benches/pfdcp.py defines them: dead_ps, from the later input edge (phase +-1.9 ns) until the pump
has recovered and the detector accepts a new edge, the worse sign; reset_ps, the overlap at phase 0
(both up and dn currents at 90 % of full or more); linear_max_ns, the largest phase error within 10 %
of the mid-range slope; gain_err_pct, the worst gain error from 20 ps to 1.9 ns, both signs, the worse
of the lowest and highest pump code that the logic picks at the corner (code_lo, code_hi as printed).

| corner | dead_ps w1 | dead_ps w2 | reset_ps w1 | reset_ps w2 | linear_max_ns w1 | linear_max_ns w2 | gain_err_pct w1 | gain_err_pct w2 | codes w1 | codes w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 51.75 | 61.5 | 23.75 | 27.75 | 1.96 | 1.95 | 2.917 | 3.279 | 5, 6 | 5, 6 |
| ss | 68 | 81.5 | 30 | 35.75 | 1.94 | 1.93 | 2.238 | 2.552 | 7, 9 | 7, 9 |
| ss_cold | 58.5 | 70.5 | 25 | 29 | 1.95 | 1.94 | 2.711 | 3.083 | 6, 7 | 6, 7 |
| ff | 42 | 49.25 | 18 | 23 | 1.96 | 1.96 | 3.38 | 3.7 | 3, 4 | 3, 4 |
| ff_hot | 47.75 | 55.5 | 23.5 | 27 | 1.96 | 1.95 | 3.149 | 3.457 | 5, 5 | 5, 5 |

## Lock window: tau_ld - overlap (bench lockwin; bench model's detector and window stage)

lockwin's tau_ld_margin_min_ps and _max_ps: the leading pulse's width where the window reads out,
less the detector's overlap, the smaller and larger of the two signs. model's tau_ld_ps (its own
lock-window bisection) and overlap_ps (its detector run at the corner's code and vctrl); their
difference is computed here.

| corner | lockwin margin min w1 | w2 | lockwin margin max w1 | w2 | model tau_ld w1 | w2 | model overlap w1 | w2 | model tau_ld - overlap w1 | w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 72.1 | 69.8 | 72.2 | 72.2 | 103.9 | 110.4 | 34.4 | 40.8 | 69.5 | 69.6 |
| ss | 79.2 | 79.2 | 81.5 | 79.2 | 124.3 | 133.6 | 46.1 | 55.3 | 78.2 | 78.3 |
| ss_cold | 79.2 | 76.8 | 79.2 | 79.2 | 117.6 | 125.6 | 38.7 | 46.4 | 78.9 | 79.2 |
| ff | 67.4 | 65.1 | 67.5 | 65.1 | 97 | 92.2 | 27.3 | 31.7 | 69.7 | 60.5 |
| ff_hot | 69.8 | 67.4 | 69.8 | 67.5 | 101.4 | 106.8 | 32.2 | 37.4 | 69.2 | 69.4 |

## Every row: worst over its corners at wire = 1 and wire = 2

| Row | Limit | wire 1: worst | margin | wire 2: worst | margin | move | margin's move | mark |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V (range_low) | at most 4 GHz | 3.5097 at ff_hot | +12.3 % | 3.5085 at ff_hot | +12.3 % | -0.00114 | +0.0 points |  |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V (range_high) | at least 6 GHz | 7.0663 at ss | +17.8 % | 7.0085 at ss | +16.8 % | -0.05774 | -1.0 points |  |
| Least overlap of adjacent bands, in % of the narrower band (band_overlap) | at least 10 % | 30.92 at ss | +209.2 % | 31.14 at ss | +211.4 % | +0.2197 | +2.2 points |  |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest (dr8_div2_speed) | at least 1.15 | 1.5 at tt | +30.4 % | 1.5 at tt | +30.4 % | +0 | +0.0 points |  |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) (static_phase_error) | at most 30 ps | 18.67 at ff | +37.8 % | 20.683 at ff | +31.1 % | +2.013 | -6.7 points |  |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain (ref_spur) | at most -35 dBc | -81.95 at ff_hot | +134.1 % | -81.009 at ff_hot | +131.5 % | +0.941 | -2.7 points |  |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_low) | at least 8 MHz | 9.6234 at ff | +20.3 % | 9.6618 at ff | +20.8 % | +0.03841 | +0.5 points |  |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_high) | at most 25 MHz | 19.68 at ff | +21.3 % | 19.854 at ff | +20.6 % | +0.1746 | -0.7 points |  |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz (phase_margin) | at least 55 deg | 62.013 at ff | +12.8 % | 62.024 at ff | +12.8 % | +0.0107 | +0.0 points |  |
| Reference cycles from wake after a 10 us standby to lock-detect assertion (relock) | at most 100 cycles | 25 at tt | +75.0 % | 26 at tt | +74.0 % | +1 | -1.0 points |  |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise (random_jitter) | at most 5 ps | 1.5828 at ss | +68.3 % | 1.563 at ss | +68.7 % | -0.01978 | +0.4 points |  |
| Power at 6 GHz, analog blocks and loaded buffer (power) | at most 12 mW | 2.048 at tt | +82.9 % | 2.0701 at tt | +82.7 % | +0.02201 | -0.2 points |  |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner (lock_typical) | at least 1 | 1 at tt | pass/fail: met | 1 at tt | pass/fail: met | +0 | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz (lock) | at least 1 | 1 at tt | pass/fail: met | 1 at tt | pass/fail: met | +0 | - |  |
| Model against transistors on the response to a phase step (model_agreement) | at most 20 % | 8.772 at ff | +56.1 % | 8.837 at ff | +55.8 % | +0.065 | -0.3 points |  |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop (det_jitter, stretch) | at most 1 ps | 0.15019 at tt | +85.0 % | 0.1662 at tt | +83.4 % | +0.01601 | -1.6 points |  |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | 0.1242 at tt | 0.1242 ns, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | 0.0225 at tt | 0.0225 ns, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Routing violations of the routed logic (flow_violations) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| On-chip variation derate applied at sign-off timing of the logic (flow_derate) | at least 5 % | 5 at tt | +0.0 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) (pfdcp_gain) | at most 10 % | 3.38 at ff | +66.2 % | 3.7 at ff | +63.0 % | +0.32 | -3.2 points |  |
| Failed checks of the self-checking logic bench, loops closed around the model (logic_failures) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| Cases run by the logic bench, the one where calibration can't succeed among them (logic_cases) | at least 6 | 21 at tt | +250.0 % | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| Outputs unknown after reset, in Icarus (logic_reset_x) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other (c3_band_temp_misses) | at most 0 | 0 at ss | count 0, limit 0 | 0 at ss | count 0, limit 0 | +0 | count +0 |  |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) (c3_band_temp_margin) | at least 0 mV | 42.86 at ss | 42.86 mV, limit 0 | 51.43 at ss | 51.43 mV, limit 0 | +8.57 | count +8.57 |  |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring (dr5_div_modulus) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-6: first fdiv rise not exactly N ring cycles after reset release (dr6_div_first_edge) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-1 model case: the relock loop woken 5 % fast counts no cycle beyond the lock window toward lock (dr1_fast_start) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered (dr2_dead_time) | at most 70 ps | 68 at ss | +2.9 % | 81.5 at ss | -16.4 % | +13.5 | -19.3 points | **MARKED: fails** |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs (dr2_linear_range) | at least 1.9 ns | 1.94 at ss | +2.1 % | 1.93 at ss | +1.6 % | -0.01 | -0.5 points | **MARKED: margin under 10 %** |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs (dr1_lockwin_two_sided) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| Endpoints of the routed logic that no timing check reaches, worse library corner (standby's first synchroniser flop, its input a false path) (flow_untimed) | at most 1 | 1 at tt | +0.0 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Slew and load limits broken in the routed logic, worse library corner (flow_drv) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |

## Each analog row at each of its corners

### range_low (ring.f_low_ghz), at most 4 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.3561 | +41.1 % | 2.3553 | +41.1 % | -0.00076 |
| ss | 1.6758 | +58.1 % | 1.6752 | +58.1 % | -0.00055 |
| ss_cold | 1.5499 | +61.3 % | 1.5494 | +61.3 % | -0.00051 |
| ff | 3.4576 | +13.6 % | 3.4565 | +13.6 % | -0.00106 |
| ff_hot | 3.5097 | +12.3 % | 3.5085 | +12.3 % | -0.00114 |

### range_high (ring.f_high_ghz), at least 6 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 9.009 | +50.1 % | 8.9417 | +49.0 % | -0.06723 |
| ss | 7.0663 | +17.8 % | 7.0085 | +16.8 % | -0.05774 |
| ss_cold | 7.3738 | +22.9 % | 7.3108 | +21.8 % | -0.063 |
| ff | 11.349 | +89.2 % | 11.276 | +87.9 % | -0.0729 |
| ff_hot | 10.408 | +73.5 % | 10.345 | +72.4 % | -0.0632 |

### band_overlap (ring.overlap_min_pct), at least 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 44.125 | +341.3 % | 45.24 | +352.4 % | +1.114 |
| ss | 30.92 | +209.2 % | 31.14 | +211.4 % | +0.2197 |
| ss_cold | 35.133 | +251.3 % | 36.49 | +264.9 % | +1.357 |
| ff | 59.654 | +496.5 % | 60.519 | +505.2 % | +0.865 |
| ff_hot | 54.988 | +449.9 % | 55.924 | +459.2 % | +0.9356 |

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
| tt | 14.965 | +50.1 % | 17.115 | +43.0 % | +2.15 |
| ss | 15.095 | +49.7 % | 17.085 | +43.0 % | +1.99 |
| ss_cold | 17.675 | +41.1 % | 20.301 | +32.3 % | +2.626 |
| ff | 18.67 | +37.8 % | 20.683 | +31.1 % | +2.013 |
| ff_hot | 12.384 | +58.7 % | 13.792 | +54.0 % | +1.408 |

### ref_spur (spur.spur_dbc), at most -35 dBc

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | -86.646 | +147.6 % | -85.019 | +142.9 % | +1.627 |
| ss | -84.719 | +142.1 % | -82.857 | +136.7 % | +1.862 |
| ss_cold | -85.211 | +143.5 % | -83.304 | +138.0 % | +1.907 |
| ff | -84.407 | +141.2 % | -83.822 | +139.5 % | +0.585 |
| ff_hot | -81.95 | +134.1 % | -81.009 | +131.5 % | +0.941 |

### bandwidth_low (model.bw_min_mhz), at least 8 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 10.948 | +36.9 % | 11.044 | +38.1 % | +0.0958 |
| ss | 11.36 | +42.0 % | 11.734 | +46.7 % | +0.3745 |
| ss_cold | 14.589 | +82.4 % | 14.821 | +85.3 % | +0.2315 |
| ff | 9.6234 | +20.3 % | 9.6618 | +20.8 % | +0.03841 |
| ff_hot | 11.45 | +43.1 % | 11.516 | +44.0 % | +0.0665 |

### bandwidth_high (model.bw_max_mhz), at most 25 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 15.644 | +37.4 % | 15.85 | +36.6 % | +0.2059 |
| ss | 17.271 | +30.9 % | 17.662 | +29.4 % | +0.3908 |
| ss_cold | 18.345 | +26.6 % | 18.75 | +25.0 % | +0.4053 |
| ff | 19.68 | +21.3 % | 19.854 | +20.6 % | +0.1746 |
| ff_hot | 16.626 | +33.5 % | 16.631 | +33.5 % | +0.0047 |

### phase_margin (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 65.644 | +19.4 % | 65.526 | +19.1 % | -0.1177 |
| ss | 63.581 | +15.6 % | 63.273 | +15.0 % | -0.3082 |
| ss_cold | 62.968 | +14.5 % | 62.648 | +13.9 % | -0.3191 |
| ff | 62.013 | +12.8 % | 62.024 | +12.8 % | +0.0107 |
| ff_hot | 63.615 | +15.7 % | 63.614 | +15.7 % | -0.0011 |

### relock (model.relock_cycles), at most 100 cycles

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ss | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ss_cold | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ff | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ff_hot | 24 | +76.0 % | 25 | +75.0 % | +1 |

### random_jitter (model.rj_ps), at most 5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.4319 | +71.4 % | 1.4237 | +71.5 % | -0.00814 |
| ss | 1.5828 | +68.3 % | 1.563 | +68.7 % | -0.01978 |
| ss_cold | 1.4565 | +70.9 % | 1.4412 | +71.2 % | -0.01527 |
| ff | 1.2403 | +75.2 % | 1.251 | +75.0 % | +0.01062 |
| ff_hot | 1.2842 | +74.3 % | 1.2827 | +74.3 % | -0.00151 |

### power (power.power_mw), at most 12 mW

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.048 | +82.9 % | 2.0701 | +82.7 % | +0.02201 |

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
| tt | 5.012 | +74.9 % | 5.031 | +74.8 % | +0.019 |
| ss | 4.578 | +77.1 % | 4.009 | +80.0 % | -0.569 |
| ff | 8.772 | +56.1 % | 8.837 | +55.8 % | +0.065 |

### det_jitter (loop.djcc_pp_ps), at most 1 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.15019 | +85.0 % | 0.1662 | +83.4 % | +0.01601 |

### pfdcp_gain (pfdcp.gain_err_pct), at most 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.917 | +70.8 % | 3.279 | +67.2 % | +0.362 |
| ss | 2.238 | +77.6 % | 2.552 | +74.5 % | +0.314 |
| ss_cold | 2.711 | +72.9 % | 3.083 | +69.2 % | +0.372 |
| ff | 3.38 | +66.2 % | 3.7 | +63.0 % | +0.32 |
| ff_hot | 3.149 | +68.5 % | 3.457 | +65.4 % | +0.308 |

### c3_band_temp_misses (bandtemp.c3_misses), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

### c3_band_temp_margin (bandtemp.c3_vmargin_mv), at least 0 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 42.86 | 42.86 mV, limit 0 | 51.43 | 51.43 mV, limit 0 | +8.57 |
| ff | 55.28 | 55.28 mV, limit 0 | 54.36 | 54.36 mV, limit 0 | -0.92 |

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
| tt | 51.75 | +26.1 % | 61.5 | +12.1 % | +9.75 |
| ss | 68 | +2.9 % | 81.5 | -16.4 % | +13.5 |
| ss_cold | 58.5 | +16.4 % | 70.5 | -0.7 % | +12 |
| ff | 42 | +40.0 % | 49.25 | +29.6 % | +7.25 |
| ff_hot | 47.75 | +31.8 % | 55.5 | +20.7 % | +7.75 |

### dr2_linear_range (pfdcp.linear_max_ns), at least 1.9 ns

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.96 | +3.2 % | 1.95 | +2.6 % | -0.01 |
| ss | 1.94 | +2.1 % | 1.93 | +1.6 % | -0.01 |
| ss_cold | 1.95 | +2.6 % | 1.94 | +2.1 % | -0.01 |
| ff | 1.96 | +3.2 % | 1.96 | +3.2 % | +0 |
| ff_hot | 1.96 | +3.2 % | 1.95 | +2.6 % | -0.01 |

### dr1_lockwin_two_sided (lockwin.errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ss_cold | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |
| ff_hot | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

## Bench runs at wire = 2

Each run's figures (lines 'name = number' of its command.log) and its wall minutes from file times
(header.spice, written as the run starts, to the last write of command.log); '-' is outside the run.

| bench | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| loop | ok: 9 figures, 11.4 min | ok: 9 figures, 9.8 min | - | ok: 9 figures, 10.7 min | - |
| flow | not rerun: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on |  |  |  |  |
| spe | ok: 6 figures, 9.1 min | ok: 6 figures, 8.7 min | ok: 6 figures, 9.6 min | ok: 6 figures, 9.6 min | ok: 6 figures, 5.4 min |
| model | ok: 18 figures, 2.9 min | ok: 18 figures, 2.9 min | ok: 18 figures, 4.0 min | ok: 18 figures, 2.5 min | ok: 18 figures, 1.9 min |
| ring | ok: 14 figures, 1.4 min | ok: 14 figures, 1.7 min | ok: 14 figures, 1.9 min | ok: 14 figures, 1.4 min | ok: 14 figures, 1.3 min |
| bandtemp | - | ok: 11 figures, 2.1 min | - | ok: 11 figures, 1.9 min | - |
| pfdcp | ok: 8 figures, 4.0 min | ok: 8 figures, 3.6 min | ok: 8 figures, 3.9 min | ok: 8 figures, 4.1 min | ok: 8 figures, 2.2 min |
| spur | ok: 7 figures, 0.7 min | ok: 7 figures, 0.7 min | ok: 7 figures, 0.8 min | ok: 7 figures, 0.9 min | ok: 7 figures, 0.8 min |
| lockwin | ok: 3 figures, 1.1 min | ok: 3 figures, 1.1 min | ok: 3 figures, 1.1 min | ok: 3 figures, 1.1 min | ok: 3 figures, 1.1 min |
| divider | ok: 7 figures, 1.0 min | ok: 7 figures, 1.2 min | ok: 7 figures, 1.3 min | ok: 7 figures, 0.9 min | ok: 7 figures, 1.0 min |
| power | ok: 2 figures, 1.3 min | - | - | - | - |
| logic | not rerun: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on |  |  |  |  |
