# 131: fewer noise bias points saved nothing, fewer kicks moved rj by 4.6 % (neither kept)

**Tried.** model/noise.py runs .noise at N_BIAS = 32 instants of the ring's cycle, one ngspice run each.
With 16 points (the even half of the 32: the same instants and the same decks) the budget moves by 0.06
% at most: the budgets of finished model runs recomputed from their own .noise results on the 16 even
and on the 16 odd points (no new simulation) gave rj 1.35573 and 1.35235 ps against 1.35404 ps (tt,
bench model of 07:30 UTC in the speed worktree), 1.18623 / 1.18475 against 1.18549 (ff) and 1.37906 /
1.37753 against 1.37830 (ss_cold; both older runs in build/signoff/pll.sim.model*); 8 points moved it by
up to 1.2 %.

**Why it was dropped.** The 32 bias-point runs of bench model at tt took about 1 s together (log times
of the 07:30 run: the held ring's operating point and a two-frequency .noise on 30-odd devices), against
89 s for the kicked transient (noise_isf) and 400 CPU-s for the whole bench. ngspice's start-up with the
kit's models and OSDI files costs 0.011 CPU-s a run here (scratch: three trivial decks through
pllsim.run), so merging runs saves nothing either. N_BIAS stays 32.

**Where the noise time is.** The kicked transient: 48 kicks, 10 cycles apart, 200 steps a cycle on the
loaded ring (about 100 000 steps). Halving the kicks would halve it, but the ISF then has 8 samples a
node instead of 16. A scratch run of budget() with N_KICK = 24 at the tt operating point of that run
(band 13, 0.3219 V, 6.35 GHz/V, 17.35 uA; a scratch folder outside the project, 43 CPU-s against about 90) gave rj 1.2922
ps against 1.3540 ps (ring share 1.030 against 1.107 ps, Gamma_rms 0.741-0.775): 4.6 % lower, far beyond
the figure's noise. N_KICK stays 48.
