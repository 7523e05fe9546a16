# sutcoreclock datasheet (first cut)

Core clock PLL on ASAP7 (predictive FinFET models), pre-layout, schematic netlists with wire loads
(0.15 fF x wire on local nets, 1 fF x wire between blocks). Every figure below names the run that
made it; CI_RUN is the `.ci/run` named in the README (clean clone of commit a327228, 22:31-23:16 UTC) (its `signoff run` table,
build/signoff/pll/spec/table.md and values.csv). Figures from helper runs while designing are marked
as such and are not signed off. Only `SIGNOFF PASS` is a sign-off; this first cut is not signed off.

## Operating conditions

| quantity | value |
|---|---|
| reference | 500 MHz |
| output | 4.0, 5.0, 6.0 GHz (N = 8, 10, 12: /2 then /4, /5, /6) |
| supply | 0.70 V +-5 % |
| temperature | -40 to 125 C |
| corners | tt (0.70 V, 25 C), ss (0.665 V, 125 C), ss_cold (0.665 V, -40 C), ff (0.735 V, -40 C), ff_hot (0.735 V, 125 C); R x 1.2 and C x 1.15 at ss, x 0.8 and x 0.85 at ff |
| load | clkout 20 fF |

## Cells

| cell | devices | what it is | design point |
|---|---|---|---|
| pll_pfd | 40 | precharged dynamic PFD, two reset paths | overlap 25-40 ps; en = 0 holds reset |
| pll_cp | 40 | switched source and sink mirrors, legs 1, 1, 2, 4 x 5 uA | I = (code + 1) x 5 uA |
| pll_lf | 28 | R 7 kOhm, C1 12 pF, C2 0.571 pF (C1/C2 = 21); clamp to vlo, vmid, vhi | zero at f_c/4.7 |
| pll_vco | 35 | 3-stage starved ring, V-to-I on vctrl, 4-bit switched-capacitor bank, stop | 16 bands |
| pll_div2 | 19 | TSPC /2, reset, counts falling vco edges (the ring rests high) | |
| pll_div456 | 66 | TSPC /4/5/6 counter, self-correcting, arm flop for the first edge | fdiv = q1 AND arm |
| pll_lockwin | 40 | two-sided window: reset-path copy as tau_ld, TSPC flops | tau_ld - overlap 40-100 ps |
| pll_bias | 16 | R-referenced mirror (0.6 vdd over R), start-up, clamp ladder | ibias = 5 uA x (vdd/0.7)/rfac |
| pll_obuf | 10 | enable NAND and inverters, taper about 3 | |

## Figures

All from CI_RUN unless marked; "every corner" is tt, ss, ss_cold, ff, ff_hot.

### Oscillator and bias (bench `ring`)

| figure | ss_cold | ss | tt | ff_hot | ff | budget or limit |
|---|---|---|---|---|---|---|
| lowest frequency covered (GHz) | 1.216 | 1.315 | 1.957 | 3.097 | 3.090 | <= 4.0 |
| highest frequency covered (GHz) | 7.413 | 6.770 | 9.232 | 11.064 | 12.625 | >= 6.0 |
| least band overlap (%) | 64.1 | 50.5 | 60.8 | 55.4 | 68.9 | >= 10 |
| top band at vctrl = vdd (GHz) | 8.171 | 7.308 | 10.174 | 12.145 | 14.118 | (DR-8) |
| K_vco of the bands picked for 4, 5, 6 GHz (GHz/V) | 9.6-12.7 | 6.8-8.3 | 7.4-10.5 | 5.4-8.0 | 7.5-12.1 | 3-8 (not met) |
| least f(0.45)/f(0.25) of a band | 1.446 | 1.288 | 1.351 | 1.271 | 1.395 | >= 1.2 |
| targets 4, 5, 6 GHz in no band's [f(vlo), f(vhi)] | 0 | 0 | 0 | 0 | 0 | 0 |
| ibias (uA) | 3.90 | 3.87 | 5.02 | 6.74 | 6.65 | 5 x (vdd/0.7)/rfac |
| bias settled from a 100 ns vdd ramp (ns from ramp start) | 99.4 | 99.6 | 99.4 | 99.4 | 99.2 | <= 200 |

Tuning curves: docs/plots/tuning.png.

### Detector and pump (bench `pfdcp`, pump code 3 for the gain; q0 worst of codes 0, 3, 7)

| figure | ss_cold | ss | tt | ff_hot | ff | budget or limit |
|---|---|---|---|---|---|---|
| gain error, 20 ps to 1.9 ns, both signs (%) | 4.04 | 2.92 | 4.05 | 6.73 | 5.73 | <= 10 |
| linear range (ns) | 1.94 | 1.92 | 1.94 | 1.94 | 1.95 | >= 1.9 |
| dead time (ps) | **71.5** | **89.0** | 63.75 | 60.5 | 50.25 | <= 70 (not met at ss, ss_cold) |
| overlap, both currents on (ps) | 34.75 | 41.25 | 32.0 | 31.25 | 26.75 | >= 25 at ff |
| net charge a cycle at phi = 0, worst code (fC) | 0.115 | 0.214 | 0.178 | 0.341 | 0.200 | <= 0.35 |

### Lock window and dividers (benches `lockwin`, `divider`)

| figure | ss_cold | ss | tt | ff_hot | ff | budget or limit |
|---|---|---|---|---|---|---|
| lock window reads wrong at +-20, 50, 200, 1000, 1900 ps and 0 | 0 | 0 | 0 | 0 | 0 | 0 (DR-1) |
| tau_ld - overlap (ps) | 67.4 | 69.8 | 62.7 | 62.8 | 60.4 | 40-100 |
| wrong moduli, N = 8, 10, 12, slowest to fastest ring | 0 | 0 | 0 | 0 | 0 | 0 (DR-5) |
| first fdiv rise not N ring cycles after restart | 0 | 0 | 0 | 0 | 0 | 0 (DR-6) |
| divide-by-two works up to (x the ring's fastest) | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | >= 1.15 (DR-8; 1.5 is the top of the ladder tried) |
| fdiv high time at the operating points (ps) | 619 | 650 | 647 | 661 | 650 | >= 400 |
| fdiv high time at the ring's fastest frequency (ps) | 441 | 530 | **373** | **323** | **266** | >= 400 (not met; no operating point) |
| ring frequencies driven (GHz) | 1.15-8.17 | 1.22-7.31 | 1.83-10.17 | 2.89-12.14 | 2.91-14.12 | |

### Power (bench `power`, tt, 6 GHz, analog cells and buffer into 20 fF)

0.226 mW at tt (ring 6.00 GHz in the core), against 12 mW; the budget of 3.7 mW was set for a ring
of far higher power, and the ring's noise, which that power buys, is judged by the random-jitter row
(model, not built yet). Figure of a helper run, not signed off: 0.297 mW at ff.

### Closed transistor loop (bench `loop`, 6 GHz, N = 12)

| figure | ss | tt | ff | limit |
|---|---|---|---|---|
| locked (last 20 cycles: counts equal, phase error within 5 ps, vctrl within 1 mV) | 1 | 1 | 1 | 1 |
| band, pump code (I_cp), K_vco at 6 GHz | 15, 1 (10 uA nominal), 8.26 GHz/V | 12, 1 (10 uA), 11.21 GHz/V | 8, 0 (5 uA nominal), 13.47 GHz/V | |
| initial phase error (ps) | +320.1 | +296.4 | +271.1 | >= 200 |
| settled into 5 ps of the final phase, from pump enable (ns) | 323 | 217 | 213 | |
| final phase error, mean of the last 20 cycles (ps) | -31.0 | -18.9 | -31.7 | (static phase error is the spe bench's row) |
| cycle-to-cycle jitter of clkout, peak-to-peak, last 20 cycles (ps) | 0.093 | 0.428 | 0.291 | <= 1 at tt (stretch) |

Run: 500 ns of transient a corner, trap, 3.33 ps maximum step (50 a 6 GHz cycle).

Lock transient: docs/plots/lock_tt.png; the behavioural loop of model/ at tt (`make beh-loop`):
docs/plots/beh_lock_tt.png (settles in 176 ns from -250 ps, run of 22:33 UTC).

## Not met, open, or not built

See signoff/pending: the detector's dead time at ss and ss_cold; K_vco above 8 GHz/V; the pump's
up/dn match at 0.5 V; the model, spe, spur, logic and flow benches, the wire study and the faults.
