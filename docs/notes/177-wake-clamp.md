# 177: every wake from standby clamped vctrl to vmid for one cycle (review W-1)

**Seen.** Logic bench, new case w1_wake_no_clamp (00:06 UTC, the tree of commit 4762fb6 with rtl/ as
at commit 0923b3a). The loop was locked at N = 10 in band 10 with vctrl at 0.38235 V, held 10 us in
standby and woken with a valid search. clamp read 10 (vmid) from the 4th rising edge after standby
fell to the 5th, where ring_en rose, and the model's vctrl on C2 had moved from 0.38235 V to
0.36688 V (15.5 mV) when the ring started. Case l10_standby_ref_stops reported the same 15.5 mV step
at its normal wakes (e = 4 and 5).

**Cause.** pll_seq set clamp_mid whenever the next state was DIVUP. Every wake passes through DIVUP
for one cycle, so pll_ctrl drove the clamp to vmid in the cycle before ring_en. The clamp switch and
the bias ladder's vmid source then pulled C2, and C1 through R, toward vmid.

**Fix.** clamp_mid is set in DIVUP only when it is entered from BIAS, so the first start after reset
keeps its vmid clamp through the bias wait and the divider start. A wake passes DIVUP with the clamp
off. A wake that must search (N or band written in standby, or no completed search) enters SEARCH,
where pll_bandsearch clamps vmid at its start and waits 768 cycles as every search does.

**Runs.** Logic bench at 00:08 UTC, commit 4762fb6: w1_wake_no_clamp passes, with clamp 00 on every
edge from standby's rise to lock and vctrl at 0.38235 V when ring_en rose. div_rst_n rises on the 4th
rising edge after standby falls, ring_en on the 5th and pump_en on the falling edge after it. The
l10_standby_ref_stops wakes now read a vctrl step of 0.0 mV.
