* ------------------------------------------------------------
* pll_fbdrv.spice: pll_div456's output stage with fdiv's whole load
* ------------------------------------------------------------
* cells/pll_div456.sch's last stage (MPo4, MNo5, MNo4, MPoR on yo) and output inverter (MPF, MNF),
* sizes and models as there. Input a stands for d2 on the clocked foot MNo4 and for ob on MPo4; MNo5's
* gate (ob) is held high, as ob is at the d2 rise that raises fdiv. Output y is fdiv.
*
* fdiv's load inside the divider: the gates of MPOD and MNOD, each in its own stack as in the divider
* (drain and source on their own nets; a device with drain, source and bulk on one net made the
* benches' operating points singular, docs/notes/149). y2, the gate of MPOC and MNOC, is held high:
* MNOC ties MNOD's drain to vss. With MPOC on as well (a state the divider never has) bench spe's
* operating points went singular at MPOD in three seeds at ss_cold (docs/notes/180).
*
* pll_ctrl's load: its clock-tree root, the kit's BUFx8_ASAP7_75t_R (spice/pll_clkroot.spice).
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

* MPOD's stack: MPOC off (y2 high), MPOA on, 2 fins each as in the divider
NMPOC oe1 vdd vdd vdd pmos_rvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
NMPOD oe  y   oe1 vdd pmos_rvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
NMPOA oe  vss vdd vdd pmos_rvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
* MNOD's stack: MNOC on (y2 high), 2 fins as in the divider
NMNOC on2 vdd vss vss nmos_rvt nfin=2 l=20n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
NMNOD on2 y   vss vss nmos_rvt nfin=1 l=20n asej={1 * 27n * 34n} adej={1 * 27n * 34n} psej={1 * 27n + 68n} pdej={1 * 27n + 68n}

* pll_ctrl's clock root
xclkroot vdd vss y pll_clkroot

* inner nets' wire, as in the divider (CW23, CW34, CW24, CW25, CW27)
CWOZ  oz  vss {0.15f*wire}
CWYO  yo  vss {0.15f*wire}
CWOE  oe  vss {0.15f*wire}
CWOE1 oe1 vss {0.15f*wire}
CWON2 on2 vss {0.15f*wire}
.ends pll_fbdrv
