Generated file: written by `python3 docs/wire_study.py write --wire1 build/signoff/pll (outside the project) --commit1 ad1e263 --wire2 build/wire-study --out docs/wire-study.md`; do not edit, rerun it. Generator: docs/wire_study.py.

# Wire study: every bench at doubled wire loads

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
| command | `signoff run signoff/pll.toml` (a whole sign-off run) | `signoff sim signoff/pll.toml loop spe model ring bandtemp pfdcp spur lockwin divider power clamp cpdump --at wire=2 -j 8 --out build/wire-study` |
| commit | ad1e263 (given) | ad1e263f555a66926075f2d2b6be68d84d077f03 |
| tree | not read (the commit was given) | 2 tracked files changed against it (docs/notes/149-lockwin-load-singular-op.md, docs/notes/150-pfd-dead-time-real-drivers.md) |
| started | 2026-12-24 06:49:39 UTC (time of the folder's .signoff mark) | 2026-12-24 07:26:59 UTC |
| ended | 2026-12-24 07:22:17 UTC (time of report.json) | 2026-12-24 07:52:45 UTC |
| exit | verdict PASS (report.json) | 1 (a row missed or a run failed: see the record) |
| wall, CPU | not recorded | 25.8 min wall, 195.0 CPU-min (signoff sim and every run it started) |
| scope | every row at its corners | benches loop, spe, model, ring, bandtemp, pfdcp, spur, lockwin, divider, power, clamp, cpdump; each row at its own corners |

## Detector reset paths (bench pfdcp, command.log at each corner)

As benches/pfdcp.py defines them: dead_ps, from the later input edge (phase +-1.9 ns) until the pump
has recovered and the detector accepts a new edge, the worse sign; reset_ps, the overlap at phase 0
(both up and dn currents at 90 % of full or more); linear_max_ns, the largest phase error within 10 %
of the mid-range slope; gain_err_pct, the worst gain error from 20 ps to 1.9 ns, both signs, the worse
of the lowest and highest pump code that the logic picks at the corner (code_lo, code_hi as printed).

| corner | dead_ps w1 | dead_ps w2 | reset_ps w1 | reset_ps w2 | linear_max_ns w1 | linear_max_ns w2 | gain_err_pct w1 | gain_err_pct w2 | codes w1 | codes w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 52.79 | 62.74 | 24 | 27.75 | 1.95 | 1.95 | 0.622 | 0.784 | 5, 6 | 5, 6 |
| ss | 68.97 | 82.97 | 30.75 | 36 | 1.94 | 1.93 | 1.077 | 0.976 | 7, 10 | 7, 9 |
| ss_cold | 60.28 | 72.75 | 24.75 | 28 | 1.95 | 1.94 | 0.767 | 0.904 | 6, 7 | 6, 7 |
| ff | 43.78 | 51.77 | 18.5 | 22.75 | 1.96 | 1.96 | 0.479 | 0.561 | 3, 4 | 3, 4 |
| ff_hot | 48.73 | 56.73 | 23.75 | 27.25 | 1.96 | 1.95 | 0.875 | 0.888 | 4, 6 | 5, 6 |

## Lock window: tau_ld - overlap (bench lockwin; bench model's detector and window stage)

lockwin's tau_ld_margin_min_ps and _max_ps: the leading pulse's width where the window reads out,
less the detector's overlap, the smaller and larger of the two signs. model's tau_ld_ps (its own
lock-window bisection) and overlap_ps (its detector run at the corner's code and vctrl); their
difference is computed here.

| corner | lockwin margin min w1 | w2 | lockwin margin max w1 | w2 | model tau_ld w1 | w2 | model overlap w1 | w2 | model tau_ld - overlap w1 | w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 70.9 | 68.8 | 71.3 | 68.8 | 105.3 | 111.9 | 34.7 | 41.1 | 70.6 | 70.8 |
| ss | 77.8 | 75.5 | 78.4 | 76.2 | 126.2 | 130.9 | 46.5 | 55.7 | 79.7 | 75.2 |
| ss_cold | 76.5 | 74.8 | 77.5 | 76.8 | 114.6 | 122.6 | 39 | 46.9 | 75.6 | 75.7 |
| ff | 64.4 | 63.8 | 65.9 | 64.3 | 88.8 | 93.4 | 27.4 | 31.9 | 61.4 | 61.5 |
| ff_hot | 67.2 | 65.4 | 67.9 | 67.4 | 102.8 | 103.5 | 32.3 | 37.7 | 70.5 | 65.8 |

## Every row: worst over its corners at wire = 1 and wire = 2

| Row | Limit | wire 1: worst | margin | wire 2: worst | margin | move | margin's move | mark |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V (range_low) | at most 4 GHz | 3.5097 at ff_hot | +12.3 % | 3.5085 at ff_hot | +12.3 % | -0.00114 | +0.0 points |  |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V (range_high) | at least 6 GHz | 7.0663 at ss | +17.8 % | 7.0085 at ss | +16.8 % | -0.05774 | -1.0 points |  |
| Least overlap of adjacent bands, in % of the narrower band (band_overlap) | at least 10 % | 30.92 at ss | +209.2 % | 31.14 at ss | +211.4 % | +0.2197 | +2.2 points |  |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest (dr8_div2_speed) | at least 1.15 | 1.5 at tt | +30.4 % | 1.5 at tt | +30.4 % | +0 | +0.0 points |  |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) (static_phase_error) | at most 30 ps | 12.364 at ss_cold | +58.8 % | 15.415 at ss_cold | +48.6 % | +3.051 | -10.2 points |  |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain (ref_spur) | at most -35 dBc | -81.872 at ff_hot | +133.9 % | -80.756 at ff_hot | +130.7 % | +1.116 | -3.2 points |  |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_low) | at least 8 MHz | 9.5062 at ff | +18.8 % | 9.5426 at ff | +19.3 % | +0.0364 | +0.5 points |  |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_high) | at most 25 MHz | 19.93 at ff | +20.3 % | 20.101 at ff | +19.6 % | +0.1711 | -0.7 points |  |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz (phase_margin) | at least 55 deg | 61.875 at ff | +12.5 % | 61.885 at ff | +12.5 % | +0.0102 | +0.0 points |  |
| Reference cycles from wake after a 10 us standby to lock-detect assertion (relock) | at most 100 cycles | 26 at ss_cold | +74.0 % | 26 at tt | +74.0 % | +0 | +0.0 points |  |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise (random_jitter) | at most 5 ps | 1.5807 at ss | +68.4 % | 1.561 at ss | +68.8 % | -0.01973 | +0.4 points |  |
| Power at 6 GHz, analog blocks and loaded buffer (power) | at most 12 mW | 2.185 at tt | +81.8 % | 2.2073 at tt | +81.6 % | +0.02225 | -0.2 points |  |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner (lock_typical) | at least 1 | 1 at tt | pass/fail: met | 1 at tt | pass/fail: met | +0 | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz (lock) | at least 1 | 1 at tt | pass/fail: met | 1 at tt | pass/fail: met | +0 | - |  |
| Model against transistors on the response to a phase step (model_agreement) | at most 20 % | 5.99 at ff | +70.0 % | 6.855 at ff | +65.7 % | +0.865 | -4.3 points |  |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop (det_jitter, stretch) | at most 1 ps | 0.043757 at tt | +95.6 % | 0.15157 at tt | +84.8 % | +0.1078 | -10.8 points |  |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | 0.1244 at tt | 0.1244 ns, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | 0.0241 at tt | 0.0241 ns, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Routing violations of the routed logic (flow_violations) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| On-chip variation derate applied at sign-off timing of the logic (flow_derate) | at least 5 % | 5 at tt | +0.0 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) (pfdcp_gain) | at most 10 % | 1.077 at ss | +89.2 % | 0.976 at ss | +90.2 % | -0.101 | +1.0 points |  |
| Failed checks of the self-checking logic bench, loops closed around the model (logic_failures) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| Cases run by the logic bench, the one where calibration can't succeed among them (logic_cases) | at least 6 | 23 at tt | +283.3 % | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| Outputs unknown after reset, in Icarus (logic_reset_x) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other (c3_band_temp_misses) | at most 0 | 0 at ss | count 0, limit 0 | 0 at ss | count 0, limit 0 | +0 | count +0 |  |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) (c3_band_temp_margin) | at least 0 mV | 42.86 at ss | 42.86 mV, limit 0 | 51.43 at ss | 51.43 mV, limit 0 | +8.57 | count +8.57 |  |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring (dr5_div_modulus) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-3: least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz, typical corner (dr3_phase_margin_tt) | at least 55 deg | 64.979 at tt | +18.1 % | 64.828 at tt | +17.9 % | -0.1515 | -0.3 points |  |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring, typical corner (dr5_div_modulus_tt) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-6: first fdiv rise not exactly N ring cycles after reset release (dr6_div_first_edge) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| DR-1 model case: the relock loop woken 5 % fast counts no cycle beyond the lock window toward lock (dr1_fast_start) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| L-3: the DR-1 case runs until lock rises, after at least the 16 in-window cycles that the lock detector counts (l3_dr1_tried) | at least 16 | 18 at ff | +12.5 % | 18 at ff | +12.5 % | +0 | +0.0 points |  |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered (dr2_dead_time) | at most 70 ps | 68.97 at ss | +1.5 % | 82.97 at ss | -18.5 % | +14 | -20.0 points | **MARKED: fails** |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs (dr2_linear_range) | at least 1.9 ns | 1.94 at ss | +2.1 % | 1.93 at ss | +1.6 % | -0.01 | -0.5 points | **MARKED: margin under 10 %** |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs (dr1_lockwin_two_sided) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| Endpoints of the routed logic that no timing check reaches, worse library corner (standby's first synchroniser flop, its input a false path) (flow_untimed) | at most 1 | 1 at tt | +0.0 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Slew and load limits broken in the routed logic, worse library corner (flow_drv) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| L-9: clkout's duty cycle at 6 GHz into 20 fF, the plan's pll_obuf budget of 45-55 % (architecture.md) (l9_clkout_duty) | at least 45, at most 55 % | 49.255 at ff | +9.5 % | 51.483 at ss | +6.4 % | +2.229 | -3.1 points | **MARKED: margin under 10 %** |
| L-9: clkout's slowest 20-80 % rise at 6 GHz into 20 fF, the plan's pll_obuf budget of 25 ps (architecture.md) (l9_clkout_rise) | at most 25 ps | 20.795 at ss | +16.8 % | 21.691 at ss | +13.2 % | +0.8963 | -3.6 points |  |
| L-9: clkout's slowest 20-80 % fall at 6 GHz into 20 fF, the plan's pll_obuf budget of 25 ps (architecture.md) (l9_clkout_fall) | at most 25 ps | 18.445 at ss | +26.2 % | 19.236 at ss | +23.1 % | +0.7908 | -3.2 points |  |
| L-1: vctrl's distance from its final value when the band search's clamp wait (rtl/pll_bandsearch.sv CLAMP_WAIT) ends, after the widest clamp step, vlo to vhi (l1_clamp_settle) | at most 0.5 mV | 0.2086 at ss | +58.3 % | 0.2087 at ss | +58.3 % | +0.0001 | -0.0 points |  |
| L-1: the clamp wait over vctrl's slow time constant (C1 through R, the bias ladder and the clamp switch), from the error's fall from 10 % to 1 % of the step (l1_clamp_wait_tau) | at least 5 | 5.78 at ss | +15.6 % | 5.78 at ss | +15.6 % | +0 | +0.0 points |  |
| L-2: net charge of the first in-phase cycle after 10 cycles at +-600 ps, off the steady in-phase charge, over the leg current (phase error, ps); worst of vctrl 0.25/0.45 V, codes 10/15, both signs; 1.5 ps is 5 % of the static phase error's limit (l2_dump_recovery) | at most 1.5 ps | 0.7011 at ss | +53.3 % | 0.7596 at ss | +49.4 % | +0.0585 | -3.9 points |  |
| L-2: largest distance of the dump node (vbuf) beyond 0.25-0.45 V in the same runs; 20 mV past either end costs a code-15 leg at most 2 % of its current at that end (DC, ss and ff_hot), so a dumped leg stays in saturation (l2_dump_headroom) | at most 20 mV | 13.4 at ff_hot | +33.0 % | 13.4 at ff_hot | +33.0 % | +0 | +0.0 points |  |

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
| tt | 44.126 | +341.3 % | 45.24 | +352.4 % | +1.114 |
| ss | 30.92 | +209.2 % | 31.14 | +211.4 % | +0.2197 |
| ss_cold | 35.133 | +251.3 % | 36.49 | +264.9 % | +1.357 |
| ff | 59.654 | +496.5 % | 60.519 | +505.2 % | +0.8651 |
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
| tt | 9.323 | +68.9 % | 11.078 | +63.1 % | +1.755 |
| ss | 9.629 | +67.9 % | 10.567 | +64.8 % | +0.938 |
| ss_cold | 12.364 | +58.8 % | 15.415 | +48.6 % | +3.051 |
| ff | 10.918 | +63.6 % | 12.331 | +58.9 % | +1.413 |
| ff_hot | 7.356 | +75.5 % | 8.094 | +73.0 % | +0.738 |

### ref_spur (spur.spur_dbc), at most -35 dBc

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | -86.5 | +147.1 % | -84.816 | +142.3 % | +1.684 |
| ss | -84.566 | +141.6 % | -82.69 | +136.3 % | +1.876 |
| ss_cold | -85.681 | +144.8 % | -83.064 | +137.3 % | +2.617 |
| ff | -82.567 | +135.9 % | -83.47 | +138.5 % | -0.903 |
| ff_hot | -81.872 | +133.9 % | -80.756 | +130.7 % | +1.116 |

### bandwidth_low (model.bw_min_mhz), at least 8 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 10.81 | +35.1 % | 10.902 | +36.3 % | +0.092 |
| ss | 9.932 | +24.1 % | 10.391 | +29.9 % | +0.4586 |
| ss_cold | 14.46 | +80.7 % | 14.693 | +83.7 % | +0.2333 |
| ff | 9.5062 | +18.8 % | 9.5426 | +19.3 % | +0.0364 |
| ff_hot | 9.5715 | +19.6 % | 11.351 | +41.9 % | +1.779 |

### bandwidth_high (model.bw_max_mhz), at most 25 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 17.714 | +29.1 % | 17.967 | +28.1 % | +0.2535 |
| ss | 19.25 | +23.0 % | 17.725 | +29.1 % | -1.524 |
| ss_cold | 18.344 | +26.6 % | 18.749 | +25.0 % | +0.4046 |
| ff | 19.93 | +20.3 % | 20.101 | +19.6 % | +0.1711 |
| ff_hot | 19.824 | +20.7 % | 19.832 | +20.7 % | +0.0081 |

### phase_margin (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 64.979 | +18.1 % | 64.828 | +17.9 % | -0.1515 |
| ss | 62.386 | +13.4 % | 63.238 | +15.0 % | +0.8522 |
| ss_cold | 62.971 | +14.5 % | 62.653 | +13.9 % | -0.3182 |
| ff | 61.875 | +12.5 % | 61.885 | +12.5 % | +0.0102 |
| ff_hot | 61.933 | +12.6 % | 63.509 | +15.5 % | +1.577 |

### relock (model.relock_cycles), at most 100 cycles

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ss | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ss_cold | 26 | +74.0 % | 26 | +74.0 % | +0 |
| ff | 25 | +75.0 % | 26 | +74.0 % | +1 |
| ff_hot | 24 | +76.0 % | 26 | +74.0 % | +2 |

### random_jitter (model.rj_ps), at most 5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.4318 | +71.4 % | 1.4237 | +71.5 % | -0.00814 |
| ss | 1.5807 | +68.4 % | 1.561 | +68.8 % | -0.01973 |
| ss_cold | 1.4565 | +70.9 % | 1.4412 | +71.2 % | -0.01527 |
| ff | 1.2403 | +75.2 % | 1.251 | +75.0 % | +0.01067 |
| ff_hot | 1.2825 | +74.4 % | 1.281 | +74.4 % | -0.0015 |

### power (power.power_mw), at most 12 mW

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.185 | +81.8 % | 2.2073 | +81.6 % | +0.02225 |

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
| tt | 3.806 | +81.0 % | 4.014 | +79.9 % | +0.208 |
| ss | 4.287 | +78.6 % | 4.313 | +78.4 % | +0.026 |
| ff | 5.99 | +70.0 % | 6.855 | +65.7 % | +0.865 |

### det_jitter (loop.djcc_pp_ps), at most 1 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.043757 | +95.6 % | 0.15157 | +84.8 % | +0.1078 |

### pfdcp_gain (pfdcp.gain_err_pct), at most 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.622 | +93.8 % | 0.784 | +92.2 % | +0.162 |
| ss | 1.077 | +89.2 % | 0.976 | +90.2 % | -0.101 |
| ss_cold | 0.767 | +92.3 % | 0.904 | +91.0 % | +0.137 |
| ff | 0.479 | +95.2 % | 0.561 | +94.4 % | +0.082 |
| ff_hot | 0.875 | +91.2 % | 0.888 | +91.1 % | +0.013 |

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

### dr3_phase_margin_tt (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 64.979 | +18.1 % | 64.828 | +17.9 % | -0.1515 |

### dr5_div_modulus_tt (divider.div_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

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

### l3_dr1_tried (model.dr1_in_window_cycles), at least 16

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 19 | +18.8 % | 19 | +18.8 % | +0 |
| ss | 19 | +18.8 % | 20 | +25.0 % | +1 |
| ss_cold | 20 | +25.0 % | 20 | +25.0 % | +0 |
| ff | 18 | +12.5 % | 18 | +12.5 % | +0 |
| ff_hot | 19 | +18.8 % | 18 | +12.5 % | -1 |

### dr2_dead_time (pfdcp.dead_ps), at most 70 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 52.79 | +24.6 % | 62.74 | +10.4 % | +9.95 |
| ss | 68.97 | +1.5 % | 82.97 | -18.5 % | +14 |
| ss_cold | 60.28 | +13.9 % | 72.75 | -3.9 % | +12.47 |
| ff | 43.78 | +37.5 % | 51.77 | +26.0 % | +7.99 |
| ff_hot | 48.73 | +30.4 % | 56.73 | +19.0 % | +8 |

### dr2_linear_range (pfdcp.linear_max_ns), at least 1.9 ns

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.95 | +2.6 % | 1.95 | +2.6 % | +0 |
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

### l9_clkout_duty (ring.clkout_duty_pct), at least 45, at most 55 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 49.48 | +10.0 % | 50.304 | +8.5 % | +0.8233 |
| ss | 50.26 | +8.6 % | 51.483 | +6.4 % | +1.224 |
| ss_cold | 50.071 | +9.0 % | 51.19 | +6.9 % | +1.119 |
| ff | 49.255 | +9.5 % | 49.814 | +10.7 % | +0.5594 |
| ff_hot | 49.698 | +10.4 % | 50.344 | +8.5 % | +0.6466 |

### l9_clkout_rise (ring.clkout_rise_ps), at most 25 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 13.491 | +46.0 % | 14.068 | +43.7 % | +0.5766 |
| ss | 20.795 | +16.8 % | 21.691 | +13.2 % | +0.8963 |
| ss_cold | 16.509 | +34.0 % | 17.215 | +31.1 % | +0.706 |
| ff | 9.0045 | +64.0 % | 9.3794 | +62.5 % | +0.3749 |
| ff_hot | 11.254 | +55.0 % | 11.729 | +53.1 % | +0.4758 |

### l9_clkout_fall (ring.clkout_fall_ps), at most 25 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 12.729 | +49.1 % | 13.268 | +46.9 % | +0.5393 |
| ss | 18.445 | +26.2 % | 19.236 | +23.1 % | +0.7908 |
| ss_cold | 15.757 | +37.0 % | 16.425 | +34.3 % | +0.6685 |
| ff | 8.9966 | +64.0 % | 9.3719 | +62.5 % | +0.3753 |
| ff_hot | 10.752 | +57.0 % | 11.205 | +55.2 % | +0.453 |

### l1_clamp_settle (clamp.l1_clamp_settle_mv), at most 0.5 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.01955 | +96.1 % | 0.01985 | +96.0 % | +0.0003 |
| ss | 0.2086 | +58.3 % | 0.2087 | +58.3 % | +0.0001 |
| ss_cold | 0.1914 | +61.7 % | 0.1919 | +61.6 % | +0.0005 |
| ff | 0.0002064 | +100.0 % | 0.0003441 | +99.9 % | +0.0001377 |
| ff_hot | 0.0004685 | +99.9 % | 0.0006811 | +99.9 % | +0.0002126 |

### l1_clamp_wait_tau (clamp.l1_clamp_wait_tau), at least 5

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 8.164 | +63.3 % | 8.157 | +63.1 % | -0.007 |
| ss | 5.78 | +15.6 % | 5.78 | +15.6 % | +0 |
| ss_cold | 5.853 | +17.1 % | 5.851 | +17.0 % | -0.002 |
| ff | 12.188 | +143.8 % | 12.206 | +144.1 % | +0.018 |
| ff_hot | 12.019 | +140.4 % | 12.019 | +140.4 % | +0 |

### l2_dump_recovery (cpdump.recover_ps), at most 1.5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 0.7011 | +53.3 % | 0.7596 | +49.4 % | +0.0585 |
| ff_hot | 0.5299 | +64.7 % | 0.5457 | +63.6 % | +0.0158 |

### l2_dump_headroom (cpdump.dump_out_mv), at most 20 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 6.09 | +69.5 % | 6.1 | +69.5 % | +0.01 |
| ff_hot | 13.4 | +33.0 % | 13.4 | +33.0 % | +0 |

## Bench runs at wire = 2

Each run's figures (lines 'name = number' of its command.log) and its wall minutes from file times
(header.spice, written as the run starts, to the last write of command.log); '-' is outside the run.

| bench | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| loop | ok: 9 figures, 10.5 min | ok: 9 figures, 10.1 min | - | ok: 9 figures, 11.1 min | - |
| flow | not rerun: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on |  |  |  |  |
| spe | ok: 6 figures, 10.5 min | ok: 6 figures, 10.0 min | ok: 6 figures, 11.8 min | ok: 6 figures, 12.2 min | ok: 6 figures, 10.6 min |
| model | ok: 19 figures, 4.0 min | ok: 19 figures, 4.2 min | ok: 19 figures, 4.8 min | ok: 19 figures, 6.7 min | ok: 19 figures, 4.0 min |
| ring | ok: 19 figures, 1.9 min | ok: 19 figures, 2.3 min | ok: 19 figures, 2.6 min | ok: 19 figures, 1.9 min | ok: 19 figures, 1.7 min |
| bandtemp | - | ok: 11 figures, 2.3 min | - | ok: 11 figures, 2.0 min | - |
| pfdcp | ok: 8 figures, 8.3 min | ok: 8 figures, 6.9 min | ok: 8 figures, 12.5 min | ok: 8 figures, 8.4 min | ok: 8 figures, 6.5 min |
| spur | ok: 7 figures, 0.8 min | ok: 7 figures, 0.8 min | ok: 7 figures, 0.8 min | ok: 7 figures, 0.8 min | ok: 7 figures, 0.9 min |
| lockwin | ok: 3 figures, 2.1 min | ok: 3 figures, 2.1 min | ok: 3 figures, 2.1 min | ok: 3 figures, 2.1 min | ok: 3 figures, 2.1 min |
| divider | ok: 7 figures, 1.3 min | ok: 7 figures, 1.5 min | ok: 7 figures, 1.5 min | ok: 7 figures, 1.1 min | ok: 7 figures, 1.0 min |
| power | ok: 2 figures, 1.6 min | - | - | - | - |
| logic | not rerun: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on |  |  |  |  |
| clamp | ok: 9 figures, 0.1 min | ok: 9 figures, 0.1 min | ok: 9 figures, 0.1 min | ok: 9 figures, 0.1 min | ok: 9 figures, 0.1 min |
| cpdump | - | ok: 69 figures, 2.8 min | - | - | ok: 69 figures, 2.9 min |
