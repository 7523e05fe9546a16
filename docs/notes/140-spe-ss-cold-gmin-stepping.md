# 140: bench spe failed at ss_cold: its first solver setting had no gmin stepping

**Seen.** In RUN_CI of f6b0b1e and in a design run of 04d0a44 (`signoff sim signoff/pll.toml spe
--corner ss_cold`, 2026-12-23 18:05-18:11 UTC), seeds 1-5, 7 and 8 lost groups on the first
setting ("source stepping failed", then "Transient op failed, timestep too small", every node NaN).
Seed 8 then met "singular matrix: check nodes xp.af" in the gmin stepping of each later aid. Every
deck with that line is voided, so the bench failed at seed 8, and seeds 9-20 never ran.

**Cause.** The solver, not the cell. The first setting was `rshunt=1e9 gminsteps=0`, which leaves
only source stepping when direct Newton fails. Scratch operating points of the same decks
(18:15-18:25 UTC) showed:
- Direct Newton fails on these cells even for pll_pfd alone, at ss_cold and at 27 °C, with
  itl1 = 5000. It converges when every node is nodeset at its solution. These BSIM-CMG devices
  are compiled models, and ngspice gives them no voltage limiting.
- Source stepping fails in some seeds' decks at -40 °C.
- Dynamic gmin stepping solved all 12 operating points of seed 8's first deck and of seed 3's,
  with no singular matrix.
- In reset, af has a DC path: the precharge device, 2 fins lvt with fb low, against a 1-fin, 60 nm
  keeper. The singular matrix came from Newton iterates inside the keeper's high-gain region.
- Nodesets of pll_pfd's and pll_bias's nodes at the nominal point did not help: 12 and 6 of 12 points
  still needed stepping, and source stepping still failed.

**Fix.** benches/spe.py: the first setting is `rshunt=1e9` with ngspice's gmin stepping. The aids and
the rule that voids a singular deck are unchanged. The bench now prints `aided_groups`, the
(vctrl, code) groups, nominal and seeds, that needed an aid. Design runs of every corner, 20 seeds
each (`signoff sim signoff/pll.toml spe --corner C`, its out folder outside the project, 18:36-18:48
UTC):

| corner | spe_max_ps (row <= 30) | spe_nominal_ps | codes | aided_groups |
|---|---|---|---|---|
| tt | 14.965 | 3.359 | 5, 6 | 0 |
| ss | 15.095 | 2.218 | 7, 9 | 0 |
| ss_cold | 17.675 | 4.308 | 6, 7 | 0 |
| ff | 18.670 | 3.443 | 3, 4 | 6 |
| ff_hot | 12.384 | 3.494 | 5 | 0 |

tt, ss, ff and ff_hot equal RUN_CI of 690bddd to the last digit. At ff, seed 16's first deck
logged "singular matrix: check nodes xc.enb" (the pump's enable, note 94). Its six groups passed on
the second aid. That node was not analysed (signoff/pending, spe-solver-aids).
