* ------------------------------------------------------------
* pll_clkroot.spice: pll_ctrl's clock-tree root on fdiv
* ------------------------------------------------------------
* The flow's clock tree puts the kit's BUFx8_ASAP7_75t_R (clkbuf_0_fdiv, pin A) on fdiv, the only
* cell on the port after clock tree synthesis (16 DFFASRHQNx1 clock pins behind it; docs/notes/180).
* Transistors as in netlist/asap7sc7p5t_28_R.cdl, kit w= dropped (BSIM-CMG takes nfin).
.subckt pll_clkroot vdd vss a
* kit MM0, MM2: input inverter, 4 fins each
NMM0 an a vdd vdd pmos_rvt nfin=4 l=20n asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={4 * 27n + 68n} pdej={4 * 27n + 68n}
NMM2 an a vss vss nmos_rvt nfin=4 l=20n asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={4 * 27n + 68n} pdej={4 * 27n + 68n}
* kit MM1, MM3: output inverter, 24 fins each
NMM1 ck an vdd vdd pmos_rvt nfin=24 l=20n asej={24 * 27n * 34n} adej={24 * 27n * 34n} psej={24 * 27n + 68n} pdej={24 * 27n + 68n}
NMM3 ck an vss vss nmos_rvt nfin=24 l=20n asej={24 * 27n * 34n} adej={24 * 27n * 34n} psej={24 * 27n + 68n} pdej={24 * 27n + 68n}
* next level: two BUFx8 inputs, wire
CCK ck vss {2 * 0.80f + 1f*wire}
CWAN an vss {0.15f*wire}
.ends pll_clkroot
