# 81: standby mid-search gave the ring band 0

**Seen.** Logic bench, case standby_mid_search (first full run of benches/logic.py, 02:16 UTC): standby
asked during the band search's fine counts (band 12 under trial) moved band[3:0] from 12 to 0 for the
whole standby: "2000 cycles with an output out of standby; first: ... band 0 (was 12)".

**Cause.** pll_ctrl's band output followed the band search only while the sequencer was in SEARCH, and
the band register (0 before any search had completed) otherwise; standby left SEARCH, so the output
went back to the register. The architecture keeps band and code through standby.

**Fix.** pll_seq gives hold_outs in STOPPUMP and STANDBY, and pll_ctrl keeps its band and icp output
registers there, whatever band was on the ring when standby came. The wake then searches again (no
search had completed). The case passes (18 checks), and so does every other case.
