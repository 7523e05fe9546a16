# 41: pll_div2 too slow for DR-8 in its first form

**Seen.** First `pll_div2`: TSPC toggle flop with 2-fin stages, its dynamic output y driving one output
inverter of 6 + 5 fins straight into d2. Scratch deck with ideal clocks at tt (a scratch file outside the project, not
kept): it divided by two at 12 GHz and no more (14 GHz gave 1, 3, 1, 3 input cycles per d2 period;
16 GHz gave 3). The ring's fastest frequency at tt (band 15, vctrl = vdd) is 10.7 GHz in the divider
bench, so the margin was about 1.2, short of the 1.5 step and close to the 1.15 limit, and ff is faster.

**Cause.** y has to settle inside the clock's high half; its 2-fin three-stack was pulling 11 fins of
the output inverter's gates plus stage 1.

**Fix.** y now drives a 2 + 2 fin inverter, then 4 + 3, then the 8 + 6 output stage (three inverters,
d2 still low in reset); stage 2 and stage 3 have 3 fins. Same scratch deck: divides at every point up to
22 GHz at tt. In the bench, `div2_speed_ratio = 1.50` at tt (1.5 x 10.73 GHz = 16.1 GHz divides).
