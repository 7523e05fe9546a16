# 167: bench obuf finds no 6 GHz point at ss with R -20 %, C -15 % (review X-1)

**Seen.** Bench obuf takes its operating point from the logic's rule on the ring's table
(`python3 benches/ringtune.py tune 6e9`). At ss (0.665 V, 125 C) with rfac = 0.8 and cfac = 0.85 the
rule accepts no band for 6 GHz, so the bench fails before its transient. The log reads "the band
search fails for 6.000 GHz at ss_rlo (no band accepted)". Run `signoff sim build/crossings.toml obuf
--corner ss_rlo`, on a scratch configuration that includes signoff/pll.toml and adds the crossings as
corners. It ran 2026-12-24 15:32:45-15:33:15 UTC at commit feb9635, and at 15:20:50 UTC at 909ba22
with the same result.

**Cause.** This is the ring's crossing of review X-1, not the buffer's. With fast passives at ss the
V-to-I's fixed share grows, and no band's vlo-vhi window holds 6 GHz. A scratch run at the same corner
read band 13 at 5.950 GHz at vhi (0.399 V) and band 14 at 6.116 GHz at vlo (0.266 V). These are
bench obuf's deck lines, counted from the ring's start (15:32 UTC).

**What was run instead.** The buffer itself was checked at this crossing on a scratch copy of the
bench's deck. Band 13 ran at vctrl 0.411 V (12 mV above vhi, inside 0.25-0.45 V) at 5.998 GHz. The
enable timing was the bench's, and benches/obuf_widths.tcl measured the waveform (15:33:37-15:34:20 UTC,
commit feb9635):

| min_high_ps | min_low_ps | runts | stray_pulses | duty % | rise ps | fall ps | phase gap % |
|---|---|---|---|---|---|---|---|
| 80.97 | 85.53 | 0 | 0 | 48.62 | 20.45 | 18.15 | 10.9 |

The phases step a little more than a sixteenth here (the deck's period was 166.667 ps and the ring ran
0.04 % slow), so the largest gap between them is 10.9 % of a cycle. Every figure meets its row.
The bench row stays failed at this crossing until X-1 is mended in the ring. The buffer needs nothing
here.
