# 93: bench spe's CPU time cannot be cut by a third without moving spe_max_ps (open)

**Seen.** `signoff sim signoff/pll.toml spe --corner tt --out build/signoff/speed-spe-tt-base` (2026-12-22
15:57:38-16:05:18 UTC, bench model at tt beside it): 460 s wall, one ngspice at a time, so about its CPU
time (the bench logged no CPU figure then); ss (`... --out build/signoff/speed-spe-ss-base`, 16:06:43-16:13:53
UTC): 431 s. spe_max_ps 18.502 / 17.799, spe_nominal_ps 4.664 / 3.300, codes 5-6 / 7-9 (tt / ss). Where it
went (run folders): the ring table 51 / 64 s (48 points, every one read by rule.lockable()), the nominal
deck 20 / 16 s, the 20 seeds' decks 385 / 349 s (19-20 s each), seed 8's rerun with the second aid 3 s (tt).

**Where a transient's time goes.** ngspice `rusage all` after each transient of the nominal deck's first
group (tt, scratch copy build/scratch/spe_ru, 16:17 UTC): the operating point 0.14-0.15 s of 1.16 s (phi = 0)
and of 1.72 s (phi = +30 ps), 9-12 %; 479 and 707 time points, 14 % of them rejected; matrix load 91 %. The
two transients of a group start from the same operating point, but ngspice's tran solves it again and
cannot start from a saved one (uic would start the kit's internal device nodes from zero).

**Tried.**
- Five cycles in place of six (about 14 % less CPU in the decks), from the base runs' own charges of cycle 5
  (qp_, the same transient; no new run; build/scratch/spe_cyc.py): tt spe_max_ps 18.476 against 18.502, ss
  17.799 (the same), spe_nominal_ps the same at both; the largest change of one group's zero 0.036 ps (tt)
  and 0.133 ps (ss).
- Four cycles (about 30 % less): the charge of every cycle of seed 14 at tt, the worst seed (scratch copy of
  its deck with a measure at every cycle, build/scratch/pc_tt_seed14, 16:17 UTC, 19.5 CPU-s). The phi = 0
  points settle geometrically (4e-5 fC a cycle by cycle 6), but the second points carry the solver's noise,
  up to 0.012 fC from one cycle to the next (0.45 V, code 5: +0.19260, +0.18038, +0.19103, +0.19145 fC in
  cycles 3-6), which is up to 0.45 ps in a zero crossing. Four cycles would move a group's zero by that much.

**Why neither was kept.** Both change spe_max_ps (a shorter run of the same periodic drive, less settled),
and the settle check's cycle with it; four cycles by up to about 0.45 ps at one group, against the row's
5.9 ps margin at ss_cold: not far inside it. The ring table is all read; the seeds, bands, codes and vctrl
points are the row's.

**Changed.** benches/spe.py logs the CPU-s of the ring table and of the whole bench (log lines only). With
it, `... spe --corner tt|ss --out build/signoff/speed-spe-{tt,ss}-after` (16:44-16:53 UTC, two at once on a
machine at load 7): the same figures and the same time points in every deck (ring 53667 / 71565, seeds
122949 / 119389 at tt / ss); 504 / 485 CPU-s, ring table 63 / 74 (the load's share, not the bench's).

**Open.** No way found that keeps spe_max_ps to its printed digits and saves more than a few per cent:
the decks are the row's seeds, points and codes, each point's time is the kit's model evaluation at the
input edges, and only the operating points (9-12 %) repeat. Not tried: a tighter solver on the second
phase point, which might let four cycles hold, at a cost per cycle not measured.
Not run: ss_cold, ff, ff_hot.
