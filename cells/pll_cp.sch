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
C {ipin.sym} -400 40 0 0 {name=p8 lab=en}
C {iopin.sym} -400 60 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 80 0 0 {name=p10 lab=iout}
C {nfet.sym} 0 200 0 0 {name=MND model=nmos_rvt nfin=4 l=40n}
T {4 fins, L 40n: 5 uA reference diode} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=sd0}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {nfet.sym} 400 200 0 0 {name=MNDC model=nmos_lvt nfin=2 l=20n}
T {replica of a code switch, always on: same source drop as a leg} 460 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=sd0}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {nfet.sym} 800 200 0 0 {name=MNOFF model=nmos_rvt nfin=2 l=20n}
T {2 fins: en = 0 shorts the sink mirror gate, takes the bias current} 860 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=MNF model=nmos_rvt nfin=4 l=40n}
T {4 fins: copies 5 uA into the pmos diode} 1260 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1220 230 0 0 {name=l15 lab=sf1}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
C {nfet.sym} 1600 200 0 0 {name=MNFC model=nmos_lvt nfin=2 l=20n}
T {replica code switch, always on} 1660 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=sf1}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vss}
C {pfet.sym} 2000 200 0 0 {name=MPD model=pmos_rvt nfin=6 l=40n}
T {6 fins, L 40n: pmos diode of the source legs} 2060 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 0 {name=l21 lab=sp0}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 2020 230 0 0 {name=l23 lab=vp}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=MPDC model=pmos_lvt nfin=2 l=20n}
T {replica of a code switch, always on} 60 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=sp0}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
C {pfet.sym} 400 400 0 0 {name=MPOFF model=pmos_rvt nfin=2 l=20n}
T {2 fins: en = 0 lifts the source mirror gate to vdd} 460 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=en}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=vp}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=MPEN model=pmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 860 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=en}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=MNEN model=nmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 1260 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
C {pfet.sym} 1600 400 0 0 {name=MPUI model=pmos_lvt nfin=4 l=20n}
T {4 fins: inverts up for the pmos drain switch} 1660 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=up}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=upb}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vdd}
C {nfet.sym} 2000 400 0 0 {name=MNUI model=nmos_lvt nfin=3 l=20n}
T {3 fins: fast fall of upb, turns the up switch on} 2060 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=upb}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=up}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 600 0 0 {name=MNTG model=nmos_lvt nfin=3 l=20n}
T {3 fins: always-on pass gate on dn, matches the delay of the inverter on up} 60 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=dnd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=dn}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {pfet.sym} 400 600 0 0 {name=MPTG model=pmos_lvt nfin=3 l=20n}
T {3 fins: always-on pass gate on dn, matches the delay of the inverter on up} 460 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=dnd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
C {pfet.sym} 800 600 0 0 {name=MPSW model=pmos_lvt nfin=8 l=20n}
T {8 fins: drain switch of the source legs on iout, so the current stops with the switch (no source-node tail); shared by all legs} 860 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=iout}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=pd}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=MNSW model=nmos_lvt nfin=6 l=20n}
T {6 fins: drain switch of the sink legs on iout, shared by all legs} 1260 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=dnd}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=iout}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
C {nfet.sym} 1600 600 0 0 {name=MNPD model=nmos_rvt nfin=1 l=20n}
T {1 fin: en = 0 pulls the source node low, so the off up switch sees its gate 0.3 V or more above both ends: no leakage into iout} 1660 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vss}
C {pfet.sym} 2000 600 0 0 {name=MPND model=pmos_rvt nfin=1 l=20n}
T {1 fin: en = 0 pulls the sink node high, the off dn switch sees its gate 0.3 V or more below both ends} 2060 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=en}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=nd}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=MNL0 model=nmos_rvt nfin=4 l=40n}
T {1 x 5 uA sink leg (always on while enabled), fins per unit as the diode} 60 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l73 lab=nd}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l75 lab=cn0}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=vss}
C {nfet.sym} 400 800 0 0 {name=MNC0 model=nmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 460 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l77 lab=cn0}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=vss}
C {pfet.sym} 800 800 0 0 {name=MPL0 model=pmos_rvt nfin=6 l=40n}
T {1 x 5 uA source leg (always on while enabled), fins per unit as the diode} 860 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l81 lab=cp0}
C {lab_pin.sym} 780 800 0 0 {name=l82 lab=vp}
C {lab_pin.sym} 820 830 0 0 {name=l83 lab=pd}
C {lab_pin.sym} 820 800 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1200 800 0 0 {name=MPC0 model=pmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 1260 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1220 830 0 0 {name=l87 lab=cp0}
C {lab_pin.sym} 1220 800 0 0 {name=l88 lab=vdd}
C {nfet.sym} 1600 800 0 0 {name=MNL1 model=nmos_rvt nfin=4 l=40n}
T {1 x 5 uA sink leg (code bit 0), fins per unit as the diode} 1660 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 0 {name=l89 lab=nd}
C {lab_pin.sym} 1580 800 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 1620 830 0 0 {name=l91 lab=cn1}
C {lab_pin.sym} 1620 800 0 0 {name=l92 lab=vss}
C {nfet.sym} 2000 800 0 0 {name=MNC1 model=nmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 2060 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 770 0 0 {name=l93 lab=cn1}
C {lab_pin.sym} 1980 800 0 0 {name=l94 lab=icp0}
C {lab_pin.sym} 2020 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l96 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=MPL1 model=pmos_rvt nfin=6 l=40n}
T {1 x 5 uA source leg (code bit 0), fins per unit as the diode} 60 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=cp1}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=vp}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=pd}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=vdd}
C {pfet.sym} 400 1000 0 0 {name=MPC1 model=pmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 460 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=b0}
C {lab_pin.sym} 420 1030 0 0 {name=l103 lab=cp1}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=vdd}
C {pfet.sym} 800 1000 0 0 {name=MPB1 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 860 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l106 lab=icp0}
C {lab_pin.sym} 820 1030 0 0 {name=l107 lab=b0}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=MNB1 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 1260 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l109 lab=b0}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=icp0}
C {lab_pin.sym} 1220 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l112 lab=vss}
C {nfet.sym} 1600 1000 0 0 {name=MNL2 model=nmos_rvt nfin=8 l=40n}
T {2 x 5 uA sink leg (code bit 1), fins per unit as the diode} 1660 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 0 {name=l113 lab=nd}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 1620 1030 0 0 {name=l115 lab=cn2}
C {lab_pin.sym} 1620 1000 0 0 {name=l116 lab=vss}
C {nfet.sym} 2000 1000 0 0 {name=MNC2 model=nmos_lvt nfin=4 l=20n}
T {code switch, static, scaled with the leg} 2060 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 970 0 0 {name=l117 lab=cn2}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=icp1}
C {lab_pin.sym} 2020 1030 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=vss}
C {pfet.sym} 0 1200 0 0 {name=MPL2 model=pmos_rvt nfin=12 l=40n}
T {2 x 5 uA source leg (code bit 1), fins per unit as the diode} 60 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=cp2}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=vp}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=pd}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
C {pfet.sym} 400 1200 0 0 {name=MPC2 model=pmos_lvt nfin=4 l=20n}
T {code switch, static, scaled with the leg} 460 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=b1}
C {lab_pin.sym} 420 1230 0 0 {name=l127 lab=cp2}
C {lab_pin.sym} 420 1200 0 0 {name=l128 lab=vdd}
C {pfet.sym} 800 1200 0 0 {name=MPB2 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 860 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=icp1}
C {lab_pin.sym} 820 1230 0 0 {name=l131 lab=b1}
C {lab_pin.sym} 820 1200 0 0 {name=l132 lab=vdd}
C {nfet.sym} 1200 1200 0 0 {name=MNB2 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 1260 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l133 lab=b1}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=icp1}
C {lab_pin.sym} 1220 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l136 lab=vss}
C {nfet.sym} 1600 1200 0 0 {name=MNL3 model=nmos_rvt nfin=16 l=40n}
T {4 x 5 uA sink leg (code bit 2), fins per unit as the diode} 1660 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 lab=nd}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=ibias}
C {lab_pin.sym} 1620 1230 0 0 {name=l139 lab=cn3}
C {lab_pin.sym} 1620 1200 0 0 {name=l140 lab=vss}
C {nfet.sym} 2000 1200 0 0 {name=MNC3 model=nmos_lvt nfin=8 l=20n}
T {code switch, static, scaled with the leg} 2060 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l141 lab=cn3}
C {lab_pin.sym} 1980 1200 0 0 {name=l142 lab=icp2}
C {lab_pin.sym} 2020 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l144 lab=vss}
C {pfet.sym} 0 1400 0 0 {name=MPL3 model=pmos_rvt nfin=24 l=40n}
T {4 x 5 uA source leg (code bit 2), fins per unit as the diode} 60 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l145 lab=cp3}
C {lab_pin.sym} -20 1400 0 0 {name=l146 lab=vp}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=pd}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=vdd}
C {pfet.sym} 400 1400 0 0 {name=MPC3 model=pmos_lvt nfin=8 l=20n}
T {code switch, static, scaled with the leg} 460 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l150 lab=b2}
C {lab_pin.sym} 420 1430 0 0 {name=l151 lab=cp3}
C {lab_pin.sym} 420 1400 0 0 {name=l152 lab=vdd}
C {pfet.sym} 800 1400 0 0 {name=MPB3 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 860 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1370 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l154 lab=icp2}
C {lab_pin.sym} 820 1430 0 0 {name=l155 lab=b2}
C {lab_pin.sym} 820 1400 0 0 {name=l156 lab=vdd}
C {nfet.sym} 1200 1400 0 0 {name=MNB3 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 1260 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 0 {name=l157 lab=b2}
C {lab_pin.sym} 1180 1400 0 0 {name=l158 lab=icp2}
C {lab_pin.sym} 1220 1430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l160 lab=vss}
C {capa.sym} 0 1700 0 0 {name=CWSD0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sd0} 20 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1670 0 0 {name=l161 lab=sd0}
C {lab_pin.sym} 0 1730 0 0 {name=l162 lab=vss}
C {capa.sym} 400 1700 0 0 {name=CWSF1 value="\{0.15f*wire\}" m=1}
T {wire load, local net sf1} 420 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1670 0 0 {name=l163 lab=sf1}
C {lab_pin.sym} 400 1730 0 0 {name=l164 lab=vss}
C {capa.sym} 800 1700 0 0 {name=CWVP value="\{0.15f*wire\}" m=1}
T {wire load, local net vp} 820 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1670 0 0 {name=l165 lab=vp}
C {lab_pin.sym} 800 1730 0 0 {name=l166 lab=vss}
C {capa.sym} 1200 1700 0 0 {name=CWSP0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sp0} 1220 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1670 0 0 {name=l167 lab=sp0}
C {lab_pin.sym} 1200 1730 0 0 {name=l168 lab=vss}
C {capa.sym} 1600 1700 0 0 {name=CWENB value="\{0.15f*wire\}" m=1}
T {wire load, local net enb} 1620 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1670 0 0 {name=l169 lab=enb}
C {lab_pin.sym} 1600 1730 0 0 {name=l170 lab=vss}
C {capa.sym} 2000 1700 0 0 {name=CWUPB value="\{0.15f*wire\}" m=1}
T {wire load, local net upb} 2020 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1670 0 0 {name=l171 lab=upb}
C {lab_pin.sym} 2000 1730 0 0 {name=l172 lab=vss}
C {capa.sym} 0 1900 0 0 {name=CWDND value="\{0.15f*wire\}" m=1}
T {wire load, local net dnd} 20 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1870 0 0 {name=l173 lab=dnd}
C {lab_pin.sym} 0 1930 0 0 {name=l174 lab=vss}
C {capa.sym} 400 1900 0 0 {name=CWB0 value="\{0.15f*wire\}" m=1}
T {wire load, local net b0} 420 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1870 0 0 {name=l175 lab=b0}
C {lab_pin.sym} 400 1930 0 0 {name=l176 lab=vss}
C {capa.sym} 800 1900 0 0 {name=CWB1 value="\{0.15f*wire\}" m=1}
T {wire load, local net b1} 820 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1870 0 0 {name=l177 lab=b1}
C {lab_pin.sym} 800 1930 0 0 {name=l178 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=CWB2 value="\{0.15f*wire\}" m=1}
T {wire load, local net b2} 1220 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1870 0 0 {name=l179 lab=b2}
C {lab_pin.sym} 1200 1930 0 0 {name=l180 lab=vss}
C {capa.sym} 1600 1900 0 0 {name=CWPD value="\{0.15f*wire\}" m=1}
T {wire load, local net pd} 1620 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1870 0 0 {name=l181 lab=pd}
C {lab_pin.sym} 1600 1930 0 0 {name=l182 lab=vss}
C {capa.sym} 2000 1900 0 0 {name=CWND value="\{0.15f*wire\}" m=1}
T {wire load, local net nd} 2020 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1870 0 0 {name=l183 lab=nd}
C {lab_pin.sym} 2000 1930 0 0 {name=l184 lab=vss}
C {capa.sym} 0 2100 0 0 {name=CWCN0 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn0} 20 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2070 0 0 {name=l185 lab=cn0}
C {lab_pin.sym} 0 2130 0 0 {name=l186 lab=vss}
C {capa.sym} 400 2100 0 0 {name=CWCN1 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn1} 420 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2070 0 0 {name=l187 lab=cn1}
C {lab_pin.sym} 400 2130 0 0 {name=l188 lab=vss}
C {capa.sym} 800 2100 0 0 {name=CWCN2 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn2} 820 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2070 0 0 {name=l189 lab=cn2}
C {lab_pin.sym} 800 2130 0 0 {name=l190 lab=vss}
C {capa.sym} 1200 2100 0 0 {name=CWCN3 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn3} 1220 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2070 0 0 {name=l191 lab=cn3}
C {lab_pin.sym} 1200 2130 0 0 {name=l192 lab=vss}
C {capa.sym} 1600 2100 0 0 {name=CWCP0 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp0} 1620 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2070 0 0 {name=l193 lab=cp0}
C {lab_pin.sym} 1600 2130 0 0 {name=l194 lab=vss}
C {capa.sym} 2000 2100 0 0 {name=CWCP1 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp1} 2020 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 2070 0 0 {name=l195 lab=cp1}
C {lab_pin.sym} 2000 2130 0 0 {name=l196 lab=vss}
C {capa.sym} 0 2300 0 0 {name=CWCP2 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp2} 20 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2270 0 0 {name=l197 lab=cp2}
C {lab_pin.sym} 0 2330 0 0 {name=l198 lab=vss}
C {capa.sym} 400 2300 0 0 {name=CWCP3 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp3} 420 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2270 0 0 {name=l199 lab=cp3}
C {lab_pin.sym} 400 2330 0 0 {name=l200 lab=vss}
C {capa.sym} 800 2300 0 0 {name=CDN value="\{100f*cfac\}" m=1}
T {holds the sink mirror gate against switch kicks} 820 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2270 0 0 {name=l201 lab=ibias}
C {lab_pin.sym} 800 2330 0 0 {name=l202 lab=vss}
C {capa.sym} 1200 2300 0 0 {name=CDP value="\{100f*cfac\}" m=1}
T {holds the source mirror gate against switch kicks} 1220 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2270 0 0 {name=l203 lab=vp}
C {lab_pin.sym} 1200 2330 0 0 {name=l204 lab=vdd}
