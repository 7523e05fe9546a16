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
T {4 fins, L 40n: 5 uA reference diode, vgs about 0.4 V at tt; longer L gave no better match} 60 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=sd0}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {nfet.sym} 400 200 0 0 {name=MNDS model=nmos_lvt nfin=1 l=20n}
T {replica of the dn switch, always on: same source drop as a leg} 460 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=sd0}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=sc0}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {nfet.sym} 800 200 0 0 {name=MNDC model=nmos_lvt nfin=2 l=20n}
T {replica of a code switch, always on} 860 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=sc0}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=MNOFF model=nmos_rvt nfin=2 l=20n}
T {2 fins: en = 0 shorts the mirror gate, both currents off, takes the bias current} 1260 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1220 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
C {nfet.sym} 1600 200 0 0 {name=MNF model=nmos_rvt nfin=4 l=40n}
T {4 fins: copies 5 uA into the pmos diode} 1660 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1620 230 0 0 {name=l19 lab=sf1}
C {lab_pin.sym} 1620 200 0 0 {name=l20 lab=vss}
C {nfet.sym} 2000 200 0 0 {name=MNFS model=nmos_lvt nfin=1 l=20n}
T {replica switch, always on} 2060 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 170 0 0 {name=l21 lab=sf1}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l23 lab=sf2}
C {lab_pin.sym} 2020 200 0 0 {name=l24 lab=vss}
C {nfet.sym} 0 400 0 0 {name=MNFC model=nmos_lvt nfin=2 l=20n}
T {replica code switch, always on} 60 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=sf2}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {pfet.sym} 400 400 0 0 {name=MPD model=pmos_rvt nfin=6 l=40n}
T {6 fins, L 40n: pmos diode for the source legs; fewer fins than 8 for a faster source node} 460 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=sp0}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=vp}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=vp}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vdd}
C {pfet.sym} 800 400 0 0 {name=MPDS model=pmos_lvt nfin=1 l=20n}
T {replica of the up switch, always on} 860 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l33 lab=spc0}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 430 0 0 {name=l35 lab=sp0}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vdd}
C {pfet.sym} 1200 400 0 0 {name=MPDC model=pmos_lvt nfin=2 l=20n}
T {replica of a code switch, always on} 1260 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=spc0}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vdd}
C {pfet.sym} 1600 400 0 0 {name=MPOFF model=pmos_rvt nfin=2 l=20n}
T {2 fins: en = 0 lifts the pmos mirror gate to vdd, source off} 1660 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=vp}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vdd}
C {pfet.sym} 2000 400 0 0 {name=MPEN model=pmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 2060 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=en}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=MNEN model=nmos_rvt nfin=1 l=20n}
T {1 fin: static enable inverter} 60 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {pfet.sym} 400 600 0 0 {name=MPUI model=pmos_lvt nfin=4 l=20n}
T {4 fins: inverts up for the pmos switches, 8 unit gates} 460 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=up}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=upb}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=MNUI model=nmos_lvt nfin=3 l=20n}
T {3 fins: fast fall, turns the source on} 860 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=upb}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=up}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=MNTG model=nmos_lvt nfin=3 l=20n}
T {3 fins: pass gate on dn, stands for the inverter on up (edges within about 3 ps at tt)} 1260 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=dnd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=dn}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
C {pfet.sym} 1600 600 0 0 {name=MPTG model=pmos_lvt nfin=3 l=20n}
T {3 fins: pass gate on dn, stands for the inverter on up (edges within about 3 ps at tt)} 1660 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=dnd}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=dn}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vdd}
C {nfet.sym} 2000 600 0 0 {name=MNL0 model=nmos_rvt nfin=4 l=40n}
T {1 x 5 uA sink leg (always on), same L and fins per unit as the diode} 2060 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=iout}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=sn0}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
C {nfet.sym} 0 800 0 0 {name=MNS0 model=nmos_lvt nfin=1 l=20n}
T {source switch: dn turns the leg on; not on iout, so its channel charge stays off iout} 60 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l73 lab=sn0}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=dnd}
C {lab_pin.sym} 20 830 0 0 {name=l75 lab=cn0}
C {lab_pin.sym} 20 800 0 0 {name=l76 lab=vss}
C {nfet.sym} 400 800 0 0 {name=MNC0 model=nmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 460 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l77 lab=cn0}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=vss}
C {pfet.sym} 800 800 0 0 {name=MPL0 model=pmos_rvt nfin=6 l=40n}
T {1 x 5 uA source leg (always on), same L and fins per unit as the diode} 860 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l81 lab=sp1}
C {lab_pin.sym} 780 800 0 0 {name=l82 lab=vp}
C {lab_pin.sym} 820 830 0 0 {name=l83 lab=iout}
C {lab_pin.sym} 820 800 0 0 {name=l84 lab=vdd}
C {pfet.sym} 1200 800 0 0 {name=MPS0 model=pmos_lvt nfin=1 l=20n}
T {source switch: up turns the leg on} 1260 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 0 {name=l85 lab=cp0}
C {lab_pin.sym} 1180 800 0 0 {name=l86 lab=upb}
C {lab_pin.sym} 1220 830 0 0 {name=l87 lab=sp1}
C {lab_pin.sym} 1220 800 0 0 {name=l88 lab=vdd}
C {pfet.sym} 1600 800 0 0 {name=MPC0 model=pmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 1660 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1620 830 0 0 {name=l91 lab=cp0}
C {lab_pin.sym} 1620 800 0 0 {name=l92 lab=vdd}
C {nfet.sym} 2000 800 0 0 {name=MNL1 model=nmos_rvt nfin=4 l=40n}
T {1 x 5 uA sink leg (code bit 0), same L and fins per unit as the diode} 2060 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 770 0 0 {name=l93 lab=iout}
C {lab_pin.sym} 1980 800 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 2020 830 0 0 {name=l95 lab=sn1}
C {lab_pin.sym} 2020 800 0 0 {name=l96 lab=vss}
C {nfet.sym} 0 1000 0 0 {name=MNS1 model=nmos_lvt nfin=1 l=20n}
T {source switch: dn turns the leg on; not on iout, so its channel charge stays off iout} 60 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=sn1}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=dnd}
C {lab_pin.sym} 20 1030 0 0 {name=l99 lab=cn1}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=vss}
C {nfet.sym} 400 1000 0 0 {name=MNC1 model=nmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 460 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l101 lab=cn1}
C {lab_pin.sym} 380 1000 0 0 {name=l102 lab=icp0}
C {lab_pin.sym} 420 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l104 lab=vss}
C {pfet.sym} 800 1000 0 0 {name=MPL1 model=pmos_rvt nfin=6 l=40n}
T {1 x 5 uA source leg (code bit 0), same L and fins per unit as the diode} 860 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l105 lab=sp2}
C {lab_pin.sym} 780 1000 0 0 {name=l106 lab=vp}
C {lab_pin.sym} 820 1030 0 0 {name=l107 lab=iout}
C {lab_pin.sym} 820 1000 0 0 {name=l108 lab=vdd}
C {pfet.sym} 1200 1000 0 0 {name=MPS1 model=pmos_lvt nfin=1 l=20n}
T {source switch: up turns the leg on} 1260 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l109 lab=cp1}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=upb}
C {lab_pin.sym} 1220 1030 0 0 {name=l111 lab=sp2}
C {lab_pin.sym} 1220 1000 0 0 {name=l112 lab=vdd}
C {pfet.sym} 1600 1000 0 0 {name=MPC1 model=pmos_lvt nfin=2 l=20n}
T {code switch, static, scaled with the leg} 1660 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 lab=b0}
C {lab_pin.sym} 1620 1030 0 0 {name=l115 lab=cp1}
C {lab_pin.sym} 1620 1000 0 0 {name=l116 lab=vdd}
C {pfet.sym} 2000 1000 0 0 {name=MPB1 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 2060 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=icp0}
C {lab_pin.sym} 2020 1030 0 0 {name=l119 lab=b0}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=MNB1 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 60 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=b0}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=icp0}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
C {nfet.sym} 400 1200 0 0 {name=MNL2 model=nmos_rvt nfin=8 l=40n}
T {2 x 5 uA sink leg (code bit 1), same L and fins per unit as the diode} 460 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l125 lab=iout}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 420 1230 0 0 {name=l127 lab=sn2}
C {lab_pin.sym} 420 1200 0 0 {name=l128 lab=vss}
C {nfet.sym} 800 1200 0 0 {name=MNS2 model=nmos_lvt nfin=2 l=20n}
T {source switch: dn turns the leg on; not on iout, so its channel charge stays off iout} 860 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l129 lab=sn2}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=dnd}
C {lab_pin.sym} 820 1230 0 0 {name=l131 lab=cn2}
C {lab_pin.sym} 820 1200 0 0 {name=l132 lab=vss}
C {nfet.sym} 1200 1200 0 0 {name=MNC2 model=nmos_lvt nfin=4 l=20n}
T {code switch, static, scaled with the leg} 1260 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l133 lab=cn2}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=icp1}
C {lab_pin.sym} 1220 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l136 lab=vss}
C {pfet.sym} 1600 1200 0 0 {name=MPL2 model=pmos_rvt nfin=12 l=40n}
T {2 x 5 uA source leg (code bit 1), same L and fins per unit as the diode} 1660 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 lab=sp3}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=vp}
C {lab_pin.sym} 1620 1230 0 0 {name=l139 lab=iout}
C {lab_pin.sym} 1620 1200 0 0 {name=l140 lab=vdd}
C {pfet.sym} 2000 1200 0 0 {name=MPS2 model=pmos_lvt nfin=2 l=20n}
T {source switch: up turns the leg on} 2060 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l141 lab=cp2}
C {lab_pin.sym} 1980 1200 0 0 {name=l142 lab=upb}
C {lab_pin.sym} 2020 1230 0 0 {name=l143 lab=sp3}
C {lab_pin.sym} 2020 1200 0 0 {name=l144 lab=vdd}
C {pfet.sym} 0 1400 0 0 {name=MPC2 model=pmos_lvt nfin=4 l=20n}
T {code switch, static, scaled with the leg} 60 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l146 lab=b1}
C {lab_pin.sym} 20 1430 0 0 {name=l147 lab=cp2}
C {lab_pin.sym} 20 1400 0 0 {name=l148 lab=vdd}
C {pfet.sym} 400 1400 0 0 {name=MPB2 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 460 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l150 lab=icp1}
C {lab_pin.sym} 420 1430 0 0 {name=l151 lab=b1}
C {lab_pin.sym} 420 1400 0 0 {name=l152 lab=vdd}
C {nfet.sym} 800 1400 0 0 {name=MNB2 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 860 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1370 0 0 {name=l153 lab=b1}
C {lab_pin.sym} 780 1400 0 0 {name=l154 lab=icp1}
C {lab_pin.sym} 820 1430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l156 lab=vss}
C {nfet.sym} 1200 1400 0 0 {name=MNL3 model=nmos_rvt nfin=16 l=40n}
T {4 x 5 uA sink leg (code bit 2), same L and fins per unit as the diode} 1260 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 0 {name=l157 lab=iout}
C {lab_pin.sym} 1180 1400 0 0 {name=l158 lab=ibias}
C {lab_pin.sym} 1220 1430 0 0 {name=l159 lab=sn3}
C {lab_pin.sym} 1220 1400 0 0 {name=l160 lab=vss}
C {nfet.sym} 1600 1400 0 0 {name=MNS3 model=nmos_lvt nfin=4 l=20n}
T {source switch: dn turns the leg on; not on iout, so its channel charge stays off iout} 1660 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1370 0 0 {name=l161 lab=sn3}
C {lab_pin.sym} 1580 1400 0 0 {name=l162 lab=dnd}
C {lab_pin.sym} 1620 1430 0 0 {name=l163 lab=cn3}
C {lab_pin.sym} 1620 1400 0 0 {name=l164 lab=vss}
C {nfet.sym} 2000 1400 0 0 {name=MNC3 model=nmos_lvt nfin=8 l=20n}
T {code switch, static, scaled with the leg} 2060 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1370 0 0 {name=l165 lab=cn3}
C {lab_pin.sym} 1980 1400 0 0 {name=l166 lab=icp2}
C {lab_pin.sym} 2020 1430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l168 lab=vss}
C {pfet.sym} 0 1600 0 0 {name=MPL3 model=pmos_rvt nfin=24 l=40n}
T {4 x 5 uA source leg (code bit 2), same L and fins per unit as the diode} 60 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l169 lab=sp4}
C {lab_pin.sym} -20 1600 0 0 {name=l170 lab=vp}
C {lab_pin.sym} 20 1630 0 0 {name=l171 lab=iout}
C {lab_pin.sym} 20 1600 0 0 {name=l172 lab=vdd}
C {pfet.sym} 400 1600 0 0 {name=MPS3 model=pmos_lvt nfin=4 l=20n}
T {source switch: up turns the leg on} 460 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1570 0 0 {name=l173 lab=cp3}
C {lab_pin.sym} 380 1600 0 0 {name=l174 lab=upb}
C {lab_pin.sym} 420 1630 0 0 {name=l175 lab=sp4}
C {lab_pin.sym} 420 1600 0 0 {name=l176 lab=vdd}
C {pfet.sym} 800 1600 0 0 {name=MPC3 model=pmos_lvt nfin=8 l=20n}
T {code switch, static, scaled with the leg} 860 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1570 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l178 lab=b2}
C {lab_pin.sym} 820 1630 0 0 {name=l179 lab=cp3}
C {lab_pin.sym} 820 1600 0 0 {name=l180 lab=vdd}
C {pfet.sym} 1200 1600 0 0 {name=MPB3 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 1260 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l182 lab=icp2}
C {lab_pin.sym} 1220 1630 0 0 {name=l183 lab=b2}
C {lab_pin.sym} 1220 1600 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1600 1600 0 0 {name=MNB3 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static code inverter} 1660 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1570 0 0 {name=l185 lab=b2}
C {lab_pin.sym} 1580 1600 0 0 {name=l186 lab=icp2}
C {lab_pin.sym} 1620 1630 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l188 lab=vss}
C {capa.sym} 0 1900 0 0 {name=CWSD0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sd0} 20 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1870 0 0 {name=l189 lab=sd0}
C {lab_pin.sym} 0 1930 0 0 {name=l190 lab=vss}
C {capa.sym} 400 1900 0 0 {name=CWSC0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sc0} 420 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1870 0 0 {name=l191 lab=sc0}
C {lab_pin.sym} 400 1930 0 0 {name=l192 lab=vss}
C {capa.sym} 800 1900 0 0 {name=CWSF1 value="\{0.15f*wire\}" m=1}
T {wire load, local net sf1} 820 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1870 0 0 {name=l193 lab=sf1}
C {lab_pin.sym} 800 1930 0 0 {name=l194 lab=vss}
C {capa.sym} 1200 1900 0 0 {name=CWSF2 value="\{0.15f*wire\}" m=1}
T {wire load, local net sf2} 1220 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 1870 0 0 {name=l195 lab=sf2}
C {lab_pin.sym} 1200 1930 0 0 {name=l196 lab=vss}
C {capa.sym} 1600 1900 0 0 {name=CWVP value="\{0.15f*wire\}" m=1}
T {wire load, local net vp} 1620 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1870 0 0 {name=l197 lab=vp}
C {lab_pin.sym} 1600 1930 0 0 {name=l198 lab=vss}
C {capa.sym} 2000 1900 0 0 {name=CWSP0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sp0} 2020 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 1870 0 0 {name=l199 lab=sp0}
C {lab_pin.sym} 2000 1930 0 0 {name=l200 lab=vss}
C {capa.sym} 0 2100 0 0 {name=CWSPC0 value="\{0.15f*wire\}" m=1}
T {wire load, local net spc0} 20 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2070 0 0 {name=l201 lab=spc0}
C {lab_pin.sym} 0 2130 0 0 {name=l202 lab=vss}
C {capa.sym} 400 2100 0 0 {name=CWENB value="\{0.15f*wire\}" m=1}
T {wire load, local net enb} 420 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2070 0 0 {name=l203 lab=enb}
C {lab_pin.sym} 400 2130 0 0 {name=l204 lab=vss}
C {capa.sym} 800 2100 0 0 {name=CWUPB value="\{0.15f*wire\}" m=1}
T {wire load, local net upb} 820 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2070 0 0 {name=l205 lab=upb}
C {lab_pin.sym} 800 2130 0 0 {name=l206 lab=vss}
C {capa.sym} 1200 2100 0 0 {name=CWDND value="\{0.15f*wire\}" m=1}
T {wire load, local net dnd} 1220 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2070 0 0 {name=l207 lab=dnd}
C {lab_pin.sym} 1200 2130 0 0 {name=l208 lab=vss}
C {capa.sym} 1600 2100 0 0 {name=CWB0 value="\{0.15f*wire\}" m=1}
T {wire load, local net b0} 1620 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2070 0 0 {name=l209 lab=b0}
C {lab_pin.sym} 1600 2130 0 0 {name=l210 lab=vss}
C {capa.sym} 2000 2100 0 0 {name=CWB1 value="\{0.15f*wire\}" m=1}
T {wire load, local net b1} 2020 2040 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 2070 0 0 {name=l211 lab=b1}
C {lab_pin.sym} 2000 2130 0 0 {name=l212 lab=vss}
C {capa.sym} 0 2300 0 0 {name=CWB2 value="\{0.15f*wire\}" m=1}
T {wire load, local net b2} 20 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2270 0 0 {name=l213 lab=b2}
C {lab_pin.sym} 0 2330 0 0 {name=l214 lab=vss}
C {capa.sym} 400 2300 0 0 {name=CWSN0 value="\{0.15f*wire\}" m=1}
T {wire load, local net sn0} 420 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2270 0 0 {name=l215 lab=sn0}
C {lab_pin.sym} 400 2330 0 0 {name=l216 lab=vss}
C {capa.sym} 800 2300 0 0 {name=CWSN1 value="\{0.15f*wire\}" m=1}
T {wire load, local net sn1} 820 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2270 0 0 {name=l217 lab=sn1}
C {lab_pin.sym} 800 2330 0 0 {name=l218 lab=vss}
C {capa.sym} 1200 2300 0 0 {name=CWSN2 value="\{0.15f*wire\}" m=1}
T {wire load, local net sn2} 1220 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2270 0 0 {name=l219 lab=sn2}
C {lab_pin.sym} 1200 2330 0 0 {name=l220 lab=vss}
C {capa.sym} 1600 2300 0 0 {name=CWSN3 value="\{0.15f*wire\}" m=1}
T {wire load, local net sn3} 1620 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2270 0 0 {name=l221 lab=sn3}
C {lab_pin.sym} 1600 2330 0 0 {name=l222 lab=vss}
C {capa.sym} 2000 2300 0 0 {name=CWCN0 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn0} 2020 2240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 2270 0 0 {name=l223 lab=cn0}
C {lab_pin.sym} 2000 2330 0 0 {name=l224 lab=vss}
C {capa.sym} 0 2500 0 0 {name=CWCN1 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn1} 20 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2470 0 0 {name=l225 lab=cn1}
C {lab_pin.sym} 0 2530 0 0 {name=l226 lab=vss}
C {capa.sym} 400 2500 0 0 {name=CWCN2 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn2} 420 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2470 0 0 {name=l227 lab=cn2}
C {lab_pin.sym} 400 2530 0 0 {name=l228 lab=vss}
C {capa.sym} 800 2500 0 0 {name=CWCN3 value="\{0.15f*wire\}" m=1}
T {wire load, local net cn3} 820 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2470 0 0 {name=l229 lab=cn3}
C {lab_pin.sym} 800 2530 0 0 {name=l230 lab=vss}
C {capa.sym} 1200 2500 0 0 {name=CWSP1 value="\{0.15f*wire\}" m=1}
T {wire load, local net sp1} 1220 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2470 0 0 {name=l231 lab=sp1}
C {lab_pin.sym} 1200 2530 0 0 {name=l232 lab=vss}
C {capa.sym} 1600 2500 0 0 {name=CWSP2 value="\{0.15f*wire\}" m=1}
T {wire load, local net sp2} 1620 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2470 0 0 {name=l233 lab=sp2}
C {lab_pin.sym} 1600 2530 0 0 {name=l234 lab=vss}
C {capa.sym} 2000 2500 0 0 {name=CWSP3 value="\{0.15f*wire\}" m=1}
T {wire load, local net sp3} 2020 2440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 2470 0 0 {name=l235 lab=sp3}
C {lab_pin.sym} 2000 2530 0 0 {name=l236 lab=vss}
C {capa.sym} 0 2700 0 0 {name=CWSP4 value="\{0.15f*wire\}" m=1}
T {wire load, local net sp4} 20 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2670 0 0 {name=l237 lab=sp4}
C {lab_pin.sym} 0 2730 0 0 {name=l238 lab=vss}
C {capa.sym} 400 2700 0 0 {name=CWCP0 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp0} 420 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2670 0 0 {name=l239 lab=cp0}
C {lab_pin.sym} 400 2730 0 0 {name=l240 lab=vss}
C {capa.sym} 800 2700 0 0 {name=CWCP1 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp1} 820 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2670 0 0 {name=l241 lab=cp1}
C {lab_pin.sym} 800 2730 0 0 {name=l242 lab=vss}
C {capa.sym} 1200 2700 0 0 {name=CWCP2 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp2} 1220 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2670 0 0 {name=l243 lab=cp2}
C {lab_pin.sym} 1200 2730 0 0 {name=l244 lab=vss}
C {capa.sym} 1600 2700 0 0 {name=CWCP3 value="\{0.15f*wire\}" m=1}
T {wire load, local net cp3} 1620 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2670 0 0 {name=l245 lab=cp3}
C {lab_pin.sym} 1600 2730 0 0 {name=l246 lab=vss}
C {capa.sym} 2000 2700 0 0 {name=CDN value="\{100f*cfac\}" m=1}
T {holds the sink mirror gate against switch kicks} 2020 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 2670 0 0 {name=l247 lab=ibias}
C {lab_pin.sym} 2000 2730 0 0 {name=l248 lab=vss}
C {capa.sym} 0 2900 0 0 {name=CDP value="\{100f*cfac\}" m=1}
T {holds the source mirror gate against switch kicks} 20 2840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2870 0 0 {name=l249 lab=vp}
C {lab_pin.sym} 0 2930 0 0 {name=l250 lab=vdd}
