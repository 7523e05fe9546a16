# 25: steered pump (R-2, R-5), up/dn mismatch up to 11 % at the window's ends (fixed)

**Change.** pll_cp after review R-1, R-2, R-5: a 4-bit code, I_cp = (code + 1) x 2.5 uA from pll_bias's
5 uA; each side's legs (unit leg and binary legs of 1, 2, 4, 8 units) share one drain node (pd, nd),
which two switches steer either to iout (during up or dn) or to vbuf, which a unity-gain buffer holds
at iout: pd and nd sit at vctrl in both states (R-2). en cuts only the legs (a nand of en and each code
bit drives the leg switches); the reference diodes, the buffer and the trim amplifier stay biased (R-5).

**Failure.** First version (scratch DC deck: pll_cp + pll_bias, up or dn held high, iout at 0.25, 0.35,
0.45 V, codes 0 and 15, five corners, 2026-12-22): up/dn mismatch -7.7 % at ss_cold (code 0, 0.45 V),
-11.0 % at ss (code 15, 0.45 V), +6.7 % at ff_hot (code 0, 0.25 V), against 5 %; the same with the
mirrors at 40 nm and 80 nm.

**Cause.** The legs' output conductance: the source legs see vdd - vctrl and the sink legs vctrl,
while each side's diode sits at its own gate voltage; at 0.665 V the pmos legs have 0.2 V left at
0.45 V, and no room for a cascode.

**Fix.** A replica pair, one unit source leg over one unit sink leg with replicas of the leg and output
switches, whose midpoint an amplifier holds at iout by trimming the source mirrors' gate vp (the pmos
diode stays, so vp is low-ohmic; 200 fF on the midpoint sets the loop's dominant pole). Same deck:
mismatch 2.1 % at most over the five corners, codes 0, 7, 15. The output switches were then resized
(note 28). Final cell, same deck (no device mismatch; worst over vctrl 0.25, 0.35, 0.45 V, up against
dn): ss_cold 1.3 %, ss 3.7 %, tt 1.9 %, ff 1.4 %, ff_hot 4.5 % (code 15, 0.25 V); at code 7 1.8 % at
most. The pump alone draws 19.5 uA (code 0) to 56.3 uA (code 15) at tt, 76 uA at ff_hot, code 15:
14 to 56 uW.

**R-5, same cell.** Scratch transient at tt, code 5 (pll_bias on, pump_en low from t = 0, rising at a
falling reference edge, then phi = +500 ps): net charge 7.39, 7.47, 7.51, 7.52, 7.52, 7.52 fC in the
first six cycles after wake (98.3 % of the steady charge in the first); -0.014 fC over the 10 ns of
standby before it.

**Attempt not kept.** One shared en header (pmos) and footer (nmos), 16 fins slvt, in place of a nand
a leg: 14 devices fewer, but the leg currents fell at code 15 from 39.6 to 32.2 uA at tt (24.8 against
30.9 uA at ss_cold): a few millivolts across the header degenerate every weakly inverted leg, and the
replica's drop no longer matches a leg's at any one code.
