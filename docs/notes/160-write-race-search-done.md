# 160: a write at the end of a band search took the old search's result (review S-1)

**Seen.** Logic bench (benches/logic.py), new case s1_write_n_sweep, with the write of N moved one
cycle at a time through the last 16 cycles of a search (15:13 UTC, commit ba33200, RTL as before this
note). With the write one cycle before the search's done, the loop locked in the old band: N 10 to 8
in band 10 with vctrl at 0.1589 V, 10 to 12 in band 10 at 0.6456 V, 12 to 10 in band 13 at 0.1334 V.
N 8 to 12 and 12 to 8 waited out the 2048-cycle track timeout and searched twice. Case
s1_write_band_sweep lost the forced band 12 to the search's band 13 in two adjacent cycles, and case
s1_write_after_fail left the loop parked at N = 8 (band 6 holds 4 GHz) when the write met the failed
search's done. Every other write cycle locked in the rule's band, except one run that note 163 describes.

**Cause.** The sequencer and pll_bandsearch talk through registers, one cycle each way. A write taken
by pll_regs at edge W raises nb_written for one cycle. The sequencer registers bs_start at W + 1, and
pll_bandsearch takes it at W + 2. pll_bandsearch registers done at edge E, and the sequencer reads it
at E + 1. With E = W + 1 the old search's done and the restart are registered at the same edge. At
W + 2 nb_written is low, so the sequencer read that done as the end of the new search. It went to TRACK
(or to PARK, the done of a failed search), set valid, and its bs_abort stopped the new search at W + 3.
found_we (bs_done, ok, in_search) stored the old band in BAND at E + 1 with E = W + 1. With E = W it
stored the old band over the band written at W, so a forced search then ran on the old band.

**Fix.** pll_seq reads a done only when no start of its own is in flight. A done seen while bs_start
is high belongs to the previous search, because the start has not yet reached pll_bandsearch
(bs_end = bs_done and not bs_start). found_we now comes from the sequencer and is high only in the
cycle where it takes the search's end: in SEARCH, bs_end with ok, no standby and no write.

**Runs.** Logic bench at 15:22 UTC, commit b44ba04: failures 0, cases 28, x_outputs 0. The three
cases run 80 writes of N, 16 forced bands and 16 writes after a failed search. Each write lands from
14 cycles before the done's edge to one cycle after it. Every run locks with one search, either in
model/rule.py's band for the new N (vctrl 0.319-0.382 V) or in the forced band 12 (0.411 V).
