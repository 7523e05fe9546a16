# 146: bench cpdump's first deck ran one sign twice: a string test in ngspice's control language

**Seen.** The first run of benches/cpdump.sp (`signoff sim signoff/pll.toml cpdump --corner ss`,
2026-12-24 02:19-02:23 UTC) printed the same figures for the cases named `f` (fb leading) and `r`
(fb lagging): both had up bursts (+11.28 fC in the burst's first cycle at code 9, 0.25 V). signoff
voided the run on the log's "vector f is not available or has zero length".

**Cause.** The deck chose the sign with `foreach scase f r` and `if $scase = f`. In `if`, ngspice
evaluates both sides as vector expressions. `f` names no vector, so ngspice only warns, the test is
false, and the `else` branch (lead = -1) ran for both.

**Fix.** The loop runs over the numbers themselves (`foreach scase 1 -1`, `alterparam lead =
$scase`), and a numeric test sets the tag's letter. In the next run (02:23-02:26 UTC), the burst's
first cycle at code 9, 0.25 V read -11.07 fC for `f` and +11.28 fC for `r`.
