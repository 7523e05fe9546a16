v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=icp0}
C {ipin.sym} -400 0 0 0 {name=p6 lab=icp1}
C {ipin.sym} -400 20 0 0 {name=p7 lab=icp2}
C {ipin.sym} -400 40 0 0 {name=p8 lab=icp3}
C {ipin.sym} -400 60 0 0 {name=p9 lab=en}
C {iopin.sym} -400 80 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 100 0 0 {name=p11 lab=iout}
C {nfet.sym} 0 200 0 0 {name=MND model=nmos_rvt nfin=4 l=40n}
T {4 fins, L 40n: diode of the 5 uA reference from pll_bias; 2 fins per 2.5 uA unit} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=sd0}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {nfet.sym} 400 200 0 0 {name=MNDC model=nmos_lvt nfin=2 l=20n}
T {replica of the leg switches, always on: same drop and density (1 fin per unit)} 460 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=sd0}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {nfet.sym} 800 200 0 0 {name=MNF model=nmos_rvt nfin=4 l=40n}
T {4 fins: copies 5 uA into the pmos diode} 860 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=vp}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=sf1}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=MNFC model=nmos_lvt nfin=2 l=20n}
T {replica leg switch, always on} 1260 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=sf1}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
C {pfet.sym} 1600 200 0 0 {name=MPD model=pmos_rvt nfin=6 l=40n}
T {6 fins: pmos diode, 3 fins per 2.5 uA unit; its gate vp is trimmed by the replica loop} 1660 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 1620 230 0 0 {name=l19 lab=sp0}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=MPDC model=pmos_lvt nfin=2 l=20n}
T {replica leg switch, always on} 60 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=sp0}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=MPEN model=pmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 460 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=en}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=MNEN model=nmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 860 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=MPA0 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand of en and code bit 0, drives the pmos leg switch} 1260 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=gp0}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1600 400 0 0 {name=MPB0 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand, second input} 1660 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l37 lab=gp0}
C {lab_pin.sym} 1580 400 0 0 {name=l38 lab=icp0}
C {lab_pin.sym} 1620 430 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l40 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=MNA0 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 60 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=gp0}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=xa0}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vss}
C {nfet.sym} 400 600 0 0 {name=MNB0 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 460 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l45 lab=xa0}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=icp0}
C {lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
C {pfet.sym} 800 600 0 0 {name=MPI0 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static inverter, drives the nmos leg switch} 860 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=gn0}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=gp0}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=MNI0 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static inverter} 1260 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=gn0}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=gp0}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
C {pfet.sym} 1600 600 0 0 {name=MPA1 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand of en and code bit 1, drives the pmos leg switch} 1660 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=gp1}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=vdd}
C {pfet.sym} 0 800 0 0 {name=MPB1 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand, second input} 60 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=gp1}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=icp1}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=vdd}
C {nfet.sym} 400 800 0 0 {name=MNA1 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 460 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l65 lab=gp1}
C {lab_pin.sym} 380 800 0 0 {name=l66 lab=en}
C {lab_pin.sym} 420 830 0 0 {name=l67 lab=xa1}
C {lab_pin.sym} 420 800 0 0 {name=l68 lab=vss}
C {nfet.sym} 800 800 0 0 {name=MNB1 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 860 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l69 lab=xa1}
C {lab_pin.sym} 780 800 0 0 {name=l70 lab=icp1}
C {lab_pin.sym} 820 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l72 lab=vss}
C {pfet.sym} 1200 800 0 0 {name=MPI1 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static inverter, drives the nmos leg switch} 1260 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 0 {name=l73 lab=gn1}
C {lab_pin.sym} 1180 800 0 0 {name=l74 lab=gp1}
C {lab_pin.sym} 1220 830 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1600 800 0 0 {name=MNI1 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static inverter} 1660 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 0 {name=l77 lab=gn1}
C {lab_pin.sym} 1580 800 0 0 {name=l78 lab=gp1}
C {lab_pin.sym} 1620 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l80 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=MPA2 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand of en and code bit 2, drives the pmos leg switch} 60 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=gp2}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=en}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vdd}
C {pfet.sym} 400 1000 0 0 {name=MPB2 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand, second input} 460 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=gp2}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=icp2}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=vdd}
C {nfet.sym} 800 1000 0 0 {name=MNA2 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 860 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l89 lab=gp2}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=en}
C {lab_pin.sym} 820 1030 0 0 {name=l91 lab=xa2}
C {lab_pin.sym} 820 1000 0 0 {name=l92 lab=vss}
C {nfet.sym} 1200 1000 0 0 {name=MNB2 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 1260 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l93 lab=xa2}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=icp2}
C {lab_pin.sym} 1220 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=vss}
C {pfet.sym} 1600 1000 0 0 {name=MPI2 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static inverter, drives the nmos leg switch} 1660 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 0 {name=l97 lab=gn2}
C {lab_pin.sym} 1580 1000 0 0 {name=l98 lab=gp2}
C {lab_pin.sym} 1620 1030 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l100 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=MNI2 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static inverter} 60 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=gn2}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=gp2}
C {lab_pin.sym} 20 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l104 lab=vss}
C {pfet.sym} 400 1200 0 0 {name=MPA3 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand of en and code bit 3, drives the pmos leg switch} 460 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l105 lab=gp3}
C {lab_pin.sym} 380 1200 0 0 {name=l106 lab=en}
C {lab_pin.sym} 420 1230 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l108 lab=vdd}
C {pfet.sym} 800 1200 0 0 {name=MPB3 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static nand, second input} 860 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l109 lab=gp3}
C {lab_pin.sym} 780 1200 0 0 {name=l110 lab=icp3}
C {lab_pin.sym} 820 1230 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l112 lab=vdd}
C {nfet.sym} 1200 1200 0 0 {name=MNA3 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 1260 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 lab=gp3}
C {lab_pin.sym} 1180 1200 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1220 1230 0 0 {name=l115 lab=xa3}
C {lab_pin.sym} 1220 1200 0 0 {name=l116 lab=vss}
C {nfet.sym} 1600 1200 0 0 {name=MNB3 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static nand series pair} 1660 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l117 lab=xa3}
C {lab_pin.sym} 1580 1200 0 0 {name=l118 lab=icp3}
C {lab_pin.sym} 1620 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l120 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=MPI3 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static inverter, drives the nmos leg switch} 60 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l121 lab=gn3}
C {lab_pin.sym} -20 1400 0 0 {name=l122 lab=gp3}
C {lab_pin.sym} 20 1430 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l124 lab=vdd}
C {nfet.sym} 400 1400 0 0 {name=MNI3 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static inverter} 460 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 0 {name=l125 lab=gn3}
C {lab_pin.sym} 380 1400 0 0 {name=l126 lab=gp3}
C {lab_pin.sym} 420 1430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l128 lab=vss}
C {nfet.sym} 800 1400 0 0 {name=MNL0 model=nmos_rvt nfin=2 l=40n}
T {unit leg, on while en is high: code 0 gives 2.5 uA (sink), 2 fins a unit as the diode} 860 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1370 0 0 {name=l129 lab=nd}
C {lab_pin.sym} 780 1400 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 820 1430 0 0 {name=l131 lab=cn0}
C {lab_pin.sym} 820 1400 0 0 {name=l132 lab=vss}
C {nfet.sym} 1200 1400 0 0 {name=MNC0 model=nmos_lvt nfin=1 l=20n}
T {1 fin: leg switch, static, 1 fin a unit as the replica} 1260 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 0 {name=l133 lab=cn0}
C {lab_pin.sym} 1180 1400 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1220 1430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l136 lab=vss}
C {pfet.sym} 1600 1400 0 0 {name=MPL0 model=pmos_rvt nfin=3 l=40n}
T {unit leg, on while en is high: code 0 gives 2.5 uA (source), 3 fins a unit as the diode} 1660 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1370 0 0 {name=l137 lab=pd}
C {lab_pin.sym} 1580 1400 0 0 {name=l138 lab=vp}
C {lab_pin.sym} 1620 1430 0 0 {name=l139 lab=cp0}
C {lab_pin.sym} 1620 1400 0 0 {name=l140 lab=vdd}
C {pfet.sym} 0 1600 0 0 {name=MPC0 model=pmos_lvt nfin=1 l=20n}
T {1 fin: leg switch, static, 1 fin a unit as the replica} 60 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l141 lab=cp0}
C {lab_pin.sym} -20 1600 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 20 1630 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l144 lab=vdd}
C {nfet.sym} 400 1600 0 0 {name=MNL1 model=nmos_rvt nfin=2 l=40n}
T {1 x 2.5 uA leg, code bit 0 (sink), 2 fins a unit as the diode} 460 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1570 0 0 {name=l145 lab=nd}
C {lab_pin.sym} 380 1600 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 420 1630 0 0 {name=l147 lab=cn1}
C {lab_pin.sym} 420 1600 0 0 {name=l148 lab=vss}
C {nfet.sym} 800 1600 0 0 {name=MNC1 model=nmos_lvt nfin=1 l=20n}
T {1 fin: leg switch, static, 1 fin a unit as the replica} 860 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1570 0 0 {name=l149 lab=cn1}
C {lab_pin.sym} 780 1600 0 0 {name=l150 lab=gn0}
C {lab_pin.sym} 820 1630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 820 1600 0 0 {name=l152 lab=vss}
C {pfet.sym} 1200 1600 0 0 {name=MPL1 model=pmos_rvt nfin=3 l=40n}
T {1 x 2.5 uA leg, code bit 0 (source), 3 fins a unit as the diode} 1260 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l153 lab=pd}
C {lab_pin.sym} 1180 1600 0 0 {name=l154 lab=vp}
C {lab_pin.sym} 1220 1630 0 0 {name=l155 lab=cp1}
C {lab_pin.sym} 1220 1600 0 0 {name=l156 lab=vdd}
C {pfet.sym} 1600 1600 0 0 {name=MPC1 model=pmos_lvt nfin=1 l=20n}
T {1 fin: leg switch, static, 1 fin a unit as the replica} 1660 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l157 lab=cp1}
C {lab_pin.sym} 1580 1600 0 0 {name=l158 lab=gp0}
C {lab_pin.sym} 1620 1630 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1620 1600 0 0 {name=l160 lab=vdd}
C {nfet.sym} 0 1800 0 0 {name=MNL2 model=nmos_rvt nfin=4 l=40n}
T {2 x 2.5 uA leg, code bit 1 (sink), 2 fins a unit as the diode} 60 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 0 {name=l161 lab=nd}
C {lab_pin.sym} -20 1800 0 0 {name=l162 lab=ibias}
C {lab_pin.sym} 20 1830 0 0 {name=l163 lab=cn2}
C {lab_pin.sym} 20 1800 0 0 {name=l164 lab=vss}
C {nfet.sym} 400 1800 0 0 {name=MNC2 model=nmos_lvt nfin=2 l=20n}
T {2 fins: leg switch, static, 1 fin a unit as the replica} 460 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1770 0 0 {name=l165 lab=cn2}
C {lab_pin.sym} 380 1800 0 0 {name=l166 lab=gn1}
C {lab_pin.sym} 420 1830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l168 lab=vss}
C {pfet.sym} 800 1800 0 0 {name=MPL2 model=pmos_rvt nfin=6 l=40n}
T {2 x 2.5 uA leg, code bit 1 (source), 3 fins a unit as the diode} 860 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1770 0 0 {name=l169 lab=pd}
C {lab_pin.sym} 780 1800 0 0 {name=l170 lab=vp}
C {lab_pin.sym} 820 1830 0 0 {name=l171 lab=cp2}
C {lab_pin.sym} 820 1800 0 0 {name=l172 lab=vdd}
C {pfet.sym} 1200 1800 0 0 {name=MPC2 model=pmos_lvt nfin=2 l=20n}
T {2 fins: leg switch, static, 1 fin a unit as the replica} 1260 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l173 lab=cp2}
C {lab_pin.sym} 1180 1800 0 0 {name=l174 lab=gp1}
C {lab_pin.sym} 1220 1830 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l176 lab=vdd}
C {nfet.sym} 1600 1800 0 0 {name=MNL3 model=nmos_rvt nfin=8 l=40n}
T {4 x 2.5 uA leg, code bit 2 (sink), 2 fins a unit as the diode} 1660 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1770 0 0 {name=l177 lab=nd}
C {lab_pin.sym} 1580 1800 0 0 {name=l178 lab=ibias}
C {lab_pin.sym} 1620 1830 0 0 {name=l179 lab=cn3}
C {lab_pin.sym} 1620 1800 0 0 {name=l180 lab=vss}
C {nfet.sym} 0 2000 0 0 {name=MNC3 model=nmos_lvt nfin=4 l=20n}
T {4 fins: leg switch, static, 1 fin a unit as the replica} 60 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 0 {name=l181 lab=cn3}
C {lab_pin.sym} -20 2000 0 0 {name=l182 lab=gn2}
C {lab_pin.sym} 20 2030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l184 lab=vss}
C {pfet.sym} 400 2000 0 0 {name=MPL3 model=pmos_rvt nfin=12 l=40n}
T {4 x 2.5 uA leg, code bit 2 (source), 3 fins a unit as the diode} 460 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1970 0 0 {name=l185 lab=pd}
C {lab_pin.sym} 380 2000 0 0 {name=l186 lab=vp}
C {lab_pin.sym} 420 2030 0 0 {name=l187 lab=cp3}
C {lab_pin.sym} 420 2000 0 0 {name=l188 lab=vdd}
C {pfet.sym} 800 2000 0 0 {name=MPC3 model=pmos_lvt nfin=4 l=20n}
T {4 fins: leg switch, static, 1 fin a unit as the replica} 860 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1970 0 0 {name=l189 lab=cp3}
C {lab_pin.sym} 780 2000 0 0 {name=l190 lab=gp2}
C {lab_pin.sym} 820 2030 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 820 2000 0 0 {name=l192 lab=vdd}
C {nfet.sym} 1200 2000 0 0 {name=MNL4 model=nmos_rvt nfin=16 l=40n}
T {8 x 2.5 uA leg, code bit 3 (sink), 2 fins a unit as the diode} 1260 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1970 0 0 {name=l193 lab=nd}
C {lab_pin.sym} 1180 2000 0 0 {name=l194 lab=ibias}
C {lab_pin.sym} 1220 2030 0 0 {name=l195 lab=cn4}
C {lab_pin.sym} 1220 2000 0 0 {name=l196 lab=vss}
C {nfet.sym} 1600 2000 0 0 {name=MNC4 model=nmos_lvt nfin=8 l=20n}
T {8 fins: leg switch, static, 1 fin a unit as the replica} 1660 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1970 0 0 {name=l197 lab=cn4}
C {lab_pin.sym} 1580 2000 0 0 {name=l198 lab=gn3}
C {lab_pin.sym} 1620 2030 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l200 lab=vss}
C {pfet.sym} 0 2200 0 0 {name=MPL4 model=pmos_rvt nfin=24 l=40n}
T {8 x 2.5 uA leg, code bit 3 (source), 3 fins a unit as the diode} 60 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2170 0 0 {name=l201 lab=pd}
C {lab_pin.sym} -20 2200 0 0 {name=l202 lab=vp}
C {lab_pin.sym} 20 2230 0 0 {name=l203 lab=cp4}
C {lab_pin.sym} 20 2200 0 0 {name=l204 lab=vdd}
C {pfet.sym} 400 2200 0 0 {name=MPC4 model=pmos_lvt nfin=8 l=20n}
T {8 fins: leg switch, static, 1 fin a unit as the replica} 460 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2170 0 0 {name=l205 lab=cp4}
C {lab_pin.sym} 380 2200 0 0 {name=l206 lab=gp3}
C {lab_pin.sym} 420 2230 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 420 2200 0 0 {name=l208 lab=vdd}
C {pfet.sym} 800 2200 0 0 {name=MPUI model=pmos_lvt nfin=6 l=20n}
T {6 fins: inverts up; fast rise of upb ends the up output pulse early (trims the up pulse to the dn pulse: 0.17 to 0.12 fC at code 15, tt)} 860 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2170 0 0 {name=l209 lab=upb}
C {lab_pin.sym} 780 2200 0 0 {name=l210 lab=up}
C {lab_pin.sym} 820 2230 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 820 2200 0 0 {name=l212 lab=vdd}
C {nfet.sym} 1200 2200 0 0 {name=MNUI model=nmos_lvt nfin=4 l=20n}
T {4 fins: fall of upb turns the up output switch on, one gate delay after up; 2 fins put the up current's 90 % point 8.8 ps after up at ss, the overlap's start (docs/notes/32)} 1260 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2170 0 0 {name=l213 lab=upb}
C {lab_pin.sym} 1180 2200 0 0 {name=l214 lab=up}
C {lab_pin.sym} 1220 2230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l216 lab=vss}
C {nfet.sym} 1600 2200 0 0 {name=MNUD model=nmos_lvt nfin=2 l=20n}
T {2 fins: inverter from upb drives the up dump switch, so the dump turns on only after the output switch is off (as on the dn side); a pass gate from up loaded up with the dump switch's 8 fins (docs/notes/32)} 1660 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2170 0 0 {name=l217 lab=upd}
C {lab_pin.sym} 1580 2200 0 0 {name=l218 lab=upb}
C {lab_pin.sym} 1620 2230 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1620 2200 0 0 {name=l220 lab=vss}
C {pfet.sym} 0 2400 0 0 {name=MPUD model=pmos_lvt nfin=3 l=20n}
T {3 fins: inverter from upb, drives the up dump switch} 60 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l222 lab=upb}
C {lab_pin.sym} 20 2430 0 0 {name=l223 lab=upd}
C {lab_pin.sym} 20 2400 0 0 {name=l224 lab=vdd}
C {pfet.sym} 400 2400 0 0 {name=MPDI model=pmos_lvt nfin=3 l=20n}
T {3 fins: inverts dn for the nmos dump switch; small, as every fin on dn slows the detector} 460 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2370 0 0 {name=l225 lab=dnb}
C {lab_pin.sym} 380 2400 0 0 {name=l226 lab=dn}
C {lab_pin.sym} 420 2430 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l228 lab=vdd}
C {nfet.sym} 800 2400 0 0 {name=MNDI model=nmos_lvt nfin=2 l=20n}
T {2 fins: inverts dn for the nmos dump switch} 860 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2370 0 0 {name=l229 lab=dnb}
C {lab_pin.sym} 780 2400 0 0 {name=l230 lab=dn}
C {lab_pin.sym} 820 2430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l232 lab=vss}
C {nfet.sym} 1200 2400 0 0 {name=MNTG model=nmos_lvt nfin=1 l=20n}
T {1 fin: always-on pass gate on dn; 3 fins loaded dn with the output switch's gate (every fin on dn slows the detector) and turned it off before the dump switch on (docs/notes/32)} 1260 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2370 0 0 {name=l233 lab=dnd}
C {lab_pin.sym} 1180 2400 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 1220 2430 0 0 {name=l235 lab=dn}
C {lab_pin.sym} 1220 2400 0 0 {name=l236 lab=vss}
C {pfet.sym} 1600 2400 0 0 {name=MPTG model=pmos_lvt nfin=1 l=20n}
T {1 fin: always-on pass gate on dn, as MNTG} 1660 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2370 0 0 {name=l237 lab=dnd}
C {lab_pin.sym} 1580 2400 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1620 2430 0 0 {name=l239 lab=dn}
C {lab_pin.sym} 1620 2400 0 0 {name=l240 lab=vdd}
C {pfet.sym} 0 2600 0 0 {name=MPSW model=pmos_slvt nfin=8 l=20n}
T {8 fins slvt: up output switch; slvt as its gate drive is only pd (0.25-0.45 V); 4 fins left the source leg 10 % short at code 15, 0.45 V, ss} 60 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2570 0 0 {name=l241 lab=iout}
C {lab_pin.sym} -20 2600 0 0 {name=l242 lab=upb}
C {lab_pin.sym} 20 2630 0 0 {name=l243 lab=pd}
C {lab_pin.sym} 20 2600 0 0 {name=l244 lab=vdd}
C {pfet.sym} 400 2600 0 0 {name=MPSD model=pmos_slvt nfin=8 l=20n}
T {8 fins slvt: up dump switch, as the output switch, so pd sits at the same voltage in both states} 460 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2570 0 0 {name=l245 lab=vbuf}
C {lab_pin.sym} 380 2600 0 0 {name=l246 lab=upd}
C {lab_pin.sym} 420 2630 0 0 {name=l247 lab=pd}
C {lab_pin.sym} 420 2600 0 0 {name=l248 lab=vdd}
C {nfet.sym} 800 2600 0 0 {name=MNSW model=nmos_slvt nfin=3 l=20n}
T {3 fins slvt: dn output switch, gate drive vdd - vctrl; beside a 4-fin up switch, 4 fins here gave a dead time of 77.75 ps at code 0 (tt), 3 fins 75.75 ps; 2 fins lost 7-10 % of the sink current at code 15, 0.25 V (ss, ff_hot)} 860 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2570 0 0 {name=l249 lab=iout}
C {lab_pin.sym} 780 2600 0 0 {name=l250 lab=dnd}
C {lab_pin.sym} 820 2630 0 0 {name=l251 lab=nd}
C {lab_pin.sym} 820 2600 0 0 {name=l252 lab=vss}
C {nfet.sym} 1200 2600 0 0 {name=MNSD model=nmos_slvt nfin=3 l=20n}
T {3 fins slvt: dn dump switch, as the output switch} 1260 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2570 0 0 {name=l253 lab=vbuf}
C {lab_pin.sym} 1180 2600 0 0 {name=l254 lab=dnb}
C {lab_pin.sym} 1220 2630 0 0 {name=l255 lab=nd}
C {lab_pin.sym} 1220 2600 0 0 {name=l256 lab=vss}
C {nfet.sym} 1600 2600 0 0 {name=MBT model=nmos_rvt nfin=120 l=40n}
T {120 fins, L 40n: switched buffer tail; with MBS it draws what the one 128-fin tail drew (64 units, four times the top code's leg: review L-2, docs/notes/145), since the 16 further fins make up for MBTS's 6-10 mV source drop (supply current within 2.5 % of the 128-fin tail's at every corner, DC, docs/notes/185)} 1660 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2570 0 0 {name=l257 lab=bt}
C {lab_pin.sym} 1580 2600 0 0 {name=l258 lab=ibias}
C {lab_pin.sym} 1620 2630 0 0 {name=l259 lab=st}
C {lab_pin.sym} 1620 2600 0 0 {name=l260 lab=vss}
C {nfet.sym} 0 2800 0 0 {name=MB1 model=nmos_slvt nfin=256 l=20n}
T {256 fins slvt: input on iout; 32 x the 8 fins of the 5 uA tail, the same density, so in weak inversion the tail keeps its headroom at vctrl 0.25 V (bt 0.13 V at ss, 0.06 V at ss_cold, DC)} 60 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2770 0 0 {name=l261 lab=ba}
C {lab_pin.sym} -20 2800 0 0 {name=l262 lab=iout}
C {lab_pin.sym} 20 2830 0 0 {name=l263 lab=bt}
C {lab_pin.sym} 20 2800 0 0 {name=l264 lab=vss}
C {nfet.sym} 400 2800 0 0 {name=MB2 model=nmos_slvt nfin=256 l=20n}
T {256 fins slvt: matches MB1, vbuf fed back, unity gain} 460 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2770 0 0 {name=l265 lab=vbuf}
C {lab_pin.sym} 380 2800 0 0 {name=l266 lab=vbuf}
C {lab_pin.sym} 420 2830 0 0 {name=l267 lab=bt}
C {lab_pin.sym} 420 2800 0 0 {name=l268 lab=vss}
C {pfet.sym} 800 2800 0 0 {name=MBL1 model=pmos_slvt nfin=64 l=40n}
T {64 fins slvt, L 40n: load diode, 32 x the 2 fins of the 5 uA tail, the same density: 0.2 V or more left for the output at 0.45 V} 860 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2770 0 0 {name=l269 lab=ba}
C {lab_pin.sym} 780 2800 0 0 {name=l270 lab=ba}
C {lab_pin.sym} 820 2830 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 820 2800 0 0 {name=l272 lab=vdd}
C {pfet.sym} 1200 2800 0 0 {name=MBL2 model=pmos_slvt nfin=64 l=40n}
T {64 fins slvt: mirror load, drives vbuf; sources up to the whole tail} 1260 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2770 0 0 {name=l273 lab=vbuf}
C {lab_pin.sym} 1180 2800 0 0 {name=l274 lab=ba}
C {lab_pin.sym} 1220 2830 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1220 2800 0 0 {name=l276 lab=vdd}
C {nfet.sym} 1600 2800 0 0 {name=MNR model=nmos_rvt nfin=8 l=40n}
T {replica sink leg, four units (10 uA, 2 fins a unit as the legs): sigma of its delvtrand halves against one unit; at one unit it and MPR set 80 % of the variance of the static phase error (ss_cold, wire 2, docs/notes/95)} 1660 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2770 0 0 {name=l277 lab=rn}
C {lab_pin.sym} 1580 2800 0 0 {name=l278 lab=ibias}
C {lab_pin.sym} 1620 2830 0 0 {name=l279 lab=crn}
C {lab_pin.sym} 1620 2800 0 0 {name=l280 lab=vss}
C {nfet.sym} 0 3000 0 0 {name=MNRC model=nmos_lvt nfin=4 l=20n}
T {replica leg switch, always on: 4 fins for four units, 1 fin a unit as the legs} 60 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2970 0 0 {name=l281 lab=crn}
C {lab_pin.sym} -20 3000 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 20 3030 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l284 lab=vss}
C {nfet.sym} 400 3000 0 0 {name=MNRS model=nmos_slvt nfin=4 l=20n}
T {4 fins slvt, 1 fin a replica unit as before: replica of the dn switch at 4 units (code 3), always on: the same drop per unit} 460 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2970 0 0 {name=l285 lab=rn}
C {lab_pin.sym} 380 3000 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 420 3030 0 0 {name=l287 lab=rep}
C {lab_pin.sym} 420 3000 0 0 {name=l288 lab=vss}
C {pfet.sym} 800 3000 0 0 {name=MPRS model=pmos_slvt nfin=8 l=20n}
T {8 fins slvt, 2 fins a replica unit as before: replica of the up switch at 4 units (code 3), always on} 860 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2970 0 0 {name=l289 lab=rep}
C {lab_pin.sym} 780 3000 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 820 3030 0 0 {name=l291 lab=rp}
C {lab_pin.sym} 820 3000 0 0 {name=l292 lab=vdd}
C {pfet.sym} 1200 3000 0 0 {name=MPR model=pmos_rvt nfin=12 l=40n}
T {replica source leg, four units (3 fins a unit as the legs), as MNR (docs/notes/95)} 1260 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2970 0 0 {name=l293 lab=rp}
C {lab_pin.sym} 1180 3000 0 0 {name=l294 lab=vp}
C {lab_pin.sym} 1220 3030 0 0 {name=l295 lab=crp}
C {lab_pin.sym} 1220 3000 0 0 {name=l296 lab=vdd}
C {pfet.sym} 1600 3000 0 0 {name=MPRC model=pmos_lvt nfin=4 l=20n}
T {replica leg switch, always on: 4 fins for four units, 1 fin a unit as the legs} 1660 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2970 0 0 {name=l297 lab=crp}
C {lab_pin.sym} 1580 3000 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1620 3030 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 1620 3000 0 0 {name=l300 lab=vdd}
C {nfet.sym} 0 3200 0 0 {name=MAT model=nmos_rvt nfin=2 l=40n}
T {2 fins: trim amplifier tail, 2.5 uA} 60 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3170 0 0 {name=l301 lab=at}
C {lab_pin.sym} -20 3200 0 0 {name=l302 lab=ibias}
C {lab_pin.sym} 20 3230 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l304 lab=vss}
C {nfet.sym} 400 3200 0 0 {name=MA1 model=nmos_slvt nfin=8 l=20n}
T {8 fins slvt: replica midpoint input} 460 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 3170 0 0 {name=l305 lab=aa}
C {lab_pin.sym} 380 3200 0 0 {name=l306 lab=rep}
C {lab_pin.sym} 420 3230 0 0 {name=l307 lab=at}
C {lab_pin.sym} 420 3200 0 0 {name=l308 lab=vss}
C {nfet.sym} 800 3200 0 0 {name=MA2 model=nmos_slvt nfin=8 l=20n}
T {8 fins slvt: iout input; vp rises when the replica source outruns its sink} 860 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 3170 0 0 {name=l309 lab=vp}
C {lab_pin.sym} 780 3200 0 0 {name=l310 lab=iout}
C {lab_pin.sym} 820 3230 0 0 {name=l311 lab=at}
C {lab_pin.sym} 820 3200 0 0 {name=l312 lab=vss}
C {pfet.sym} 1200 3200 0 0 {name=MAL1 model=pmos_slvt nfin=2 l=40n}
T {2 fins slvt: load diode} 1260 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3170 0 0 {name=l313 lab=aa}
C {lab_pin.sym} 1180 3200 0 0 {name=l314 lab=aa}
C {lab_pin.sym} 1220 3230 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 1220 3200 0 0 {name=l316 lab=vdd}
C {pfet.sym} 1600 3200 0 0 {name=MAL2 model=pmos_slvt nfin=2 l=40n}
T {2 fins slvt: mirror load into vp, against the diode MPD} 1660 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 3170 0 0 {name=l317 lab=vp}
C {lab_pin.sym} 1580 3200 0 0 {name=l318 lab=aa}
C {lab_pin.sym} 1620 3230 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1620 3200 0 0 {name=l320 lab=vdd}
C {capa.sym} 0 3600 0 0 {name=CDN value="\{100f*cfac\}" m=1}
T {holds the sink mirror gate against switch kicks} 20 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 3570 0 0 {name=l321 lab=ibias}
C {lab_pin.sym} 0 3630 0 0 {name=l322 lab=vss}
C {capa.sym} 400 3600 0 0 {name=CDP value="\{100f*cfac\}" m=1}
T {holds the source mirror gate against switch kicks; with MPD (about 8 kOhm) an estimated pole near 190 MHz, above the replica loop's 30 MHz} 420 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 3570 0 0 {name=l323 lab=vp}
C {lab_pin.sym} 400 3630 0 0 {name=l324 lab=vdd}
C {capa.sym} 800 3600 0 0 {name=CREP value="\{800f*cfac\}" m=1}
T {dominant pole of the replica loop (estimate: about 30 MHz); 4 x 200 fF with the four-unit replica, whose conductance at rep is four times that of one unit, so the pole stays; vp is held low-ohmic by MPD} 820 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 3570 0 0 {name=l325 lab=rep}
C {lab_pin.sym} 800 3630 0 0 {name=l326 lab=vss}
C {capa.sym} 1200 3600 0 0 {name=CBUF value="\{2p*cfac\}" m=1}
T {2 pF: holds vbuf through a one-sided pulse: code 15 at 0.45 V, ff_hot, 600 ps at fb leading lifts it 13 mV past 0.45 V (1 pF: 16 mV) (docs/notes/145)} 1220 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 3570 0 0 {name=l327 lab=vbuf}
C {lab_pin.sym} 1200 3630 0 0 {name=l328 lab=vss}
C {capa.sym} 1600 3600 0 0 {name=CWSD0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sd0} 1620 3540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 3570 0 0 {name=l329 lab=sd0}
C {lab_pin.sym} 1600 3630 0 0 {name=l330 lab=vss}
C {capa.sym} 0 3800 0 0 {name=CWSF1 value="\{0.15f*wire\}" m=1}
T {wire load, local net sf1} 20 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 3770 0 0 {name=l331 lab=sf1}
C {lab_pin.sym} 0 3830 0 0 {name=l332 lab=vss}
C {capa.sym} 400 3800 0 0 {name=CWVP value="\{0.15f*wire\}" m=1}
T {wire load, local net vp} 420 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 3770 0 0 {name=l333 lab=vp}
C {lab_pin.sym} 400 3830 0 0 {name=l334 lab=vss}
C {capa.sym} 800 3800 0 0 {name=CWSP0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sp0} 820 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 3770 0 0 {name=l335 lab=sp0}
C {lab_pin.sym} 800 3830 0 0 {name=l336 lab=vss}
C {capa.sym} 1200 3800 0 0 {name=CWENB value="\{0.15f*wire\}" m=1}
T {wire load, local net enb} 1220 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 3770 0 0 {name=l337 lab=enb}
C {lab_pin.sym} 1200 3830 0 0 {name=l338 lab=vss}
C {capa.sym} 1600 3800 0 0 {name=CWUPB value="\{0.15f*wire\}" m=1}
T {wire load, local net upb} 1620 3740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 3770 0 0 {name=l339 lab=upb}
C {lab_pin.sym} 1600 3830 0 0 {name=l340 lab=vss}
C {capa.sym} 0 4000 0 0 {name=CWUPD value="\{0.15f*wire\}" m=1}
T {wire load, local net upd} 20 3940 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 3970 0 0 {name=l341 lab=upd}
C {lab_pin.sym} 0 4030 0 0 {name=l342 lab=vss}
C {capa.sym} 400 4000 0 0 {name=CWDNB value="\{0.15f*wire\}" m=1}
T {wire load, local net dnb} 420 3940 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 3970 0 0 {name=l343 lab=dnb}
C {lab_pin.sym} 400 4030 0 0 {name=l344 lab=vss}
C {capa.sym} 800 4000 0 0 {name=CWDND value="\{0.15f*wire\}" m=1}
T {wire load, local net dnd} 820 3940 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 3970 0 0 {name=l345 lab=dnd}
C {lab_pin.sym} 800 4030 0 0 {name=l346 lab=vss}
C {capa.sym} 1200 4000 0 0 {name=CWPD value="\{0.15f*wire\}" m=1}
T {wire load, local net pd} 1220 3940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 3970 0 0 {name=l347 lab=pd}
C {lab_pin.sym} 1200 4030 0 0 {name=l348 lab=vss}
C {capa.sym} 1600 4000 0 0 {name=CWND value="\{0.15f*wire\}" m=1}
T {wire load, local net nd} 1620 3940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 3970 0 0 {name=l349 lab=nd}
C {lab_pin.sym} 1600 4030 0 0 {name=l350 lab=vss}
C {capa.sym} 0 4200 0 0 {name=CWBT value="\{0.15f*wire\}" m=1}
T {wire load, local net bt} 20 4140 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4170 0 0 {name=l351 lab=bt}
C {lab_pin.sym} 0 4230 0 0 {name=l352 lab=vss}
C {capa.sym} 400 4200 0 0 {name=CWBA value="\{0.15f*wire\}" m=1}
T {wire load, local net ba} 420 4140 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 4170 0 0 {name=l353 lab=ba}
C {lab_pin.sym} 400 4230 0 0 {name=l354 lab=vss}
C {capa.sym} 800 4200 0 0 {name=CWRN value="\{0.15f*wire\}" m=1}
T {wire load, local net rn} 820 4140 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 4170 0 0 {name=l355 lab=rn}
C {lab_pin.sym} 800 4230 0 0 {name=l356 lab=vss}
C {capa.sym} 1200 4200 0 0 {name=CWRP value="\{0.15f*wire\}" m=1}
T {wire load, local net rp} 1220 4140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 4170 0 0 {name=l357 lab=rp}
C {lab_pin.sym} 1200 4230 0 0 {name=l358 lab=vss}
C {capa.sym} 1600 4200 0 0 {name=CWCRN value="\{0.15f*wire\}" m=1}
T {wire load, local net crn} 1620 4140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 4170 0 0 {name=l359 lab=crn}
C {lab_pin.sym} 1600 4230 0 0 {name=l360 lab=vss}
C {capa.sym} 0 4400 0 0 {name=CWCRP value="\{0.15f*wire\}" m=1}
T {wire load, local net crp} 20 4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4370 0 0 {name=l361 lab=crp}
C {lab_pin.sym} 0 4430 0 0 {name=l362 lab=vss}
C {capa.sym} 400 4400 0 0 {name=CWAT value="\{0.15f*wire\}" m=1}
T {wire load, local net at} 420 4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 4370 0 0 {name=l363 lab=at}
C {lab_pin.sym} 400 4430 0 0 {name=l364 lab=vss}
C {capa.sym} 800 4400 0 0 {name=CWAA value="\{0.15f*wire\}" m=1}
T {wire load, local net aa} 820 4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 4370 0 0 {name=l365 lab=aa}
C {lab_pin.sym} 800 4430 0 0 {name=l366 lab=vss}
C {capa.sym} 1200 4400 0 0 {name=CWGP0 value="\{0.15f*wire\}" m=1}
T {wire load, local net gp0} 1220 4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 4370 0 0 {name=l367 lab=gp0}
C {lab_pin.sym} 1200 4430 0 0 {name=l368 lab=vss}
C {capa.sym} 1600 4400 0 0 {name=CWGP1 value="\{0.15f*wire\}" m=1}
T {wire load, local net gp1} 1620 4340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 4370 0 0 {name=l369 lab=gp1}
C {lab_pin.sym} 1600 4430 0 0 {name=l370 lab=vss}
C {capa.sym} 0 4600 0 0 {name=CWGP2 value="\{0.15f*wire\}" m=1}
T {wire load, local net gp2} 20 4540 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4570 0 0 {name=l371 lab=gp2}
C {lab_pin.sym} 0 4630 0 0 {name=l372 lab=vss}
C {capa.sym} 400 4600 0 0 {name=CWGP3 value="\{0.15f*wire\}" m=1}
T {wire load, local net gp3} 420 4540 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 4570 0 0 {name=l373 lab=gp3}
C {lab_pin.sym} 400 4630 0 0 {name=l374 lab=vss}
C {capa.sym} 800 4600 0 0 {name=CWGN0 value="\{0.15f*wire\}" m=1}
T {wire load, local net gn0} 820 4540 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 4570 0 0 {name=l375 lab=gn0}
C {lab_pin.sym} 800 4630 0 0 {name=l376 lab=vss}
C {capa.sym} 1200 4600 0 0 {name=CWGN1 value="\{0.15f*wire\}" m=1}
T {wire load, local net gn1} 1220 4540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 4570 0 0 {name=l377 lab=gn1}
C {lab_pin.sym} 1200 4630 0 0 {name=l378 lab=vss}
C {capa.sym} 1600 4600 0 0 {name=CWGN2 value="\{0.15f*wire\}" m=1}
T {wire load, local net gn2} 1620 4540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 4570 0 0 {name=l379 lab=gn2}
C {lab_pin.sym} 1600 4630 0 0 {name=l380 lab=vss}
C {capa.sym} 0 4800 0 0 {name=CWGN3 value="\{0.15f*wire\}" m=1}
T {wire load, local net gn3} 20 4740 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4770 0 0 {name=l381 lab=gn3}
C {lab_pin.sym} 0 4830 0 0 {name=l382 lab=vss}
C {capa.sym} 400 4800 0 0 {name=CWCN0 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn0} 420 4740 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 4770 0 0 {name=l383 lab=cn0}
C {lab_pin.sym} 400 4830 0 0 {name=l384 lab=vss}
C {capa.sym} 800 4800 0 0 {name=CWCN1 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn1} 820 4740 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 4770 0 0 {name=l385 lab=cn1}
C {lab_pin.sym} 800 4830 0 0 {name=l386 lab=vss}
C {capa.sym} 1200 4800 0 0 {name=CWCN2 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn2} 1220 4740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 4770 0 0 {name=l387 lab=cn2}
C {lab_pin.sym} 1200 4830 0 0 {name=l388 lab=vss}
C {capa.sym} 1600 4800 0 0 {name=CWCN3 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn3} 1620 4740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 4770 0 0 {name=l389 lab=cn3}
C {lab_pin.sym} 1600 4830 0 0 {name=l390 lab=vss}
C {capa.sym} 0 5000 0 0 {name=CWCN4 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn4} 20 4940 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 4970 0 0 {name=l391 lab=cn4}
C {lab_pin.sym} 0 5030 0 0 {name=l392 lab=vss}
C {capa.sym} 400 5000 0 0 {name=CWCP0 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp0} 420 4940 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 4970 0 0 {name=l393 lab=cp0}
C {lab_pin.sym} 400 5030 0 0 {name=l394 lab=vss}
C {capa.sym} 800 5000 0 0 {name=CWCP1 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp1} 820 4940 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 4970 0 0 {name=l395 lab=cp1}
C {lab_pin.sym} 800 5030 0 0 {name=l396 lab=vss}
C {capa.sym} 1200 5000 0 0 {name=CWCP2 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp2} 1220 4940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 4970 0 0 {name=l397 lab=cp2}
C {lab_pin.sym} 1200 5030 0 0 {name=l398 lab=vss}
C {capa.sym} 1600 5000 0 0 {name=CWCP3 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp3} 1620 4940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 4970 0 0 {name=l399 lab=cp3}
C {lab_pin.sym} 1600 5030 0 0 {name=l400 lab=vss}
C {capa.sym} 0 5200 0 0 {name=CWCP4 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp4} 20 5140 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 5170 0 0 {name=l401 lab=cp4}
C {lab_pin.sym} 0 5230 0 0 {name=l402 lab=vss}
C {nfet.sym} 0 5400 0 0 {name=MBTS model=nmos_lvt nfin=120 l=20n}
T {120 fins lvt: en's switch of the large tail, one fin a tail fin, a 6-10 mV drop at the tail's current; lvt, not slvt, for its leakage in standby} 60 5340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 5370 0 0 {name=l403 lab=st}
C {lab_pin.sym} -20 5400 0 0 {name=l404 lab=ent}
C {lab_pin.sym} 20 5430 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 20 5400 0 0 {name=l406 lab=vss}
C {nfet.sym} 400 5400 0 0 {name=MBS model=nmos_rvt nfin=24 l=40n}
T {24 fins, L 40n: standby tail, always on, 12 units (30 uA at tt); it holds vbuf within 20 mV of vctrl in standby, so the off slvt output switches put at most 0.12 nA into vctrl (ss, 0.45 V; the filter's budget is 2 nA); 2 fins left 77 mV and 1.9 nA, as the load diode MBL1 starves (docs/notes/185)} 460 5340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 5370 0 0 {name=l407 lab=bt}
C {lab_pin.sym} 380 5400 0 0 {name=l408 lab=ibias}
C {lab_pin.sym} 420 5430 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 420 5400 0 0 {name=l410 lab=vss}
C {pfet.sym} 800 5400 0 0 {name=MPET model=pmos_rvt nfin=3 l=20n}
T {3 fins: drives MBTS's gate (about 10 fF) from enb, so en's own load grows by one small gate} 860 5340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 5370 0 0 {name=l411 lab=ent}
C {lab_pin.sym} 780 5400 0 0 {name=l412 lab=enb}
C {lab_pin.sym} 820 5430 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 820 5400 0 0 {name=l414 lab=vdd}
C {nfet.sym} 1200 5400 0 0 {name=MNET model=nmos_rvt nfin=2 l=20n}
T {2 fins: pulls MBTS's gate low in standby} 1260 5340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 5370 0 0 {name=l415 lab=ent}
C {lab_pin.sym} 1180 5400 0 0 {name=l416 lab=enb}
C {lab_pin.sym} 1220 5430 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 1220 5400 0 0 {name=l418 lab=vss}
C {capa.sym} 0 5600 0 0 {name=CWST value="\{0.15f*wire\}" m=1}
T {wire load, local net st} 20 5540 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 5570 0 0 {name=l419 lab=st}
C {lab_pin.sym} 0 5630 0 0 {name=l420 lab=vss}
C {capa.sym} 400 5600 0 0 {name=CWENT value="\{0.15f*wire\}" m=1}
T {wire load, local net ent} 420 5540 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 5570 0 0 {name=l421 lab=ent}
C {lab_pin.sym} 400 5630 0 0 {name=l422 lab=vss}
T {pll_cp: switched source and sink mirrors, binary legs (I = (code + 1) x 2.5 uA from the 5 uA reference); each leg's current is steered to iout during its pulse and to vbuf otherwise} -400 -300 0 0 0.2 0.2 {}
T {vbuf follows iout through a unity-gain buffer, so pd and nd sit at vctrl in both states (R-2); en cuts the legs and the buffer's large tail; the references and the standby tail stay biased, so vbuf waits at vctrl (R-5, M-4)} -400 -275 0 0 0.2 0.2 {}
