# 179: a forced band ran on the table's reset code (review M-3)

**Seen.** Logic bench, new case m3_forced_band_ss (00:06 UTC, the tree of commit 4762fb6 with rtl/ as at
commit 0923b3a), on ss's band table (tests/cases/bands_ring_ss.csv, from bench ring at ss, 23:57 UTC,
commit 0923b3a). Band 13, which the search picks for N = 10, was forced from reset. The search took no
counts (CLO and CHI 0), and the pump ran on the table's reset code 6, where the rule gives code 5 for
band 13's counted gain (model counts 235 and 274). Case band_forced showed the same on the tt table:
no counts, and the code left as it stood.

**Cause.** With BAND's force bit set, pll_bandsearch waited out the vmid clamp and ended. No count was
taken, so the band's entry in the pump-code table kept its reset value or a code calibrated earlier
for that band at another N.

**Fix.** A forced search skips the successive approximation and goes straight to the two fine counts
of the forced band, at vlo and then at vhi, each after the 768-cycle clamp wait. It takes the code from
pll_codetab on count(vhi) - count(vlo) and writes it into the band's entry, whether or not the band is
accepted. The forced band is then used as before. CLO and CHI give its counts. A forced search takes
2875 cycles to its done at N = 10, against 768 before and 5375 for a full search.

**Runs.** Logic bench at 00:08 UTC, commit 4762fb6. m3_forced_band_ss reads counts 236 and 275 for band
13 (model 235 and 274) and writes code 5 over the reset code 6. band_forced reads 245 and 280 for band
13 at N = 12 on the tt table (model 245 and 280) and keeps code 6. On the ring of commit 0923b3a the
rule's codes at ss are 5 and 6, not the 7 to 10 of the earlier ring, so at 6 GHz (band 15, code 6) the
reset code happens to be right. The case runs at N = 10, where the two differ.
