# 161: the output buffer ran through the search after a loss of lock (review S-2)

**Seen.** Logic bench, new case s2_loss_output_off (15:13 UTC, commit ba33200): the model's ring table
was stepped 3 % after lock. obuf_en stayed high for all 5463 cycles from the loss to the next lock,
5376 of them in the band search. The new rule that every case checks, obuf_en never high while lock
is low, failed once in each of write_n_locked, band_forced, loss_freq_step and loss_by_count, and 14 to
79 times in the S-1 sweeps.

**Cause.** pll_seq held obuf_en up from the first lock through any later search (obuf_hold). It was
cleared only in standby and park.

**Fix.** pll_seq gives obuf_en in LOCKED only. pll_ctrl's output register takes it together with
ld_lock, which falls one cycle before the sequencer leaves LOCKED on a detector loss. obuf_en then falls
at the edge where lock falls, and one cycle before lock on a count loss. After a write it falls at the
second edge, one cycle before lock. It rises one cycle after lock.

**Runs.** Logic bench at 15:22 UTC, commit b44ba04: s2_loss_output_off passes with obuf_en high in 0
of 5463 cycles and up 2 ns after lock, and every case passes obuf_with_lock. The retiming of the enable
inside pll_obuf is a separate change to that cell.
