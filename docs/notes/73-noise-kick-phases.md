# 73: the kicks did not cover the cycle evenly

**Seen.** First kicked transient of the first-cut ring at ss (02:11 UTC): the 16 kicks on node r1 fell at
phases 0.015, 0.085, 0.114, 0.155, 0.182, 0.252 ... of the cycle instead of every 1/16; the kicks spanned
1.1 cycles, so two pairs crowded and the cycle had gaps.

**Cause.** The kicks were spaced (10 + 1/48) periods of 6 GHz apart, and the ring ran at 6.0012 GHz (vctrl
is solved to 0.05 %): the 0.02 % difference adds 0.002 cycles a period, 0.1 cycles over the run. At the
0.05 % the secant allows, a gap of a quarter cycle would be possible.

**Fix.** The bench first runs the same loaded-ring deck to the first kick (ring_start in model/noise.py)
and spaces the kicks by the period measured there; the same run gives the node voltages at the 32 bias
points. Node r1's kicks then fall every 0.0625 of the cycle (note 70's run), and the ISF's rms and mean
are taken over a uniform grid of the interpolated ISF, not over the kick samples.

**Seen again.** The resized ring at ss (`signoff sim signoff/pll.toml noise --corner ss`, 03:08 UTC):
its period still drifted from 166.585 to 166.502 ps over the 80 ns of kicks (at tt it held), so the kick
phases bunched again (0.191 and 0.195 on r1; largest gap 0.078 cycle) and the straight line through
the crossings before and after each kick missed them by up to 4.1 fs, against shifts of up to 643 fs.

**Fix.** The line through the crossings has a term in the square of the cycle number (a period that
drifts linearly): on the same run's data the misfit falls to 0.035 fs, and Gamma_rms moves by 1e-4.
The uneven phases stay; the ISF's rms and mean over the uniform grid of the interpolated ISF take them
as they fall.

