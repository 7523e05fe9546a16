# 141: CI at 29 min 26 s: every bench measured the ring's table again

**Seen.** `.ci/run` on a clean clone of 4d1ea12 (2026-12-23 18:47-19:17 UTC, CI=true, empty HOME):
- SIGNOFF PASS.
- 29 min 26 s wall and 229.6 CPU-minutes, against the aim of 30 min and 240.
- The spec stage took 1358 s and the faults 407 s.
- The stop of 04d0a44 took 1785 s in the landing's CI, against 26 min 36 s here on 690bddd. Such a
  machine would need about 33 min for this run.

**Cause.** The spec stage is bound by CPU time: about 180 CPU-minutes on 8 cores. Each bench that picks
a band measures its own ring table at its corner: spe, pfdcp, spur, model, loop, power and the noise
stage. Each table took 46-77 CPU-s (bench logs of that run: spe tt 59, ss 73, ss_cold 77; model tt 59,
ss 70). At one corner these benches ran the same points up to six times.

**Fix.** A point measured once at a corner serves every bench there:
- benches/pllsim.py `run_shared()` keeps a deck's values in the corner's store (`spec/shared-runs`
  of the signoff run). The key is the header, the cells that the deck places and the deck's lines;
  a file lock lets one bench run the deck while the others wait.
- benches/ringtune.py uses it for the vmid chain, and keeps the other points one by one, keyed also
  by band, level and the band's vmid period. Each point is a uic transient whose step comes from
  that period, so it runs alike in any batch. In a design run at tt, model's 35 points from 7 runs and
  spe's 32 from 2 runs agreed to every printed digit.

Design runs, out folders outside the project:
- `signoff sim signoff/pll.toml spe pfdcp model spur --corner tt -j 4`, run level only, 19:24-19:32 UTC.
- The same at ss with points kept one by one, 19:35-19:44 UTC. spe's ring table took 0 CPU-s
  (73 in CI) and model's 6 (70).
- At both corners every figure line of the four benches equals the CI run's.

**Result in CI.**
- RUN_CI of 65b66be (19:54-20:24 UTC) took 30 min 12 s and 227.7 CPU-minutes.
- A check run of d423e7b (21:38-22:11 UTC, same benches) took 32 min 14 s and 243.5 CPU-minutes.
- Both printed the same figure lines as the run of 4d1ea12.
- The same work varies by about 7 % in CPU time from run to run, so the saving is not seen in the total.
- CI stayed over its aim; note 142 cut the loop's run, the repeated divider decks and the flow's pin
  access, and RUN_CI of 4fef3f8 took 24 min 26 s and 188.0 CPU-minutes.
