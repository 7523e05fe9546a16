Generated file: written by `tclsh benches/crossings.tcl -j 5 -benches model,pfdcp,spe,lockwin,spur,cpdump,power` (make crossings) from the run folders under build/crossings; do not edit, rerun it. Generator: benches/crossings.tcl.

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

Commit e019d28, clean. Runs from 2026-12-25 02:36:36 to 2026-12-25 03:48:06 UTC, 1 h 11 min 30 s wall, at most 5 at once, one ngspice thread a run (benches model and divider run up to 8 and 3 of their own).

This record holds 49 of the 77 runs: benches pfdcp, spe, spur, lockwin, cpdump, power, model at x_ss_rc, x_ss_cold_rc, x_ff_rc, x_ff_hot_rc, x_ff_hot_lv, x_tt_r08, x_tt_r12.

Margin is in % of the limit: (value - limit) / |limit| for a least, (limit - value) / |limit| for a most, the nearer end for a row with both. A row whose limit is 0 gives its distance in the row's unit. A negative margin is a miss. Values are the rows' worst as signoff sim wrote them (spec/values.csv). A row marked '(its own rfac=... cfac=...)' is a project row with its own passives (`at = {...}` in signoff/pll.toml): signoff sim runs it a second time at the crossing's process, supply and temperature with those passives in place of the crossing's, and its figures carry the same mark.

## x_ss_rc (ss, 0.665 V, 125 °C, R -20 %, C -15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.866 | at most 10 % | +91.3 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 69.22 | at most 70 ps | +1.1 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.94 | at least 1.9 ns | +2.1 % | met |
| spe | static_phase_error | spe.spe_max_ps | 7.353 | at most 30 ps | +75.5 % | met |
| spur | ref_spur | spur.spur_dbc | -85.855 | at most -35 dBc | +145.3 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.656 | at most 1.5 ps | +56.3 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 6.23 | at most 20 mV | +68.8 % | met |
| power | power | power.power_mw | 1.4884 | at most 12 mW | +87.6 % | met |
| power | m4_pump_standby | power.standby_cp_mw | 0.040525 | at most 0.1 mW | +59.5 % | met |
| model | bandwidth_low | model.bw_min_mhz | 9.7795 | at least 8 MHz | +22.2 % | met |
| model | bandwidth_high | model.bw_max_mhz | 14.993 | at most 25 MHz | +40.0 % | met |
| model | phase_margin | model.pm_min_deg | 62.051 | at least 55 deg | +12.8 % | met |
| model | relock | model.relock_cycles | 71 | at most 100 cycles | +29.0 % | met |
| model | random_jitter | model.rj_ps | 2.0995 | at most 5 ps | +58.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 9.7795 | at least 8 MHz | +22.2 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 62.051 | at least 55 deg | +12.8 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 20 | at least 16 | +25.0 % | met |

Figures no row judges:

- pfdcp: reset_ps=30.75, q0_fc=0.0428, q0_lo_fc=0.042, code_lo=5, code_hi=6
- spe: spe_nominal_ps=2.901, code_lo=5, code_hi=6, seeds=20, aided_groups=0
- spur: ripple_mv=0.00946, kvco_ghz_per_v=5.3866, spe_ps=-1.804, band=15, pump_code=6, vctrl_v=0.29628
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=77.9, tau_ld_margin_max_ps=78.4, inwin_delay_ps=41.4, inwin_delay_min_ps=27.1
- cpdump: vbmax=0.25918..0.45623, vbmin=0.24828..0.44464, qi=-2.4569e-14..2.4234e-14, q_ss_v25c10f=0.012676, q_b1_v25c10f=-16.137, q_b10_v25c10f=-16.123, q_a1_v25c10f=0.003422, q_a2_v25c10f=0.0086698, exc_mv_v25c10f=15.269, above_mv_v25c10f=-186, below_mv_v25c10f=-5.8184, q_ss_v25c10r=0.012676, q_b1_v25c10r=16.643, q_b10_v25c10r=16.742, q_a1_v25c10r=0.029321, q_a2_v25c10r=0.017562, exc_mv_v25c10r=8.4486, above_mv_v25c10r=-190.82, below_mv_v25c10r=-0.8434, q_ss_v25c15f=0.078134, q_b1_v25c15f=-22.365, q_b10_v25c15f=-22.319, q_a1_v25c15f=0.06363, q_a2_v25c15f=0.07173, exc_mv_v25c15f=18.584, above_mv_v25c15f=-183.11, below_mv_v25c15f=-5.4856, q_ss_v25c15r=0.078134, q_b1_v25c15r=24.039, q_b10_v25c15r=24.234, (and 42 more, not printed)
- power: f_vco_ghz=5.9904, cp_mw=0.16139, standby_mw=0.53933
- model: l_ring_1mhz_dbc=-78.45, div_errors=0, wake_offset_ps=508.6, kvco_min_ghz_per_v=3.8049, kvco_max_ghz_per_v=6.8686, icp_min_ua=15.373, icp_max_ua=18.324, leak_max_na=0.48966, leak_lock_na=0.050017, tau_ld_ps=126.2, overlap_ps=45.8, rearm_ps=73.1, droop_max_mv=0.04221, bw_min_mhz (cfac=0.85 rfac=0.8)=9.7795, bw_max_mhz (cfac=0.85 rfac=0.8)=14.993, pm_min_deg (cfac=0.85 rfac=0.8)=62.051, relock_cycles (cfac=0.85 rfac=0.8)=71, rj_ps (cfac=0.85 rfac=0.8)=2.0995, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-78.45, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=20, wake_offset_ps (cfac=0.85 rfac=0.8)=508.6, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=3.8049, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=6.8686, icp_min_ua (cfac=0.85 rfac=0.8)=15.373, icp_max_ua (cfac=0.85 rfac=0.8)=18.324, leak_max_na (cfac=0.85 rfac=0.8)=0.48966, leak_lock_na (cfac=0.85 rfac=0.8)=0.050017, tau_ld_ps (cfac=0.85 rfac=0.8)=126.2, overlap_ps (cfac=0.85 rfac=0.8)=45.8, rearm_ps (cfac=0.85 rfac=0.8)=73.1, droop_max_mv (cfac=0.85 rfac=0.8)=0.04221

## x_ss_cold_rc (ss, 0.665 V, -40 °C, R -20 %, C -15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.634 | at most 10 % | +93.7 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 60.53 | at most 70 ps | +13.5 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.95 | at least 1.9 ns | +2.6 % | met |
| spe | static_phase_error | spe.spe_max_ps | 10.048 | at most 30 ps | +66.5 % | met |
| spur | ref_spur | spur.spur_dbc | -81.135 | at most -35 dBc | +131.8 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.5375 | at most 1.5 ps | +64.2 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 6.23 | at most 20 mV | +68.8 % | met |
| power | power | power.power_mw | 1.5961 | at most 12 mW | +86.7 % | met |
| power | m4_pump_standby | power.standby_cp_mw | 0.043627 | at most 0.1 mW | +56.4 % | met |
| model | bandwidth_low | model.bw_min_mhz | 11.892 | at least 8 MHz | +48.7 % | met |
| model | bandwidth_high | model.bw_max_mhz | 16.832 | at most 25 MHz | +32.7 % | met |
| model | phase_margin | model.pm_min_deg | 63.772 | at least 55 deg | +15.9 % | met |
| model | relock | model.relock_cycles | 29 | at most 100 cycles | +71.0 % | met |
| model | random_jitter | model.rj_ps | 1.6021 | at most 5 ps | +68.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.892 | at least 8 MHz | +48.7 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 63.772 | at least 55 deg | +15.9 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 19 | at least 16 | +18.8 % | met |

Figures no row judges:

- pfdcp: reset_ps=24.75, q0_fc=0.0936, q0_lo_fc=0.0865, code_lo=4, code_hi=5
- spe: spe_nominal_ps=5.495, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.01083, kvco_ghz_per_v=8.1025, spe_ps=-4.357, band=14, pump_code=5, vctrl_v=0.37886
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=76.8, tau_ld_margin_max_ps=77.2, inwin_delay_ps=36.2, inwin_delay_min_ps=24
- cpdump: vbmax=0.25419..0.45365, vbmin=0.24377..0.44398, qi=-2.593e-14..2.6128e-14, q_ss_v25c10f=-0.016515, q_b1_v25c10f=-17.448, q_b10_v25c10f=-17.437, q_a1_v25c10f=-0.024203, q_a2_v25c10f=-0.020373, exc_mv_v25c10f=9.4632, above_mv_v25c10f=-191.62, below_mv_v25c10f=-0.5636, q_ss_v25c10r=-0.016515, q_b1_v25c10r=17.627, q_b10_v25c10r=17.74, q_a1_v25c10r=-0.0027307, q_a2_v25c10r=-0.012166, exc_mv_v25c10r=3.3097, above_mv_v25c10r=-195.81, below_mv_v25c10r=3.7355, q_ss_v25c15f=0.0047292, q_b1_v25c15f=-24.795, q_b10_v25c15f=-24.762, q_a1_v25c15f=-0.0085674, q_a2_v25c15f=-0.0019318, exc_mv_v25c15f=12.369, above_mv_v25c15f=-188.85, below_mv_v25c15f=-0.0616, q_ss_v25c15r=0.0047292, q_b1_v25c15r=25.526, q_b10_v25c15r=25.756, (and 42 more, not printed)
- power: f_vco_ghz=5.995, cp_mw=0.17806, standby_mw=0.60962
- model: l_ring_1mhz_dbc=-78.76, div_errors=0, wake_offset_ps=510.6, kvco_min_ghz_per_v=5.6204, kvco_max_ghz_per_v=8.3231, icp_min_ua=13.684, icp_max_ua=16.634, leak_max_na=0.025554, leak_lock_na=-0.013529, tau_ld_ps=114.6, overlap_ps=38.1, rearm_ps=63.7, droop_max_mv=0.01141, bw_min_mhz (cfac=0.85 rfac=0.8)=11.892, bw_max_mhz (cfac=0.85 rfac=0.8)=16.832, pm_min_deg (cfac=0.85 rfac=0.8)=63.772, relock_cycles (cfac=0.85 rfac=0.8)=29, rj_ps (cfac=0.85 rfac=0.8)=1.6021, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-78.76, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=19, wake_offset_ps (cfac=0.85 rfac=0.8)=510.6, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=5.6204, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.3231, icp_min_ua (cfac=0.85 rfac=0.8)=13.684, icp_max_ua (cfac=0.85 rfac=0.8)=16.634, leak_max_na (cfac=0.85 rfac=0.8)=0.025554, leak_lock_na (cfac=0.85 rfac=0.8)=-0.013529, tau_ld_ps (cfac=0.85 rfac=0.8)=114.6, overlap_ps (cfac=0.85 rfac=0.8)=38.1, rearm_ps (cfac=0.85 rfac=0.8)=63.7, droop_max_mv (cfac=0.85 rfac=0.8)=0.01141

## x_ff_rc (ff, 0.735 V, -40 °C, R +20 %, C +15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.622 | at most 10 % | +93.8 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 45.03 | at most 70 ps | +35.7 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.96 | at least 1.9 ns | +3.2 % | met |
| spe | static_phase_error | spe.spe_max_ps | 14.982 | at most 30 ps | +50.1 % | met |
| spur | ref_spur | spur.spur_dbc | -85.843 | at most -35 dBc | +145.3 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.6129 | at most 1.5 ps | +59.1 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 5.18 | at most 20 mV | +74.1 % | met |
| power | power | power.power_mw | 3.4604 | at most 12 mW | +71.2 % | met |
| power | m4_pump_standby | power.standby_cp_mw | 0.036558 | at most 0.1 mW | +63.4 % | met |
| model | bandwidth_low | model.bw_min_mhz | 9.1375 | at least 8 MHz | +14.2 % | met |
| model | bandwidth_high | model.bw_max_mhz | 19.858 | at most 25 MHz | +20.6 % | met |
| model | phase_margin | model.pm_min_deg | 62.142 | at least 55 deg | +13.0 % | met |
| model | relock | model.relock_cycles | 31 | at most 100 cycles | +69.0 % | met |
| model | random_jitter | model.rj_ps | 1.453 | at most 5 ps | +70.9 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 10.19 | at least 8 MHz | +27.4 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 62.142 | at least 55 deg | +13.0 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 18 | at least 16 | +12.5 % | met |

Figures no row judges:

- pfdcp: reset_ps=17, q0_fc=0.0668, q0_lo_fc=0.0624, code_lo=3, code_hi=4
- spe: spe_nominal_ps=5.705, code_lo=3, code_hi=4, seeds=20, aided_groups=0
- spur: ripple_mv=0.0063, kvco_ghz_per_v=8.0957, spe_ps=-3.436, band=9, pump_code=4, vctrl_v=0.37767
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=64.3, tau_ld_margin_max_ps=66, inwin_delay_ps=22.1, inwin_delay_min_ps=14.9
- cpdump: vbmax=0.25628..0.45518, vbmin=0.24886..0.44776, qi=-2.1307e-14..2.1805e-14, q_ss_v25c10f=-0.017396, q_b1_v25c10f=-14.114, q_b10_v25c10f=-14.111, q_a1_v25c10f=-0.024759, q_a2_v25c10f=-0.021028, exc_mv_v25c10f=10.007, above_mv_v25c10f=-191.03, below_mv_v25c10f=-3.3807, q_ss_v25c10r=-0.017396, q_b1_v25c10r=14.118, q_b10_v25c10r=14.226, q_a1_v25c10r=-0.0055186, q_a2_v25c10r=-0.013171, exc_mv_v25c10r=5.6096, above_mv_v25c10r=-193.72, below_mv_v25c10r=-0.6933, q_ss_v25c15f=-0.03057, q_b1_v25c15f=-20.409, q_b10_v25c15f=-20.398, q_a1_v25c15f=-0.043778, q_a2_v25c15f=-0.037888, exc_mv_v25c15f=11.993, above_mv_v25c15f=-189.17, below_mv_v25c15f=-2.749, q_ss_v25c15r=-0.03057, q_b1_v25c15r=20.451, q_b10_v25c15r=20.674, (and 42 more, not printed)
- power: f_vco_ghz=5.9942, cp_mw=0.15276, standby_mw=1.2609
- model: l_ring_1mhz_dbc=-81.34, div_errors=0, wake_offset_ps=474.3, kvco_min_ghz_per_v=5.2047, kvco_max_ghz_per_v=10.253, icp_min_ua=8.7404, icp_max_ua=11.239, leak_max_na=0.042652, leak_lock_na=-0.021337, tau_ld_ps=88.8, overlap_ps=26.8, rearm_ps=43.8, droop_max_mv=0.013301, bw_min_mhz (cfac=0.85 rfac=0.8)=10.19, bw_max_mhz (cfac=0.85 rfac=0.8)=19.57, pm_min_deg (cfac=0.85 rfac=0.8)=62.621, relock_cycles (cfac=0.85 rfac=0.8)=59, rj_ps (cfac=0.85 rfac=0.8)=1.2426, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-81.86, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=19, wake_offset_ps (cfac=0.85 rfac=0.8)=473.3, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.6905, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=9.8428, icp_min_ua (cfac=0.85 rfac=0.8)=13.084, icp_max_ua (cfac=0.85 rfac=0.8)=16.738, leak_max_na (cfac=0.85 rfac=0.8)=0.042961, leak_lock_na (cfac=0.85 rfac=0.8)=-0.023654, tau_ld_ps (cfac=0.85 rfac=0.8)=88.8, overlap_ps (cfac=0.85 rfac=0.8)=26.8, rearm_ps (cfac=0.85 rfac=0.8)=43.8, droop_max_mv (cfac=0.85 rfac=0.8)=0.01995

## x_ff_hot_rc (ff, 0.735 V, 125 °C, R +20 %, C +15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.836 | at most 10 % | +91.6 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 49.54 | at most 70 ps | +29.2 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.96 | at least 1.9 ns | +3.2 % | met |
| spe | static_phase_error | spe.spe_max_ps | 10.43 | at most 30 ps | +65.2 % | met |
| spur | ref_spur | spur.spur_dbc | -86.276 | at most -35 dBc | +146.5 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.6452 | at most 1.5 ps | +57.0 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 12.35 | at most 20 mV | +38.2 % | met |
| power | power | power.power_mw | 3.3451 | at most 12 mW | +72.1 % | met |
| power | m4_pump_standby | power.standby_cp_mw | 0.038174 | at most 0.1 mW | +61.8 % | met |
| model | bandwidth_low | model.bw_min_mhz | 12.817 | at least 8 MHz | +60.2 % | met |
| model | bandwidth_high | model.bw_max_mhz | 20.073 | at most 25 MHz | +19.7 % | met |
| model | phase_margin | model.pm_min_deg | 61.986 | at least 55 deg | +12.7 % | met |
| model | relock | model.relock_cycles | 31 | at most 100 cycles | +69.0 % | met |
| model | random_jitter | model.rj_ps | 1.7501 | at most 5 ps | +65.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.95 | at least 8 MHz | +49.4 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 61.986 | at least 55 deg | +12.7 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 21 | at least 16 | +31.2 % | met |

Figures no row judges:

- pfdcp: reset_ps=24.5, q0_fc=0.0809, q0_lo_fc=0.0791, code_lo=4, code_hi=5
- spe: spe_nominal_ps=5.891, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.00645, kvco_ghz_per_v=7.529, spe_ps=-4.512, band=10, pump_code=4, vctrl_v=0.35638
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=67.3, tau_ld_margin_max_ps=67.8, inwin_delay_ps=25.3, inwin_delay_min_ps=16.8
- cpdump: vbmax=0.26402..0.46235, vbmin=0.25513..0.45313, qi=-2.1988e-14..2.2358e-14, q_ss_v25c10f=0.0030184, q_b1_v25c10f=-14.475, q_b10_v25c10f=-14.47, q_a1_v25c10f=-0.0057742, q_a2_v25c10f=0.00019349, exc_mv_v25c10f=18.87, above_mv_v25c10f=-182.31, below_mv_v25c10f=-11.06, q_ss_v25c10r=0.0030184, q_b1_v25c10r=14.678, q_b10_v25c10r=14.774, q_a1_v25c10r=0.018345, q_a2_v25c10r=0.0097141, exc_mv_v25c10r=13.383, above_mv_v25c10r=-185.98, below_mv_v25c10r=-7.3948, q_ss_v25c15f=-0.0096491, q_b1_v25c15f=-20.819, q_b10_v25c15f=-20.803, q_a1_v25c15f=-0.025624, q_a2_v25c15f=-0.018184, exc_mv_v25c15f=21.395, above_mv_v25c15f=-180.04, below_mv_v25c15f=-10.411, q_ss_v25c15r=-0.0096491, q_b1_v25c15r=21.225, q_b10_v25c15r=21.422, (and 42 more, not printed)
- power: f_vco_ghz=5.993, cp_mw=0.15963, standby_mw=1.1578
- model: l_ring_1mhz_dbc=-81.31, div_errors=0, wake_offset_ps=479.2, kvco_min_ghz_per_v=4.5632, kvco_max_ghz_per_v=8.3026, icp_min_ua=11.438, icp_max_ua=14.002, leak_max_na=0.2365, leak_lock_na=0.011481, tau_ld_ps=102.8, overlap_ps=32.1, rearm_ps=50.2, droop_max_mv=0.0071582, bw_min_mhz (cfac=0.85 rfac=0.8)=11.95, bw_max_mhz (cfac=0.85 rfac=0.8)=18.354, pm_min_deg (cfac=0.85 rfac=0.8)=63.907, relock_cycles (cfac=0.85 rfac=0.8)=55, rj_ps (cfac=0.85 rfac=0.8)=1.4506, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-82.46, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=19, wake_offset_ps (cfac=0.85 rfac=0.8)=484.4, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.325, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.0004, icp_min_ua (cfac=0.85 rfac=0.8)=16.82, icp_max_ua (cfac=0.85 rfac=0.8)=20.579, leak_max_na (cfac=0.85 rfac=0.8)=0.23084, leak_lock_na (cfac=0.85 rfac=0.8)=-0.015081, tau_ld_ps (cfac=0.85 rfac=0.8)=102.8, overlap_ps (cfac=0.85 rfac=0.8)=32.1, rearm_ps (cfac=0.85 rfac=0.8)=50.2, droop_max_mv (cfac=0.85 rfac=0.8)=0.012722

## x_ff_hot_lv (ff, 0.665 V, 125 °C, R -20 %, C -15 %)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.731 | at most 10 % | +92.7 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 51.98 | at most 70 ps | +25.7 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.96 | at least 1.9 ns | +3.2 % | met |
| spe | static_phase_error | spe.spe_max_ps | 7.231 | at most 30 ps | +75.9 % | met |
| spur | ref_spur | spur.spur_dbc | -83.355 | at most -35 dBc | +138.2 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.5949 | at most 1.5 ps | +60.3 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 9.46 | at most 20 mV | +52.7 % | met |
| power | power | power.power_mw | 2.3992 | at most 12 mW | +80.0 % | met |
| power | m4_pump_standby | power.standby_cp_mw | 0.045997 | at most 0.1 mW | +54.0 % | met |
| model | bandwidth_low | model.bw_min_mhz | 12.311 | at least 8 MHz | +53.9 % | met |
| model | bandwidth_high | model.bw_max_mhz | 18.369 | at most 25 MHz | +26.5 % | met |
| model | phase_margin | model.pm_min_deg | 64.058 | at least 55 deg | +16.5 % | met |
| model | relock | model.relock_cycles | 59 | at most 100 cycles | +41.0 % | met |
| model | random_jitter | model.rj_ps | 1.652 | at most 5 ps | +67.0 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 12.311 | at least 8 MHz | +53.9 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 64.058 | at least 55 deg | +16.5 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 18 | at least 16 | +12.5 % | met |

Figures no row judges:

- pfdcp: reset_ps=23.75, q0_fc=0.0688, q0_lo_fc=0.0687, code_lo=5, code_hi=6
- spe: spe_nominal_ps=2.758, code_lo=5, code_hi=6, seeds=20, aided_groups=0
- spur: ripple_mv=0.00974, kvco_ghz_per_v=6.9758, spe_ps=-2.584, band=11, pump_code=5, vctrl_v=0.33635
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=71.8, tau_ld_margin_max_ps=72.7, inwin_delay_ps=28, inwin_delay_min_ps=18.5
- cpdump: vbmax=0.2612..0.45946, vbmin=0.24951..0.44712, qi=-2.8256e-14..2.7646e-14, q_ss_v25c10f=0.00047167, q_b1_v25c10f=-18.632, q_b10_v25c10f=-18.616, q_a1_v25c10f=-0.0080837, q_a2_v25c10f=-0.0031702, exc_mv_v25c10f=17.354, above_mv_v25c10f=-183.98, below_mv_v25c10f=-7.3924, q_ss_v25c10r=0.00047167, q_b1_v25c10r=18.97, q_b10_v25c10r=19.085, q_a1_v25c10r=0.017342, q_a2_v25c10r=0.0049846, exc_mv_v25c10r=10.276, above_mv_v25c10r=-188.8, below_mv_v25c10r=-2.5146, q_ss_v25c15f=0.0073046, q_b1_v25c15f=-26.461, q_b10_v25c15f=-26.413, q_a1_v25c15f=-0.0068224, q_a2_v25c15f=0.00084136, exc_mv_v25c15f=20.638, above_mv_v25c15f=-181.15, below_mv_v25c15f=-6.5729, q_ss_v25c15r=0.0073046, q_b1_v25c15r=27.414, q_b10_v25c15r=27.646, (and 42 more, not printed)
- power: f_vco_ghz=5.9928, cp_mw=0.18759, standby_mw=0.86932
- model: l_ring_1mhz_dbc=-80.84, div_errors=0, wake_offset_ps=489.2, kvco_min_ghz_per_v=4.5808, kvco_max_ghz_per_v=7.5892, icp_min_ua=17.627, icp_max_ua=20.897, leak_max_na=0.6526, leak_lock_na=0.021023, tau_ld_ps=104.9, overlap_ps=34.1, rearm_ps=54.1, droop_max_mv=0.01774, bw_min_mhz (cfac=0.85 rfac=0.8)=12.311, bw_max_mhz (cfac=0.85 rfac=0.8)=18.369, pm_min_deg (cfac=0.85 rfac=0.8)=64.058, relock_cycles (cfac=0.85 rfac=0.8)=59, rj_ps (cfac=0.85 rfac=0.8)=1.652, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-80.84, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=18, wake_offset_ps (cfac=0.85 rfac=0.8)=489.2, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.5808, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=7.5892, icp_min_ua (cfac=0.85 rfac=0.8)=17.627, icp_max_ua (cfac=0.85 rfac=0.8)=20.897, leak_max_na (cfac=0.85 rfac=0.8)=0.6526, leak_lock_na (cfac=0.85 rfac=0.8)=0.021023, tau_ld_ps (cfac=0.85 rfac=0.8)=104.9, overlap_ps (cfac=0.85 rfac=0.8)=34.1, rearm_ps (cfac=0.85 rfac=0.8)=54.1, droop_max_mv (cfac=0.85 rfac=0.8)=0.01774

## x_tt_r08 (tt, 0.7 V, 25 °C, R -20 %, C typical)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.769 | at most 10 % | +92.3 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 52.79 | at most 70 ps | +24.6 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.95 | at least 1.9 ns | +2.6 % | met |
| spe | static_phase_error | spe.spe_max_ps | 7.621 | at most 30 ps | +74.6 % | met |
| spur | ref_spur | spur.spur_dbc | -82.95 | at most -35 dBc | +137.0 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.5718 | at most 1.5 ps | +61.9 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 6.07 | at most 20 mV | +69.7 % | met |
| power | power | power.power_mw | 2.3062 | at most 12 mW | +80.8 % | met |
| power | m4_pump_standby | power.standby_cp_mw | 0.05025 | at most 0.1 mW | +49.8 % | met |
| model | bandwidth_low | model.bw_min_mhz | 10.082 | at least 8 MHz | +26.0 % | met |
| model | bandwidth_high | model.bw_max_mhz | 19.682 | at most 25 MHz | +21.3 % | met |
| model | phase_margin | model.pm_min_deg | 64.354 | at least 55 deg | +17.0 % | met |
| model | relock | model.relock_cycles | 29 | at most 100 cycles | +71.0 % | met |
| model | random_jitter | model.rj_ps | 1.5462 | at most 5 ps | +69.1 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.488 | at least 8 MHz | +43.6 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 64.354 | at least 55 deg | +17.0 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 18 | at least 16 | +12.5 % | met |

Figures no row judges:

- pfdcp: reset_ps=24.25, q0_fc=0.0776, q0_lo_fc=0.0728, code_lo=4, code_hi=5
- spe: spe_nominal_ps=3.697, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.00955, kvco_ghz_per_v=7.4555, spe_ps=-2.367, band=12, pump_code=5, vctrl_v=0.36082
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=71, tau_ld_margin_max_ps=71.2, inwin_delay_ps=30.2, inwin_delay_min_ps=19.9
- cpdump: vbmax=0.25688..0.45607, vbmin=0.24651..0.44564, qi=-2.9042e-14..2.9375e-14, q_ss_v25c10f=-0.02198, q_b1_v25c10f=-19.3, q_b10_v25c10f=-19.286, q_a1_v25c10f=-0.031291, q_a2_v25c10f=-0.026642, exc_mv_v25c10f=11.951, above_mv_v25c10f=-189.19, below_mv_v25c10f=-2.9203, q_ss_v25c10r=-0.02198, q_b1_v25c10r=19.527, q_b10_v25c10r=19.666, q_a1_v25c10r=-0.0057328, q_a2_v25c10r=-0.016581, exc_mv_v25c10r=5.6956, above_mv_v25c10r=-193.12, below_mv_v25c10r=1.0723, q_ss_v25c15f=-0.012404, q_b1_v25c15f=-27.454, q_b10_v25c15f=-27.411, q_a1_v25c15f=-0.028206, q_a2_v25c15f=-0.020671, exc_mv_v25c15f=14.851, above_mv_v25c15f=-186.44, below_mv_v25c15f=-2.3226, q_ss_v25c15r=-0.012404, q_b1_v25c15r=28.27, q_b10_v25c15r=28.553, (and 42 more, not printed)
- power: f_vco_ghz=5.9943, cp_mw=0.20622, standby_mw=0.84883
- model: l_ring_1mhz_dbc=-79.77, div_errors=0, wake_offset_ps=489.3, kvco_min_ghz_per_v=4.7304, kvco_max_ghz_per_v=7.673, icp_min_ua=15.09, icp_max_ua=18.543, leak_max_na=0.035448, leak_lock_na=-0.013545, tau_ld_ps=105.3, overlap_ps=34, rearm_ps=55.4, droop_max_mv=0.0097107, bw_min_mhz (cfac=0.85 rfac=0.8)=11.488, bw_max_mhz (cfac=0.85 rfac=0.8)=18.452, pm_min_deg (cfac=0.85 rfac=0.8)=63.595, relock_cycles (cfac=0.85 rfac=0.8)=59, rj_ps (cfac=0.85 rfac=0.8)=1.6139, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-79.47, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=18, wake_offset_ps (cfac=0.85 rfac=0.8)=488.2, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.6006, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.4058, icp_min_ua (cfac=0.85 rfac=0.8)=15.185, icp_max_ua (cfac=0.85 rfac=0.8)=18.511, leak_max_na (cfac=0.85 rfac=0.8)=0.035448, leak_lock_na (cfac=0.85 rfac=0.8)=-0.0084394, tau_ld_ps (cfac=0.85 rfac=0.8)=105.3, overlap_ps (cfac=0.85 rfac=0.8)=34, rearm_ps (cfac=0.85 rfac=0.8)=55.4, droop_max_mv (cfac=0.85 rfac=0.8)=0.0071179

## x_tt_r12 (tt, 0.7 V, 25 °C, R +20 %, C typical)

| Bench | Row | Figure | Value | Limit | Margin | Verdict |
|---|---|---|---|---|---|---|
| pfdcp | pfdcp_gain | pfdcp.gain_err_pct | 0.808 | at most 10 % | +91.9 % | met |
| pfdcp | dr2_dead_time | pfdcp.dead_ps | 54.54 | at most 70 ps | +22.1 % | met |
| pfdcp | dr2_linear_range | pfdcp.linear_max_ns | 1.95 | at least 1.9 ns | +2.6 % | met |
| spe | static_phase_error | spe.spe_max_ps | 10.342 | at most 30 ps | +65.5 % | met |
| spur | ref_spur | spur.spur_dbc | -84.79 | at most -35 dBc | +142.3 % | met |
| lockwin | dr1_lockwin_two_sided | lockwin.errors | 0 | at most 0 | +0  (limit 0) | met |
| cpdump | l2_dump_recovery | cpdump.recover_ps | 0.6459 | at most 1.5 ps | +56.9 % | met |
| cpdump | l2_dump_headroom | cpdump.dump_out_mv | 5.7 | at most 20 mV | +71.5 % | met |
| power | power | power.power_mw | 2.2039 | at most 12 mW | +81.6 % | met |
| power | m4_pump_standby | power.standby_cp_mw | 0.033074 | at most 0.1 mW | +66.9 % | met |
| model | bandwidth_low | model.bw_min_mhz | 10.188 | at least 8 MHz | +27.3 % | met |
| model | bandwidth_high | model.bw_max_mhz | 20.834 | at most 25 MHz | +16.7 % | met |
| model | phase_margin | model.pm_min_deg | 62.665 | at least 55 deg | +13.9 % | met |
| model | relock | model.relock_cycles | 29 | at most 100 cycles | +71.0 % | met |
| model | random_jitter | model.rj_ps | 1.666 | at most 5 ps | +66.7 % | met |
| model | x2_bandwidth_crossing (its own cfac=0.85 rfac=0.8) | model.bw_min_mhz | 11.488 | at least 8 MHz | +43.6 % | met |
| model | dr3_phase_margin_tt | model.pm_min_deg | 62.665 | at least 55 deg | +13.9 % | met |
| model | dr1_fast_start | model.dr1_fast_out_cycles | 0 | at most 0 | +0  (limit 0) | met |
| model | l3_dr1_tried | model.dr1_in_window_cycles | 18 | at least 16 | +12.5 % | met |

Figures no row judges:

- pfdcp: reset_ps=24.5, q0_fc=0.0731, q0_lo_fc=0.0687, code_lo=4, code_hi=5
- spe: spe_nominal_ps=5.221, code_lo=4, code_hi=5, seeds=20, aided_groups=0
- spur: ripple_mv=0.00773, kvco_ghz_per_v=7.4557, spe_ps=-3.227, band=12, pump_code=5, vctrl_v=0.36083
- lockwin: phi=-1900..1900, tau_ld_margin_min_ps=71, tau_ld_margin_max_ps=71.2, inwin_delay_ps=30.2, inwin_delay_min_ps=19.9
- cpdump: vbmax=0.2567..0.4557, vbmin=0.24836..0.4473, qi=-2.011e-14..2.0464e-14, q_ss_v25c10f=-0.014167, q_b1_v25c10f=-13.371, q_b10_v25c10f=-13.368, q_a1_v25c10f=-0.022265, q_a2_v25c10f=-0.018007, exc_mv_v25c10f=11.201, above_mv_v25c10f=-189.84, below_mv_v25c10f=-3.9206, q_ss_v25c10r=-0.014167, q_b1_v25c10r=13.437, q_b10_v25c10r=13.526, q_a1_v25c10r=-0.0010082, q_a2_v25c10r=-0.009688, exc_mv_v25c10r=6.0975, above_mv_v25c10r=-193.31, below_mv_v25c10r=-0.4479, q_ss_v25c15f=-0.024422, q_b1_v25c15f=-19.256, q_b10_v25c15f=-19.245, q_a1_v25c15f=-0.038463, q_a2_v25c15f=-0.03193, exc_mv_v25c15f=13.548, above_mv_v25c15f=-187.61, below_mv_v25c15f=-3.3895, q_ss_v25c15r=-0.024422, q_b1_v25c15r=19.461, q_b10_v25c15r=19.642, (and 42 more, not printed)
- power: f_vco_ghz=5.9943, cp_mw=0.13871, standby_mw=0.79696
- model: l_ring_1mhz_dbc=-79.77, div_errors=0, wake_offset_ps=489.3, kvco_min_ghz_per_v=4.7297, kvco_max_ghz_per_v=7.6734, icp_min_ua=10.367, icp_max_ua=12.763, leak_max_na=0.034896, leak_lock_na=-0.01338, tau_ld_ps=105.3, overlap_ps=34, rearm_ps=55.4, droop_max_mv=0.0095922, bw_min_mhz (cfac=0.85 rfac=0.8)=11.488, bw_max_mhz (cfac=0.85 rfac=0.8)=18.452, pm_min_deg (cfac=0.85 rfac=0.8)=63.595, relock_cycles (cfac=0.85 rfac=0.8)=59, rj_ps (cfac=0.85 rfac=0.8)=1.6139, l_ring_1mhz_dbc (cfac=0.85 rfac=0.8)=-79.47, div_errors (cfac=0.85 rfac=0.8)=0, dr1_fast_out_cycles (cfac=0.85 rfac=0.8)=0, dr1_in_window_cycles (cfac=0.85 rfac=0.8)=18, wake_offset_ps (cfac=0.85 rfac=0.8)=488.2, kvco_min_ghz_per_v (cfac=0.85 rfac=0.8)=4.6006, kvco_max_ghz_per_v (cfac=0.85 rfac=0.8)=8.4058, icp_min_ua (cfac=0.85 rfac=0.8)=15.185, icp_max_ua (cfac=0.85 rfac=0.8)=18.511, leak_max_na (cfac=0.85 rfac=0.8)=0.035448, leak_lock_na (cfac=0.85 rfac=0.8)=-0.0084394, tau_ld_ps (cfac=0.85 rfac=0.8)=105.3, overlap_ps (cfac=0.85 rfac=0.8)=34, rearm_ps (cfac=0.85 rfac=0.8)=55.4, droop_max_mv (cfac=0.85 rfac=0.8)=0.0071179

## Misses and failures

None.

## Runs

| Crossing | Bench | Start (UTC) | End (UTC) | Wall | Exit |
|---|---|---|---|---|---|
| x_ss_rc | pfdcp | 2026-12-25 02:53:22 | 2026-12-25 03:02:41 | 9 min 19 s | 0 |
| x_ss_rc | spe | 2026-12-25 02:36:36 | 2026-12-25 02:52:18 | 15 min 42 s | 0 |
| x_ss_rc | spur | 2026-12-25 03:36:33 | 2026-12-25 03:38:10 | 1 min 37 s | 0 |
| x_ss_rc | lockwin | 2026-12-25 03:31:14 | 2026-12-25 03:36:03 | 4 min 49 s | 0 |
| x_ss_rc | cpdump | 2026-12-25 03:24:48 | 2026-12-25 03:27:42 | 2 min 54 s | 0 |
| x_ss_rc | power | 2026-12-25 03:40:34 | 2026-12-25 03:43:59 | 3 min 25 s | 0 |
| x_ss_rc | model | 2026-12-25 03:07:16 | 2026-12-25 03:16:33 | 9 min 17 s | 0 |
| x_ss_cold_rc | pfdcp | 2026-12-25 02:53:44 | 2026-12-25 03:06:49 | 13 min 05 s | 0 |
| x_ss_cold_rc | spe | 2026-12-25 02:36:36 | 2026-12-25 02:53:44 | 17 min 08 s | 0 |
| x_ss_cold_rc | spur | 2026-12-25 03:37:33 | 2026-12-25 03:39:13 | 1 min 40 s | 0 |
| x_ss_cold_rc | lockwin | 2026-12-25 03:31:30 | 2026-12-25 03:36:33 | 5 min 03 s | 0 |
| x_ss_cold_rc | cpdump | 2026-12-25 03:26:47 | 2026-12-25 03:30:06 | 3 min 19 s | 0 |
| x_ss_cold_rc | power | 2026-12-25 03:40:47 | 2026-12-25 03:44:29 | 3 min 42 s | 0 |
| x_ss_cold_rc | model | 2026-12-25 03:11:20 | 2026-12-25 03:19:33 | 8 min 13 s | 0 |
| x_ff_rc | pfdcp | 2026-12-25 02:54:29 | 2026-12-25 03:07:16 | 12 min 47 s | 0 |
| x_ff_rc | spe | 2026-12-25 02:36:36 | 2026-12-25 02:54:29 | 17 min 53 s | 0 |
| x_ff_rc | spur | 2026-12-25 03:37:44 | 2026-12-25 03:39:21 | 1 min 37 s | 0 |
| x_ff_rc | lockwin | 2026-12-25 03:31:49 | 2026-12-25 03:36:16 | 4 min 27 s | 0 |
| x_ff_rc | cpdump | 2026-12-25 03:27:42 | 2026-12-25 03:31:14 | 3 min 32 s | 0 |
| x_ff_rc | power | 2026-12-25 03:41:00 | 2026-12-25 03:44:30 | 3 min 30 s | 0 |
| x_ff_rc | model | 2026-12-25 03:15:10 | 2026-12-25 03:28:45 | 13 min 35 s | 0 |
| x_ff_hot_rc | pfdcp | 2026-12-25 03:02:41 | 2026-12-25 03:11:20 | 8 min 39 s | 0 |
| x_ff_hot_rc | spe | 2026-12-25 02:36:36 | 2026-12-25 02:53:22 | 16 min 46 s | 0 |
| x_ff_hot_rc | spur | 2026-12-25 03:38:10 | 2026-12-25 03:39:50 | 1 min 40 s | 0 |
| x_ff_hot_rc | lockwin | 2026-12-25 03:33:00 | 2026-12-25 03:37:33 | 4 min 33 s | 0 |
| x_ff_hot_rc | cpdump | 2026-12-25 03:28:34 | 2026-12-25 03:31:30 | 2 min 56 s | 0 |
| x_ff_hot_rc | power | 2026-12-25 03:41:08 | 2026-12-25 03:44:33 | 3 min 25 s | 0 |
| x_ff_hot_rc | model | 2026-12-25 03:16:33 | 2026-12-25 03:24:48 | 8 min 15 s | 0 |
| x_ff_hot_lv | pfdcp | 2026-12-25 03:05:45 | 2026-12-25 03:15:10 | 9 min 25 s | 0 |
| x_ff_hot_lv | spe | 2026-12-25 02:36:36 | 2026-12-25 02:53:18 | 16 min 42 s | 0 |
| x_ff_hot_lv | spur | 2026-12-25 03:39:13 | 2026-12-25 03:41:00 | 1 min 47 s | 0 |
| x_ff_hot_lv | lockwin | 2026-12-25 03:33:22 | 2026-12-25 03:37:44 | 4 min 22 s | 0 |
| x_ff_hot_lv | cpdump | 2026-12-25 03:28:45 | 2026-12-25 03:31:49 | 3 min 04 s | 0 |
| x_ff_hot_lv | power | 2026-12-25 03:41:33 | 2026-12-25 03:44:52 | 3 min 19 s | 0 |
| x_ff_hot_lv | model | 2026-12-25 03:17:01 | 2026-12-25 03:26:47 | 9 min 46 s | 0 |
| x_tt_r08 | pfdcp | 2026-12-25 03:06:48 | 2026-12-25 03:17:01 | 10 min 13 s | 0 |
| x_tt_r08 | spe | 2026-12-25 02:52:18 | 2026-12-25 03:05:45 | 13 min 27 s | 0 |
| x_tt_r08 | spur | 2026-12-25 03:39:21 | 2026-12-25 03:41:08 | 1 min 47 s | 0 |
| x_tt_r08 | lockwin | 2026-12-25 03:36:03 | 2026-12-25 03:40:34 | 4 min 31 s | 0 |
| x_tt_r08 | cpdump | 2026-12-25 03:29:40 | 2026-12-25 03:33:00 | 3 min 20 s | 0 |
| x_tt_r08 | power | 2026-12-25 03:43:59 | 2026-12-25 03:47:43 | 3 min 44 s | 0 |
| x_tt_r08 | model | 2026-12-25 03:17:15 | 2026-12-25 03:28:34 | 11 min 19 s | 0 |
| x_tt_r12 | pfdcp | 2026-12-25 03:06:49 | 2026-12-25 03:17:15 | 10 min 26 s | 0 |
| x_tt_r12 | spe | 2026-12-25 02:53:18 | 2026-12-25 03:06:48 | 13 min 30 s | 0 |
| x_tt_r12 | spur | 2026-12-25 03:39:50 | 2026-12-25 03:41:33 | 1 min 43 s | 0 |
| x_tt_r12 | lockwin | 2026-12-25 03:36:16 | 2026-12-25 03:40:47 | 4 min 31 s | 0 |
| x_tt_r12 | cpdump | 2026-12-25 03:30:06 | 2026-12-25 03:33:22 | 3 min 16 s | 0 |
| x_tt_r12 | power | 2026-12-25 03:44:29 | 2026-12-25 03:48:06 | 3 min 37 s | 0 |
| x_tt_r12 | model | 2026-12-25 03:19:33 | 2026-12-25 03:29:40 | 10 min 07 s | 0 |
