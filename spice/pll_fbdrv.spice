* ------------------------------------------------------------
* pll_fbdrv.spice: copy of pll_div456's output stage
* ------------------------------------------------------------
* cells/pll_div456.sch's last stage (MPo4, MNo5, MNo4, MPoR on yo) and output inverter (MPF, MNF),
* sizes and models as there. Input a stands for d2 on the clocked foot MNo4 and for ob on MPo4; MNo5's
* gate (ob) is held high, as ob is at the d2 rise that raises fdiv. Output y is fdiv. Left out: the
* gates of MPOD and MNOD (3 fins) that fdiv drives inside the divider; as devices with drain, source
* and bulk on one rail they made the benches' operating points singular (docs/notes/149).
.subckt pll_fbdrv vdd vss a y
* MPo4: 3 fins, raises yo (fdiv falls)
NMPo4 yo a vdd vdd pmos_rvt nfin=3 l=20n asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={3 * 27n + 68n} pdej={3 * 27n + 68n}
* MNo5: 3 fins, ob high
NMNo5 yo vdd oz vss nmos_rvt nfin=3 l=20n asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={3 * 27n + 68n} pdej={3 * 27n + 68n}
* MNo4: 1 fin, clocked foot (d2)
NMNo4 oz a vss vss nmos_rvt nfin=1 l=20n asej={1 * 27n * 34n} adej={1 * 27n * 34n} psej={1 * 27n + 68n} pdej={1 * 27n + 68n}
* MPoR: 1 fin, reset pull-up, off (rst_n high)
NMPoR yo vdd vdd vdd pmos_rvt nfin=1 l=20n asej={1 * 27n * 34n} adej={1 * 27n * 34n} psej={1 * 27n + 68n} pdej={1 * 27n + 68n}
* MPF, MNF: 3 and 4 fins, output inverter
NMPF y yo vdd vdd pmos_rvt nfin=3 l=20n asej={3 * 27n * 34n} adej={3 * 27n * 34n} psej={3 * 27n + 68n} pdej={3 * 27n + 68n}
NMNF y yo vss vss nmos_rvt nfin=4 l=20n asej={4 * 27n * 34n} adej={4 * 27n * 34n} psej={4 * 27n + 68n} pdej={4 * 27n + 68n}
* inner nets' wire, as in the divider (CW23, CW34)
CWOZ oz vss {0.15f*wire}
CWYO yo vss {0.15f*wire}
.ends pll_fbdrv
