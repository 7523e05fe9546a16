# 64: the loop bench took 16-18 CPU-minutes a corner

**Seen.** Bench `loop` at 500 ns: tt 15.9 CPU-minutes (02:13-02:29 UTC; ring table 0.7, transient 14.5,
model comparison 0.7) and ff 18.1 CPU-minutes (02:40-02:58 UTC, with the ring netlisted at 02:40),
against a budget of about 12 a corner (11-13 in the first cut). Both locked: settle_ns 171 (tt) and
185 (ff).

**Cause.** The run was 500 ns long, set for the first cut's slow settling at ss (323 ns at pump code 1
of the 5 uA pump); with the 4-bit pump and the code from the logic's rule the loop settled in well
under 250 ns, so more than half of the transient was spent in lock. The redesigned ring (1.5-2 mW,
more fins) also costs more per nanosecond than the first cut's.

**Fix.** RUN_NS = 320 (model/loop.py, with its reasons beside it), from the slowest corner: at ss the
loop settled 217 ns after pump enable (run of 03:23 UTC, standby start of note 63), 5.5 + 217 + 40 ns
of judged cycles = 263 ns. That run took 11.4 CPU-minutes (ring table 1.8, transient 9.0, model
comparison 0.3) and locked (inwin in over the last 16 cycles, spread 1.5 ps over the last 20).
