v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=vlo}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=vmid}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=vhi}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=clamp0}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=clamp1}
C {res.sym} 0 0 0 0 {name=R1 value="\{7k*rfac\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vr}
T {series R of the loop filter: zero at f_c/5.3 with C1 (DR-3, note 66)} 20 -5 0 0 0.15 0.15 {}
C {capa.sym} 400 0 0 0 {name=C1 value="\{13.5p*cfac\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vr}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
T {C1 13.5p: zero with R low enough for 62 deg at ff_hot at the slowest crossover (note 66); holds vctrl in standby, droop 1.7 mV at 2 nA over 10 us on C1 x 0.85, budget 2.4 mV (DR-7)} 420 -5 0 0 0.15 0.15 {}
C {capa.sym} 800 0 0 0 {name=C2 value="\{0.45p*cfac\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vss}
T {C2 = C1/30: pole at 5.8 f_c (note 66), ripple at 500 MHz under 1 mV (DR-3)} 820 -5 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=MPI0 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l8 lab=clamp0}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=c0b}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=vdd}
T {1 fin: static decoder, speed is not needed} 1250 -75 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=MNI0 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l11 lab=c0b}
C {lab_pin.sym} 1580 0 0 0 {name=l12 lab=clamp0}
C {lab_pin.sym} 1620 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=vss}
T {1 fin: static decoder, speed is not needed} 1650 -75 0 0 0.15 0.15 {}
C {pfet.sym} 2000 0 0 0 {name=MPI1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l16 lab=clamp1}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=c1b}
C {lab_pin.sym} 2020 0 0 0 {name=l18 lab=vdd}
T {1 fin: static decoder, speed is not needed} 2050 -75 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=MNI1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=c1b}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=clamp1}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
T {1 fin: static decoder, speed is not needed} 50 125 0 0 0.15 0.15 {}
C {pfet.sym} 400 200 0 0 {name=MPLA model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=c1b}
C {lab_pin.sym} 420 230 0 0 {name=l25 lab=sbl}
C {lab_pin.sym} 420 200 0 0 {name=l26 lab=vdd}
T {1 fin: NAND for code 01 (vlo)} 450 125 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=MPLB model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=clamp0}
C {lab_pin.sym} 820 230 0 0 {name=l29 lab=sbl}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=vdd}
T {1 fin: NAND for code 01 (vlo)} 850 125 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=MNLA model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 170 0 0 {name=l31 lab=sbl}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=c1b}
C {lab_pin.sym} 1220 230 0 0 {name=l33 lab=ml}
C {lab_pin.sym} 1220 200 0 0 {name=l34 lab=vss}
T {1 fin: NAND for code 01 (vlo), series pair} 1250 125 0 0 0.15 0.15 {}
C {nfet.sym} 1600 200 0 0 {name=MNLB model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 170 0 0 {name=l35 lab=ml}
C {lab_pin.sym} 1580 200 0 0 {name=l36 lab=clamp0}
C {lab_pin.sym} 1620 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l38 lab=vss}
T {1 fin: NAND for code 01 (vlo), series pair} 1650 125 0 0 0.15 0.15 {}
C {pfet.sym} 2000 200 0 0 {name=MPMA model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l40 lab=clamp1}
C {lab_pin.sym} 2020 230 0 0 {name=l41 lab=sbm}
C {lab_pin.sym} 2020 200 0 0 {name=l42 lab=vdd}
T {1 fin: NAND for code 10 (vmid)} 2050 125 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=MPMB model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=c0b}
C {lab_pin.sym} 20 430 0 0 {name=l45 lab=sbm}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=vdd}
T {1 fin: NAND for code 10 (vmid)} 50 325 0 0 0.15 0.15 {}
C {nfet.sym} 400 400 0 0 {name=MNMA model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 420 370 0 0 {name=l47 lab=sbm}
C {lab_pin.sym} 380 400 0 0 {name=l48 lab=clamp1}
C {lab_pin.sym} 420 430 0 0 {name=l49 lab=mm}
C {lab_pin.sym} 420 400 0 0 {name=l50 lab=vss}
T {1 fin: NAND for code 10 (vmid), series pair} 450 325 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=MNMB model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=mm}
C {lab_pin.sym} 780 400 0 0 {name=l52 lab=c0b}
C {lab_pin.sym} 820 430 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l54 lab=vss}
T {1 fin: NAND for code 10 (vmid), series pair} 850 325 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=MPHA model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l56 lab=clamp1}
C {lab_pin.sym} 1220 430 0 0 {name=l57 lab=sbh}
C {lab_pin.sym} 1220 400 0 0 {name=l58 lab=vdd}
T {1 fin: NAND for code 11 (vhi)} 1250 325 0 0 0.15 0.15 {}
C {pfet.sym} 1600 400 0 0 {name=MPHB model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l60 lab=clamp0}
C {lab_pin.sym} 1620 430 0 0 {name=l61 lab=sbh}
C {lab_pin.sym} 1620 400 0 0 {name=l62 lab=vdd}
T {1 fin: NAND for code 11 (vhi)} 1650 325 0 0 0.15 0.15 {}
C {nfet.sym} 2000 400 0 0 {name=MNHA model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2020 370 0 0 {name=l63 lab=sbh}
C {lab_pin.sym} 1980 400 0 0 {name=l64 lab=clamp1}
C {lab_pin.sym} 2020 430 0 0 {name=l65 lab=mh}
C {lab_pin.sym} 2020 400 0 0 {name=l66 lab=vss}
T {1 fin: NAND for code 11 (vhi), series pair} 2050 325 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=MNHB model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l67 lab=mh}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=clamp0}
C {lab_pin.sym} 20 630 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l70 lab=vss}
T {1 fin: NAND for code 11 (vhi), series pair} 50 525 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=MPSL model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l72 lab=sbl}
C {lab_pin.sym} 420 630 0 0 {name=l73 lab=sl}
C {lab_pin.sym} 420 600 0 0 {name=l74 lab=vdd}
T {1 fin: drives the n gate of the vlo switch} 450 525 0 0 0.15 0.15 {}
C {nfet.sym} 800 600 0 0 {name=MNSL model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 570 0 0 {name=l75 lab=sl}
C {lab_pin.sym} 780 600 0 0 {name=l76 lab=sbl}
C {lab_pin.sym} 820 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l78 lab=vss}
T {1 fin: drives the n gate of the vlo switch} 850 525 0 0 0.15 0.15 {}
C {pfet.sym} 1200 600 0 0 {name=MPSM model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=sbm}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=sm}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vdd}
T {1 fin: drives the n gate of the vmid switch} 1250 525 0 0 0.15 0.15 {}
C {nfet.sym} 1600 600 0 0 {name=MNSM model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=l83 lab=sm}
C {lab_pin.sym} 1580 600 0 0 {name=l84 lab=sbm}
C {lab_pin.sym} 1620 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l86 lab=vss}
T {1 fin: drives the n gate of the vmid switch} 1650 525 0 0 0.15 0.15 {}
C {pfet.sym} 2000 600 0 0 {name=MPSH model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2020 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l88 lab=sbh}
C {lab_pin.sym} 2020 630 0 0 {name=l89 lab=sh}
C {lab_pin.sym} 2020 600 0 0 {name=l90 lab=vdd}
T {1 fin: drives the n gate of the vhi switch} 2050 525 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=MNSH model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l91 lab=sh}
C {lab_pin.sym} -20 800 0 0 {name=l92 lab=sbh}
C {lab_pin.sym} 20 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l94 lab=vss}
T {1 fin: drives the n gate of the vhi switch} 50 725 0 0 0.15 0.15 {}
C {nfet.sym} 400 800 0 0 {name=MNTL model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 420 770 0 0 {name=l95 lab=vctrl}
C {lab_pin.sym} 380 800 0 0 {name=l96 lab=sl}
C {lab_pin.sym} 420 830 0 0 {name=l97 lab=vlo}
C {lab_pin.sym} 420 800 0 0 {name=l98 lab=vss}
T {8 fins slvt, 2x L: R_clamp about 1.3 k at ss -40 C mid-rail; off leakage tens of pA at ff_hot} 450 725 0 0 0.15 0.15 {}
C {pfet.sym} 800 800 0 0 {name=MPTL model=pmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 820 770 0 0 {name=l99 lab=vlo}
C {lab_pin.sym} 780 800 0 0 {name=l100 lab=sbl}
C {lab_pin.sym} 820 830 0 0 {name=l101 lab=vctrl}
C {lab_pin.sym} 820 800 0 0 {name=l102 lab=vdd}
T {8 fins slvt, 2x L: p half of the vlo switch, same reason} 850 725 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=MNTM model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 1220 770 0 0 {name=l103 lab=vctrl}
C {lab_pin.sym} 1180 800 0 0 {name=l104 lab=sm}
C {lab_pin.sym} 1220 830 0 0 {name=l105 lab=vmid}
C {lab_pin.sym} 1220 800 0 0 {name=l106 lab=vss}
T {8 fins slvt, 2x L: R_clamp about 1.3 k at ss -40 C mid-rail; off leakage tens of pA at ff_hot} 1250 725 0 0 0.15 0.15 {}
C {pfet.sym} 1600 800 0 0 {name=MPTM model=pmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 1620 770 0 0 {name=l107 lab=vmid}
C {lab_pin.sym} 1580 800 0 0 {name=l108 lab=sbm}
C {lab_pin.sym} 1620 830 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 1620 800 0 0 {name=l110 lab=vdd}
T {8 fins slvt, 2x L: p half of the vmid switch, same reason} 1650 725 0 0 0.15 0.15 {}
C {nfet.sym} 2000 800 0 0 {name=MNTH model=nmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 2020 770 0 0 {name=l111 lab=vctrl}
C {lab_pin.sym} 1980 800 0 0 {name=l112 lab=sh}
C {lab_pin.sym} 2020 830 0 0 {name=l113 lab=vhi}
C {lab_pin.sym} 2020 800 0 0 {name=l114 lab=vss}
T {8 fins slvt, 2x L: R_clamp about 1.3 k at ss -40 C mid-rail; off leakage tens of pA at ff_hot} 2050 725 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=MPTH model=pmos_slvt nfin=8 l=40n}
C {lab_pin.sym} 20 970 0 0 {name=l115 lab=vhi}
C {lab_pin.sym} -20 1000 0 0 {name=l116 lab=sbh}
C {lab_pin.sym} 20 1030 0 0 {name=l117 lab=vctrl}
C {lab_pin.sym} 20 1000 0 0 {name=l118 lab=vdd}
T {8 fins slvt, 2x L: p half of the vhi switch, same reason} 50 925 0 0 0.15 0.15 {}
C {capa.sym} 400 1000 0 0 {name=CWR value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 970 0 0 {name=l119 lab=vr}
C {lab_pin.sym} 400 1030 0 0 {name=l120 lab=vss}
T {wire load, local net vr} 420 995 0 0 0.15 0.15 {}
C {capa.sym} 800 1000 0 0 {name=CW0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 970 0 0 {name=l121 lab=c0b}
C {lab_pin.sym} 800 1030 0 0 {name=l122 lab=vss}
T {wire load, local net c0b} 820 995 0 0 0.15 0.15 {}
C {capa.sym} 1200 1000 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l123 lab=c1b}
C {lab_pin.sym} 1200 1030 0 0 {name=l124 lab=vss}
T {wire load, local net c1b} 1220 995 0 0 0.15 0.15 {}
C {capa.sym} 1600 1000 0 0 {name=CWBL value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l125 lab=sbl}
C {lab_pin.sym} 1600 1030 0 0 {name=l126 lab=vss}
T {wire load, local net sbl} 1620 995 0 0 0.15 0.15 {}
C {capa.sym} 2000 1000 0 0 {name=CWBM value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l127 lab=sbm}
C {lab_pin.sym} 2000 1030 0 0 {name=l128 lab=vss}
T {wire load, local net sbm} 2020 995 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=CWBH value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l129 lab=sbh}
C {lab_pin.sym} 0 1230 0 0 {name=l130 lab=vss}
T {wire load, local net sbh} 20 1195 0 0 0.15 0.15 {}
C {capa.sym} 400 1200 0 0 {name=CWSL value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l131 lab=sl}
C {lab_pin.sym} 400 1230 0 0 {name=l132 lab=vss}
T {wire load, local net sl} 420 1195 0 0 0.15 0.15 {}
C {capa.sym} 800 1200 0 0 {name=CWSM value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l133 lab=sm}
C {lab_pin.sym} 800 1230 0 0 {name=l134 lab=vss}
T {wire load, local net sm} 820 1195 0 0 0.15 0.15 {}
C {capa.sym} 1200 1200 0 0 {name=CWSH value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l135 lab=sh}
C {lab_pin.sym} 1200 1230 0 0 {name=l136 lab=vss}
T {wire load, local net sh} 1220 1195 0 0 0.15 0.15 {}
C {capa.sym} 1600 1200 0 0 {name=CWML value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l137 lab=ml}
C {lab_pin.sym} 1600 1230 0 0 {name=l138 lab=vss}
T {wire load, local net ml} 1620 1195 0 0 0.15 0.15 {}
C {capa.sym} 2000 1200 0 0 {name=CWMM value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l139 lab=mm}
C {lab_pin.sym} 2000 1230 0 0 {name=l140 lab=vss}
T {wire load, local net mm} 2020 1195 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=CWMH value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l141 lab=mh}
C {lab_pin.sym} 0 1430 0 0 {name=l142 lab=vss}
T {wire load, local net mh} 20 1395 0 0 0.15 0.15 {}
