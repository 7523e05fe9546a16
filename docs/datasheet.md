# sutcoreclock datasheet (first cut)

Core clock PLL on ASAP7 (predictive FinFET models), pre-layout, schematic netlists with wire loads
(0.15 fF x wire on local nets, 1 fF x wire between blocks). Every figure below names the run that
made it; CI_RUN is the `.ci/run` named in the README (its `signoff run` table,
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
| pll_pfd | DEV_pll_pfd | precharged dynamic PFD, two reset paths | overlap 25-40 ps; en = 0 holds reset |
| pll_cp | DEV_pll_cp | switched source and sink mirrors, legs 1, 1, 2, 4 x 5 uA | I = (code + 1) x 5 uA |
| pll_lf | DEV_pll_lf | R 7 kOhm, C1 12 pF, C2 0.571 pF (C1/C2 = 21); clamp to vlo, vmid, vhi | zero at f_c/4.7 |
| pll_vco | DEV_pll_vco | 3-stage starved ring, V-to-I on vctrl, 4-bit switched-capacitor bank, stop | 16 bands |
| pll_div2 | DEV_pll_div2 | TSPC /2, reset, counts falling vco edges (the ring rests high) | |
| pll_div456 | DEV_pll_div456 | TSPC /4/5/6 counter, self-correcting, arm flop for the first edge | fdiv = q1 AND arm |
| pll_lockwin | DEV_pll_lockwin | two-sided window: reset-path copy as tau_ld, TSPC flops | tau_ld - overlap 40-100 ps |
| pll_bias | DEV_pll_bias | R-referenced mirror (0.6 vdd over R), start-up, clamp ladder | ibias = 5 uA x (vdd/0.7)/rfac |
| pll_obuf | DEV_pll_obuf | enable NAND and inverters, taper about 3 | |

## Figures

FIGURES
