# 22: pump leakage on iout with en = 0 above budget at ff_hot (open)

**Failure.** Scratch DC deck, pll_cp alone, 7nm_FF at 125 C, 0.735 V, en = 0, up = dn = 0, code 7,
ideal 5 uA into ibias, iout swept 0.25-0.45 V: 10.1, 9.4, 8.8 nA flow out of the pump into iout.
The budget is 2 nA for everything on vctrl at ff_hot.

**Tried.** Opening every code switch with en = 0 as well (code gates from a NAND with en): 8.2, 7.7,
7.2 nA, so the off switch stacks are not the main path. Not kept in the cell.

**Suspected cause, not yet shown.** Gate tunnelling of the large mirror devices (the kit's models
have igcmod = 1): with en = 0 the pmos mirror gates sit at vdd, 0.4 V above iout, over 48 fins of
source legs. To check: print each leg's gate current at ff_hot; a fix would be drain-side switches,
so that the mirrors' drains are not on iout when the pump is off.
