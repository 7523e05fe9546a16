v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=band0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=band1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=en}
C {opin.sym} -400 -240 0 0 {name=p9 lab=vco}
C {nfet.sym} 0 0 0 0 {name=MV model=nmos_slvt nfin=16 l=40n}
T {16 fins slvt, 2x min L: the main gate on vctrl, near its zero-temperature-coefficient bias (0.37-0.39 V) at vmid, so its current hardly moves with temperature there but its gain grows cold; 16 (not 20) beside MV2: the ring's counted K 3.5 (ss) - 8.5 (ff) GHz/V (note 138), and a band held from -40 to 125 C keeps 0.73-1.38 of the gain its code was set for (0.63-1.57 before; note 68)} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 400 0 0 0 {name=MB model=nmos_slvt nfin=4 l=40n}
T {4 fins slvt, 2x min L, gate at vdd: the fixed share's part that falls hot (note 68)} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=MPD model=pmos_rvt nfin=84 l=40n}
T {84 fins, 2x min L: p diode of the V-to-I current; headers are 4x it, so the bias branches draw a quarter of the ring} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=MPM model=pmos_rvt nfin=84 l=40n}
T {84 fins, 2x min L: copies the V-to-I current 1:1 into the n diode} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vn}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 1600 0 0 0 {name=MND model=nmos_rvt nfin=56 l=40n}
T {56 fins, 2x min L: n diode, sets the footers' gate (footers 4.5x it)} 1650 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {pfet.sym} 2000 0 0 0 {name=MH1 model=pmos_rvt nfin=336 l=40n}
T {336 fins, 2x min L (mirror, flicker): header, 4x the p diode: starves rising edges} 2050 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=hp1}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=MP1 model=pmos_rvt nfin=530 l=36n}
T {530 fins (about 1.6x the header), 36n: the header sets the rising edge; gate and drain are the node's fixed part (note 15); 36n (not 45n) for the drains' junctions: ss top band 7.07 GHz at 0.45 V (6.13 at 45n; note 138)} 50 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=hp1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=r3}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=r1}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=MN1 model=nmos_lvt nfin=396 l=36n}
T {396 fins (about 1.6x the footer), 36n, lvt (not rvt): ring n device, as MP for falling edges; lvt for the ss top band (note 17); 36n with MP (note 138)} 450 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=r1}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=r3}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=x1}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
C {nfet.sym} 800 200 0 0 {name=ME1 model=nmos_lvt nfin=396 l=36n}
T {396 fins lvt, 36n: stop switch in series, as the ring device so the stage stays matched} 850 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=en}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=fn1}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
C {pfet.sym} 1200 200 0 0 {name=MES model=pmos_rvt nfin=4 l=45n}
T {4 fins: en = 0 holds r1 high, so the ring stops in r1 = 1, r2 = 0, r3 = 1, vco = 1} 1250 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=r1}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
C {nfet.sym} 1600 200 0 0 {name=MF1 model=nmos_rvt nfin=252 l=40n}
T {252 fins, 2x min L (mirror, flicker): footer, 4.5x the n diode: starves falling edges like the header} 1650 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=fn1}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=vn}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=vss}
C {capa.sym} 2000 200 0 0 {name=CB10 value="\{14f*cfac\}" m=1}
T {band bit 0: 14 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 2030 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 170 0 0 {name=l45 lab=r1}
C {lab_pin.sym} 2000 230 0 0 {name=l46 lab=b10}
C {pfet.sym} 0 400 0 0 {name=MS10 model=pmos_rvt nfin=22 l=20n}
T {22 fins, min L: band0 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 50 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=band0}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=b10}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vdd}
C {capa.sym} 400 400 0 0 {name=CB11 value="\{28f*cfac\}" m=1}
T {band bit 1: 28 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 430 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 370 0 0 {name=l51 lab=r1}
C {lab_pin.sym} 400 430 0 0 {name=l52 lab=b11}
C {pfet.sym} 800 400 0 0 {name=MS11 model=pmos_rvt nfin=44 l=20n}
T {44 fins, min L: band1 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 850 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l54 lab=band1}
C {lab_pin.sym} 820 430 0 0 {name=l55 lab=b11}
C {lab_pin.sym} 820 400 0 0 {name=l56 lab=vdd}
C {capa.sym} 1200 400 0 0 {name=CB12 value="\{56f*cfac\}" m=1}
T {band bit 2: 56 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 1230 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 370 0 0 {name=l57 lab=r1}
C {lab_pin.sym} 1200 430 0 0 {name=l58 lab=b12}
C {pfet.sym} 1600 400 0 0 {name=MS12 model=pmos_rvt nfin=88 l=20n}
T {88 fins, min L: band2 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 1650 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l60 lab=band2}
C {lab_pin.sym} 1620 430 0 0 {name=l61 lab=b12}
C {lab_pin.sym} 1620 400 0 0 {name=l62 lab=vdd}
C {capa.sym} 2000 400 0 0 {name=CB13 value="\{112f*cfac\}" m=1}
T {band bit 3: 112 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 2030 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 370 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 2000 430 0 0 {name=l64 lab=b13}
C {pfet.sym} 0 600 0 0 {name=MS13 model=pmos_rvt nfin=176 l=20n}
T {176 fins, min L: band3 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 50 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=band3}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=b13}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
C {pfet.sym} 400 600 0 0 {name=MH2 model=pmos_rvt nfin=336 l=40n}
T {336 fins, 2x min L (mirror, flicker): header, 4x the p diode: starves rising edges} 450 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=vp}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=hp2}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=MP2 model=pmos_rvt nfin=530 l=36n}
T {530 fins (about 1.6x the header), 36n: the header sets the rising edge; gate and drain are the node's fixed part (note 15); 36n (not 45n) for the drains' junctions: ss top band 7.07 GHz at 0.45 V (6.13 at 45n; note 138)} 850 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=hp2}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=r1}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=r2}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=MN2 model=nmos_lvt nfin=396 l=36n}
T {396 fins (about 1.6x the footer), 36n, lvt (not rvt): ring n device, as MP for falling edges; lvt for the ss top band (note 17); 36n with MP (note 138)} 1250 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=r2}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=r1}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=fn2}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=vss}
C {nfet.sym} 1600 600 0 0 {name=MF2 model=nmos_rvt nfin=252 l=40n}
T {252 fins, 2x min L (mirror, flicker): footer, 4.5x the n diode: starves falling edges like the header} 1650 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=fn2}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=vn}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=vss}
C {capa.sym} 2000 600 0 0 {name=CB20 value="\{14f*cfac\}" m=1}
T {band bit 0: 14 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 2030 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 570 0 0 {name=l85 lab=r2}
C {lab_pin.sym} 2000 630 0 0 {name=l86 lab=b20}
C {pfet.sym} 0 800 0 0 {name=MS20 model=pmos_rvt nfin=22 l=20n}
T {22 fins, min L: band0 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 50 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l88 lab=band0}
C {lab_pin.sym} 20 830 0 0 {name=l89 lab=b20}
C {lab_pin.sym} 20 800 0 0 {name=l90 lab=vdd}
C {capa.sym} 400 800 0 0 {name=CB21 value="\{28f*cfac\}" m=1}
T {band bit 1: 28 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 430 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 770 0 0 {name=l91 lab=r2}
C {lab_pin.sym} 400 830 0 0 {name=l92 lab=b21}
C {pfet.sym} 800 800 0 0 {name=MS21 model=pmos_rvt nfin=44 l=20n}
T {44 fins, min L: band1 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 850 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l94 lab=band1}
C {lab_pin.sym} 820 830 0 0 {name=l95 lab=b21}
C {lab_pin.sym} 820 800 0 0 {name=l96 lab=vdd}
C {capa.sym} 1200 800 0 0 {name=CB22 value="\{56f*cfac\}" m=1}
T {band bit 2: 56 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 1230 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 770 0 0 {name=l97 lab=r2}
C {lab_pin.sym} 1200 830 0 0 {name=l98 lab=b22}
C {pfet.sym} 1600 800 0 0 {name=MS22 model=pmos_rvt nfin=88 l=20n}
T {88 fins, min L: band2 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 1650 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l100 lab=band2}
C {lab_pin.sym} 1620 830 0 0 {name=l101 lab=b22}
C {lab_pin.sym} 1620 800 0 0 {name=l102 lab=vdd}
C {capa.sym} 2000 800 0 0 {name=CB23 value="\{112f*cfac\}" m=1}
T {band bit 3: 112 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 2030 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 770 0 0 {name=l103 lab=r2}
C {lab_pin.sym} 2000 830 0 0 {name=l104 lab=b23}
C {pfet.sym} 0 1000 0 0 {name=MS23 model=pmos_rvt nfin=176 l=20n}
T {176 fins, min L: band3 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 50 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l106 lab=band3}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=b23}
C {lab_pin.sym} 20 1000 0 0 {name=l108 lab=vdd}
C {pfet.sym} 400 1000 0 0 {name=MH3 model=pmos_rvt nfin=336 l=40n}
T {336 fins, 2x min L (mirror, flicker): header, 4x the p diode: starves rising edges} 450 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l110 lab=vp}
C {lab_pin.sym} 420 1030 0 0 {name=l111 lab=hp3}
C {lab_pin.sym} 420 1000 0 0 {name=l112 lab=vdd}
C {pfet.sym} 800 1000 0 0 {name=MP3 model=pmos_rvt nfin=530 l=36n}
T {530 fins (about 1.6x the header), 36n: the header sets the rising edge; gate and drain are the node's fixed part (note 15); 36n (not 45n) for the drains' junctions: ss top band 7.07 GHz at 0.45 V (6.13 at 45n; note 138)} 850 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l113 lab=hp3}
C {lab_pin.sym} 780 1000 0 0 {name=l114 lab=r2}
C {lab_pin.sym} 820 1030 0 0 {name=l115 lab=r3}
C {lab_pin.sym} 820 1000 0 0 {name=l116 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=MN3 model=nmos_lvt nfin=396 l=36n}
T {396 fins (about 1.6x the footer), 36n, lvt (not rvt): ring n device, as MP for falling edges; lvt for the ss top band (note 17); 36n with MP (note 138)} 1250 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l117 lab=r3}
C {lab_pin.sym} 1180 1000 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 1220 1030 0 0 {name=l119 lab=fn3}
C {lab_pin.sym} 1220 1000 0 0 {name=l120 lab=vss}
C {nfet.sym} 1600 1000 0 0 {name=MF3 model=nmos_rvt nfin=252 l=40n}
T {252 fins, 2x min L (mirror, flicker): footer, 4.5x the n diode: starves falling edges like the header} 1650 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 0 {name=l121 lab=fn3}
C {lab_pin.sym} 1580 1000 0 0 {name=l122 lab=vn}
C {lab_pin.sym} 1620 1030 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l124 lab=vss}
C {capa.sym} 2000 1000 0 0 {name=CB30 value="\{14f*cfac\}" m=1}
T {band bit 0: 14 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 2030 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 970 0 0 {name=l125 lab=r3}
C {lab_pin.sym} 2000 1030 0 0 {name=l126 lab=b30}
C {pfet.sym} 0 1200 0 0 {name=MS30 model=pmos_rvt nfin=22 l=20n}
T {22 fins, min L: band0 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 50 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l128 lab=band0}
C {lab_pin.sym} 20 1230 0 0 {name=l129 lab=b30}
C {lab_pin.sym} 20 1200 0 0 {name=l130 lab=vdd}
C {capa.sym} 400 1200 0 0 {name=CB31 value="\{28f*cfac\}" m=1}
T {band bit 1: 28 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 430 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1170 0 0 {name=l131 lab=r3}
C {lab_pin.sym} 400 1230 0 0 {name=l132 lab=b31}
C {pfet.sym} 800 1200 0 0 {name=MS31 model=pmos_rvt nfin=44 l=20n}
T {44 fins, min L: band1 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 850 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l134 lab=band1}
C {lab_pin.sym} 820 1230 0 0 {name=l135 lab=b31}
C {lab_pin.sym} 820 1200 0 0 {name=l136 lab=vdd}
C {capa.sym} 1200 1200 0 0 {name=CB32 value="\{56f*cfac\}" m=1}
T {band bit 2: 56 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 1230 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l137 lab=r3}
C {lab_pin.sym} 1200 1230 0 0 {name=l138 lab=b32}
C {pfet.sym} 1600 1200 0 0 {name=MS32 model=pmos_rvt nfin=88 l=20n}
T {88 fins, min L: band2 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 1650 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l140 lab=band2}
C {lab_pin.sym} 1620 1230 0 0 {name=l141 lab=b32}
C {lab_pin.sym} 1620 1200 0 0 {name=l142 lab=vdd}
C {capa.sym} 2000 1200 0 0 {name=CB33 value="\{112f*cfac\}" m=1}
T {band bit 3: 112 fF x cfac, binary (14 fF unit, not 13.2): ff_hot's band 0 at 3.51 GHz at 0.25 V, ss's band 15 at 7.07 at 0.45 V, 10 % range margin at wire = 1 and 2 (note 138)} 2030 1240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1170 0 0 {name=l143 lab=r3}
C {lab_pin.sym} 2000 1230 0 0 {name=l144 lab=b33}
C {pfet.sym} 0 1400 0 0 {name=MS33 model=pmos_rvt nfin=176 l=20n}
T {176 fins, min L: band3 = 0 ties the cap to vdd; fins in the cap's ratio; fewer than the 10.4 fF bank's 35 a unit (on-resistance x cap about 2 ps): an off switch's drain adds less to the top band's node, and the ss top step is smaller (note 17)} 50 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l146 lab=band3}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=b33}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=vdd}
C {pfet.sym} 400 1400 0 0 {name=MO1P model=pmos_rvt nfin=3 l=20n}
T {3 fins, min L: small first output inverter, light load on r3} 450 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l150 lab=r3}
C {lab_pin.sym} 420 1430 0 0 {name=l151 lab=o1}
C {lab_pin.sym} 420 1400 0 0 {name=l152 lab=vdd}
C {nfet.sym} 800 1400 0 0 {name=MO1N model=nmos_rvt nfin=2 l=20n}
T {2 fins: restores the slow starved edge of r3} 850 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1370 0 0 {name=l153 lab=o1}
C {lab_pin.sym} 780 1400 0 0 {name=l154 lab=r3}
C {lab_pin.sym} 820 1430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l156 lab=vss}
C {pfet.sym} 1200 1400 0 0 {name=MO2P model=pmos_rvt nfin=6 l=20n}
T {6 fins: drives div2, obuf and 1 fF wire, edges under 10 ps} 1250 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l158 lab=o1}
C {lab_pin.sym} 1220 1430 0 0 {name=l159 lab=vco}
C {lab_pin.sym} 1220 1400 0 0 {name=l160 lab=vdd}
C {nfet.sym} 1600 1400 0 0 {name=MO2N model=nmos_rvt nfin=4 l=20n}
T {4 fins: matches the p device for a 50 % duty} 1650 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1370 0 0 {name=l161 lab=vco}
C {lab_pin.sym} 1580 1400 0 0 {name=l162 lab=o1}
C {lab_pin.sym} 1620 1430 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l164 lab=vss}
C {capa.sym} 2000 1400 0 0 {name=CW0 value="\{0.15f*wire\}" m=1}
T {wire load, local net vp} 2030 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1370 0 0 {name=l165 lab=vp}
C {lab_pin.sym} 2000 1430 0 0 {name=l166 lab=vss}
C {capa.sym} 0 1600 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
T {wire load, local net vn} 30 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1570 0 0 {name=l167 lab=vn}
C {lab_pin.sym} 0 1630 0 0 {name=l168 lab=vss}
C {capa.sym} 400 1600 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
T {wire load, local net x1} 430 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1570 0 0 {name=l169 lab=x1}
C {lab_pin.sym} 400 1630 0 0 {name=l170 lab=vss}
C {capa.sym} 800 1600 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
T {wire load, local net hp1} 830 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1570 0 0 {name=l171 lab=hp1}
C {lab_pin.sym} 800 1630 0 0 {name=l172 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
T {wire load, local net hp2} 1230 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1570 0 0 {name=l173 lab=hp2}
C {lab_pin.sym} 1200 1630 0 0 {name=l174 lab=vss}
C {capa.sym} 1600 1600 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
T {wire load, local net hp3} 1630 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1570 0 0 {name=l175 lab=hp3}
C {lab_pin.sym} 1600 1630 0 0 {name=l176 lab=vss}
C {capa.sym} 2000 1600 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
T {wire load, local net fn1} 2030 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1570 0 0 {name=l177 lab=fn1}
C {lab_pin.sym} 2000 1630 0 0 {name=l178 lab=vss}
C {capa.sym} 0 1800 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
T {wire load, local net fn2} 30 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1770 0 0 {name=l179 lab=fn2}
C {lab_pin.sym} 0 1830 0 0 {name=l180 lab=vss}
C {capa.sym} 400 1800 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
T {wire load, local net fn3} 430 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1770 0 0 {name=l181 lab=fn3}
C {lab_pin.sym} 400 1830 0 0 {name=l182 lab=vss}
C {capa.sym} 800 1800 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
T {wire load, local net r1} 830 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1770 0 0 {name=l183 lab=r1}
C {lab_pin.sym} 800 1830 0 0 {name=l184 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
T {wire load, local net r2} 1230 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1770 0 0 {name=l185 lab=r2}
C {lab_pin.sym} 1200 1830 0 0 {name=l186 lab=vss}
C {capa.sym} 1600 1800 0 0 {name=CW11 value="\{0.15f*wire\}" m=1}
T {wire load, local net r3} 1630 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1770 0 0 {name=l187 lab=r3}
C {lab_pin.sym} 1600 1830 0 0 {name=l188 lab=vss}
C {capa.sym} 2000 1800 0 0 {name=CW12 value="\{0.15f*wire\}" m=1}
T {wire load, local net o1} 2030 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1770 0 0 {name=l189 lab=o1}
C {lab_pin.sym} 2000 1830 0 0 {name=l190 lab=vss}
C {capa.sym} 0 2000 0 0 {name=CW13 value="\{0.15f*wire\}" m=1}
T {wire load, local net b10} 30 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1970 0 0 {name=l191 lab=b10}
C {lab_pin.sym} 0 2030 0 0 {name=l192 lab=vss}
C {capa.sym} 400 2000 0 0 {name=CW14 value="\{0.15f*wire\}" m=1}
T {wire load, local net b11} 430 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1970 0 0 {name=l193 lab=b11}
C {lab_pin.sym} 400 2030 0 0 {name=l194 lab=vss}
C {capa.sym} 800 2000 0 0 {name=CW15 value="\{0.15f*wire\}" m=1}
T {wire load, local net b12} 830 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1970 0 0 {name=l195 lab=b12}
C {lab_pin.sym} 800 2030 0 0 {name=l196 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=CW16 value="\{0.15f*wire\}" m=1}
T {wire load, local net b13} 1230 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1970 0 0 {name=l197 lab=b13}
C {lab_pin.sym} 1200 2030 0 0 {name=l198 lab=vss}
C {capa.sym} 1600 2000 0 0 {name=CW17 value="\{0.15f*wire\}" m=1}
T {wire load, local net b20} 1630 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1970 0 0 {name=l199 lab=b20}
C {lab_pin.sym} 1600 2030 0 0 {name=l200 lab=vss}
C {capa.sym} 2000 2000 0 0 {name=CW18 value="\{0.15f*wire\}" m=1}
T {wire load, local net b21} 2030 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1970 0 0 {name=l201 lab=b21}
C {lab_pin.sym} 2000 2030 0 0 {name=l202 lab=vss}
C {capa.sym} 0 2200 0 0 {name=CW19 value="\{0.15f*wire\}" m=1}
T {wire load, local net b22} 30 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2170 0 0 {name=l203 lab=b22}
C {lab_pin.sym} 0 2230 0 0 {name=l204 lab=vss}
C {capa.sym} 400 2200 0 0 {name=CW20 value="\{0.15f*wire\}" m=1}
T {wire load, local net b23} 430 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2170 0 0 {name=l205 lab=b23}
C {lab_pin.sym} 400 2230 0 0 {name=l206 lab=vss}
C {capa.sym} 800 2200 0 0 {name=CW21 value="\{0.15f*wire\}" m=1}
T {wire load, local net b30} 830 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2170 0 0 {name=l207 lab=b30}
C {lab_pin.sym} 800 2230 0 0 {name=l208 lab=vss}
C {capa.sym} 1200 2200 0 0 {name=CW22 value="\{0.15f*wire\}" m=1}
T {wire load, local net b31} 1230 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2170 0 0 {name=l209 lab=b31}
C {lab_pin.sym} 1200 2230 0 0 {name=l210 lab=vss}
C {capa.sym} 1600 2200 0 0 {name=CW23 value="\{0.15f*wire\}" m=1}
T {wire load, local net b32} 1630 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2170 0 0 {name=l211 lab=b32}
C {lab_pin.sym} 1600 2230 0 0 {name=l212 lab=vss}
C {capa.sym} 2000 2200 0 0 {name=CW24 value="\{0.15f*wire\}" m=1}
T {wire load, local net b33} 2030 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 2170 0 0 {name=l213 lab=b33}
C {lab_pin.sym} 2000 2230 0 0 {name=l214 lab=vss}
C {nfet.sym} 0 2400 0 0 {name=MV2 model=nmos_sram nfin=60 l=40n}
T {60 fins sram (the kit's highest threshold), 2x min L, gate on vctrl beside MV: under threshold over 0.25-0.45 V, so its current and its gain rise hot; it gives the hot end the gain that MV loses, and the shift between -40 and 125 C no longer grows with vctrl (lvt, rvt: the slope stayed; note 68)} 50 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=l215 lab=vp}
C {lab_pin.sym} -20 2400 0 0 {name=l216 lab=vctrl}
C {lab_pin.sym} 20 2430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l218 lab=vss}
C {nfet.sym} 400 2400 0 0 {name=MR model=nmos_slvt nfin=29 l=40n}
T {fixed share set by a device: K/f holds with R at either end (note 176)} 450 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2370 0 0 {name=l219 lab=vp}
C {lab_pin.sym} 380 2400 0 0 {name=l220 lab=vg}
C {lab_pin.sym} 420 2430 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l222 lab=vss}
C {res.sym} 800 2400 0 0 {name=RGT value="\{4.5k*rfac\}" m=1}
T {gate at 0.55 vdd, a ratio} 830 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 800 2430 0 0 {name=l224 lab=vg}
C {res.sym} 1200 2400 0 0 {name=RGB value="\{5.5k*rfac\}" m=1}
T {64 uA at tt} 1230 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2370 0 0 {name=l225 lab=vg}
C {lab_pin.sym} 1200 2430 0 0 {name=l226 lab=vss}
C {capa.sym} 1600 2400 0 0 {name=CW25 value="\{0.15f*wire\}" m=1}
T {wire load, local net vg} 1630 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2370 0 0 {name=l227 lab=vg}
C {lab_pin.sym} 1600 2430 0 0 {name=l228 lab=vss}
T {pll_vco: three-stage starved ring; V-to-I: a slvt and a sram device on vctrl beside a fixed share (slvt at vdd, slvt at 0.55 vdd); 4-bit switched-capacitor band bank; stop switch; output inverters} -400 -600 0 0 0.2 0.2 {}
T {higher band code = fewer caps = higher frequency; en = 0 stops the ring with vco high; all V-to-I, mirror, header and footer devices at 2x min L (flicker)} -400 -575 0 0 0.2 0.2 {}
