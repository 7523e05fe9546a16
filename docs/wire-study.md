Generated file: written by `python3 docs/wire_study.py run -j 8 --benches ring,model --wire1 build/signoff/pll --commit1 e019d28 --out build/wire-study --record docs/wire-study.md`; do not edit, rerun it. Generator: docs/wire_study.py.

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
| folder | `build/signoff/pll` | `build/wire-study` |
| command | `signoff run signoff/pll.toml` (a whole sign-off run) | `signoff sim signoff/pll.toml ring model --at wire=2 -j 8 --out build/wire-study` |
| commit | e019d28 (given) | e019d28253ca8d97651b35a16d95181c3140ee37 |
| tree | not read (the commit was given) | no uncommitted change to tracked files |
| started | 2026-12-25 01:54:00 UTC (time of the folder's .signoff mark) | 2026-12-25 02:34:48 UTC |
| ended | 2026-12-25 02:31:58 UTC (time of report.json) | 2026-12-25 02:50:05 UTC |
| exit | verdict PASS (report.json) | 0 (every row met) |
| wall, CPU | not recorded | 15.3 min wall, 74.4 CPU-min (signoff sim and every run it started) |
| scope | every row at its corners | benches ring, model; each row at its own corners |

## Detector reset paths (bench pfdcp, command.log at each corner)

As benches/pfdcp.py defines them: dead_ps, from the later input edge (phase +-1.9 ns) until the pump
has recovered and the detector accepts a new edge, the worse sign; reset_ps, the overlap at phase 0
(both up and dn currents at 90 % of full or more); linear_max_ns, the largest phase error within 10 %
of the mid-range slope; gain_err_pct, the worst gain error from 20 ps to 1.9 ns, both signs, the worse
of the lowest and highest pump code that the logic picks at the corner (code_lo, code_hi as printed).

| corner | dead_ps w1 | dead_ps w2 | reset_ps w1 | reset_ps w2 | linear_max_ns w1 | linear_max_ns w2 | gain_err_pct w1 | gain_err_pct w2 | codes w1 | codes w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 53.79 | not in this run | 24.25 | not in this run | 1.95 | not in this run | 0.498 | not in this run | 4, 5 | not in this run |
| ss | 69.72 | not in this run | 31 | not in this run | 1.94 | not in this run | 1.189 | not in this run | 5, 6 | not in this run |
| ss_cold | 62.28 | not in this run | 24.75 | not in this run | 1.95 | not in this run | 0.632 | not in this run | 4, 5 | not in this run |
| ff | 43.78 | not in this run | 18.25 | not in this run | 1.96 | not in this run | 0.506 | not in this run | 3, 4 | not in this run |
| ff_hot | 48.73 | not in this run | 23.75 | not in this run | 1.96 | not in this run | 0.73 | not in this run | 4, 5 | not in this run |

## Lock window: tau_ld - overlap (bench lockwin; bench model's detector and window stage)

lockwin's tau_ld_margin_min_ps and _max_ps: the leading pulse's width where the window reads out,
less the detector's overlap, the smaller and larger of the two signs. model's tau_ld_ps (its own
lock-window bisection) and overlap_ps (its detector run at the corner's code and vctrl); their
difference is computed here.

| corner | lockwin margin min w1 | w2 | lockwin margin max w1 | w2 | model tau_ld w1 | w2 | model overlap w1 | w2 | model tau_ld - overlap w1 | w2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 71 | not in this run | 71.2 | not in this run | 105.3 | 111.9 | 34 | 40.3 | 71.3 | 71.6 |
| ss | 77.9 | not in this run | 78.4 | not in this run | 126.2 | 130.9 | 45.8 | 55.2 | 80.4 | 75.7 |
| ss_cold | 76.8 | not in this run | 77.2 | not in this run | 114.6 | 122.7 | 38.1 | 45.6 | 76.5 | 77.1 |
| ff | 64.3 | not in this run | 66 | not in this run | 88.8 | 93.4 | 26.8 | 31.3 | 62 | 62.1 |
| ff_hot | 67.3 | not in this run | 67.8 | not in this run | 102.8 | 108.2 | 32.1 | 37.5 | 70.7 | 70.7 |

## Every row: worst over its corners at wire = 1 and wire = 2

| Row | Limit | wire 1: worst | margin | wire 2: worst | margin | move | margin's move | mark |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency covered by the bands, Vctrl 0.25-0.45 V (range_low) | at most 4 GHz | 3.5875 at ff | +10.3 % | 3.5863 at ff | +10.3 % | -0.00125 | +0.0 points |  |
| Highest frequency covered by the bands, Vctrl 0.25-0.45 V (range_high) | at least 6 GHz | 7.0299 at ss | +17.2 % | 6.9723 at ss | +16.2 % | -0.05762 | -1.0 points |  |
| Least overlap of adjacent bands, in % of the narrower band (band_overlap) | at least 10 % | 49.099 at ss | +391.0 % | 50.045 at ss | +400.5 % | +0.9463 | +9.5 points |  |
| DR-8: highest input frequency that the divide-by-two divides, over the ring's fastest (dr8_div2_speed) | at least 1.15 | 1.5 at tt | +30.4 % | not in this run (benches ring, model) | - | - | - |  |
| Static phase error across the control window, with mismatch (mc_seeds fixed seeds) (static_phase_error) | at most 30 ps | 12.935 at ss_cold | +56.9 % | not in this run (benches ring, model) | - | - | - |  |
| Reference spur at 6 GHz, detector-pump-filter with the ring's benched gain (ref_spur) | at most -35 dBc | -81.308 at ff_hot | +132.3 % | not in this run (benches ring, model) | - | - | - |  |
| Least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_low) | at least 8 MHz | 10.127 at tt | +26.6 % | 10.223 at ff | +27.8 % | +0.0965 | +1.2 points |  |
| Greatest loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz (bandwidth_high) | at most 25 MHz | 20.422 at tt | +18.3 % | 20.522 at tt | +17.9 % | +0.0995 | -0.4 points |  |
| Least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz (phase_margin) | at least 55 deg | 62.621 at ff | +13.9 % | 62.617 at ff | +13.8 % | -0.0038 | -0.0 points |  |
| Reference cycles from wake after a 10 us standby to lock-detect assertion (relock) | at most 100 cycles | 59 at ff | +41.0 % | 59 at ff | +41.0 % | +0 | +0.0 points |  |
| Random jitter at 6 GHz, rms, 10 kHz to 250 MHz, from impulse sensitivity and .noise (random_jitter) | at most 5 ps | 2.141 at ss | +57.2 % | 2.09 at ss | +58.2 % | -0.05095 | +1.0 points |  |
| Power at 6 GHz, analog blocks and loaded buffer (power) | at most 12 mW | 2.2459 at tt | +81.3 % | not in this run (benches ring, model) | - | - | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz, typical corner (lock_typical) | at least 1 | 1 at tt | pass/fail: met | not in this run (benches ring, model) | - | - | - |  |
| Closed transistor loop reaches and holds lock at 6 GHz (lock) | at least 1 | 1 at tt | pass/fail: met | not in this run (benches ring, model) | - | - | - |  |
| Model against transistors on the response to a phase step (model_agreement) | at most 20 % | 9.816 at ff | +50.9 % | not in this run (benches ring, model) | - | - | - |  |
| Cycle-to-cycle deterministic jitter, peak-to-peak, noiseless transistor loop (det_jitter, stretch) | at most 1 ps | 0.3928 at tt | +60.7 % | not in this run (benches ring, model) | - | - | - |  |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | 0.0301 at tt | 0.0301 ns, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | 0.0216 at tt | 0.0216 ns, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Routing violations of the routed logic (flow_violations) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| On-chip variation derate applied at sign-off timing of the logic (flow_derate) | at least 5 % | 5 at tt | +0.0 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Detector-pump gain from 20 ps to 1.9 ns, both signs, against the mid-range slope (the specification names the slow corner; every corner is held) (pfdcp_gain) | at most 10 % | 1.189 at ss | +88.1 % | not in this run (benches ring, model) | - | - | - |  |
| Failed checks of the self-checking logic bench, loops closed around the model (logic_failures) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| Cases run by the logic bench, the one where calibration can't succeed among them (logic_cases) | at least 6 | 31 at tt | +416.7 % | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| Outputs unknown after reset, in Icarus (logic_reset_x) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on) | - | - | - |  |
| X-2: least loop bandwidth over every band that can lock 4.0, 5.0 or 6.0 GHz, ss_cold with R -20 %, C -15 % (x2_bandwidth_crossing) | at least 8 MHz | 11.892 at ss_cold | +48.7 % | 12.048 at ss_cold | +50.6 % | +0.1556 | +1.9 points |  |
| X-1: targets 4.0, 5.0, 6.0 GHz for which the logic's search picks no band, ss with R -20 %, C -15 % (x1_ring_crossing_targets) | at most 0 | 0 at ss | count 0, limit 0 | 0 at ss | count 0, limit 0 | +0 | count +0 |  |
| X-1: least overlap of adjacent bands over 0.25-0.45 V, ss with R -20 %, C -15 % (x1_ring_crossing_overlap) | at least 10 % | 54.906 at ss | +449.1 % | 55.93 at ss | +459.3 % | +1.024 | +10.2 points |  |
| L-2: net charge of the first in-phase cycle after 10 cycles at +-600 ps, off the steady in-phase charge, over the leg current (phase error, ps); worst of vctrl 0.25/0.45 V, codes 10/15, both signs; 1.5 ps is 5 % of the static phase error's limit (l2_dump_recovery) | at most 1.5 ps | 0.7011 at ss | +53.3 % | not in this run (benches ring, model) | - | - | - |  |
| L-2: largest distance of the dump node (vbuf) beyond 0.25-0.45 V in the same runs; 20 mV past either end costs a code-15 leg at most 2 % of its current at that end (DC, ss and ff_hot), so a dumped leg stays in saturation (l2_dump_headroom) | at most 20 mV | 13.54 at ff_hot | +32.3 % | not in this run (benches ring, model) | - | - | - |  |
| M-4: the pump's supply power in standby (legs and large buffer tail off, references and standby tail on), against the plan's 0.1 mW for the whole pump (m4_pump_standby) | at most 0.1 mW | 0.058937 at ff_hot | +41.1 % | not in this run (benches ring, model) | - | - | - |  |
| C-3: targets 4, 5, 6 GHz x both directions whose band and code, picked at one temperature end, need vctrl outside 0.25-0.45 V (or cannot reach) at the other (c3_band_temp_misses) | at most 0 | 0 at ss | count 0, limit 0 | not in this run (benches ring, model) | - | - | - |  |
| C-3: least distance of the vctrl that a band picked at one temperature end needs at the other from the nearer edge of 0.25-0.45 V (negative outside) (c3_band_temp_margin) | at least 0 mV | 15.98 at ff | 15.98 mV, limit 0 | not in this run (benches ring, model) | - | - | - |  |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring (dr5_div_modulus) | at most 0 | 0 at tt | count 0, limit 0 | not in this run (benches ring, model) | - | - | - |  |
| DR-3: least phase margin over every band that can lock 4.0, 5.0 or 6.0 GHz, typical corner (dr3_phase_margin_tt) | at least 55 deg | 63.931 at tt | +16.2 % | 63.825 at tt | +16.0 % | -0.1061 | -0.2 points |  |
| DR-5: wrong moduli of 8, 10, 12 over three reference periods, slowest to fastest ring, typical corner (dr5_div_modulus_tt) | at most 0 | 0 at tt | count 0, limit 0 | not in this run (benches ring, model) | - | - | - |  |
| DR-6: first fdiv rise not exactly N ring cycles after reset release (dr6_div_first_edge) | at most 0 | 0 at tt | count 0, limit 0 | not in this run (benches ring, model) | - | - | - |  |
| DR-1 model case: the relock loop woken 5 % fast counts no cycle beyond the lock window toward lock (dr1_fast_start) | at most 0 | 0 at tt | count 0, limit 0 | 0 at tt | count 0, limit 0 | +0 | count +0 |  |
| L-3: the DR-1 case runs until lock rises, after at least the 16 in-window cycles that the lock detector counts (l3_dr1_tried) | at least 16 | 18 at tt | +12.5 % | 18 at ss | +12.5 % | +0 | +0.0 points |  |
| DR-2: one dead time, later input edge to a new edge accepted and the pump recovered (dr2_dead_time) | at most 70 ps | 69.72 at ss | +0.4 % | not in this run (benches ring, model) | - | - | - |  |
| DR-2: largest phase error still within 10 % of the mid-range slope, periodic inputs (dr2_linear_range) | at least 1.9 ns | 1.94 at ss | +2.1 % | not in this run (benches ring, model) | - | - | - |  |
| DR-1: lock window reads in, in, out, out, out at 20, 50, 200, 1000, 1900 ps, both signs (dr1_lockwin_two_sided) | at most 0 | 0 at tt | count 0, limit 0 | not in this run (benches ring, model) | - | - | - |  |
| Endpoints of the routed logic that no timing check reaches, worse library corner (standby's first synchroniser flop, its input a false path) (flow_untimed) | at most 1 | 1 at tt | +0.0 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| Slew and load limits broken in the routed logic, worse library corner (flow_drv) | at most 0 | 0 at tt | count 0, limit 0 | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| M-5: ring_en from the reference's rise at pll_ctrl's clock pin to the port, later library corner, 5 % derate; each ps adds to the wake offset (m5_ring_en_delay) | at most 320 ps | 289.9 at tt | +9.4 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| M-5: pump_en from the reference's fall at pll_ctrl's clock pin to the port, later library corner, 5 % derate; the detector leaves reset at least 500 ps before the first compare (m5_pump_en_delay) | at most 500 ps | 348 at tt | +30.4 % | not rerun (no_corners: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on) | - | - | - |  |
| S-2: clkout's shortest high time at vdd/2 over every pulse of bench obuf's run (en switched on and off at 16 ring phases each, a steady stretch before), 40 % of the 6 GHz period (s2_obuf_min_high) | at least 66.67 ps | 83.123 at ss | +24.7 % | not in this run (benches ring, model) | - | - | - |  |
| S-2: clkout's shortest low time at vdd/2 between two pulses over bench obuf's run, 40 % of the 6 GHz period (s2_obuf_min_low) | at least 66.67 ps | 82.398 at ff | +23.6 % | not in this run (benches ring, model) | - | - | - |  |
| L-9: clkout's duty cycle at 6 GHz into 20 fF over a steady stretch of bench obuf, the plan's pll_obuf budget of 45-55 % (architecture.md) (l9_clkout_duty) | at least 45, at most 55 % | 50.524 at ff | +8.1 % | not in this run (benches ring, model) | - | - | - |  |
| L-9: clkout's slowest 20-80 % rise at 6 GHz into 20 fF over a steady stretch of bench obuf, the plan's pll_obuf budget of 25 ps (architecture.md) (l9_clkout_rise) | at most 25 ps | 20.448 at ss | +18.2 % | not in this run (benches ring, model) | - | - | - |  |
| L-9: clkout's slowest 20-80 % fall at 6 GHz into 20 fF over a steady stretch of bench obuf, the plan's pll_obuf budget of 25 ps (architecture.md) (l9_clkout_fall) | at most 25 ps | 18.151 at ss | +27.4 % | not in this run (benches ring, model) | - | - | - |  |
| L-1: vctrl's distance from its final value when the band search's clamp wait (rtl/pll_bandsearch.sv CLAMP_WAIT) ends, after the widest clamp step, vlo to vhi (l1_clamp_settle) | at most 0.5 mV | 0.2086 at ss | +58.3 % | not in this run (benches ring, model) | - | - | - |  |
| L-1: the clamp wait over vctrl's slow time constant (C1 through R, the bias ladder and the clamp switch), from the error's fall from 10 % to 1 % of the step (l1_clamp_wait_tau) | at least 5 | 5.78 at ss | +15.6 % | not in this run (benches ring, model) | - | - | - |  |

## Each analog row at each of its corners

### range_low (ring.f_low_ghz), at most 4 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.2977 | +42.6 % | 2.2969 | +42.6 % | -0.00075 |
| ss | 1.5544 | +61.1 % | 1.5539 | +61.2 % | -0.00049 |
| ss_cold | 1.4463 | +63.8 % | 1.4458 | +63.9 % | -0.00045 |
| ff | 3.5875 | +10.3 % | 3.5863 | +10.3 % | -0.00125 |
| ff_hot | 3.4418 | +14.0 % | 3.4407 | +14.0 % | -0.0011 |

### range_high (ring.f_high_ghz), at least 6 GHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 9.1145 | +51.9 % | 9.047 | +50.8 % | -0.06757 |
| ss | 7.0299 | +17.2 % | 6.9723 | +16.2 % | -0.05762 |
| ss_cold | 7.3644 | +22.7 % | 7.3014 | +21.7 % | -0.06307 |
| ff | 11.75 | +95.8 % | 11.675 | +94.6 % | -0.0749 |
| ff_hot | 10.53 | +75.5 % | 10.466 | +74.4 % | -0.0636 |

### band_overlap (ring.overlap_min_pct), at least 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 52.83 | +428.3 % | 53.775 | +437.7 % | +0.9443 |
| ss | 49.099 | +391.0 % | 50.045 | +400.5 % | +0.9463 |
| ss_cold | 49.419 | +394.2 % | 50.348 | +403.5 % | +0.9286 |
| ff | 61.508 | +515.1 % | 62.325 | +523.2 % | +0.817 |
| ff_hot | 61.749 | +517.5 % | 62.547 | +525.5 % | +0.7977 |

### dr8_div2_speed (divider.div2_speed_ratio), at least 1.15

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.5 | +30.4 % | not in this run | - | - |
| ss | 1.5 | +30.4 % | not in this run | - | - |
| ss_cold | 1.5 | +30.4 % | not in this run | - | - |
| ff | 1.5 | +30.4 % | not in this run | - | - |
| ff_hot | 1.5 | +30.4 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### static_phase_error (spe.spe_max_ps), at most 30 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 9.02 | +69.9 % | not in this run | - | - |
| ss | 10.689 | +64.4 % | not in this run | - | - |
| ss_cold | 12.935 | +56.9 % | not in this run | - | - |
| ff | 10.945 | +63.5 % | not in this run | - | - |
| ff_hot | 6.971 | +76.8 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### ref_spur (spur.spur_dbc), at most -35 dBc

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | -83.562 | +138.7 % | not in this run | - | - |
| ss | -88.778 | +153.7 % | not in this run | - | - |
| ss_cold | -88.916 | +154.0 % | not in this run | - | - |
| ff | -83.587 | +138.8 % | not in this run | - | - |
| ff_hot | -81.308 | +132.3 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### bandwidth_low (model.bw_min_mhz), at least 8 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 10.127 | +26.6 % | 10.329 | +29.1 % | +0.202 |
| ss | 11.675 | +45.9 % | 12.172 | +52.1 % | +0.4963 |
| ss_cold | 10.239 | +28.0 % | 12.962 | +62.0 % | +2.723 |
| ff | 10.19 | +27.4 % | 10.223 | +27.8 % | +0.0335 |
| ff_hot | 11.95 | +49.4 % | 11.998 | +50.0 % | +0.048 |

### bandwidth_high (model.bw_max_mhz), at most 25 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 20.422 | +18.3 % | 20.522 | +17.9 % | +0.0995 |
| ss | 16.611 | +33.6 % | 16.782 | +32.9 % | +0.1709 |
| ss_cold | 17.634 | +29.5 % | 17.824 | +28.7 % | +0.1896 |
| ff | 19.57 | +21.7 % | 19.622 | +21.5 % | +0.0524 |
| ff_hot | 18.354 | +26.6 % | 18.377 | +26.5 % | +0.0228 |

### phase_margin (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 63.931 | +16.2 % | 63.825 | +16.0 % | -0.1061 |
| ss | 63.958 | +16.3 % | 63.784 | +16.0 % | -0.1735 |
| ss_cold | 63.385 | +15.2 % | 63.199 | +14.9 % | -0.186 |
| ff | 62.621 | +13.9 % | 62.617 | +13.8 % | -0.0038 |
| ff_hot | 63.907 | +16.2 % | 63.889 | +16.2 % | -0.0186 |

### relock (model.relock_cycles), at most 100 cycles

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 29 | +71.0 % | 29 | +71.0 % | +0 |
| ss | 33 | +67.0 % | 33 | +67.0 % | +0 |
| ss_cold | 32 | +68.0 % | 32 | +68.0 % | +0 |
| ff | 59 | +41.0 % | 59 | +41.0 % | +0 |
| ff_hot | 55 | +45.0 % | 56 | +44.0 % | +1 |

### random_jitter (model.rj_ps), at most 5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.6039 | +67.9 % | 1.5951 | +68.1 % | -0.00888 |
| ss | 2.141 | +57.2 % | 2.09 | +58.2 % | -0.05095 |
| ss_cold | 2.0803 | +58.4 % | 2.0231 | +59.5 % | -0.05719 |
| ff | 1.2426 | +75.1 % | 1.2375 | +75.2 % | -0.00508 |
| ff_hot | 1.4506 | +71.0 % | 1.4488 | +71.0 % | -0.0018 |

### power (power.power_mw), at most 12 mW

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 2.2459 | +81.3 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### lock_typical (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### lock (loop.locked), at least 1

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1 | pass/fail: met | not in this run | - | - |
| ss | 1 | pass/fail: met | not in this run | - | - |
| ff | 1 | pass/fail: met | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### model_agreement (loop.model_err_pct), at most 20 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 3.453 | +82.7 % | not in this run | - | - |
| ss | 6.2 | +69.0 % | not in this run | - | - |
| ff | 9.816 | +50.9 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### det_jitter (loop.djcc_pp_ps), at most 1 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.3928 | +60.7 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### pfdcp_gain (pfdcp.gain_err_pct), at most 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.498 | +95.0 % | not in this run | - | - |
| ss | 1.189 | +88.1 % | not in this run | - | - |
| ss_cold | 0.632 | +93.7 % | not in this run | - | - |
| ff | 0.506 | +94.9 % | not in this run | - | - |
| ff_hot | 0.73 | +92.7 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### x2_bandwidth_crossing (model.bw_min_mhz), at least 8 MHz

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss_cold | 11.892 | +48.7 % | 12.048 | +50.6 % | +0.1556 |

### x1_ring_crossing_targets (ring.targets_missed), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 0 | count 0, limit 0 | 0 | count 0, limit 0 | +0 |

### x1_ring_crossing_overlap (ring.overlap_min_pct), at least 10 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 54.906 | +449.1 % | 55.93 | +459.3 % | +1.024 |

### l2_dump_recovery (cpdump.recover_ps), at most 1.5 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 0.7011 | +53.3 % | not in this run | - | - |
| ff_hot | 0.5354 | +64.3 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### l2_dump_headroom (cpdump.dump_out_mv), at most 20 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 6.09 | +69.5 % | not in this run | - | - |
| ff_hot | 13.54 | +32.3 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### m4_pump_standby (power.standby_cp_mw), at most 0.1 mW

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ff_hot | 0.058937 | +41.1 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### c3_band_temp_misses (bandtemp.c3_misses), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 0 | count 0, limit 0 | not in this run | - | - |
| ff | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### c3_band_temp_margin (bandtemp.c3_vmargin_mv), at least 0 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| ss | 42.69 | 42.69 mV, limit 0 | not in this run | - | - |
| ff | 15.98 | 15.98 mV, limit 0 | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### dr5_div_modulus (divider.div_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | not in this run | - | - |
| ss | 0 | count 0, limit 0 | not in this run | - | - |
| ss_cold | 0 | count 0, limit 0 | not in this run | - | - |
| ff | 0 | count 0, limit 0 | not in this run | - | - |
| ff_hot | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### dr3_phase_margin_tt (model.pm_min_deg), at least 55 deg

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 63.931 | +16.2 % | 63.825 | +16.0 % | -0.1061 |

### dr5_div_modulus_tt (divider.div_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### dr6_div_first_edge (divider.first_edge_errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | not in this run | - | - |
| ss | 0 | count 0, limit 0 | not in this run | - | - |
| ss_cold | 0 | count 0, limit 0 | not in this run | - | - |
| ff | 0 | count 0, limit 0 | not in this run | - | - |
| ff_hot | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: not in this run (benches ring, model)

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
| tt | 18 | +12.5 % | 19 | +18.8 % | +1 |
| ss | 21 | +31.2 % | 18 | +12.5 % | -3 |
| ss_cold | 18 | +12.5 % | 18 | +12.5 % | +0 |
| ff | 19 | +18.8 % | 18 | +12.5 % | -1 |
| ff_hot | 19 | +18.8 % | 18 | +12.5 % | -1 |

### dr2_dead_time (pfdcp.dead_ps), at most 70 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 53.79 | +23.2 % | not in this run | - | - |
| ss | 69.72 | +0.4 % | not in this run | - | - |
| ss_cold | 62.28 | +11.0 % | not in this run | - | - |
| ff | 43.78 | +37.5 % | not in this run | - | - |
| ff_hot | 48.73 | +30.4 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### dr2_linear_range (pfdcp.linear_max_ns), at least 1.9 ns

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 1.95 | +2.6 % | not in this run | - | - |
| ss | 1.94 | +2.1 % | not in this run | - | - |
| ss_cold | 1.95 | +2.6 % | not in this run | - | - |
| ff | 1.96 | +3.2 % | not in this run | - | - |
| ff_hot | 1.96 | +3.2 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### dr1_lockwin_two_sided (lockwin.errors), at most 0

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0 | count 0, limit 0 | not in this run | - | - |
| ss | 0 | count 0, limit 0 | not in this run | - | - |
| ss_cold | 0 | count 0, limit 0 | not in this run | - | - |
| ff | 0 | count 0, limit 0 | not in this run | - | - |
| ff_hot | 0 | count 0, limit 0 | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### s2_obuf_min_high (obuf.min_high_ps), at least 66.67 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 83.839 | +25.8 % | not in this run | - | - |
| ss | 83.123 | +24.7 % | not in this run | - | - |
| ss_cold | 83.762 | +25.6 % | not in this run | - | - |
| ff | 84.116 | +26.2 % | not in this run | - | - |
| ff_hot | 83.934 | +25.9 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### s2_obuf_min_low (obuf.min_low_ps), at least 66.67 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 82.595 | +23.9 % | not in this run | - | - |
| ss | 83.296 | +24.9 % | not in this run | - | - |
| ss_cold | 82.593 | +23.9 % | not in this run | - | - |
| ff | 82.398 | +23.6 % | not in this run | - | - |
| ff_hot | 82.537 | +23.8 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### l9_clkout_duty (obuf.clkout_duty_pct), at least 45, at most 55 %

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 50.368 | +8.4 % | not in this run | - | - |
| ss | 49.944 | +11.0 % | not in this run | - | - |
| ss_cold | 50.301 | +8.5 % | not in this run | - | - |
| ff | 50.524 | +8.1 % | not in this run | - | - |
| ff_hot | 50.432 | +8.3 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### l9_clkout_rise (obuf.clkout_rise_ps), at most 25 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 13.236 | +47.1 % | not in this run | - | - |
| ss | 20.448 | +18.2 % | not in this run | - | - |
| ss_cold | 16.243 | +35.0 % | not in this run | - | - |
| ff | 8.7979 | +64.8 % | not in this run | - | - |
| ff_hot | 10.969 | +56.1 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### l9_clkout_fall (obuf.clkout_fall_ps), at most 25 ps

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 12.538 | +49.8 % | not in this run | - | - |
| ss | 18.151 | +27.4 % | not in this run | - | - |
| ss_cold | 15.555 | +37.8 % | not in this run | - | - |
| ff | 8.8603 | +64.6 % | not in this run | - | - |
| ff_hot | 10.557 | +57.8 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### l1_clamp_settle (clamp.l1_clamp_settle_mv), at most 0.5 mV

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 0.01955 | +96.1 % | not in this run | - | - |
| ss | 0.2086 | +58.3 % | not in this run | - | - |
| ss_cold | 0.1914 | +61.7 % | not in this run | - | - |
| ff | 0.0002077 | +100.0 % | not in this run | - | - |
| ff_hot | 0.0004663 | +99.9 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

### l1_clamp_wait_tau (clamp.l1_clamp_wait_tau), at least 5

| corner | wire 1 | margin | wire 2 | margin | move |
|---|---|---|---|---|---|
| tt | 8.164 | +63.3 % | not in this run | - | - |
| ss | 5.78 | +15.6 % | not in this run | - | - |
| ss_cold | 5.853 | +17.1 % | not in this run | - | - |
| ff | 12.189 | +143.8 % | not in this run | - | - |
| ff_hot | 12.019 | +140.4 % | not in this run | - | - |

wire 2: not in this run (benches ring, model)

## Bench runs at wire = 2

Each run's figures (lines 'name = number' of its command.log) and its wall minutes from file times
(header.spice, written as the run starts, to the last write of command.log); '-' is outside the run.

| bench | tt | ss | ss_cold | ff | ff_hot |
|---|---|---|---|---|---|
| loop | - | - | - | - | - |
| flow | not rerun: the flow times the logic at the kit's slow and fast library corners, which no transistor corner bears on |  |  |  |  |
| spe | - | - | - | - | - |
| model | ok: 20 figures, 8.8 min | ok: 20 figures, 12.3 min | ok: 20 figures, 11.8 min | ok: 20 figures, 11.7 min | ok: 20 figures, 8.5 min |
| ring | ok: 14 figures, 4.5 min | ok: 14 figures, 5.5 min | ok: 14 figures, 6.1 min | ok: 14 figures, 4.4 min | ok: 14 figures, 4.0 min |
| bandtemp | - | - | - | - | - |
| pfdcp | - | - | - | - | - |
| spur | - | - | - | - | - |
| lockwin | - | - | - | - | - |
| divider | - | - | - | - | - |
| power | - | - | - | - | - |
| logic | not rerun: the logic bench simulates RTL in Icarus around the model's equations, which no transistor corner bears on |  |  |  |  |
| cpdump | - | - | - | - | - |
| obuf | - | - | - | - | - |
| clamp | - | - | - | - | - |
