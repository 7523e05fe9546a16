# 62: the spur bench read the pump's charge with the wrong sign

**Seen.** `signoff sim signoff/pll.toml spur --corner tt`, 02:11 UTC, first version of benches/spur.py:
"charge: net charge does not rise with phase error (slope -2.09e-05 A)"; the net charge per cycle read
+0.67 fC at phi = -40 ps and -1.00 fC at +40 ps, the opposite of a detector that pumps up when the
divided clock lags.

**Cause.** The charge deck holds vctrl through 100 Ohm from a source whose + node is the holding side.
ngspice's i(vsource) is the current into the + node through the source, so the charge that the pump
drives into vctrl and that leaves through the source is +integral i(vhold), not its negative.

**Fix.** benches/spur.py takes +integral i(vhold) as the charge into vctrl; the bench keeps its check
that the charge rises with the phase error (a wrong sign stops the bench instead of moving the static
phase error to the other side). Next run, 02:13 UTC: slope 20.9 uA at code 3 of the 3-bit pump
(20 uA), zero at -7.7 ps.
