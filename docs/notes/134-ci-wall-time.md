# 134: CI over its 30-minute aim with the loop's rows first: the late single runs and bench model's chain

**Seen.** RUN_CI of the wire study's repairs (commit d874f70): 32 min 48 s on 8 cores, 203.9 CPU-minutes (spec 1551 s,
faults 415 s). The locked file now lists the transistor loop's rows first; a CI run with that order
took 31.7 min (spec 24.3, faults 7.4; known-here.md). The loop starts at once, so it no longer sets the
end.

**Cause.** Three things, read from one-bench runs at one corner (`signoff sim signoff/pll.toml BENCH
--corner tt --out build/signoff/prof-BENCH`, bandtemp at ss; ten at once, 2026-12-23 05:26-05:34 UTC,
user CPU-s by `/usr/bin/time`): spe 406, model 259, pfdcp 250, bandtemp 160, divider 122, ring 85,
power 85, spur 59, lockwin 57, logic 24; the loop alone (05:37-05:49 UTC) 709.
- The spec phase is bound by CPU (about 170 CPU-minutes over 8 cores, 21 minutes) but its end waited
  for bench bandtemp's two single runs (160-213 CPU-s each), which started last: the project's rows
  stood with bandtemp's at the end, and signoff starts benches in the order of the rows. A schedule
  model of the run (8 slots, each bench's CPU-s from the runs above, cores shared evenly) puts the
  spec phase at 22.9 min in the old order and 21.5 min with bandtemp and divider first.
- The fault phase is bench model at five corners (fault lf_r1_decimal_slip), two corners at a time:
  three waves of one corner's wall time. That wall time (149 s at tt beside nine other benches; 132 s
  alone, docs/notes/133) was set by model/noise.py's kicked transient: one run of 48 kicks, 83 ns of
  the ring at 200 steps a cycle, 88 s after the ring table, with the dividers' decks waiting for the
  stopped ring's level behind the ops deck.
- A bench that runs several ngspice at once is counted one core by signoff; beside the loop's three
  single runs it took their cores too.

**Fix.**
1. signoff/pll.toml: the project's rows with bandtemp's first, then divider's, the lock window's last
   (no row changed).
2. model/noise.py: the 48 kicks in N_PARTS = 3 transients side by side, 16 each, each kick at the phase
   that it has in one run of all 48 (the part's own run leaves out the whole cycles before its first
   kick). Each part starts from the same uic start and T_START, so the three cost 7 % more time
   points (108,000 against 100,540 at tt).
3. model/modelbench.py: the stopped ring's level (divider.stop_level(), no table) runs at once beside
   the table's first run, so the dividers' fastest-ring deck no longer waits for the ops deck; 8 slots
   (was 3).
4. benches/pllsim.py: the child processes of a bench with more than one slot (model, divider) run at
   niceness 5, so beside single runs they take only the cores that those leave.

**Figures.** Bench model at tt (`... model --corner tt --out build/signoff/try-model8`, 05:48-05:49 UTC,
the loop at tt beside it): every figure the same as the base run's (prof-model) but rj_ps, 1.37051
against 1.37134 ps (-0.06 %: the kicks of parts 2 and 3 follow fewer earlier kicks); every other
log line the same, one of them printed a line later. 73 s wall, 288 user CPU-s (base: 149 s wall beside nine benches, 259 CPU-s; the
CPU-s of a bench move with the machine's load by more than the 7 % of the kicked runs). With 4 and 6
slots the same figures, 100 and 83 s wall (build/signoff/try-model, try-model6). Priority changes
no figure.

**CI.** The first `.ci/run` on a clean clone with the fix (commit d142c9b, 2026-12-23 05:51-06:19 UTC, on an
otherwise idle machine): 27 min 36 s, 210.4 CPU-minutes, exit 0, `SIGNOFF OPEN`; spec 1283 s (was 1551),
faults 365 s (was 415). The loop's three corners ran 05:51:38-06:05:51 beside everything else, so the
priority kept them at their own pace (14.2 min). Every figure of every bench at every corner the same as
in the RUN_CI of d874f70 but rj_ps (docs/figures.md against its copy of that run): 1.37051, 1.55798,
1.63773, 1.18597, 1.17417 ps at tt, ss, ss_cold, ff, ff_hot against 1.37134, 1.55721, 1.63514, 1.18689,
1.17314 (-0.08 to +0.16 %); the tuning and lock plots drawn from it are the same files byte for byte.

RUN_CI of commit c5a48d2 (06:25-06:54 UTC, after a guard and comments only): 28 min 8 s, 217.7
CPU-minutes, spec 1352 s, faults 334 s, exit 0, `SIGNOFF OPEN`, the same values.

**Not run.** The fault phase alone; the other corners of bench model one at a time.
