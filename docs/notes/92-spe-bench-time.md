# 92: spe bench over its 6 CPU-minute budget (open)

**Failure.** The bench is held to at most 6 CPU-minutes a corner. Its final runs on the final cells
(`signoff sim signoff/pll.toml spe --corner X`, 2026-12-22 04:01-04:50 UTC, one at a time) took
7.2 CPU-minutes at tt, 6.9 at ss, 6.6 at ff_hot, 9.4 at ss_cold and 9.4 at ff (39.5 for the five
corners); at ss_cold 8 seeds and at ff 6 seeds reran some (vctrl, code) groups with the second solver
aid (rshunt 100 MOhm), one group at ff (seed 8) with the third (note 91). The first
runs, before the fixes of note 91, took 9.6 (tt, trtol 1), 8.5 (ss), 12.4 (ss_cold, nine whole-deck
reruns) and 6.8 (ff_hot).

**Cause.** The specification's definition fixes the work: mc_seeds = 20 seeds and the nominal, three
vctrl points, two codes, and for each a zero crossing interpolated between two phase points, each
point six reference cycles of periodic input from an operating point: 252 transients of 12.2 ns on
136 BSIM-CMG devices. ngspice's `rusage` on one point (tt): 91 % of the time is model evaluation
(matrix load), 3.3 Newton iterations a time point; the steps sit at the input edges (about 60 % of
the time points in the 100 ps after the rising and falling edges), so a larger cap in the quiet part
gains little more. About 1.5 s a transient at tt and ss, 2.5-2.8 s at ff. The ring's table
(benches/ringtune.py, 16 bands x 5 voltages, one ngspice run), which the bench needs for the codes
the logic can pick, took about 60-75 s at tt and 130 s at ss of each run.

**Tried.** Step cap 2 ps (pfdcp's): 6-8 s a transient. Larger caps at the default reltol: runs stop
at the detector's reset (note 91). KLU: slower (4.8 s against 3.7 s on the same point). More Newton
iterations, gmin and source-stepping options: no change or more op failures. The op takes 5-10 % of a
point. Parallel copies of the pump in one deck do not help: the cost is devices times time points.

**Open.** Within the definition the bench cannot reach 6 CPU-minutes. What would: the ring's table at
only the three clamp levels that model/rule.py reads (vlo, vmid, vhi: 48 of 80 points), and a budget
of about 10 CPU-minutes a corner for this bench (40 for the five corners, of the 240 of CI).
