v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=en}
C {opin.sym} -400 0 0 0 {name=p6 lab=up}
C {opin.sym} -400 20 0 0 {name=p7 lab=dn}
C {pfet.sym} 0 200 0 0 {name=MPPREr model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharges (arms) the node while the input is low} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=ar}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=MNRSTr model=nmos_lvt nfin=3 l=20n}
T {3 fins (not 2): first reset path, disarms the node in one gate delay; 3 for the dead time at ss with junctions (docs/notes/139)} 460 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=ar}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=xr}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {nfet.sym} 800 200 0 0 {name=MNINr model=nmos_lvt nfin=3 l=20n}
T {3 fins (not 2), in series with MNRST: disarms only while the input is high, so a low input stays armed through reset} 860 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=xr}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
C {pfet.sym} 1200 200 0 0 {name=MPKIr model=pmos_rvt nfin=1 l=20n}
T {1 fin: keeper sense inverter, light load on the armed node} 1260 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=ar}
C {lab_pin.sym} 1220 230 0 0 {name=l15 lab=akr}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1600 200 0 0 {name=MNKIr model=nmos_rvt nfin=1 l=20n}
T {1 fin: keeper sense inverter, light load on the armed node} 1660 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=akr}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=ar}
C {lab_pin.sym} 1620 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vss}
C {pfet.sym} 2000 200 0 0 {name=MPKAr model=pmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper, holds the armed node (rvt leaks 0.8 nA a fin at ff_hot)} 2060 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=akr}
C {lab_pin.sym} 2020 230 0 0 {name=l23 lab=ar}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=MNKAr model=nmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper, holds the disarmed node against leakage} 60 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=ar}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=akr}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {pfet.sym} 400 400 0 0 {name=MPEVr model=pmos_lvt nfin=2 l=20n}
T {2 fins: restores the output node when the first reset path lands} 460 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=ar}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=br}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=MNEVr model=nmos_slvt nfin=6 l=20n}
T {6 fins: the input edge pulls the output node low; 4 fins put 15 ps from the later input edge to up at ss (code 7, scratch edge decks of bench pfdcp), and the stronger pair lengthens the overlap against the 2-fin second reset path: dead time 66.0 -> 66.75 ps at ss, overlap 17.75 -> 20.0 ps at ff (docs/notes/32); slvt so that the slower edge of a real driver (fb through pll_div456's output stage) is taken early: dead time 71.48 -> 68.22 ps at ss, overlap 18.5 ps at ff (docs/notes/150)} 860 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=br}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=yr}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=MNEAr model=nmos_lvt nfin=6 l=20n}
T {6 fins: evaluates only while armed; as the input device} 1260 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=yr}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=ar}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
C {pfet.sym} 1600 400 0 0 {name=MPR2r model=pmos_lvt nfin=2 l=20n}
T {2 fins: second reset path, lifts the output node as soon as rstb falls; it alone ends the pulse whose input is already low (phase near a full period): 1 fin left that pulse 11-13 ps longer than the other at ss, and its pump's recovery set the dead time (docs/notes/32)} 1660 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=br}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vdd}
C {pfet.sym} 2000 400 0 0 {name=MPKBr model=pmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper of the output node (high)} 2060 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=up}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=br}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=MNKBr model=nmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper of the output node (low)} 60 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=br}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=up}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {pfet.sym} 400 600 0 0 {name=MPOr model=pmos_slvt nfin=8 l=20n}
T {8 fins slvt: drives the pump switches, lock window and 1 fF wire; slvt puts up and dn sooner after the later edge, outside the reset loop: dead time 84.0 -> 82.75 ps at ss, overlap 28.25 -> 28.5 ps at ff (docs/notes/137)} 460 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=br}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=up}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=MNOr model=nmos_slvt nfin=5 l=20n}
T {5 fins slvt: balances the rise for equal up and dn edges; slvt sharpens the fall that ends the pump pulse: dead time -1.75 ps at ss, overlap -1.25 ps at ff (docs/notes/137)} 860 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=up}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=br}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=MPPREf model=pmos_lvt nfin=2 l=20n}
T {2 fins: precharges (arms) the node while the input is low} 1260 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=af}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vdd}
C {nfet.sym} 1600 600 0 0 {name=MNRSTf model=nmos_lvt nfin=3 l=20n}
T {3 fins (not 2): first reset path, disarms the node in one gate delay; 3 for the dead time at ss with junctions (docs/notes/139)} 1660 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=af}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=xf}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vss}
C {nfet.sym} 2000 600 0 0 {name=MNINf model=nmos_lvt nfin=3 l=20n}
T {3 fins (not 2), in series with MNRST: disarms only while the input is high, so a low input stays armed through reset} 2060 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=xf}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=fb}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
C {pfet.sym} 0 800 0 0 {name=MPKIf model=pmos_rvt nfin=1 l=20n}
T {1 fin: keeper sense inverter, light load on the armed node} 60 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=af}
C {lab_pin.sym} 20 830 0 0 {name=l75 lab=akf}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=vdd}
C {nfet.sym} 400 800 0 0 {name=MNKIf model=nmos_rvt nfin=1 l=20n}
T {1 fin: keeper sense inverter, light load on the armed node} 460 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l77 lab=akf}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=af}
C {lab_pin.sym} 420 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=vss}
C {pfet.sym} 800 800 0 0 {name=MPKAf model=pmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper, holds the armed node (rvt leaks 0.8 nA a fin at ff_hot)} 860 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l82 lab=akf}
C {lab_pin.sym} 820 830 0 0 {name=l83 lab=af}
C {lab_pin.sym} 820 800 0 0 {name=l84 lab=vdd}
C {nfet.sym} 1200 800 0 0 {name=MNKAf model=nmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper, holds the disarmed node against leakage} 1260 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 0 {name=l85 lab=af}
C {lab_pin.sym} 1180 800 0 0 {name=l86 lab=akf}
C {lab_pin.sym} 1220 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l88 lab=vss}
C {pfet.sym} 1600 800 0 0 {name=MPEVf model=pmos_lvt nfin=2 l=20n}
T {2 fins: restores the output node when the first reset path lands} 1660 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l90 lab=af}
C {lab_pin.sym} 1620 830 0 0 {name=l91 lab=bf}
C {lab_pin.sym} 1620 800 0 0 {name=l92 lab=vdd}
C {nfet.sym} 2000 800 0 0 {name=MNEVf model=nmos_slvt nfin=6 l=20n}
T {6 fins: the input edge pulls the output node low; 4 fins put 15 ps from the later input edge to up at ss (code 7, scratch edge decks of bench pfdcp), and the stronger pair lengthens the overlap against the 2-fin second reset path: dead time 66.0 -> 66.75 ps at ss, overlap 17.75 -> 20.0 ps at ff (docs/notes/32); slvt so that the slower edge of a real driver (fb through pll_div456's output stage) is taken early: dead time 71.48 -> 68.22 ps at ss, overlap 18.5 ps at ff (docs/notes/150)} 2060 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 770 0 0 {name=l93 lab=bf}
C {lab_pin.sym} 1980 800 0 0 {name=l94 lab=fb}
C {lab_pin.sym} 2020 830 0 0 {name=l95 lab=yf}
C {lab_pin.sym} 2020 800 0 0 {name=l96 lab=vss}
C {nfet.sym} 0 1000 0 0 {name=MNEAf model=nmos_lvt nfin=6 l=20n}
T {6 fins: evaluates only while armed; as the input device} 60 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=yf}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=af}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=vss}
C {pfet.sym} 400 1000 0 0 {name=MPR2f model=pmos_lvt nfin=2 l=20n}
T {2 fins: second reset path, lifts the output node as soon as rstb falls; it alone ends the pulse whose input is already low (phase near a full period): 1 fin left that pulse 11-13 ps longer than the other at ss, and its pump's recovery set the dead time (docs/notes/32)} 460 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=rstb}
C {lab_pin.sym} 420 1030 0 0 {name=l103 lab=bf}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=vdd}
C {pfet.sym} 800 1000 0 0 {name=MPKBf model=pmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper of the output node (high)} 860 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l106 lab=dn}
C {lab_pin.sym} 820 1030 0 0 {name=l107 lab=bf}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=MNKBf model=nmos_rvt nfin=1 l=60n}
T {1 fin, 3x L: weak keeper of the output node (low)} 1260 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l109 lab=bf}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 1220 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l112 lab=vss}
C {pfet.sym} 1600 1000 0 0 {name=MPOf model=pmos_slvt nfin=8 l=20n}
T {8 fins slvt: drives the pump switches, lock window and 1 fF wire; slvt puts up and dn sooner after the later edge, outside the reset loop: dead time 84.0 -> 82.75 ps at ss, overlap 28.25 -> 28.5 ps at ff (docs/notes/137)} 1660 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 lab=bf}
C {lab_pin.sym} 1620 1030 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 1620 1000 0 0 {name=l116 lab=vdd}
C {nfet.sym} 2000 1000 0 0 {name=MNOf model=nmos_slvt nfin=5 l=20n}
T {5 fins slvt: balances the rise for equal up and dn edges; slvt sharpens the fall that ends the pump pulse: dead time -1.75 ps at ss, overlap -1.25 ps at ff (docs/notes/137)} 2060 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 970 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=bf}
C {lab_pin.sym} 2020 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=vss}
C {nfet.sym} 0 1200 0 0 {name=MNAU model=nmos_slvt nfin=3 l=20n}
T {3 fins slvt: reset AND, series pair; slvt and 3 fins shorten rstb's fall under the junction load, more at ss than at ff (docs/notes/137, 139)} 60 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=rstb}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=up}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=ma}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
C {nfet.sym} 400 1200 0 0 {name=MNAD model=nmos_slvt nfin=3 l=20n}
T {3 fins slvt: reset AND, series pair; slvt and 3 fins shorten rstb's fall under the junction load, more at ss than at ff (docs/notes/137, 139)} 460 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l125 lab=ma}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=dn}
C {lab_pin.sym} 420 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l128 lab=vss}
C {nfet.sym} 800 1200 0 0 {name=MNAE model=nmos_lvt nfin=1 l=20n}
T {1 fin: en = 0 holds reset, static} 860 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l129 lab=rstb}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 820 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l132 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=MPAE model=pmos_lvt nfin=4 l=20n}
T {4 fins: series pull-up, en = 1} 1260 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 1220 1230 0 0 {name=l135 lab=pm}
C {lab_pin.sym} 1220 1200 0 0 {name=l136 lab=vdd}
C {pfet.sym} 1600 1200 0 0 {name=MPAU model=pmos_lvt nfin=4 l=20n}
T {4 fins: releases reset when up falls} 1660 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 lab=pm}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=up}
C {lab_pin.sym} 1620 1230 0 0 {name=l139 lab=rstb}
C {lab_pin.sym} 1620 1200 0 0 {name=l140 lab=vdd}
C {pfet.sym} 2000 1200 0 0 {name=MPAD model=pmos_lvt nfin=4 l=20n}
T {4 fins: releases reset when dn falls} 2060 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l141 lab=pm}
C {lab_pin.sym} 1980 1200 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 2020 1230 0 0 {name=l143 lab=rstb}
C {lab_pin.sym} 2020 1200 0 0 {name=l144 lab=vdd}
C {pfet.sym} 0 1400 0 0 {name=MPRS model=pmos_slvt nfin=2 l=20n}
T {2 fins slvt: drives both first-path discharge gates; slvt with MNRS: dead time -1.25 ps at ss, overlap -0.5 ps at ff (docs/notes/137)} 60 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l146 lab=rstb}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=rst}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=vdd}
C {nfet.sym} 400 1400 0 0 {name=MNRS model=nmos_slvt nfin=3 l=20n}
T {3 fins slvt: releases reset fast, for a short dead time; slvt with MPRS (docs/notes/137)} 460 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 0 {name=l149 lab=rst}
C {lab_pin.sym} 380 1400 0 0 {name=l150 lab=rstb}
C {lab_pin.sym} 420 1430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l152 lab=vss}
C {pfet.sym} 800 1400 0 0 {name=MPEN model=pmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 860 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1370 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l154 lab=en}
C {lab_pin.sym} 820 1430 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 820 1400 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1200 1400 0 0 {name=MNEN model=nmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 1260 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 0 {name=l157 lab=enb}
C {lab_pin.sym} 1180 1400 0 0 {name=l158 lab=en}
C {lab_pin.sym} 1220 1430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l160 lab=vss}
C {capa.sym} 0 1700 0 0 {name=CWAR value="\{0.15f*wire\}" m=1}
T {wire load, local net ar} 20 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1670 0 0 {name=l161 lab=ar}
C {lab_pin.sym} 0 1730 0 0 {name=l162 lab=vss}
C {capa.sym} 400 1700 0 0 {name=CWAF value="\{0.15f*wire\}" m=1}
T {wire load, local net af} 420 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1670 0 0 {name=l163 lab=af}
C {lab_pin.sym} 400 1730 0 0 {name=l164 lab=vss}
C {capa.sym} 800 1700 0 0 {name=CWBR value="\{0.15f*wire\}" m=1}
T {wire load, local net br} 820 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1670 0 0 {name=l165 lab=br}
C {lab_pin.sym} 800 1730 0 0 {name=l166 lab=vss}
C {capa.sym} 1200 1700 0 0 {name=CWBF value="\{0.15f*wire\}" m=1}
T {wire load, local net bf} 1220 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1670 0 0 {name=l167 lab=bf}
C {lab_pin.sym} 1200 1730 0 0 {name=l168 lab=vss}
C {capa.sym} 1600 1700 0 0 {name=CWXR value="\{0.15f*wire\}" m=1}
T {wire load, local net xr} 1620 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1670 0 0 {name=l169 lab=xr}
C {lab_pin.sym} 1600 1730 0 0 {name=l170 lab=vss}
C {capa.sym} 2000 1700 0 0 {name=CWXF value="\{0.15f*wire\}" m=1}
T {wire load, local net xf} 2020 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1670 0 0 {name=l171 lab=xf}
C {lab_pin.sym} 2000 1730 0 0 {name=l172 lab=vss}
C {capa.sym} 0 1900 0 0 {name=CWYR value="\{0.15f*wire\}" m=1}
T {wire load, local net yr} 20 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1870 0 0 {name=l173 lab=yr}
C {lab_pin.sym} 0 1930 0 0 {name=l174 lab=vss}
C {capa.sym} 400 1900 0 0 {name=CWYF value="\{0.15f*wire\}" m=1}
T {wire load, local net yf} 420 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1870 0 0 {name=l175 lab=yf}
C {lab_pin.sym} 400 1930 0 0 {name=l176 lab=vss}
C {capa.sym} 800 1900 0 0 {name=CWAKR value="\{0.15f*wire\}" m=1}
T {wire load, local net akr} 820 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1870 0 0 {name=l177 lab=akr}
C {lab_pin.sym} 800 1930 0 0 {name=l178 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=CWAKF value="\{0.15f*wire\}" m=1}
T {wire load, local net akf} 1220 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1870 0 0 {name=l179 lab=akf}
C {lab_pin.sym} 1200 1930 0 0 {name=l180 lab=vss}
C {capa.sym} 1600 1900 0 0 {name=CWRST value="\{0.15f*wire\}" m=1}
T {wire load, local net rst} 1620 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1870 0 0 {name=l181 lab=rst}
C {lab_pin.sym} 1600 1930 0 0 {name=l182 lab=vss}
C {capa.sym} 2000 1900 0 0 {name=CWRSTB value="\{0.15f*wire\}" m=1}
T {wire load, local net rstb} 2020 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1870 0 0 {name=l183 lab=rstb}
C {lab_pin.sym} 2000 1930 0 0 {name=l184 lab=vss}
C {capa.sym} 0 2100 0 0 {name=CWENB value="\{0.15f*wire\}" m=1}
T {wire load, local net enb} 20 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2070 0 0 {name=l185 lab=enb}
C {lab_pin.sym} 0 2130 0 0 {name=l186 lab=vss}
C {capa.sym} 400 2100 0 0 {name=CWMA value="\{0.15f*wire\}" m=1}
T {wire load, local net ma} 420 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2070 0 0 {name=l187 lab=ma}
C {lab_pin.sym} 400 2130 0 0 {name=l188 lab=vss}
C {capa.sym} 800 2100 0 0 {name=CWPM value="\{0.15f*wire\}" m=1}
T {wire load, local net pm} 820 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2070 0 0 {name=l189 lab=pm}
C {lab_pin.sym} 800 2130 0 0 {name=l190 lab=vss}
