# 22: pump leakage on iout with en = 0 above budget at ff_hot (fixed)

**Failure.** Scratch DC deck, pll_cp alone, 7nm_FF at 125 C, 0.735 V, en = 0, up = dn = 0, code 7,
ideal 5 uA into ibias, iout swept 0.25-0.45 V: 10.1, 9.4, 8.8 nA flow out of the pump into iout.
The budget is 2 nA for everything on vctrl at ff_hot.

**Cause (shown).** Channel leakage of the current mirrors, not gate tunnelling. A DC deck at ff_hot
printing each device's `[ids]`, `[igd]`, `[igs]` (2026-12-21, a scratch file outside the project): every gate
current is below 1 pA; each off pmos mirror leg leaks 2.3 nA per 6 fins (vgs = 0, rvt, 125 C), the
nmos legs 0.95 nA per 4 fins, about 18 nA and 7.6 nA in all. That current has no way out but the off
up and dn switches, whose far node floats until they pass it, so about the difference reaches iout.
Gating the code switches with en (tried earlier: 8.2-7.2 nA) and an enable header and footer shared by
every leg (tried: 5.1-4.8 nA; an off 8-fin rvt header still leaks 5 nA) only stack the same leakage.

**Fix.** The pump now switches at the drains (one up switch between the source legs' common drain pd
and iout, one dn switch between nd and iout) and, with en = 0, a 1-fin nmos pulls pd to vss and a
1-fin pmos pulls nd to vdd. The off up switch then has its gate (vdd) 0.3 V or more above both of its
ends and the off dn switch its gate (vss) 0.25 V or more below both ends; the mirrors' leakage goes to
the rails. Same deck, same conditions: +23.6, -4.8, -32.3 pA at iout = 0.25, 0.35, 0.45 V.
The drain switches also end the current tail of note 21.
