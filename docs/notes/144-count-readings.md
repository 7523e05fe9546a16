# 144: the rule's lockable set missed bands and codes the counter can read (review L-6)

**Seen.** model/rule.py lockable() counted each band with count(), the floor of f W / (N f_ref), but
pll_fcount reads floor or floor + 1 with the window's phase. Logic bench, new table bands_top_255p5
(tt, the top band at 5.98828125 GHz at vhi: 255.5 fine counts at N = 12), 02:51 UTC:
- case l6_top_count_255p5: the RTL read 225 at vlo and 255 at vhi; the search failed, as the rule's;
- case l6_top_count_255p5_c115 (C x 1.15, which moves the window's phase): the RTL read 225 and 256,
  accepted band 15 with code 7, and locked at vctrl 0.4223 V. The old lockable() of the same table is
  empty: a band that the logic picks and runs was outside every bench's set.
With the ring bands of the clean-clone CI run of 5a07375 (bench ring's bands.csv), the readings add
codes, no bands: ss N = 12 band 14 (counts 236.07, 260.67: dcount 24, code 9) can read dcount 23,
code 10; ff_hot adds codes 4 (N = 8, band 2) and 6 (N = 10, band 4; N = 12, band 8). The code ranges
that benches pfdcp and spe run move from 7-9 to 7-10 at ss and from 5 to 4-6 at ff_hot; tt (5-6),
ss_cold (6-7) and ff (3-4) stay.

**Cause.** The rule took one reading where the hardware takes one of two.

**Fix.** model/rule.py: readings() gives floor and floor + 1; lockable() keeps a band when any of its
four pairs of readings is accepted, with one entry for each code an accepted pair gives (format
unchanged, plus a key nominal; kvco stays the band's floor-pair gain in each entry, so bench bandtemp's
check of it holds). search() stays the nominal rule, and picked marks its nominal entry. The code
table (rtl/pll_codes.svh) and pll_regs' reset codes do not change. The logic bench checks the two
cases above against lockable(): a found band must be an accepted pair of possible readings with its
code in the set; a failure is allowed only where no band is accepted under every pair. With the
planted one-sided accept (tests/faults), case l6_top_count_255p5 fails too (scratch copy, 02:49 UTC).

**Effect on other benches** (not mine to edit; run on this branch, `signoff sim signoff/pll.toml B
--corner C`, against the clean-clone CI run of 5a07375):
- pfdcp ss (02:53-02:58 UTC): codes 7 and 10 (were 7 and 9); gain_err_pct 2.238 (code 7, as before;
  code 10 1.727), linear_max_ns 1.94, dead_ps 68: unchanged.
- pfdcp ff_hot (02:58-03:03 UTC): codes 4 and 6 (were 5); gain_err_pct 3.149 -> 3.342 (code 4; code
  6 2.787), q0_fc 0.0632 -> 0.0642 fC; linear_max_ns 1.96, dead_ps 47.75 unchanged.
- spe ss (02:53-03:01 UTC): codes 7 and 10; spe_max_ps 15.095 (seed 5, 0.45 V, code 7): unchanged.
- spe ff_hot (03:01-03:09 UTC): codes 4 and 6; spe_max_ps 12.384 -> 12.143, spe_nominal_ps 3.494 ->
  4.181. The old figure came from code 5, which the bench no longer runs: spe and pfdcp run the ends
  of code_range() only, and at ff_hot the middle code is the worse one for spe. A bench that must
  hold "at every code the logic can pick" should run every code of the range (open; benches/spe.py
  and benches/pfdcp.py are not this branch's).
- model, in a scratch copy of this branch with its WORKERS at 2 in place of 8 (two ngspice at once;
  nothing else changed), 03:11-03:30 UTC: it now also analyses the codes that the readings add.
  bw_min_mhz / bw_max_mhz / pm_min_deg against the CI run: ss 11.36 -> 10.09 (N = 10, band 13, code
  7) / 17.27 -> 19.18 (N = 12, band 14, code 10) / 63.58 -> 62.42; ff_hot 11.45 -> 9.71 (N = 8, band
  2, code 4) / 16.63 -> 19.65 (N = 10, band 4, code 6) / 63.61 -> 62.09; tt 10.95 / 15.64 -> 17.65
  (N = 8, band 7, code 6) / 65.64 -> 65.00; ss_cold and ff unchanged. Every row still met (8-25 MHz, 55 deg); the other figures
  (relock, rj, wake, leakage) unchanged.
- ring ss and ff_hot (03:30-03:35 UTC): code_max 9 -> 10 at ss, code_min / code_max 5 / 5 -> 4 / 6 at
  ff_hot; every other figure equal.
- bandtemp ss (03:31-03:34 UTC): every figure equal (c3_misses 0, c3_vmargin_mv 42.86); its check of
  lockable()'s kvco held.
