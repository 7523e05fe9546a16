# 94: bench spe failed at tt on a singular-matrix warning that source stepping went on to solve

**Seen.** A clean-clone `.ci/run` of commit 96f94d2 (the note 17 ring), 2026-12-22 17:57 UTC, stopped
by hand at 18:20 after this was found: bench spe at tt failed with "seed14: ngspice exit 0: Warning:
singular matrix: check node xc.enb" (build/signoff/pll/spec/spe/tt/seed14/seed14.log of that clone).
The log shows the warning in the operating point of the first (vctrl, code) group, then "Starting
source stepping ... Source stepping completed" and every point printed. On the same commit the other
four corners passed (spe_max_ps 19.3 ff, 14.0 ff_hot, 19.9 ss, 23.4 ss_cold). Bench pfdcp's candidate
of note 33 had shown the same kind of warning at ss_cold ("check nodes vhi and vss#branch").
The same run's bench divider failed at every corner on a NameError in speed_deck(): the step-cap
argument of divider_deck() (note 132) had been written into speed_deck()'s .tran line too.

**Cause.** pllsim's list of fatal lines holds "singular matrix", and spe's run_deck() voided the whole
bench on it, although the bench already reruns a failed group with the next solver aid (AIDS). With the
note 17 ring the codes the logic picks at tt moved from 5-6 to 4-5, and seed 14's mismatch at code 4 met
the pump's enb node with only the 1 GOhm shunts for a DC path during the first operating point.

**Fix.** benches/spe.py: a deck whose only fatal lines are singular-matrix warnings keeps none of its
values (they came from an operating point that needed source stepping after a singular matrix), logs
the line, and every group of that deck runs again with the next aid (100 MOhm shunts); a group that
fails with every aid still fails the bench. benches/divider.py: speed_deck() back to its 1 ps cap.
Checked by `signoff sim signoff/pll.toml spe --corner tt -j 1 --out build/signoff/lead-spe-tt-1830`
(design run 18:22-18:31 UTC): seed 14's first deck logged the warning and kept nothing, its groups ran
again with the next aid, spe_max_ps 19.614, spe_nominal_ps 5.387, codes 4-5; and bench divider at tt
(same time): div_errors 0, first_edge_errors 0, div2_speed_ratio 1.5.
