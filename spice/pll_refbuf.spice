* ------------------------------------------------------------
* pll_refbuf.spice: reference clock driver from kit cells
* ------------------------------------------------------------
* The kit's BUFx4_ASAP7_75t_L (netlist/asap7sc7p5t_28_L.cdl) on transistors, as the board reference's
* on-chip buffer ahead of pll_pfd and pll_lockwin; the kit's w= dropped (BSIM-CMG takes nfin), every
* FinFET with the project's junction rule, 0.15 fF x wire on the inner net as in cells/.
.subckt pll_refbuf vdd vss a y
* kit MM0, MM2: input inverter, 2 fins each
NMM0 an a vdd vdd pmos_lvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
NMM2 an a vss vss nmos_lvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
* kit MM1, MM3: output inverter, 12 fins each
NMM1 y an vdd vdd pmos_lvt nfin=12 l=20n asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={12 * 27n + 68n} pdej={12 * 27n + 68n}
NMM3 y an vss vss nmos_lvt nfin=12 l=20n asej={12 * 27n * 34n} adej={12 * 27n * 34n} psej={12 * 27n + 68n} pdej={12 * 27n + 68n}
* inner net's wire
CWAN an vss {0.15f*wire}
.ends pll_refbuf
