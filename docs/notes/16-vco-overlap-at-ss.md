# 16: adjacent bands overlapped 6 % at ss after the power scaling

**Seen.** `signoff sim signoff/pll.toml ring --corner ss`, 03:27 UTC, on the cell scaled by 42/40 for
power (every fin and band capacitor): band_overlap 5.8 % against the row's 10 % (bands 14 and 15 at
vctrl 0.25 and 0.45 V: 4.956-5.673 and 5.631-6.411 GHz); kvco_min_ghz_per_v 2.94 against 3 (band 11 for
4 GHz, dcount 25); margin_min_pct -0.3 % (5 GHz in band 14 by the count's rounding). The same cell at
40/40 overlapped 8.8 % at ss in tables of benches/ringtune.py from a scratch script (not kept), unnoticed because that script
did not compute the overlap.

**Cause.** At ss the top band's step (13.3 %) was about as wide as its range over 0.25-0.45 V (14.5 %):
the binary bank's steps are largest at the top (note 15), where the slow corner's targets sit, and the
vctrl device's share had come out 2 % smaller in the scaling (21 and 15 fins against 20 and 14).

**Fix.** Ring inverters 530 and 396 fins (not 504 and 378: 2 % more fixed capacitance), band unit
10.4 fF, vctrl device 22 fins. ss then: overlap 12.4 %, counted K 3.29-4.23 GHz/V, margin 1.8 %
(03:34 UTC).
