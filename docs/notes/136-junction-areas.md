# 136: no FinFET carried its junctions (review J-1)

**Seen.** No FinFET line of build/cells carried ASEJ, ADEJ, PSEJ or PDEJ (335 of 335 lines). The kit's
model cards set no junction parameters and BSIM-CMG's areas and perimeters default to zero, so every
source and drain was simulated without junction capacitance and every figure before this note is
optimistic. With the rule below on the cells of commit d58dabe, bench ring at ss
(`signoff sim signoff/pll.toml ring --corner ss`, 2026-12-23 10:46-10:48 UTC) failed: band 15 reads
5.40 GHz at vlo and 5.88 at vhi (6.13 at 0.45 V), so no band can lock 6 GHz; 4 and 5 GHz kept 2.0 and
3.0 % of margin. At ss_cold, ff, ff_hot and tt every target stayed lockable (scratch runs of the same
bench, 11:49-11:52 UTC): f_high 6.51 GHz at ss_cold, f_low 3.31 at ff and 3.32 at ff_hot.

**Rule** (architecture.md, Blocks). Source and drain are each a drawn diffusion W = nfin x 27 nm (fin
pitch) by 34 nm (gate pitch 54 nm less the 20 nm gate):

    ASEJ = ADEJ = nfin x 27 nm x 34 nm        PSEJ = PDEJ = nfin x 27 nm + 68 nm

The gate edge is no junction perimeter (BSIM-CMG's CJSWGS covers it; the kit leaves it at zero). The
kit's cards set no junction parameters, so BSIM-CMG's own apply with BULKMOD = 1: CJS = 5e-4 F/m² on the
area, CJSWS = 5e-10 F/m on the perimeter (the drain's CJD, CJSWD follow the source's). A diffusion
carries about 0.0135 fF a fin from its perimeter along the fins, 0.034 fF for its two 34 nm ends and
0.00046 fF a fin of area: 0.075 fF on a 3-fin drain, 12.5 fF on a ring node of 926 drain fins.

**Where.** cells/nfet.sym and cells/pfet.sym write the four parameters from `nfin` as ngspice
expressions (`asej={16 * 27n * 34n}`), so no instance lacks them; cells/check_netlist.sh refuses a
netlist with a FinFET line short of any of the four, or with fewer FinFET lines than the schematic
places. The benches' own devices (benches/divider.py's loads, benches/ring.py's pump diode) take the
same rule from benches/pllsim.py's junctions().

**Moves.** Each row at its worst corner: RUN_CI of f36149b (no junctions, 2026-12-23 09:08-09:33 UTC)
against the `.ci/run` of f6b0b1e on a clean clone (junctions, the ring of note 138 and the detector of
notes 137 and 139; 13:29-13:57 UTC), from each run's values.csv by `python3 docs/row_moves.py . BEFORE
AFTER`. The flow's rows are the logic's (no transistor) and read "tt" for their library corners. The
row static_phase_error has no value in the second run's values.csv: bench spe failed at ss_cold (seed 8,
solver), and its worst of the other four corners is taken from their logs.

| row | limit | before (worst, where) | after (worst, where) | unit |
|---|---|---|---|---|
| lock_typical | at least 1 | 1 at tt | 1 at tt |  |
| lock | at least 1 | 1 at tt | 1 at tt |  |
| model_agreement | at most 20 | 14.321 at ff | 8.899 at ff | % |
| det_jitter | at most 1 | 0.043621 at tt | 0.043119 at tt | ps |
| flow_setup | at least 0 | 0.1283 at tt | 0.1283 at tt | ns |
| flow_hold | at least 0 | 0.0219 at tt | 0.0219 at tt | ns |
| flow_violations | at most 0 | 0 at tt | 0 at tt |  |
| flow_derate | at least 5 | 5 at tt | 5 at tt | % |
| static_phase_error | at most 30 | 17.799 at ss_cold | 18.670 at ff; ss_cold not measured (solver, signoff/pending) | ps |
| bandwidth_low | at least 8 | 9.1781 at tt | 9.6234 at ff | MHz |
| bandwidth_high | at most 25 | 18.686 at ff | 19.68 at ff | MHz |
| phase_margin | at least 55 | 62.385 at ff_hot | 62.013 at ff | deg |
| relock | at most 100 | 27 at ss_cold | 25 at tt | cycles |
| random_jitter | at most 5 | 1.6377 at ss_cold | 1.5828 at ss | ps |
| pfdcp_gain | at most 10 | 2.776 at ff_hot | 3.38 at ff | % |
| range_low | at most 4 | 3.4205 at ff_hot | 3.5097 at ff_hot | GHz |
| range_high | at least 6 | 7.1821 at ss | 7.0663 at ss | GHz |
| band_overlap | at least 10 | 23.703 at ss | 30.92 at ss | % |
| ref_spur | at most -35 | -77.25 at ff | -81.95 at ff_hot | dBc |
| power | at most 12 | 1.9938 at tt | 2.048 at tt | mW |
| logic_failures | at most 0 | 0 at tt | 0 at tt |  |
| logic_cases | at least 6 | 21 at tt | 21 at tt |  |
| logic_reset_x | at most 0 | 0 at tt | 0 at tt |  |
| c3_band_temp_misses | at most 0 | 0 at ss | 0 at ss |  |
| c3_band_temp_margin | at least 0 | 13.03 at ff | 42.86 at ss | mV |
| dr5_div_modulus | at most 0 | 0 at tt | 0 at tt |  |
| dr6_div_first_edge | at most 0 | 0 at tt | 0 at tt |  |
| dr8_div2_speed | at least 1.15 | 1.5 at tt | 1.5 at tt |  |
| dr1_fast_start | at most 0 | 0 at tt | 0 at tt |  |
| dr2_dead_time | at most 70 | 67.25 at ss | 68 at ss | ps |
| dr2_linear_range | at least 1.9 | 1.95 at ss | 1.94 at ss | ns |
| dr1_lockwin_two_sided | at most 0 | 0 at tt | 0 at tt |  |
| flow_untimed | at most 1 | 1 at tt | 1 at tt |  |
| flow_drv | at most 0 | 0 at tt | 0 at tt |  |
