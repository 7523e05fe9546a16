v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=up}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=dn}
C {opin.sym} -600 -300 0 0 {name=p6 lab=inwin}
C {pfet.sym} 0 0 0 0 {name=MPXA model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=px}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins lvt: series pull-up of the up-or-dn NOR; its rise at the pulse's end clocks F1} 50 -75 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=MPXB model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=px}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=xb}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {2 fins lvt: series pull-up of the up-or-dn NOR} 450 -75 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=MNXA model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {1 fin lvt: NOR pull-down, light load on up} 850 -75 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=MNXB model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {1 fin lvt: NOR pull-down, light load on dn} 1250 -75 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=MPX model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {2 fins lvt, as the detector's reset inverter} 1650 -75 0 0 0.15 0.15 {}
C {nfet.sym} 2000 0 0 0 {name=MNX model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=x}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {2 fins lvt, as the detector's reset inverter} 2050 -75 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=MPD1A model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=db1}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {tau_ld: copy of the detector's reset NAND (2 fins lvt), tracks the overlap} 50 125 0 0 0.15 0.15 {}
C {pfet.sym} 400 200 0 0 {name=MPD1B model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=db1}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
T {NAND's second input held high, as during a reset} 450 125 0 0 0.15 0.15 {}
C {nfet.sym} 800 200 0 0 {name=MND1A model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=db1}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=x}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=dm1}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
T {copy of the reset NAND's series pair, 2 fins lvt} 850 125 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=MND1B model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=dm1}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {series pair, gate held high as during a reset} 1250 125 0 0 0.15 0.15 {}
C {pfet.sym} 1600 200 0 0 {name=MPD1I model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=db1}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {copy of the detector's reset inverter, 2 fins lvt} 1650 125 0 0 0.15 0.15 {}
C {nfet.sym} 2000 200 0 0 {name=MND1I model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=d1}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=db1}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {copy of the detector's reset inverter, 2 fins lvt} 2050 125 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=MPD2A model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=db2}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {tau_ld: copy of the detector's reset NAND (2 fins lvt), tracks the overlap} 50 325 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=MPD2B model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=db2}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vdd}
T {NAND's second input held high, as during a reset} 450 325 0 0 0.15 0.15 {}
C {nfet.sym} 800 400 0 0 {name=MND2A model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=db2}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=d1}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=dm2}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vss}
T {copy of the reset NAND's series pair, 2 fins lvt} 850 325 0 0 0.15 0.15 {}
C {nfet.sym} 1200 400 0 0 {name=MND2B model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=dm2}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vss}
T {series pair, gate held high as during a reset} 1250 325 0 0 0.15 0.15 {}
C {pfet.sym} 1600 400 0 0 {name=MPD2I model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=db2}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=xd}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vdd}
T {copy of the detector's reset inverter, 2 fins lvt} 1650 325 0 0 0.15 0.15 {}
C {nfet.sym} 2000 400 0 0 {name=MND2I model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=xd}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=db2}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {copy of the detector's reset inverter, 2 fins lvt} 2050 325 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=MT11 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=xd}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=pa1}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {1 fin lvt: TSPC F1 samples the delayed pulse at the pulse's end (NOR rises): q1b = 1 in window, p-latch input} 50 525 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=MT12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=pa1}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=xb}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=s11}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=vdd}
T {1 fin lvt: p-latch clock, open while the clock is low} 450 525 0 0 0.15 0.15 {}
C {nfet.sym} 800 600 0 0 {name=MT13 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=s11}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=xd}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {1 fin lvt: p-latch input pull-down} 850 525 0 0 0.15 0.15 {}
C {pfet.sym} 1200 600 0 0 {name=MT14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=xb}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=s21}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vdd}
T {1 fin lvt: precharge of the evaluation node while the clock is low} 1250 525 0 0 0.15 0.15 {}
C {nfet.sym} 1600 600 0 0 {name=MT15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=l89 lab=s21}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=s11}
C {lab_pin.sym} 1620 630 0 0 {name=l91 lab=nb1}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=vss}
T {1 fin lvt: evaluation, 2 ns hold (leak 12 nA/fin at ff_hot: < 0.1 V)} 1650 525 0 0 0.15 0.15 {}
C {nfet.sym} 2000 600 0 0 {name=MT16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 570 0 0 {name=l93 lab=nb1}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=xb}
C {lab_pin.sym} 2020 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l96 lab=vss}
T {1 fin lvt: evaluation clock foot} 2050 525 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=MT17 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=s21}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=q1b}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {1 fin lvt: output stage pull-up} 50 725 0 0 0.15 0.15 {}
C {nfet.sym} 400 800 0 0 {name=MT18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l101 lab=q1b}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=xb}
C {lab_pin.sym} 420 830 0 0 {name=l103 lab=nc1}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=vss}
T {1 fin lvt: output stage, clocked pull-down} 450 725 0 0 0.15 0.15 {}
C {nfet.sym} 800 800 0 0 {name=MT19 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l105 lab=nc1}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=s21}
C {lab_pin.sym} 820 830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
T {1 fin lvt: output stage pull-down} 850 725 0 0 0.15 0.15 {}
C {pfet.sym} 1200 800 0 0 {name=MT21 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=q1b}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=pa2}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vdd}
T {1 fin lvt: TSPC F2 retimes the flag to the reference: q2b = 1 out of window, p-latch input} 1250 725 0 0 0.15 0.15 {}
C {pfet.sym} 1600 800 0 0 {name=MT22 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 770 0 0 {name=l113 lab=pa2}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=ref}
C {lab_pin.sym} 1620 830 0 0 {name=l115 lab=s12}
C {lab_pin.sym} 1620 800 0 0 {name=l116 lab=vdd}
T {1 fin lvt: p-latch clock, open while the clock is low} 1650 725 0 0 0.15 0.15 {}
C {nfet.sym} 2000 800 0 0 {name=MT23 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 770 0 0 {name=l117 lab=s12}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=q1b}
C {lab_pin.sym} 2020 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=vss}
T {1 fin lvt: p-latch input pull-down} 2050 725 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=MT24 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=ref}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=s22}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {1 fin lvt: precharge of the evaluation node while the clock is low} 50 925 0 0 0.15 0.15 {}
C {nfet.sym} 400 1000 0 0 {name=MT25 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 970 0 0 {name=l125 lab=s22}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=s12}
C {lab_pin.sym} 420 1030 0 0 {name=l127 lab=nb2}
C {lab_pin.sym} 420 1000 0 0 {name=l128 lab=vss}
T {1 fin lvt: evaluation, 2 ns hold (leak 12 nA/fin at ff_hot: < 0.1 V)} 450 925 0 0 0.15 0.15 {}
C {nfet.sym} 800 1000 0 0 {name=MT26 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 820 970 0 0 {name=l129 lab=nb2}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=ref}
C {lab_pin.sym} 820 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=vss}
T {1 fin lvt: evaluation clock foot} 850 925 0 0 0.15 0.15 {}
C {pfet.sym} 1200 1000 0 0 {name=MT27 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1220 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=s22}
C {lab_pin.sym} 1220 1030 0 0 {name=l135 lab=q2b}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=vdd}
T {1 fin lvt: output stage pull-up} 1250 925 0 0 0.15 0.15 {}
C {nfet.sym} 1600 1000 0 0 {name=MT28 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 1620 970 0 0 {name=l137 lab=q2b}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=ref}
C {lab_pin.sym} 1620 1030 0 0 {name=l139 lab=nc2}
C {lab_pin.sym} 1620 1000 0 0 {name=l140 lab=vss}
T {1 fin lvt: output stage, clocked pull-down} 1650 925 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1000 0 0 {name=MT29 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 2020 970 0 0 {name=l141 lab=nc2}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=s22}
C {lab_pin.sym} 2020 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l144 lab=vss}
T {1 fin lvt: output stage pull-down} 2050 925 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=MPO model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=q2b}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=inwin}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vdd}
T {2 fins: drives inwin and 1 fF of wire to the logic} 50 1125 0 0 0.15 0.15 {}
C {nfet.sym} 400 1200 0 0 {name=MNO model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 420 1170 0 0 {name=l149 lab=inwin}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=q2b}
C {lab_pin.sym} 420 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l152 lab=vss}
T {2 fins: drives inwin and 1 fF of wire to the logic} 450 1125 0 0 0.15 0.15 {}
C {capa.sym} 800 1200 0 0 {name=CW_PX value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l153 lab=px}
C {lab_pin.sym} 800 1230 0 0 {name=l154 lab=vss}
T {wire load, local net px} 820 1195 0 0 0.15 0.15 {}
C {capa.sym} 1200 1200 0 0 {name=CW_XB value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l155 lab=xb}
C {lab_pin.sym} 1200 1230 0 0 {name=l156 lab=vss}
T {wire load, local net xb} 1220 1195 0 0 0.15 0.15 {}
C {capa.sym} 1600 1200 0 0 {name=CW_X value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l157 lab=x}
C {lab_pin.sym} 1600 1230 0 0 {name=l158 lab=vss}
T {wire load, local net x} 1620 1195 0 0 0.15 0.15 {}
C {capa.sym} 2000 1200 0 0 {name=CW_DB1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l159 lab=db1}
C {lab_pin.sym} 2000 1230 0 0 {name=l160 lab=vss}
T {wire load, local net db1} 2020 1195 0 0 0.15 0.15 {}
C {capa.sym} 0 1400 0 0 {name=CW_DM1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l161 lab=dm1}
C {lab_pin.sym} 0 1430 0 0 {name=l162 lab=vss}
T {wire load, local net dm1} 20 1395 0 0 0.15 0.15 {}
C {capa.sym} 400 1400 0 0 {name=CW_D1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l163 lab=d1}
C {lab_pin.sym} 400 1430 0 0 {name=l164 lab=vss}
T {wire load, local net d1} 420 1395 0 0 0.15 0.15 {}
C {capa.sym} 800 1400 0 0 {name=CW_DB2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l165 lab=db2}
C {lab_pin.sym} 800 1430 0 0 {name=l166 lab=vss}
T {wire load, local net db2} 820 1395 0 0 0.15 0.15 {}
C {capa.sym} 1200 1400 0 0 {name=CW_DM2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l167 lab=dm2}
C {lab_pin.sym} 1200 1430 0 0 {name=l168 lab=vss}
T {wire load, local net dm2} 1220 1395 0 0 0.15 0.15 {}
C {capa.sym} 1600 1400 0 0 {name=CW_XD value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l169 lab=xd}
C {lab_pin.sym} 1600 1430 0 0 {name=l170 lab=vss}
T {wire load, local net xd} 1620 1395 0 0 0.15 0.15 {}
C {capa.sym} 2000 1400 0 0 {name=CW_S11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 1370 0 0 {name=l171 lab=s11}
C {lab_pin.sym} 2000 1430 0 0 {name=l172 lab=vss}
T {wire load, local net s11} 2020 1395 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=CW_S21 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l173 lab=s21}
C {lab_pin.sym} 0 1630 0 0 {name=l174 lab=vss}
T {wire load, local net s21} 20 1595 0 0 0.15 0.15 {}
C {capa.sym} 400 1600 0 0 {name=CW_PA1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l175 lab=pa1}
C {lab_pin.sym} 400 1630 0 0 {name=l176 lab=vss}
T {wire load, local net pa1} 420 1595 0 0 0.15 0.15 {}
C {capa.sym} 800 1600 0 0 {name=CW_NB1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l177 lab=nb1}
C {lab_pin.sym} 800 1630 0 0 {name=l178 lab=vss}
T {wire load, local net nb1} 820 1595 0 0 0.15 0.15 {}
C {capa.sym} 1200 1600 0 0 {name=CW_NC1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l179 lab=nc1}
C {lab_pin.sym} 1200 1630 0 0 {name=l180 lab=vss}
T {wire load, local net nc1} 1220 1595 0 0 0.15 0.15 {}
C {capa.sym} 1600 1600 0 0 {name=CW_S12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l181 lab=s12}
C {lab_pin.sym} 1600 1630 0 0 {name=l182 lab=vss}
T {wire load, local net s12} 1620 1595 0 0 0.15 0.15 {}
C {capa.sym} 2000 1600 0 0 {name=CW_S22 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l183 lab=s22}
C {lab_pin.sym} 2000 1630 0 0 {name=l184 lab=vss}
T {wire load, local net s22} 2020 1595 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=CW_PA2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l185 lab=pa2}
C {lab_pin.sym} 0 1830 0 0 {name=l186 lab=vss}
T {wire load, local net pa2} 20 1795 0 0 0.15 0.15 {}
C {capa.sym} 400 1800 0 0 {name=CW_NB2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l187 lab=nb2}
C {lab_pin.sym} 400 1830 0 0 {name=l188 lab=vss}
T {wire load, local net nb2} 420 1795 0 0 0.15 0.15 {}
C {capa.sym} 800 1800 0 0 {name=CW_NC2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l189 lab=nc2}
C {lab_pin.sym} 800 1830 0 0 {name=l190 lab=vss}
T {wire load, local net nc2} 820 1795 0 0 0.15 0.15 {}
C {capa.sym} 1200 1800 0 0 {name=CW_Q1B value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l191 lab=q1b}
C {lab_pin.sym} 1200 1830 0 0 {name=l192 lab=vss}
T {wire load, local net q1b} 1220 1795 0 0 0.15 0.15 {}
C {capa.sym} 1600 1800 0 0 {name=CW_Q2B value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l193 lab=q2b}
C {lab_pin.sym} 1600 1830 0 0 {name=l194 lab=vss}
T {wire load, local net q2b} 1620 1795 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1800 0 0 {name=MCD1 model=nmos_lvt nfin=80 l=20n}
C {lab_pin.sym} 2020 1770 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1980 1800 0 0 {name=l196 lab=db1}
C {lab_pin.sym} 2020 1830 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l198 lab=vss}
T {tau_ld load: a gate of 80 fins on the NAND output, as the detector's reset nodes drive gates; a gate load tracks the overlap over corners (a fixed capacitor does not: 1.5x ss_cold to ff_hot against 1.2x)} 2050 1725 0 0 0.15 0.15 {}
C {nfet.sym} 0 2000 0 0 {name=MCD2 model=nmos_lvt nfin=80 l=20n}
C {lab_pin.sym} 20 1970 0 0 {name=l199 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l200 lab=db2}
C {lab_pin.sym} 20 2030 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l202 lab=vss}
T {tau_ld load: a gate of 80 fins on the NAND output, as the detector's reset nodes drive gates; a gate load tracks the overlap over corners (a fixed capacitor does not: 1.5x ss_cold to ff_hot against 1.2x)} 50 1925 0 0 0.15 0.15 {}
