# 133: the fault phase's wall time: benches model and divider run their ngspice runs side by side (figures the same)

**Seen.** CI of the issue-7 records (run folder build/signoff/pll of that clone, 19:15-20:01 UTC on
2026-12-22): 46 minutes against the 30-minute aim, of which the fault phase 18 minutes (19:43-20:01). Fault
lf_r1_decimal_slip reran bench model at five corners, two at a time (its stage folders, `run/spec/model/*`:
tt 19:43:10-19:48:42, ff_hot ending 20:01:26), each a chain of single ngspice runs: 316-410 CPU-s a corner
in command.log, the machine's other cores idle while one corner's runs went one after another. Bench divider
(fault div456_five_decode_slip) ran its seven decks one after another (tt 19:43:10-19:45:26).

**Cause.** Both benches ran one ngspice process at a time although most of their runs depend on nothing
but a few numbers from an earlier one: in bench model every stage after the ring table needs only the
band, code and vctrl from it (and the lock window not even those); in bench divider only the decks need
the two ring frequencies and the stopped ring's level.

**Fix.** benches/pllsim.py: a fixed count of worker slots (set_workers(); one unless a bench sets it, so no
other bench changes); every child process (ngspice, Icarus) holds a slot while it runs, in its own folder
with one thread as before, and takes a free slot by its stage's priority; Task runs a stage in a thread and
keeps its log lines until the bench prints them, in the bench's fixed order, whatever finishes first; each
stage's CPU-s come from wait4 of its own child processes. A failed stage stops the others (their running
child processes are killed) and their log lines are printed after the failure's. model/modelbench.py: 3
workers; the lock window starts beside the ring table's vmid chain; the table's later batches run as three
runs side by side (model/blocks.py SplitTable: each point keeps its deck lines, step, length and $pmid);
after the table pump currents, leakage (its two rshunt runs side by side), detector, wake, dividers, noise
(model/noise.py budget() as one stage, once the pump's currents are in) and the four relock cases (each
once its inputs are in) all start, by priority ring table, lock window, pump, noise, wake, detector, leakage,
relock, dividers. model/relock.py: ngspice and Icarus through pllsim.call(); one `make osdi` at a time.
benches/divider.py: 3 workers, ring_max, ring_min and stop first, div_min after ring_min (the longest
chain, first in priority), div_ops, div_max and speed after their inputs.

**Figures, decks, log.** Runs: HEAD's benches from a copy of the worktree, `signoff sim signoff/pll.toml
model --corner tt --out build/signoff/speed-base-model-tt` (and ss, divider tt: 21:34-21:40 UTC, three at
once; divider ss 21:37-21:41 UTC); the changed ones `... --out build/signoff/speed-{model,divider}-{tt,ss}`
(divider tt 21:41:49, ss 21:42:53, model tt 21:53:28, ss 21:55:40 UTC, one after another). Every figure
the same to the printed digit at tt and ss, both benches. Every deck the same (all 53 of model's folders
other than ring_table_*, all 7 of divider's; compared with the run folder's own path taken out,
build/scratch/speed/deckcmp.py). Every ring table point's period the same to its ten printed digits (55
points at tt, 50 at ss, matched by band and vctrl across the runs' ring_table_* folders,
build/scratch/speed/ringcmp.py); the one-run batch is now three runs: 7 and 6 runs in place of 3.
command.log the same line for line except the CPU-s lines and the ring table's run count; bench divider
adds one line, its CPU-s by deck. The last code (a log line's formatting and a wrapped line since)
ran divider tt again: speed-divider-tt-final, 22:27:54-22:28:56 UTC, 62 s, 131.3 user CPU-s, log the same.

| run (UTC) | load | wall s | user CPU-s (`/usr/bin/time -v`) |
| --- | --- | --- | --- |
| model tt, HEAD, 21:34:27-21:40:39 | 6-9 | 372 | 299.2 |
| model tt, changed, 21:53:28-21:55:40 | 4-5 | 132 | 288.7 |
| model ss, HEAD, 21:34:27-21:40:35 | 6-9 | 368 | 291.5 |
| model ss, changed, 21:55:40-21:57:49 | 4-5 | 129 | 285.9 |
| divider tt, HEAD, 21:34:27-21:36:38 | 6-9 | 131 | 129.7 |
| divider tt, changed, 21:41:49-21:42:53 | 6-7 | 63 | 146.8 |
| divider ss, HEAD, 21:36:53-21:40:37 | 6-9 | 223 | 155.0 |
| divider ss, changed, 21:42:53-21:44:15 | 7 | 82 | 158.5 |

CPU moves with the machine's load (the whole team shares it) by more than the change does; paired runs,
HEAD then changed, back to back (build/scratch/speed/paired.sh, outputs build/signoff/speed-pair-*): divider
tt 124.7 -> 128.4 user CPU-s (21:59:43-22:02:41, load 5-6) and 136.3 -> 128.4 (22:02:41-22:05:53), wall
125 -> 53 s and 136 -> 56 s. Model tt 289.0 -> 293.2 user CPU-s (+1.5 %), wall 294 -> 186 s (22:05:53-22:13:53, load 6-9.6: at that
load the dividers' two decks end with noise's ISF, both at 22:13:51). Model ff 341.4 -> 336.6 user CPU-s,
wall 346 -> 186 s (22:18:48-22:27:41, load 5.7-8.9; figures, log lines, the 53 decks and the 57 ring points
the same, the wake's three failed solver aids logged in the same order). One deck alone against three copies at once (the lock window's
deck of the HEAD tt run, copied, 21:58-21:59 UTC, load 4-5): 16.0 user CPU-s alone, 16.0-16.5 each of three
at once (+0-3 %): the side-by-side runs' own cost is small.

**What holds the wall time now.** Bench model: the ring table's vmid chain (one run, about 20 s: each band's
step comes from the band below) and batches (about 18 s), then pump and noise: noise's two ISF transients
(noise_isf_start and noise_isf, about 110 s of one process at tt) are two thirds of the bench's wall time,
and the other stages finish inside them. Bench divider: ring_min then div_min (12 + 45 CPU-s at tt, 12 + 61 at
ss). A first arrangement that started the dividers at the operating points at once (beside the chain)
held a slot that the table's next batch waited for: 187 s at tt, 166 s at ss (21:45-21:51 UTC, folders
speed-model-{tt,ss}-v1); started after the table: 132 and 129 s.

**Not run.** ss_cold, ff_hot (ff only as the paired run above); the faults (lf_r1_decimal_slip, div456_five_decode_slip) with these
changes; `signoff run`. The fault phase's new wall time is not measured: signoff counts one core for each
command bench, so its two slots a fault now hold up to six ngspice processes (three faults: up to about
13 on 8 cores), and the phase becomes bound by CPU (model about 290-330 CPU-s a corner, divider 130-160)
rather than by the chains of single runs.
