# 188: the flow timed fdiv slower than the ring of note 176 can drive it

**Seen.** flow/constraint.sdc timed fdiv at 550 ps. That was the ring's fastest frequency before
docs/notes/176 (14.46 GHz at ff) over 8, less a little (553 ps). In RUN_CI of 5590e89 bench divider read
f_ring_max_ghz 14.6213 at ff (band 15 at vctrl = vdd). Over 8 that is 547.1 ps, 2.9 ps shorter than the
constraint. The flow's paths in the fdiv domain were timed over a longer period than the chip can give
them.

**Cause.** The period was set from the old ring and was not moved when note 176 made the ring faster.

**Fix.** fdiv at 540 ps: 14.62 GHz over 8 less 1.3 %. The margin covers a ring a little faster than
RUN_CI's at ff. The top band at vctrl = vdd is no lock point, but the band search can reach it.

**Runs.** Bench flow (`signoff sim signoff/pll.toml flow`), in a copy of the branch with the router on
two threads in place of six, nothing else changed:
- 540 ps alone, on main's 0923b3a with only that line changed, 2026-12-24 23:55-00:02 UTC: setup
  slack 0.1128 ns at slow (0.1231 at 550 ps in RUN_CI), 0.3332 at fast; hold 0.0507 / 0.0228 ns;
  3229 instances; no routing violations, derate 5.000 %.
- With the wake enables' bounds of note 187, commit 681be75, 2026-12-25 00:08-00:15 UTC: setup slack
  0.0316 ns at slow (ring_en's bound now binds), 0.1769 at fast; hold 0.0518 / 0.0236 ns; 3227
  instances; no routing violations; derate 5.000 %; one untimed endpoint (standby's first flop).
- The same on the logic of reviews W-1 and M-1 to M-3, commit 0b856da, 00:51-00:57 UTC: setup slack
  0.0334 / 0.1791 ns, hold 0.0525 / 0.0241 ns, 3290 instances, no routing violations, derate 5.000 %.
