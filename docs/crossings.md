Generated file: written by `tclsh benches/crossings.tcl -j 8 -record-only` (make crossings) from the run folders under build/crossings; do not edit, rerun it. Generator: benches/crossings.tcl.

# Corners' crossings

Each block's shortest bench runs once at each crossing of benches/crossings.toml, by `signoff sim benches/crossings.toml BENCH --corner CROSSING`, so every row of the bench is judged there. The crossings set the devices against the passives (R and C), and ff_hot at the low supply. These runs are not part of CI.

| Crossing | Devices | vdd (V) | Temperature (°C) | R | C |
|---|---|---|---|---|---|
| x_ss_rc | ss | 0.665 | 125 | -20 % | -15 % |
| x_ss_cold_rc | ss | 0.665 | -40 | -20 % | -15 % |
| x_ff_rc | ff | 0.735 | -40 | +20 % | +15 % |
| x_ff_hot_rc | ff | 0.735 | 125 | +20 % | +15 % |
| x_ff_hot_lv | ff | 0.665 | 125 | -20 % | -15 % |
| x_tt_r08 | tt | 0.7 | 25 | -20 % | typical |
| x_tt_r12 | tt | 0.7 | 25 | +20 % | typical |

Commit a6c2764, clean. Runs from 2026-12-24 20:00:43 to 2026-12-24 21:09:32 UTC, 1 h 08 min 49 s wall, at most 6 at once, one ngspice thread a run (benches model and divider run up to 8 and 3 of their own).

Margin is in % of the limit: (value - limit) / |limit| for a least, (limit - value) / |limit| for a most, the nearer end for a row with both. A row whose limit is 0 gives its distance in the row's unit. A negative margin is a miss. Values are the rows' worst as signoff sim wrote them (spec/values.csv). A row marked '(its own rfac=... cfac=...)' is a project row with its own passives (`at = {...}` in signoff/pll.toml): signoff sim runs it a second time at the crossing's process, supply and temperature with those passives in place of the crossing's, and its figures carry the same mark.

## x_ss_rc (ss, 0.665 V, 125 °C, R -20 %, C -15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 1.9243 | at most 4 GHz | +51.9 % | met |
| ring | range_high | ring.f_high_ghz | 7.038 | at least 6 GHz | +17.3 % | met |
| ring | band_overlap | ring.overlap_min_pct | 54.906 | at least 10 % | +449.1 % | met |
| ring | x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8) | ring.targets_missed | 0 | at most 0 | +0  (limit 0) | met |
| ring | x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8) | ring.overlap_min_pct | 54.906 | at least 10 % | +449.1 % | met |
| divider | dr5_div_modulus | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr5_div_modulus_tt | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr6_div_first_edge | divider.first_edge_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr8_div2_speed | divider.div2_speed_ratio | 1.5 | at least 1.15 | +30.4 % | met |
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.859 | at most 10 % | +91.4 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 69.22 | at most 70 ps | +1.1 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.94 | at least 1.9 ns | +2.1 % | met |
| spe | static_phase_error | spe.spe_max_ps | 7.232 | at most 30 ps | +75.9 % | met |
| spur | ref_spur | spur.spur_dbc | -85.804 | at most -35 dBc | +145.2 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.0009539 | at most 0.5 mV | +99.8 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 11.176 | at least 5 | +123.5 % | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.6549 | at most 1.5 ps | +56.3 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 5.9 | at most 20 mV | +70.5 % | met |
| power | power | power.power_mw | 1.4893 | at most 12 mW | +87.6 % | met |
| obuf | s2_obuf_min_high | obuf.min_high_ps | 83.143 | at least 66.67 ps | +24.7 % | met |
| obuf | s2_obuf_min_low | obuf.min_low_ps | 83.281 | at least 66.67 ps | +24.9 % | met |
| obuf | l9_clkout_duty | obuf.clkout_duty_pct | 49.955 | at least 45, at most 55 % | +9.2 % | met |
| obuf | l9_clkout_rise | obuf.clkout_rise_ps | 20.448 | at most 25 ps | +18.2 % | met |
| obuf | l9_clkout_fall | obuf.clkout_fall_ps | 18.151 | at most 25 ps | +27.4 % | met |
| model | bandwidth_low | model.bw_min_mhz | 9.7785 | at least 8 MHz | +22.2 % | met |
| model | bandwidth_high | model.bw_max_mhz | 14.99 | at most 25 MHz | +40.0 % | met |
| model | phase_margin | model.pm_min_deg | 62.056 | at least 55 deg | +12.8 % | met |
| model | relock | model.relock_cycles | 27 | at most 100 cycles | +73.0 % | met |
| model | random_jitter | model.rj_ps | 2.0995 | at most 5 ps | +58.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 9.7785 | at least 8 MHz | +22.2 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 62.056 | at least 55 deg | +12.8 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 19 | at least 16 | +18.8 % | met |

Figures no row judges:

- ring: f_max_ghz=7.9463, kvco_min_ghz_per_v=4.5818, kvco_max_ghz_per_v=6.1678, code_min=5, code_max=6, band_spread=2.9552, margin_min_pct=2.6162, ring_power_mw=1.1747, ibias_ua=5.2117, bias_settle_ns=99.573, f_low_ghz (cfac=0.85 rfac=0.8)=1.9243, f_high_ghz (cfac=0.85 rfac=0.8)=7.038, overlap_min_pct (cfac=0.85 rfac=0.8)=54.906, f_max_ghz (cfac=0.85 rfac=0.8)=7.9463, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.5818, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=6.1678, code_min (cfac=0.85 rfac=0.8)=5, code_max (cfac=0.85 rfac=0.8)=6, band_spread (cfac=0.85 rfac=0.8)=2.9552, targets_missed (cfac=0.85 rfac=0.8)=0, margin_min_pct (cfac=0.85 rfac=0.8)=2.6162, ring_power_mw (cfac=0.85 rfac=0.8)=1.1747, ibias_ua (cfac=0.85 rfac=0.8)=5.2117, bias_settle_ns (cfac=0.85 rfac=0.8)=99.573
- divider: fdiv_high_min_ps=662.1, fdiv_high_fmax_ps=498.5, f_ring_min_ghz=1.8569, f_ring_max_ghz=7.9499
- pfdcp: reset_ps=30.5, q0_fc=0.0426, q0_lo_fc=0.0419, code_lo=5, code_hi=6
- spe: spe_nominal_ps=2.236, code_lo=5, code_hi=6, seeds=20, aided_groups=0
- spur: ripple_mv=0.00952, kvco_ghz_per_v=5.3866, spe_ps=-1.811, band=15, pump_code=6, vctrl_v=0.29628
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=77.8, tau_ld_margin_max_ps=78.4
- clamp: v0_v=0.266, vend_v=0.399, vhi_v=0.399, step_mv=133, vhi_err_mv=-0.0008, l1_clamp_tau_ns=137.4, l1_clamp_wait_ns=1536
- cpdump: vbmax=0.25913..0.4559, vbmin=0.24828..0.44441, qi=-2.4568e-14..2.4234e-14, q_ss_v25c10f=0.012568, q_b1_v25c10f=-16.137, q_b10_v25c10f=-16.122, q_a1_v25c10f=0.003419, q_a2_v25c10f=0.0086401, exc_mv_v25c10f=15.172, above_mv_v25c10f=-186.09, below_mv_v25c10f=-5.7695, q_ss_v25c10r=0.012568, q_b1_v25c10r=16.643, q_b10_v25c10r=16.742, q_a1_v25c10r=0.029121, q_a2_v25c10r=0.017578, exc_mv_v25c10r=8.3992, above_mv_v25c10r=-190.87, below_mv_v25c10r=-0.8395, q_ss_v25c15f=0.077977, q_b1_v25c15f=-22.364, q_b10_v25c15f=-22.318, q_a1_v25c15f=0.063711, q_a2_v25c15f=0.071641, exc_mv_v25c15f=18.461, above_mv_v25c15f=-183.23, below_mv_v25c15f=-5.4297, q_ss_v25c15r=0.077977, q_b1_v25c15r=24.04, q_b10_v25c15r=24.234, (and 42 more, not printed)
- power: f_vco_ghz=5.9904
- obuf: band=15, vctrl_v=0.29613, vco_ghz=6.0014, runts=0, stray_pulses=0, clkout_ghz=6.0013, en_rises=17, en_falls=17, rise_phase_gap_pct=6.4973, fall_phase_gap_pct=6.4896, on_latency_min_cycles=1.2801, on_latency_max_cycles=2.2164, off_latency_min_cycles=0.64358, off_latency_max_cycles=1.5799, clkout_end_mv=0.028271
- model: l_ring_1mhz_dbc=-78.45, div_errors=0, wake_offset_ps=191.4, kvco_min_ghz_per_v=3.8049, kvco_max_ghz_per_v=6.8686, icp_min_ua=15.373, icp_max_ua=18.324, leak_max_na=0.61357, leak_lock_na=0.042409, tau_ld_ps=126.2, overlap_ps=45.8, rearm_ps=73.1, droop_max_mv=0.035789, bw_min_mhz (cfac=0.85 rfac=0.8)=9.7785, bw_max_mhz (cfac=0.85 rfac=0.8)=14.99, pm_min_deg (cfac=0.85 rfac=0.8)=62.056, relock_cycles (cfac=0.85 rfac=0.8)=27, rj_ps (cfac=0.85 rfac=0.8)=2.0995, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-78.45, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=19, wake_offset_ps (cfac=0.85 rfac=0.8)=191.4, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=3.8049, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=6.8686, icp_min_ua (cfac=0.85 rfac=0.8)=15.373, icp_max_ua (cfac=0.85 rfac=0.8)=18.324, leak_max_na (cfac=0.85 rfac=0.8)=0.61357, leak_lock_na (cfac=0.85 rfac=0.8)=0.042409, tau_ld_ps (cfac=0.85 rfac=0.8)=126.2, overlap_ps (cfac=0.85 rfac=0.8)=45.8, rearm_ps (cfac=0.85 rfac=0.8)=73.1, droop_max_mv (cfac=0.85 rfac=0.8)=0.035789

## x_ss_cold_rc (ss, 0.665 V, -40 °C, R -20 %, C -15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 1.8064 | at most 4 GHz | +54.8 % | met |
| ring | range_high | ring.f_high_ghz | 7.3733 | at least 6 GHz | +22.9 % | met |
| ring | band_overlap | ring.overlap_min_pct | 58.251 | at least 10 % | +482.5 % | met |
| ring | x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8) | ring.targets_missed | 0 | at most 0 | +0  (limit 0) | met |
| ring | x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8) | ring.overlap_min_pct | 58.251 | at least 10 % | +482.5 % | met |
| divider | dr5_div_modulus | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr5_div_modulus_tt | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr6_div_first_edge | divider.first_edge_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr8_div2_speed | divider.div2_speed_ratio | 1.5 | at least 1.15 | +30.4 % | met |
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.688 | at most 10 % | +93.1 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 60.03 | at most 70 ps | +14.2 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.95 | at least 1.9 ns | +2.6 % | met |
| spe | static_phase_error | spe.spe_max_ps | 9.852 | at most 30 ps | +67.2 % | met |
| spur | ref_spur | spur.spur_dbc | -81.001 | at most -35 dBc | +131.4 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.0001968 | at most 0.5 mV | +100.0 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 11.364 | at least 5 | +127.3 % | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.5326 | at most 1.5 ps | +64.5 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 6.18 | at most 20 mV | +69.1 % | met |
| power | power | power.power_mw | 1.6001 | at most 12 mW | +86.7 % | met |
| obuf | s2_obuf_min_high | obuf.min_high_ps | 82.627 | at least 66.67 ps | +23.9 % | met |
| obuf | s2_obuf_min_low | obuf.min_low_ps | 83.871 | at least 66.67 ps | +25.8 % | met |
| obuf | l9_clkout_duty | obuf.clkout_duty_pct | 49.639 | at least 45, at most 55 % | +9.7 % | met |
| obuf | l9_clkout_rise | obuf.clkout_rise_ps | 16.243 | at most 25 ps | +35.0 % | met |
| obuf | l9_clkout_fall | obuf.clkout_fall_ps | 15.555 | at most 25 ps | +37.8 % | met |
| model | bandwidth_low | model.bw_min_mhz | 11.891 | at least 8 MHz | +48.6 % | met |
| model | bandwidth_high | model.bw_max_mhz | 16.829 | at most 25 MHz | +32.7 % | met |
| model | phase_margin | model.pm_min_deg | 63.778 | at least 55 deg | +16.0 % | met |
| model | relock | model.relock_cycles | 26 | at most 100 cycles | +74.0 % | met |
| model | random_jitter | model.rj_ps | 1.6021 | at most 5 ps | +68.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.891 | at least 8 MHz | +48.6 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 63.778 | at least 55 deg | +16.0 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 18 | at least 16 | +12.5 % | met |

Figures no row judges:

- ring: f_max_ghz=9.046, kvco_min_ghz_per_v=5.4041, kvco_max_ghz_per_v=7.5775, code_min=4, code_max=5, band_spread=3.1295, margin_min_pct=2.7195, ring_power_mw=1.2687, ibias_ua=5.5747, bias_settle_ns=99.473, f_low_ghz (cfac=0.85 rfac=0.8)=1.8064, f_high_ghz (cfac=0.85 rfac=0.8)=7.3733, overlap_min_pct (cfac=0.85 rfac=0.8)=58.251, f_max_ghz (cfac=0.85 rfac=0.8)=9.046, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=5.4041, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=7.5775, code_min (cfac=0.85 rfac=0.8)=4, code_max (cfac=0.85 rfac=0.8)=5, band_spread (cfac=0.85 rfac=0.8)=3.1295, targets_missed (cfac=0.85 rfac=0.8)=0, margin_min_pct (cfac=0.85 rfac=0.8)=2.7195, ring_power_mw (cfac=0.85 rfac=0.8)=1.2687, ibias_ua (cfac=0.85 rfac=0.8)=5.5747, bias_settle_ns (cfac=0.85 rfac=0.8)=99.473
- divider: fdiv_high_min_ps=661, fdiv_high_fmax_ps=436.2, f_ring_min_ghz=1.7563, f_ring_max_ghz=9.0506
- pfdcp: reset_ps=24.75, q0_fc=0.089, q0_lo_fc=0.0813, code_lo=4, code_hi=5
- spe: spe_nominal_ps=4.971, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.011, kvco_ghz_per_v=8.1025, spe_ps=-4.034, band=14, pump_code=5, vctrl_v=0.37886
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=76.5, tau_ld_margin_max_ps=77.5
- clamp: v0_v=0.266, vend_v=0.399, vhi_v=0.399, step_mv=133, vhi_err_mv=-0.0006, l1_clamp_tau_ns=135.2, l1_clamp_wait_ns=1536
- cpdump: vbmax=0.25417..0.4534, vbmin=0.24382..0.44386, qi=-2.5928e-14..2.6127e-14, q_ss_v25c10f=-0.016542, q_b1_v25c10f=-17.446, q_b10_v25c10f=-17.436, q_a1_v25c10f=-0.02411, q_a2_v25c10f=-0.020404, exc_mv_v25c10f=9.3766, above_mv_v25c10f=-191.7, below_mv_v25c10f=-0.5425, q_ss_v25c10r=-0.016542, q_b1_v25c10r=17.628, q_b10_v25c10r=17.739, q_a1_v25c10r=-0.0028993, q_a2_v25c10r=-0.012035, exc_mv_v25c10r=3.2664, above_mv_v25c10r=-195.83, below_mv_v25c10r=3.7037, q_ss_v25c15f=0.0047073, q_b1_v25c15f=-24.791, q_b10_v25c15f=-24.76, q_a1_v25c15f=-0.0083973, q_a2_v25c15f=-0.0018922, exc_mv_v25c15f=12.251, above_mv_v25c15f=-188.96, below_mv_v25c15f=-0.0367, q_ss_v25c15r=0.0047073, q_b1_v25c15r=25.527, q_b10_v25c15r=25.755, (and 42 more, not printed)
- power: f_vco_ghz=5.995
- obuf: band=14, vctrl_v=0.37895, vco_ghz=6.0028, runts=0, stray_pulses=0, clkout_ghz=6.0028, en_rises=17, en_falls=17, rise_phase_gap_pct=6.4915, fall_phase_gap_pct=6.492, on_latency_min_cycles=1.1924, on_latency_max_cycles=2.1274, off_latency_min_cycles=0.55124, off_latency_max_cycles=1.4864, clkout_end_mv=0.0033037
- model: l_ring_1mhz_dbc=-78.76, div_errors=0, wake_offset_ps=201.7, kvco_min_ghz_per_v=5.6204, kvco_max_ghz_per_v=8.3231, icp_min_ua=13.684, icp_max_ua=16.634, leak_max_na=0.025459, leak_lock_na=-0.013506, tau_ld_ps=114.6, overlap_ps=38.1, rearm_ps=63.5, droop_max_mv=0.011391, bw_min_mhz (cfac=0.85 rfac=0.8)=11.891, bw_max_mhz (cfac=0.85 rfac=0.8)=16.829, pm_min_deg (cfac=0.85 rfac=0.8)=63.778, relock_cycles (cfac=0.85 rfac=0.8)=26, rj_ps (cfac=0.85 rfac=0.8)=1.6021, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-78.76, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=18, wake_offset_ps (cfac=0.85 rfac=0.8)=201.7, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=5.6204, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.3231, icp_min_ua (cfac=0.85 rfac=0.8)=13.684, icp_max_ua (cfac=0.85 rfac=0.8)=16.634, leak_max_na (cfac=0.85 rfac=0.8)=0.025459, leak_lock_na (cfac=0.85 rfac=0.8)=-0.013506, tau_ld_ps (cfac=0.85 rfac=0.8)=114.6, overlap_ps (cfac=0.85 rfac=0.8)=38.1, rearm_ps (cfac=0.85 rfac=0.8)=63.5, droop_max_mv (cfac=0.85 rfac=0.8)=0.011391

## x_ff_rc (ff, 0.735 V, -40 °C, R +20 %, C +15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 2.9344 | at most 4 GHz | +26.6 % | met |
| ring | range_high | ring.f_high_ghz | 11.738 | at least 6 GHz | +95.6 % | met |
| ring | band_overlap | ring.overlap_min_pct | 53.678 | at least 10 % | +436.8 % | met |
| ring | x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8) | ring.targets_missed | 0 | at most 0 | +0  (limit 0) | met |
| ring | x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8) | ring.overlap_min_pct | 61.508 | at least 10 % | +515.1 % | met |
| divider | dr5_div_modulus | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr5_div_modulus_tt | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr6_div_first_edge | divider.first_edge_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr8_div2_speed | divider.div2_speed_ratio | 1.5 | at least 1.15 | +30.4 % | met |
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.892 | at most 10 % | +91.1 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 44.78 | at most 70 ps | +36.0 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.96 | at least 1.9 ns | +3.2 % | met |
| spe | static_phase_error | spe.spe_max_ps | 14.863 | at most 30 ps | +50.5 % | met |
| spur | ref_spur | spur.spur_dbc | -86.442 | at most -35 dBc | +147.0 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.1501 | at most 0.5 mV | +70.0 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 6.147 | at least 5 | +22.9 % | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.6644 | at most 1.5 ps | +55.7 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 5.21 | at most 20 mV | +73.9 % | met |
| power | power | power.power_mw | 3.4571 | at most 12 mW | +71.2 % | met |
| obuf | s2_obuf_min_high | obuf.min_high_ps | 84.287 | at least 66.67 ps | +26.4 % | met |
| obuf | s2_obuf_min_low | obuf.min_low_ps | 82.25 | at least 66.67 ps | +23.4 % | met |
| obuf | l9_clkout_duty | obuf.clkout_duty_pct | 50.623 | at least 45, at most 55 % | +8.0 % | met |
| obuf | l9_clkout_rise | obuf.clkout_rise_ps | 8.7979 | at most 25 ps | +64.8 % | met |
| obuf | l9_clkout_fall | obuf.clkout_fall_ps | 8.86 | at most 25 ps | +64.6 % | met |
| model | bandwidth_low | model.bw_min_mhz | 9.1367 | at least 8 MHz | +14.2 % | met |
| model | bandwidth_high | model.bw_max_mhz | 19.855 | at most 25 MHz | +20.6 % | met |
| model | phase_margin | model.pm_min_deg | 62.149 | at least 55 deg | +13.0 % | met |
| model | relock | model.relock_cycles | 26 | at most 100 cycles | +74.0 % | met |
| model | random_jitter | model.rj_ps | 1.453 | at most 5 ps | +70.9 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 10.189 | at least 8 MHz | +27.4 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 62.149 | at least 55 deg | +13.0 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 18 | at least 16 | +12.5 % | met |

Figures no row judges:

- ring: f_max_ghz=14.607, kvco_min_ghz_per_v=5.3146, kvco_max_ghz_per_v=9.088, code_min=3, code_max=4, band_spread=3.1433, margin_min_pct=8.1776, ring_power_mw=3.1186, ibias_ua=4.4442, bias_settle_ns=99.173, f_low_ghz (cfac=0.85 rfac=0.8)=3.5875, f_high_ghz (cfac=0.85 rfac=0.8)=11.75, overlap_min_pct (cfac=0.85 rfac=0.8)=61.508, f_max_ghz (cfac=0.85 rfac=0.8)=14.621, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=5.7398, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.4503, code_min (cfac=0.85 rfac=0.8)=3, code_max (cfac=0.85 rfac=0.8)=4, band_spread (cfac=0.85 rfac=0.8)=2.5827, targets_missed (cfac=0.85 rfac=0.8)=0, margin_min_pct (cfac=0.85 rfac=0.8)=6.8751, ring_power_mw (cfac=0.85 rfac=0.8)=3.161, ibias_ua (cfac=0.85 rfac=0.8)=6.6461, bias_settle_ns (cfac=0.85 rfac=0.8)=99.173
- divider: fdiv_high_min_ps=663.7, fdiv_high_fmax_ps=270.7, f_ring_min_ghz=2.8586, f_ring_max_ghz=14.607
- pfdcp: reset_ps=17, q0_fc=0.0656, q0_lo_fc=0.0609, code_lo=3, code_hi=4
- spe: spe_nominal_ps=5.499, code_lo=3, code_hi=4, seeds=20, aided_groups=0
- spur: ripple_mv=0.00588, kvco_ghz_per_v=8.0957, spe_ps=-3.391, band=9, pump_code=4, vctrl_v=0.37767
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=64.4, tau_ld_margin_max_ps=65.9
- clamp: v0_v=0.294, vend_v=0.44099, vhi_v=0.44099, step_mv=147, vhi_err_mv=-0.0001, l1_clamp_tau_ns=249.9, l1_clamp_wait_ns=1536
- cpdump: vbmax=0.25629..0.45521, vbmin=0.24883..0.44776, qi=-2.1306e-14..2.1805e-14, q_ss_v25c10f=-0.017295, q_b1_v25c10f=-14.113, q_b10_v25c10f=-14.11, q_a1_v25c10f=-0.024798, q_a2_v25c10f=-0.020996, exc_mv_v25c10f=10.053, above_mv_v25c10f=-190.99, below_mv_v25c10f=-3.3959, q_ss_v25c10r=-0.017295, q_b1_v25c10r=14.119, q_b10_v25c10r=14.226, q_a1_v25c10r=-0.0051537, q_a2_v25c10r=-0.013121, exc_mv_v25c10r=5.6249, above_mv_v25c10r=-193.71, below_mv_v25c10r=-0.6781, q_ss_v25c15f=-0.030598, q_b1_v25c15f=-20.407, q_b10_v25c15f=-20.397, q_a1_v25c15f=-0.043847, q_a2_v25c15f=-0.037916, exc_mv_v25c15f=12.053, above_mv_v25c15f=-189.11, below_mv_v25c15f=-2.7639, q_ss_v25c15r=-0.030598, q_b1_v25c15r=20.451, q_b10_v25c15r=20.674, (and 42 more, not printed)
- power: f_vco_ghz=5.9942
- obuf: band=9, vctrl_v=0.37773, vco_ghz=6.0022, runts=0, stray_pulses=0, clkout_ghz=6.0023, en_rises=17, en_falls=17, rise_phase_gap_pct=6.5046, fall_phase_gap_pct=6.5039, on_latency_min_cycles=0.90508, on_latency_max_cycles=1.84, off_latency_min_cycles=0.33857, off_latency_max_cycles=1.2738, clkout_end_mv=0.0073928
- model: l_ring_1mhz_dbc=-81.34, div_errors=0, wake_offset_ps=157.7, kvco_min_ghz_per_v=5.2047, kvco_max_ghz_per_v=10.253, icp_min_ua=8.7404, icp_max_ua=11.239, leak_max_na=0.042948, leak_lock_na=-0.021343, tau_ld_ps=88.8, overlap_ps=26.9, rearm_ps=43.7, droop_max_mv=0.013305, bw_min_mhz (cfac=0.85 rfac=0.8)=10.189, bw_max_mhz (cfac=0.85 rfac=0.8)=19.567, pm_min_deg (cfac=0.85 rfac=0.8)=62.624, relock_cycles (cfac=0.85 rfac=0.8)=25, rj_ps (cfac=0.85 rfac=0.8)=1.2426, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-81.86, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=18, wake_offset_ps (cfac=0.85 rfac=0.8)=156.8, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.6905, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=9.8428, icp_min_ua (cfac=0.85 rfac=0.8)=13.084, icp_max_ua (cfac=0.85 rfac=0.8)=16.738, leak_max_na (cfac=0.85 rfac=0.8)=0.043725, leak_lock_na (cfac=0.85 rfac=0.8)=-0.024619, tau_ld_ps (cfac=0.85 rfac=0.8)=88.8, overlap_ps (cfac=0.85 rfac=0.8)=26.9, rearm_ps (cfac=0.85 rfac=0.8)=43.7, droop_max_mv (cfac=0.85 rfac=0.8)=0.020764

## x_ff_hot_rc (ff, 0.735 V, 125 °C, R +20 %, C +15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 2.838 | at most 4 GHz | +29.0 % | met |
| ring | range_high | ring.f_high_ghz | 10.519 | at least 6 GHz | +75.3 % | met |
| ring | band_overlap | ring.overlap_min_pct | 55.154 | at least 10 % | +451.5 % | met |
| ring | x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8) | ring.targets_missed | 0 | at most 0 | +0  (limit 0) | met |
| ring | x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8) | ring.overlap_min_pct | 61.749 | at least 10 % | +517.5 % | met |
| divider | dr5_div_modulus | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr5_div_modulus_tt | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr6_div_first_edge | divider.first_edge_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr8_div2_speed | divider.div2_speed_ratio | 1.5 | at least 1.15 | +30.4 % | met |
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 1.34 | at most 10 % | +86.6 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 49.54 | at most 70 ps | +29.2 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.96 | at least 1.9 ns | +3.2 % | met |
| spe | static_phase_error | spe.spe_max_ps | 11.071 | at most 30 ps | +63.1 % | met |
| spur | ref_spur | spur.spur_dbc | -85.901 | at most -35 dBc | +145.4 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.1636 | at most 0.5 mV | +67.3 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 6.079 | at least 5 | +21.6 % | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.6796 | at most 1.5 ps | +54.7 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 12.49 | at most 20 mV | +37.5 % | met |
| power | power | power.power_mw | 3.34 | at most 12 mW | +72.2 % | met |
| obuf | s2_obuf_min_high | obuf.min_high_ps | 84.449 | at least 66.67 ps | +26.7 % | met |
| obuf | s2_obuf_min_low | obuf.min_low_ps | 82.023 | at least 66.67 ps | +23.0 % | met |
| obuf | l9_clkout_duty | obuf.clkout_duty_pct | 50.733 | at least 45, at most 55 % | +7.8 % | met |
| obuf | l9_clkout_rise | obuf.clkout_rise_ps | 10.969 | at most 25 ps | +56.1 % | met |
| obuf | l9_clkout_fall | obuf.clkout_fall_ps | 10.557 | at most 25 ps | +57.8 % | met |
| model | bandwidth_low | model.bw_min_mhz | 12.816 | at least 8 MHz | +60.2 % | met |
| model | bandwidth_high | model.bw_max_mhz | 20.07 | at most 25 MHz | +19.7 % | met |
| model | phase_margin | model.pm_min_deg | 61.992 | at least 55 deg | +12.7 % | met |
| model | relock | model.relock_cycles | 26 | at most 100 cycles | +74.0 % | met |
| model | random_jitter | model.rj_ps | 1.7501 | at most 5 ps | +65.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.949 | at least 8 MHz | +49.4 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 61.992 | at least 55 deg | +12.7 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 20 | at least 16 | +25.0 % | met |

Figures no row judges:

- ring: f_max_ghz=12.166, kvco_min_ghz_per_v=4.8895, kvco_max_ghz_per_v=7.8125, code_min=4, code_max=5, band_spread=2.9816, margin_min_pct=6.9572, ring_power_mw=2.991, ibias_ua=4.5406, bias_settle_ns=99.273, f_low_ghz (cfac=0.85 rfac=0.8)=3.4418, f_high_ghz (cfac=0.85 rfac=0.8)=10.53, overlap_min_pct (cfac=0.85 rfac=0.8)=61.749, f_max_ghz (cfac=0.85 rfac=0.8)=12.178, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.9958, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=7.4936, code_min (cfac=0.85 rfac=0.8)=4, code_max (cfac=0.85 rfac=0.8)=5, band_spread (cfac=0.85 rfac=0.8)=2.4694, targets_missed (cfac=0.85 rfac=0.8)=0, margin_min_pct (cfac=0.85 rfac=0.8)=7.1371, ring_power_mw (cfac=0.85 rfac=0.8)=3.1216, ibias_ua (cfac=0.85 rfac=0.8)=6.7426, bias_settle_ns (cfac=0.85 rfac=0.8)=99.273
- divider: fdiv_high_min_ps=664, fdiv_high_fmax_ps=325.9, f_ring_min_ghz=2.7464, f_ring_max_ghz=12.168
- pfdcp: reset_ps=24.5, q0_fc=0.0823, q0_lo_fc=0.0808, code_lo=4, code_hi=5
- spe: spe_nominal_ps=6.568, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.00673, kvco_ghz_per_v=7.529, spe_ps=-4.519, band=10, pump_code=4, vctrl_v=0.35638
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=67.2, tau_ld_margin_max_ps=67.9
- clamp: v0_v=0.294, vend_v=0.44099, vhi_v=0.44099, step_mv=147, vhi_err_mv=-0.0004, l1_clamp_tau_ns=252.7, l1_clamp_wait_ns=1536
- cpdump: vbmax=0.26411..0.46249, vbmin=0.25514..0.45321, qi=-2.1986e-14..2.2357e-14, q_ss_v25c10f=0.0057056, q_b1_v25c10f=-14.473, q_b10_v25c10f=-14.469, q_a1_v25c10f=-0.0039479, q_a2_v25c10f=0.0010601, exc_mv_v25c10f=19.02, above_mv_v25c10f=-182.17, below_mv_v25c10f=-11.149, q_ss_v25c10r=0.0057056, q_b1_v25c10r=14.678, q_b10_v25c10r=14.774, q_a1_v25c10r=0.018577, q_a2_v25c10r=0.010143, exc_mv_v25c10r=13.47, above_mv_v25c10r=-185.89, below_mv_v25c10r=-7.4282, q_ss_v25c15f=-0.009429, q_b1_v25c15f=-20.817, q_b10_v25c15f=-20.801, q_a1_v25c15f=-0.025543, q_a2_v25c15f=-0.017965, exc_mv_v25c15f=21.574, above_mv_v25c15f=-179.87, below_mv_v25c15f=-10.502, q_ss_v25c15r=-0.009429, q_b1_v25c15r=21.225, q_b10_v25c15r=21.422, (and 42 more, not printed)
- power: f_vco_ghz=5.993
- obuf: band=10, vctrl_v=0.35647, vco_ghz=6.0023, runts=0, stray_pulses=0, clkout_ghz=6.0022, en_rises=17, en_falls=17, rise_phase_gap_pct=6.492, fall_phase_gap_pct=6.4887, on_latency_min_cycles=0.96956, on_latency_max_cycles=1.9052, off_latency_min_cycles=0.4058, off_latency_max_cycles=1.3418, clkout_end_mv=0.020733
- model: l_ring_1mhz_dbc=-81.31, div_errors=0, wake_offset_ps=162.6, kvco_min_ghz_per_v=4.5632, kvco_max_ghz_per_v=8.3026, icp_min_ua=11.438, icp_max_ua=14.002, leak_max_na=0.21651, leak_lock_na=0.0010286, tau_ld_ps=102.8, overlap_ps=32.1, rearm_ps=50.3, droop_max_mv=0.00064133, bw_min_mhz (cfac=0.85 rfac=0.8)=11.949, bw_max_mhz (cfac=0.85 rfac=0.8)=18.351, pm_min_deg (cfac=0.85 rfac=0.8)=63.912, relock_cycles (cfac=0.85 rfac=0.8)=25, rj_ps (cfac=0.85 rfac=0.8)=1.4506, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-82.46, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=18, wake_offset_ps (cfac=0.85 rfac=0.8)=167.8, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.325, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.0004, icp_min_ua (cfac=0.85 rfac=0.8)=16.82, icp_max_ua (cfac=0.85 rfac=0.8)=20.579, leak_max_na (cfac=0.85 rfac=0.8)=0.21218, leak_lock_na (cfac=0.85 rfac=0.8)=-0.027731, tau_ld_ps (cfac=0.85 rfac=0.8)=102.8, overlap_ps (cfac=0.85 rfac=0.8)=32.1, rearm_ps (cfac=0.85 rfac=0.8)=50.2, droop_max_mv (cfac=0.85 rfac=0.8)=0.023395

## x_ff_hot_lv (ff, 0.665 V, 125 °C, R -20 %, C -15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 2.9472 | at most 4 GHz | +26.3 % | met |
| ring | range_high | ring.f_high_ghz | 9.3444 | at least 6 GHz | +55.7 % | met |
| ring | band_overlap | ring.overlap_min_pct | 61.36 | at least 10 % | +513.6 % | met |
| ring | x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8) | ring.targets_missed | 0 | at most 0 | +0  (limit 0) | met |
| ring | x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8) | ring.overlap_min_pct | 61.36 | at least 10 % | +513.6 % | met |
| divider | dr5_div_modulus | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr5_div_modulus_tt | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr6_div_first_edge | divider.first_edge_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr8_div2_speed | divider.div2_speed_ratio | 1.5 | at least 1.15 | +30.4 % | met |
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.72 | at most 10 % | +92.8 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 51.98 | at most 70 ps | +25.7 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.96 | at least 1.9 ns | +3.2 % | met |
| spe | static_phase_error | spe.spe_max_ps | 7.657 | at most 30 ps | +74.5 % | met |
| spur | ref_spur | spur.spur_dbc | -83.394 | at most -35 dBc | +138.3 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.000264 | at most 0.5 mV | +99.9 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 11.875 | at least 5 | +137.5 % | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.5933 | at most 1.5 ps | +60.4 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 9.35 | at most 20 mV | +53.2 % | met |
| power | power | power.power_mw | 2.3983 | at most 12 mW | +80.0 % | met |
| obuf | s2_obuf_min_high | obuf.min_high_ps | 84.134 | at least 66.67 ps | +26.2 % | met |
| obuf | s2_obuf_min_low | obuf.min_low_ps | 82.368 | at least 66.67 ps | +23.5 % | met |
| obuf | l9_clkout_duty | obuf.clkout_duty_pct | 50.546 | at least 45, at most 55 % | +8.1 % | met |
| obuf | l9_clkout_rise | obuf.clkout_rise_ps | 12.386 | at most 25 ps | +50.5 % | met |
| obuf | l9_clkout_fall | obuf.clkout_fall_ps | 11.712 | at most 25 ps | +53.2 % | met |
| model | bandwidth_low | model.bw_min_mhz | 12.31 | at least 8 MHz | +53.9 % | met |
| model | bandwidth_high | model.bw_max_mhz | 18.366 | at most 25 MHz | +26.5 % | met |
| model | phase_margin | model.pm_min_deg | 64.064 | at least 55 deg | +16.5 % | met |
| model | relock | model.relock_cycles | 26 | at most 100 cycles | +74.0 % | met |
| model | random_jitter | model.rj_ps | 1.652 | at most 5 ps | +67.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 12.31 | at least 8 MHz | +53.9 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 64.064 | at least 55 deg | +16.5 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 18 | at least 16 | +12.5 % | met |

Figures no row judges:

- ring: f_max_ghz=10.499, kvco_min_ghz_per_v=4.4643, kvco_max_ghz_per_v=6.8727, code_min=5, code_max=6, band_spread=2.5557, margin_min_pct=5.8716, ring_power_mw=2.047, ibias_ua=5.9069, bias_settle_ns=99.473, f_low_ghz (cfac=0.85 rfac=0.8)=2.9472, f_high_ghz (cfac=0.85 rfac=0.8)=9.3444, overlap_min_pct (cfac=0.85 rfac=0.8)=61.36, f_max_ghz (cfac=0.85 rfac=0.8)=10.499, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.4643, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=6.8727, code_min (cfac=0.85 rfac=0.8)=5, code_max (cfac=0.85 rfac=0.8)=6, band_spread (cfac=0.85 rfac=0.8)=2.5557, targets_missed (cfac=0.85 rfac=0.8)=0, margin_min_pct (cfac=0.85 rfac=0.8)=5.8716, ring_power_mw (cfac=0.85 rfac=0.8)=2.047, ibias_ua (cfac=0.85 rfac=0.8)=5.9069, bias_settle_ns (cfac=0.85 rfac=0.8)=99.473
- divider: fdiv_high_min_ps=663.5, fdiv_high_fmax_ps=377.6, f_ring_min_ghz=2.8389, f_ring_max_ghz=10.501
- pfdcp: reset_ps=23.75, q0_fc=0.0694, q0_lo_fc=0.0691, code_lo=5, code_hi=6
- spe: spe_nominal_ps=3.319, code_lo=5, code_hi=6, seeds=20, aided_groups=0
- spur: ripple_mv=0.0097, kvco_ghz_per_v=6.9758, spe_ps=-2.63, band=11, pump_code=5, vctrl_v=0.33635
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=71.8, tau_ld_margin_max_ps=72.7
- clamp: v0_v=0.266, vend_v=0.399, vhi_v=0.399, step_mv=133, vhi_err_mv=-0.0005, l1_clamp_tau_ns=129.3, l1_clamp_wait_ns=1536
- cpdump: vbmax=0.26119..0.45935, vbmin=0.24951..0.44705, qi=-2.8254e-14..2.7646e-14, q_ss_v25c10f=0.0004321, q_b1_v25c10f=-18.631, q_b10_v25c10f=-18.615, q_a1_v25c10f=-0.0080696, q_a2_v25c10f=-0.0031755, exc_mv_v25c10f=17.337, above_mv_v25c10f=-184, below_mv_v25c10f=-7.3843, q_ss_v25c10r=0.0004321, q_b1_v25c10r=18.97, q_b10_v25c10r=19.085, q_a1_v25c10r=0.017335, q_a2_v25c10r=0.0049465, exc_mv_v25c10r=10.267, above_mv_v25c10r=-188.81, below_mv_v25c10r=-2.5133, q_ss_v25c15f=0.0073191, q_b1_v25c15f=-26.459, q_b10_v25c15f=-26.411, q_a1_v25c15f=-0.0067873, q_a2_v25c15f=0.00085372, exc_mv_v25c15f=20.618, above_mv_v25c15f=-181.17, below_mv_v25c15f=-6.5648, q_ss_v25c15r=0.0073191, q_b1_v25c15r=27.415, q_b10_v25c15r=27.646, (and 42 more, not printed)
- power: f_vco_ghz=5.9928
- obuf: band=11, vctrl_v=0.33646, vco_ghz=6.0026, runts=0, stray_pulses=0, clkout_ghz=6.0026, en_rises=17, en_falls=17, rise_phase_gap_pct=6.4909, fall_phase_gap_pct=6.4868, on_latency_min_cycles=1.0671, on_latency_max_cycles=2.003, off_latency_min_cycles=0.43733, off_latency_max_cycles=1.3735, clkout_end_mv=0.019522
- model: l_ring_1mhz_dbc=-80.84, div_errors=0, wake_offset_ps=172.4, kvco_min_ghz_per_v=4.5808, kvco_max_ghz_per_v=7.5892, icp_min_ua=17.627, icp_max_ua=20.897, leak_max_na=0.87906, leak_lock_na=0.0040086, tau_ld_ps=104.9, overlap_ps=34.1, rearm_ps=54.1, droop_max_mv=0.0033828, bw_min_mhz (cfac=0.85 rfac=0.8)=12.31, bw_max_mhz (cfac=0.85 rfac=0.8)=18.366, pm_min_deg (cfac=0.85 rfac=0.8)=64.064, relock_cycles (cfac=0.85 rfac=0.8)=26, rj_ps (cfac=0.85 rfac=0.8)=1.652, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-80.84, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=18, wake_offset_ps (cfac=0.85 rfac=0.8)=172.4, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.5808, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=7.5892, icp_min_ua (cfac=0.85 rfac=0.8)=17.627, icp_max_ua (cfac=0.85 rfac=0.8)=20.897, leak_max_na (cfac=0.85 rfac=0.8)=0.87906, leak_lock_na (cfac=0.85 rfac=0.8)=0.0040086, tau_ld_ps (cfac=0.85 rfac=0.8)=104.9, overlap_ps (cfac=0.85 rfac=0.8)=34.1, rearm_ps (cfac=0.85 rfac=0.8)=54.1, droop_max_mv (cfac=0.85 rfac=0.8)=0.0033828

## x_tt_r08 (tt, 0.7 V, 25 °C, R -20 %, C typical)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 2.2977 | at most 4 GHz | +42.6 % | met |
| ring | range_high | ring.f_high_ghz | 9.1145 | at least 6 GHz | +51.9 % | met |
| ring | band_overlap | ring.overlap_min_pct | 52.831 | at least 10 % | +428.3 % | met |
| ring | x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8) | ring.targets_missed | 0 | at most 0 | +0  (limit 0) | met |
| ring | x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8) | ring.overlap_min_pct | 57.196 | at least 10 % | +472.0 % | met |
| divider | dr5_div_modulus | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr5_div_modulus_tt | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr6_div_first_edge | divider.first_edge_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr8_div2_speed | divider.div2_speed_ratio | 1.5 | at least 1.15 | +30.4 % | met |
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.799 | at most 10 % | +92.0 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 52.79 | at most 70 ps | +24.6 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.95 | at least 1.9 ns | +2.6 % | met |
| spe | static_phase_error | spe.spe_max_ps | 7.857 | at most 30 ps | +73.8 % | met |
| spur | ref_spur | spur.spur_dbc | -83.375 | at most -35 dBc | +138.2 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.0028 | at most 0.5 mV | +99.4 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 10.007 | at least 5 | +100.1 % | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.5685 | at most 1.5 ps | +62.1 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 5.89 | at most 20 mV | +70.5 % | met |
| power | power | power.power_mw | 2.3083 | at most 12 mW | +80.8 % | met |
| obuf | s2_obuf_min_high | obuf.min_high_ps | 83.838 | at least 66.67 ps | +25.8 % | met |
| obuf | s2_obuf_min_low | obuf.min_low_ps | 82.594 | at least 66.67 ps | +23.9 % | met |
| obuf | l9_clkout_duty | obuf.clkout_duty_pct | 50.368 | at least 45, at most 55 % | +8.4 % | met |
| obuf | l9_clkout_rise | obuf.clkout_rise_ps | 13.236 | at most 25 ps | +47.1 % | met |
| obuf | l9_clkout_fall | obuf.clkout_fall_ps | 12.538 | at most 25 ps | +49.8 % | met |
| model | bandwidth_low | model.bw_min_mhz | 10.082 | at least 8 MHz | +26.0 % | met |
| model | bandwidth_high | model.bw_max_mhz | 19.678 | at most 25 MHz | +21.3 % | met |
| model | phase_margin | model.pm_min_deg | 64.359 | at least 55 deg | +17.0 % | met |
| model | relock | model.relock_cycles | 25 | at most 100 cycles | +75.0 % | met |
| model | random_jitter | model.rj_ps | 1.5462 | at most 5 ps | +69.1 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.486 | at least 8 MHz | +43.6 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 64.359 | at least 55 deg | +17.0 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 19 | at least 16 | +18.8 % | met |

Figures no row judges:

- ring: f_max_ghz=10.847, kvco_min_ghz_per_v=4.7991, kvco_max_ghz_per_v=7.3661, code_min=4, code_max=5, band_spread=3.1457, margin_min_pct=6.8691, ring_power_mw=1.9243, ibias_ua=6.1577, bias_settle_ns=99.373, f_low_ghz (cfac=0.85 rfac=0.8)=2.567, f_high_ghz (cfac=0.85 rfac=0.8)=9.1204, overlap_min_pct (cfac=0.85 rfac=0.8)=57.196, f_max_ghz (cfac=0.85 rfac=0.8)=10.854, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.7991, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=7.3661, code_min (cfac=0.85 rfac=0.8)=4, code_max (cfac=0.85 rfac=0.8)=5, band_spread (cfac=0.85 rfac=0.8)=2.8216, targets_missed (cfac=0.85 rfac=0.8)=0, margin_min_pct (cfac=0.85 rfac=0.8)=5.6924, ring_power_mw (cfac=0.85 rfac=0.8)=1.842, ibias_ua (cfac=0.85 rfac=0.8)=6.1577, bias_settle_ns (cfac=0.85 rfac=0.8)=99.373
- divider: fdiv_high_min_ps=662.9, fdiv_high_fmax_ps=364.7, f_ring_min_ghz=2.2272, f_ring_max_ghz=10.85
- pfdcp: reset_ps=24, q0_fc=0.0752, q0_lo_fc=0.0705, code_lo=4, code_hi=5
- spe: spe_nominal_ps=3.368, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.00909, kvco_ghz_per_v=7.4555, spe_ps=-2.299, band=12, pump_code=5, vctrl_v=0.36082
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=70.9, tau_ld_margin_max_ps=71.3
- clamp: v0_v=0.28, vend_v=0.42, vhi_v=0.42, step_mv=140, vhi_err_mv=-0.0005, l1_clamp_tau_ns=153.5, l1_clamp_wait_ns=1536
- cpdump: vbmax=0.25686..0.45589, vbmin=0.24653..0.44556, qi=-2.9041e-14..2.9374e-14, q_ss_v25c10f=-0.022012, q_b1_v25c10f=-19.299, q_b10_v25c10f=-19.286, q_a1_v25c10f=-0.031237, q_a2_v25c10f=-0.026657, exc_mv_v25c10f=11.891, above_mv_v25c10f=-189.24, below_mv_v25c10f=-2.9006, q_ss_v25c10r=-0.022012, q_b1_v25c10r=19.527, q_b10_v25c10r=19.666, q_a1_v25c10r=-0.0058758, q_a2_v25c10r=-0.016653, exc_mv_v25c10r=5.6754, above_mv_v25c10r=-193.14, below_mv_v25c10r=1.0612, q_ss_v25c15f=-0.012438, q_b1_v25c15f=-27.451, q_b10_v25c15f=-27.409, q_a1_v25c15f=-0.028099, q_a2_v25c15f=-0.020658, exc_mv_v25c15f=14.77, above_mv_v25c15f=-186.5, below_mv_v25c15f=-2.3007, q_ss_v25c15r=-0.012438, q_b1_v25c15r=28.27, q_b10_v25c15r=28.553, (and 42 more, not printed)
- power: f_vco_ghz=5.9943
- obuf: band=12, vctrl_v=0.36094, vco_ghz=6.0027, runts=0, stray_pulses=0, clkout_ghz=6.0027, en_rises=17, en_falls=17, rise_phase_gap_pct=6.5104, fall_phase_gap_pct=6.5114, on_latency_min_cycles=1.0649, on_latency_max_cycles=1.9998, off_latency_min_cycles=0.49548, off_latency_max_cycles=1.4306, clkout_end_mv=0.0050824
- model: l_ring_1mhz_dbc=-79.77, div_errors=0, wake_offset_ps=172.7, kvco_min_ghz_per_v=4.7304, kvco_max_ghz_per_v=7.673, icp_min_ua=15.09, icp_max_ua=18.543, leak_max_na=0.036405, leak_lock_na=-0.015748, tau_ld_ps=105.3, overlap_ps=34.1, rearm_ps=55.3, droop_max_mv=0.011289, bw_min_mhz (cfac=0.85 rfac=0.8)=11.486, bw_max_mhz (cfac=0.85 rfac=0.8)=18.448, pm_min_deg (cfac=0.85 rfac=0.8)=63.6, relock_cycles (cfac=0.85 rfac=0.8)=25, rj_ps (cfac=0.85 rfac=0.8)=1.6139, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-79.47, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=19, wake_offset_ps (cfac=0.85 rfac=0.8)=172.7, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.6006, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.4058, icp_min_ua (cfac=0.85 rfac=0.8)=15.185, icp_max_ua (cfac=0.85 rfac=0.8)=18.511, leak_max_na (cfac=0.85 rfac=0.8)=0.036405, leak_lock_na (cfac=0.85 rfac=0.8)=-0.010966, tau_ld_ps (cfac=0.85 rfac=0.8)=105.3, overlap_ps (cfac=0.85 rfac=0.8)=34.1, rearm_ps (cfac=0.85 rfac=0.8)=55.3, droop_max_mv (cfac=0.85 rfac=0.8)=0.0092488

## x_tt_r12 (tt, 0.7 V, 25 °C, R +20 %, C typical)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| ring | range_low | ring.f_low_ghz | 2.2977 | at most 4 GHz | +42.6 % | met |
| ring | range_high | ring.f_high_ghz | 9.1145 | at least 6 GHz | +51.9 % | met |
| ring | band_overlap | ring.overlap_min_pct | 52.83 | at least 10 % | +428.3 % | met |
| ring | x1_ring_crossing_targets (its own cfac=0.85 rfac=0.8) | ring.targets_missed | 0 | at most 0 | +0  (limit 0) | met |
| ring | x1_ring_crossing_overlap (its own cfac=0.85 rfac=0.8) | ring.overlap_min_pct | 57.196 | at least 10 % | +472.0 % | met |
| divider | dr5_div_modulus | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr5_div_modulus_tt | divider.div_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr6_div_first_edge | divider.first_edge_errors | 0 | at most 0 | +0  (limit 0) | met |
| divider | dr8_div2_speed | divider.div2_speed_ratio | 1.5 | at least 1.15 | +30.4 % | met |
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.794 | at most 10 % | +92.1 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 54.54 | at most 70 ps | +22.1 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.95 | at least 1.9 ns | +2.6 % | met |
| spe | static_phase_error | spe.spe_max_ps | 10.721 | at most 30 ps | +64.3 % | met |
| spur | ref_spur | spur.spur_dbc | -85.092 | at most -35 dBc | +143.1 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| clamp | l1_clamp_settle | clamp.l1_clamp_settle_mv | 0.06983 | at most 0.5 mV | +86.0 % | met |
| clamp | l1_clamp_wait_tau | clamp.l1_clamp_wait_tau | 6.886 | at least 5 | +37.7 % | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.648 | at most 1.5 ps | +56.8 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 5.72 | at most 20 mV | +71.4 % | met |
| power | power | power.power_mw | 2.2012 | at most 12 mW | +81.7 % | met |
| obuf | s2_obuf_min_high | obuf.min_high_ps | 83.839 | at least 66.67 ps | +25.8 % | met |
| obuf | s2_obuf_min_low | obuf.min_low_ps | 82.595 | at least 66.67 ps | +23.9 % | met |
| obuf | l9_clkout_duty | obuf.clkout_duty_pct | 50.368 | at least 45, at most 55 % | +8.4 % | met |
| obuf | l9_clkout_rise | obuf.clkout_rise_ps | 13.236 | at most 25 ps | +47.1 % | met |
| obuf | l9_clkout_fall | obuf.clkout_fall_ps | 12.538 | at most 25 ps | +49.8 % | met |
| model | bandwidth_low | model.bw_min_mhz | 10.187 | at least 8 MHz | +27.3 % | met |
| model | bandwidth_high | model.bw_max_mhz | 20.831 | at most 25 MHz | +16.7 % | met |
| model | phase_margin | model.pm_min_deg | 62.672 | at least 55 deg | +13.9 % | met |
| model | relock | model.relock_cycles | 25 | at most 100 cycles | +75.0 % | met |
| model | random_jitter | model.rj_ps | 1.666 | at most 5 ps | +66.7 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.486 | at least 8 MHz | +43.6 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 62.672 | at least 55 deg | +13.9 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 19 | at least 16 | +18.8 % | met |

Figures no row judges:

- ring: f_max_ghz=10.847, kvco_min_ghz_per_v=4.7991, kvco_max_ghz_per_v=7.3661, code_min=4, code_max=5, band_spread=3.1457, margin_min_pct=6.8676, ring_power_mw=1.9039, ibias_ua=4.215, bias_settle_ns=99.273, f_low_ghz (cfac=0.85 rfac=0.8)=2.567, f_high_ghz (cfac=0.85 rfac=0.8)=9.1204, overlap_min_pct (cfac=0.85 rfac=0.8)=57.196, f_max_ghz (cfac=0.85 rfac=0.8)=10.854, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.7991, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=7.3661, code_min (cfac=0.85 rfac=0.8)=4, code_max (cfac=0.85 rfac=0.8)=5, band_spread (cfac=0.85 rfac=0.8)=2.8216, targets_missed (cfac=0.85 rfac=0.8)=0, margin_min_pct (cfac=0.85 rfac=0.8)=5.6924, ring_power_mw (cfac=0.85 rfac=0.8)=1.842, ibias_ua (cfac=0.85 rfac=0.8)=6.1577, bias_settle_ns (cfac=0.85 rfac=0.8)=99.373
- divider: fdiv_high_min_ps=662.9, fdiv_high_fmax_ps=364.7, f_ring_min_ghz=2.2272, f_ring_max_ghz=10.85
- pfdcp: reset_ps=24.5, q0_fc=0.0716, q0_lo_fc=0.0674, code_lo=4, code_hi=5
- spe: spe_nominal_ps=4.815, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.00746, kvco_ghz_per_v=7.4557, spe_ps=-3.144, band=12, pump_code=5, vctrl_v=0.36083
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=70.9, tau_ld_margin_max_ps=71.3
- clamp: v0_v=0.28, vend_v=0.41999, vhi_v=0.42, step_mv=140, vhi_err_mv=-0.0004, l1_clamp_tau_ns=223.1, l1_clamp_wait_ns=1536
- cpdump: vbmax=0.25671..0.45572, vbmin=0.24834..0.44731, qi=-2.011e-14..2.0464e-14, q_ss_v25c10f=-0.014125, q_b1_v25c10f=-13.37, q_b10_v25c10f=-13.367, q_a1_v25c10f=-0.022273, q_a2_v25c10f=-0.017969, exc_mv_v25c10f=11.249, above_mv_v25c10f=-189.79, below_mv_v25c10f=-3.9377, q_ss_v25c10r=-0.014125, q_b1_v25c10r=13.437, q_b10_v25c10r=13.526, q_a1_v25c10r=-0.00093664, q_a2_v25c10r=-0.0096309, exc_mv_v25c10r=6.1146, above_mv_v25c10r=-193.29, below_mv_v25c10r=-0.436, q_ss_v25c15f=-0.024383, q_b1_v25c15f=-19.255, q_b10_v25c15f=-19.244, q_a1_v25c15f=-0.038506, q_a2_v25c15f=-0.031484, exc_mv_v25c15f=13.61, above_mv_v25c15f=-187.55, below_mv_v25c15f=-3.4073, q_ss_v25c15r=-0.024383, q_b1_v25c15r=19.46, q_b10_v25c15r=19.642, (and 42 more, not printed)
- power: f_vco_ghz=5.9943
- obuf: band=12, vctrl_v=0.36095, vco_ghz=6.0027, runts=0, stray_pulses=0, clkout_ghz=6.0027, en_rises=17, en_falls=17, rise_phase_gap_pct=6.5137, fall_phase_gap_pct=6.5143, on_latency_min_cycles=1.0645, on_latency_max_cycles=1.9993, off_latency_min_cycles=0.49501, off_latency_max_cycles=1.4301, clkout_end_mv=0.0051252
- model: l_ring_1mhz_dbc=-79.77, div_errors=0, wake_offset_ps=172.7, kvco_min_ghz_per_v=4.7297, kvco_max_ghz_per_v=7.6734, icp_min_ua=10.367, icp_max_ua=12.763, leak_max_na=0.036367, leak_lock_na=-0.014068, tau_ld_ps=105.3, overlap_ps=34.1, rearm_ps=55.3, droop_max_mv=0.010085, bw_min_mhz (cfac=0.85 rfac=0.8)=11.486, bw_max_mhz (cfac=0.85 rfac=0.8)=18.448, pm_min_deg (cfac=0.85 rfac=0.8)=63.6, relock_cycles (cfac=0.85 rfac=0.8)=25, rj_ps (cfac=0.85 rfac=0.8)=1.6139, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-79.47, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=19, wake_offset_ps (cfac=0.85 rfac=0.8)=172.7, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.6006, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.4058, icp_min_ua (cfac=0.85 rfac=0.8)=15.185, icp_max_ua (cfac=0.85 rfac=0.8)=18.511, leak_max_na (cfac=0.85 rfac=0.8)=0.036405, leak_lock_na (cfac=0.85 rfac=0.8)=-0.010966, tau_ld_ps (cfac=0.85 rfac=0.8)=105.3, overlap_ps (cfac=0.85 rfac=0.8)=34.1, rearm_ps (cfac=0.85 rfac=0.8)=55.3, droop_max_mv (cfac=0.85 rfac=0.8)=0.0092488

## Misses and failures

None.

## Runs

| Crossing | Bench | Start (UTC) | End (UTC) | Wall | Exit |
|---|---|---|---|---|---|
| x_ss_rc | ring | 2026-12-24 20:57:49 | 2026-12-24 21:03:52 | 6 min 03 s | 0 |
| x_ss_rc | divider | 2026-12-24 20:54:10 | 2026-12-24 20:57:00 | 2 min 50 s | 0 |
| x_ss_rc | pfdcp | 2026-12-24 20:11:38 | 2026-12-24 20:20:18 | 8 min 40 s | 0 |
| x_ss_rc | spe | 2026-12-24 20:00:43 | 2026-12-24 20:11:27 | 10 min 44 s | 0 |
| x_ss_rc | spur | 2026-12-24 20:51:46 | 2026-12-24 20:53:26 | 1 min 40 s | 0 |
| x_ss_rc | lockwin | 2026-12-24 20:46:11 | 2026-12-24 20:51:22 | 5 min 11 s | 0 |
| x_ss_rc | clamp | 2026-12-24 21:08:28 | 2026-12-24 21:08:38 | 0 min 10 s | 0 |
| x_ss_rc | cpdump | 2026-12-24 20:37:42 | 2026-12-24 20:41:27 | 3 min 45 s | 0 |
| x_ss_rc | power | 2026-12-24 21:03:24 | 2026-12-24 21:05:38 | 2 min 14 s | 0 |
| x_ss_rc | obuf | 2026-12-24 21:06:15 | 2026-12-24 21:07:40 | 1 min 25 s | 0 |
| x_ss_rc | model | 2026-12-24 20:21:57 | 2026-12-24 20:37:42 | 15 min 45 s | 0 |
| x_ss_cold_rc | ring | 2026-12-24 20:58:04 | 2026-12-24 21:04:24 | 6 min 20 s | 0 |
| x_ss_cold_rc | divider | 2026-12-24 20:54:28 | 2026-12-24 20:57:49 | 3 min 21 s | 0 |
| x_ss_cold_rc | pfdcp | 2026-12-24 20:11:44 | 2026-12-24 20:21:59 | 10 min 15 s | 0 |
| x_ss_cold_rc | spe | 2026-12-24 20:00:43 | 2026-12-24 20:13:16 | 12 min 33 s | 0 |
| x_ss_cold_rc | spur | 2026-12-24 20:52:03 | 2026-12-24 20:53:43 | 1 min 40 s | 0 |
| x_ss_cold_rc | lockwin | 2026-12-24 20:46:50 | 2026-12-24 20:51:46 | 4 min 56 s | 0 |
| x_ss_cold_rc | clamp | 2026-12-24 21:08:32 | 2026-12-24 21:08:41 | 0 min 09 s | 0 |
| x_ss_cold_rc | cpdump | 2026-12-24 20:41:27 | 2026-12-24 20:44:51 | 3 min 24 s | 0 |
| x_ss_cold_rc | power | 2026-12-24 21:03:45 | 2026-12-24 21:06:10 | 2 min 25 s | 0 |
| x_ss_cold_rc | obuf | 2026-12-24 21:06:39 | 2026-12-24 21:08:03 | 1 min 24 s | 0 |
| x_ss_cold_rc | model | 2026-12-24 20:21:59 | 2026-12-24 20:43:20 | 21 min 21 s | 0 |
| x_ff_rc | ring | 2026-12-24 20:58:22 | 2026-12-24 21:03:05 | 4 min 43 s | 0 |
| x_ff_rc | divider | 2026-12-24 20:55:16 | 2026-12-24 20:58:04 | 2 min 48 s | 0 |
| x_ff_rc | pfdcp | 2026-12-24 20:11:54 | 2026-12-24 20:22:33 | 10 min 39 s | 0 |
| x_ff_rc | spe | 2026-12-24 20:00:43 | 2026-12-24 20:13:17 | 12 min 34 s | 0 |
| x_ff_rc | spur | 2026-12-24 20:52:31 | 2026-12-24 20:54:10 | 1 min 39 s | 0 |
| x_ff_rc | lockwin | 2026-12-24 20:47:14 | 2026-12-24 20:52:03 | 4 min 49 s | 0 |
| x_ff_rc | clamp | 2026-12-24 21:08:38 | 2026-12-24 21:08:48 | 0 min 10 s | 0 |
| x_ff_rc | cpdump | 2026-12-24 20:42:12 | 2026-12-24 20:45:42 | 3 min 30 s | 0 |
| x_ff_rc | power | 2026-12-24 21:03:52 | 2026-12-24 21:06:15 | 2 min 23 s | 0 |
| x_ff_rc | obuf | 2026-12-24 21:06:41 | 2026-12-24 21:08:06 | 1 min 25 s | 0 |
| x_ff_rc | model | 2026-12-24 20:22:30 | 2026-12-24 20:42:12 | 19 min 42 s | 0 |
| x_ff_hot_rc | ring | 2026-12-24 20:58:36 | 2026-12-24 21:03:24 | 4 min 48 s | 0 |
| x_ff_hot_rc | divider | 2026-12-24 20:55:30 | 2026-12-24 20:58:22 | 2 min 52 s | 0 |
| x_ff_hot_rc | pfdcp | 2026-12-24 20:13:16 | 2026-12-24 20:21:49 | 8 min 33 s | 0 |
| x_ff_hot_rc | spe | 2026-12-24 20:00:43 | 2026-12-24 20:11:38 | 10 min 55 s | 0 |
| x_ff_hot_rc | spur | 2026-12-24 20:52:42 | 2026-12-24 20:54:28 | 1 min 46 s | 0 |
| x_ff_hot_rc | lockwin | 2026-12-24 20:48:07 | 2026-12-24 20:52:31 | 4 min 24 s | 0 |
| x_ff_hot_rc | clamp | 2026-12-24 21:08:41 | 2026-12-24 21:08:50 | 0 min 09 s | 0 |
| x_ff_hot_rc | cpdump | 2026-12-24 20:43:20 | 2026-12-24 20:46:11 | 2 min 51 s | 0 |
| x_ff_hot_rc | power | 2026-12-24 21:04:23 | 2026-12-24 21:06:41 | 2 min 18 s | 0 |
| x_ff_hot_rc | obuf | 2026-12-24 21:07:40 | 2026-12-24 21:08:59 | 1 min 19 s | 0 |
| x_ff_hot_rc | model | 2026-12-24 20:22:33 | 2026-12-24 20:33:39 | 11 min 06 s | 0 |
| x_ff_hot_lv | ring | 2026-12-24 20:59:07 | 2026-12-24 21:03:45 | 4 min 38 s | 0 |
| x_ff_hot_lv | divider | 2026-12-24 20:55:48 | 2026-12-24 20:58:36 | 2 min 48 s | 0 |
| x_ff_hot_lv | pfdcp | 2026-12-24 20:13:17 | 2026-12-24 20:21:57 | 8 min 40 s | 0 |
| x_ff_hot_lv | spe | 2026-12-24 20:00:43 | 2026-12-24 20:11:44 | 11 min 01 s | 0 |
| x_ff_hot_lv | spur | 2026-12-24 20:53:26 | 2026-12-24 20:55:16 | 1 min 50 s | 0 |
| x_ff_hot_lv | lockwin | 2026-12-24 20:48:20 | 2026-12-24 20:52:42 | 4 min 22 s | 0 |
| x_ff_hot_lv | clamp | 2026-12-24 21:08:48 | 2026-12-24 21:08:58 | 0 min 10 s | 0 |
| x_ff_hot_lv | cpdump | 2026-12-24 20:43:52 | 2026-12-24 20:46:50 | 2 min 58 s | 0 |
| x_ff_hot_lv | power | 2026-12-24 21:04:24 | 2026-12-24 21:06:39 | 2 min 15 s | 0 |
| x_ff_hot_lv | obuf | 2026-12-24 21:08:01 | 2026-12-24 21:09:18 | 1 min 17 s | 0 |
| x_ff_hot_lv | model | 2026-12-24 20:32:27 | 2026-12-24 20:43:52 | 11 min 25 s | 0 |
| x_tt_r08 | ring | 2026-12-24 20:59:08 | 2026-12-24 21:04:23 | 5 min 15 s | 0 |
| x_tt_r08 | divider | 2026-12-24 20:56:21 | 2026-12-24 20:59:08 | 2 min 47 s | 0 |
| x_tt_r08 | pfdcp | 2026-12-24 20:20:18 | 2026-12-24 20:32:27 | 12 min 09 s | 0 |
| x_tt_r08 | spe | 2026-12-24 20:00:43 | 2026-12-24 20:11:54 | 11 min 11 s | 0 |
| x_tt_r08 | spur | 2026-12-24 20:53:43 | 2026-12-24 20:55:30 | 1 min 47 s | 0 |
| x_tt_r08 | lockwin | 2026-12-24 20:49:25 | 2026-12-24 20:53:46 | 4 min 21 s | 0 |
| x_tt_r08 | clamp | 2026-12-24 21:08:50 | 2026-12-24 21:09:02 | 0 min 12 s | 0 |
| x_tt_r08 | cpdump | 2026-12-24 20:44:51 | 2026-12-24 20:48:20 | 3 min 29 s | 0 |
| x_tt_r08 | power | 2026-12-24 21:05:38 | 2026-12-24 21:08:01 | 2 min 23 s | 0 |
| x_tt_r08 | obuf | 2026-12-24 21:08:03 | 2026-12-24 21:09:22 | 1 min 19 s | 0 |
| x_tt_r08 | model | 2026-12-24 20:33:39 | 2026-12-24 20:47:14 | 13 min 35 s | 0 |
| x_tt_r12 | ring | 2026-12-24 21:03:05 | 2026-12-24 21:08:28 | 5 min 23 s | 0 |
| x_tt_r12 | divider | 2026-12-24 20:57:00 | 2026-12-24 20:59:07 | 2 min 07 s | 0 |
| x_tt_r12 | pfdcp | 2026-12-24 20:21:49 | 2026-12-24 20:34:25 | 12 min 36 s | 0 |
| x_tt_r12 | spe | 2026-12-24 20:11:27 | 2026-12-24 20:22:30 | 11 min 03 s | 0 |
| x_tt_r12 | spur | 2026-12-24 20:53:46 | 2026-12-24 20:55:48 | 2 min 02 s | 0 |
| x_tt_r12 | lockwin | 2026-12-24 20:51:22 | 2026-12-24 20:56:21 | 4 min 59 s | 0 |
| x_tt_r12 | clamp | 2026-12-24 21:08:58 | 2026-12-24 21:09:10 | 0 min 12 s | 0 |
| x_tt_r12 | cpdump | 2026-12-24 20:45:42 | 2026-12-24 20:49:25 | 3 min 43 s | 0 |
| x_tt_r12 | power | 2026-12-24 21:06:10 | 2026-12-24 21:08:32 | 2 min 22 s | 0 |
| x_tt_r12 | obuf | 2026-12-24 21:08:06 | 2026-12-24 21:09:32 | 1 min 26 s | 0 |
| x_tt_r12 | model | 2026-12-24 20:34:25 | 2026-12-24 20:48:07 | 13 min 42 s | 0 |
