# 26: pfdcp charge per cycle, numerical error as large as the 10 % gain budget at low codes (fixed)

**Failure.** Scratch copies of the gain deck (pll_pfd, pll_cp, pll_bias at tt, code 0, 2.5 uA,
2026-12-22) gave the gain at +20 ps as +8.7 % (iout held by the 0.35 V source through 100 Ohm, 2 ps
maximum step) and +6.6 % (iout on a 100 pF hold capacitor, 2 ps) off the mid-range slope, where a
reference run (1 ps, chgtol 1e-18, reltol 1e-4) read +0.1 % (and -20 ps: +2.5 %, +6.7 % against
+1.1 %). A 5 ps step with default tolerances gave 30-60 %. At 20 ps and 2.5 uA the signal is 0.05 fC a
cycle, so the 10 % row needs the charge to 0.005 fC. One hold-capacitor version read the charge as
100 pF times the change of v(iout) from `meas ... find`, and its results moved in steps of 0.005 fC.

**Cause.** (1) ngspice's default charge tolerance, chgtol = 1e-14 C, is far above the charges that
matter here, so the truncation-error control lets the maximum step alone set the step through the
detector's and the pump's edges. (2) `meas` keeps about seven digits: v(iout) near 0.35 V in steps of
5e-8 V, 0.005 fC on 100 pF. (3) The source-held iout carries the trapezoidal ringing of note 23.

**Fix.** benches/pfdcp.py: iout sits on C_HOLD = 100 pF to the vctrl source's node (with 1 MOhm in
parallel for the operating point), so that every coulomb of the pump passes through the source and the
charge is the integral of that source's current (a relative figure, no loss of digits), and no ideal
source sits on a bare capacitance. The gain deck runs with chgtol = 1e-18, trtol = 2 and a 5 ps
maximum step: +0.6 % at +20 ps and +1.6 % at -20 ps against the reference's +0.1 % and +1.1 %, at the
cost of the old 2 ps runs (about 8 s a point at tt). Other settings tried on the same five points:
2 ps with chgtol 1e-18 (-0.1 %, +3.1 %, 11 s a point), 4 ps with chgtol 1e-18 (-1.6 %, +1.1 %),
10 ps with chgtol 1e-19 and trtol 1 (-0.8 %, +1.5 %, 13 s a point). The edge deck runs at 2 ps with
the same tolerances: at tt, code 5, every edge time came out as at 1 ps with the default tolerances
(dead time 66.50 ps, overlap 25.75 ps).
