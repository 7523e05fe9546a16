v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=d2}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=nsel0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=nsel1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=rst_n}
C {opin.sym} -400 -280 0 0 {name=p7 lab=fdiv}
C {pfet.sym} 0 0 0 0 {name=MP1A model=pmos_rvt nfin=2 l=20n}
T {2 fins: pull-up q2 of s1's complement, series with MP1B|MP1C} 50 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=1e1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=q2}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=MP1B model=pmos_rvt nfin=2 l=20n}
T {2 fins: in parallel with MP1C} 450 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=1e1}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=1e}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=nsel1}
C {lab_pin.sym} 420 0 0 0 {name=l15 lab=vdd}
C {pfet.sym} 800 0 0 0 {name=MP1C model=pmos_rvt nfin=2 l=20n}
T {2 fins: /6 term s1 (reset 010 leads to 001, not a lock-up)} 850 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l16 lab=1e1}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=1e}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=MP1D model=pmos_rvt nfin=2 l=20n}
T {2 fins: pull-up y3, series with MP1E} 1250 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=1e2}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=y3}
C {lab_pin.sym} 1220 0 0 0 {name=l23 lab=vdd}
C {pfet.sym} 0 200 0 0 {name=MP1E model=pmos_rvt nfin=2 l=20n}
T {2 fins: the !s3 term counts only for /5 and /6} 50 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=1e2}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=1e}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=nor01}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=MP1K model=pmos_rvt nfin=2 l=20n}
T {2 fins: clocked pull-up of stage 1, series with the logic} 450 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l28 lab=1e}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=1a}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 420 200 0 0 {name=l31 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=MN1A model=nmos_rvt nfin=2 l=20n}
T {2 fins: s1' = (!s2 + nsel1 s1)(!s3 + nor01), two-stack} 850 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l32 lab=1a}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=1m}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=q2}
C {lab_pin.sym} 820 200 0 0 {name=l35 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=MN1B model=nmos_rvt nfin=1 l=20n}
T {1 fin: nsel1 s1 term, three-stack, a needs half a cycle} 1250 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l36 lab=1a}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=1n}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=nsel1}
C {lab_pin.sym} 1220 200 0 0 {name=l39 lab=vss}
C {nfet.sym} 0 400 0 0 {name=MN1C model=nmos_rvt nfin=1 l=20n}
T {1 fin: series with MN1B} 50 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l40 lab=1n}
C {lab_pin.sym} 20 430 0 0 {name=l41 lab=1m}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=q1}
C {lab_pin.sym} 20 400 0 0 {name=l43 lab=vss}
C {nfet.sym} 400 400 0 0 {name=MN1D model=nmos_rvt nfin=2 l=20n}
T {2 fins: lower half of the two-stack} 450 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l44 lab=1m}
C {lab_pin.sym} 420 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=y3}
C {lab_pin.sym} 420 400 0 0 {name=l47 lab=vss}
C {nfet.sym} 800 400 0 0 {name=MN1E model=nmos_rvt nfin=2 l=20n}
T {2 fins: parallel with MN1D, /4 ignores s3} 850 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l48 lab=1m}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=nor01}
C {lab_pin.sym} 820 400 0 0 {name=l51 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=MP13 model=pmos_rvt nfin=1 l=20n}
T {1 fin: precharges b inside the d2 low half at the fastest ring} 1250 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l53 lab=1b}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=d2}
C {lab_pin.sym} 1220 400 0 0 {name=l55 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=MN13 model=nmos_rvt nfin=2 l=20n}
T {2 fins: clocked top of stage 2, its source sits at vss so b falls first} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l56 lab=1b}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=1s}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=d2}
C {lab_pin.sym} 20 600 0 0 {name=l59 lab=vss}
C {nfet.sym} 400 600 0 0 {name=MN12 model=nmos_rvt nfin=2 l=20n}
T {2 fins: foot of stage 2, discharges b well inside half a d2 cycle} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l60 lab=1s}
C {lab_pin.sym} 420 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l62 lab=1a}
C {lab_pin.sym} 420 600 0 0 {name=l63 lab=vss}
C {pfet.sym} 800 600 0 0 {name=MP14 model=pmos_rvt nfin=2 l=20n}
T {2 fins: raises y against the gates that it feeds} 850 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 820 630 0 0 {name=l65 lab=y1}
C {lab_pin.sym} 780 600 0 0 {name=l66 lab=1b}
C {lab_pin.sym} 820 600 0 0 {name=l67 lab=vdd}
C {nfet.sym} 1200 600 0 0 {name=MN15 model=nmos_rvt nfin=2 l=20n}
T {2 fins: top of the two-stack; its source precharges so y cannot dip at once} 1250 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l68 lab=y1}
C {lab_pin.sym} 1220 630 0 0 {name=l69 lab=1z}
C {lab_pin.sym} 1180 600 0 0 {name=l70 lab=1b}
C {lab_pin.sym} 1220 600 0 0 {name=l71 lab=vss}
C {nfet.sym} 0 800 0 0 {name=MN14 model=nmos_rvt nfin=2 l=20n}
T {2 fins: clocked foot of the stack pulling y low} 50 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l72 lab=1z}
C {lab_pin.sym} 20 830 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=d2}
C {lab_pin.sym} 20 800 0 0 {name=l75 lab=vss}
C {pfet.sym} 400 800 0 0 {name=MP1R model=pmos_rvt nfin=1 l=20n}
T {1 fin: holds y high in reset (d2 is low then: pll_div2 holds it)} 450 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l77 lab=y1}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=rst_n}
C {lab_pin.sym} 420 800 0 0 {name=l79 lab=vdd}
C {pfet.sym} 800 800 0 0 {name=MPQ1 model=pmos_rvt nfin=1 l=20n}
T {1 fin: skewed low so a dip on y1 at a d2 edge does not pass} 850 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 820 830 0 0 {name=l81 lab=q1}
C {lab_pin.sym} 780 800 0 0 {name=l82 lab=y1}
C {lab_pin.sym} 820 800 0 0 {name=l83 lab=vdd}
C {nfet.sym} 1200 800 0 0 {name=MNQ1 model=nmos_rvt nfin=2 l=20n}
T {2 fins: q1 = s1 into flop 1's /6 term} 1250 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 0 {name=l84 lab=q1}
C {lab_pin.sym} 1220 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l86 lab=y1}
C {lab_pin.sym} 1220 800 0 0 {name=l87 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=MP2A model=pmos_rvt nfin=2 l=20n}
T {2 fins: stage-1 pull-up, y2 = s2 (s2' = s1)} 50 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l89 lab=2e}
C {lab_pin.sym} -20 1000 0 0 {name=l90 lab=y1}
C {lab_pin.sym} 20 1000 0 0 {name=l91 lab=vdd}
C {pfet.sym} 400 1000 0 0 {name=MP2K model=pmos_rvt nfin=2 l=20n}
T {2 fins: clocked pull-up, series with MP2A} 450 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l92 lab=2e}
C {lab_pin.sym} 420 1030 0 0 {name=l93 lab=2a}
C {lab_pin.sym} 380 1000 0 0 {name=l94 lab=d2}
C {lab_pin.sym} 420 1000 0 0 {name=l95 lab=vdd}
C {nfet.sym} 800 1000 0 0 {name=MN2A model=nmos_rvt nfin=1 l=20n}
T {1 fin: stage-1 pull-down} 850 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l96 lab=2a}
C {lab_pin.sym} 820 1030 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l98 lab=y1}
C {lab_pin.sym} 820 1000 0 0 {name=l99 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=MP23 model=pmos_rvt nfin=1 l=20n}
T {1 fin: precharges b inside the d2 low half at the fastest ring} 1250 940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l101 lab=2b}
C {lab_pin.sym} 1180 1000 0 0 {name=l102 lab=d2}
C {lab_pin.sym} 1220 1000 0 0 {name=l103 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=MN23 model=nmos_rvt nfin=2 l=20n}
T {2 fins: clocked top of stage 2, its source sits at vss so b falls first} 50 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l104 lab=2b}
C {lab_pin.sym} 20 1230 0 0 {name=l105 lab=2s}
C {lab_pin.sym} -20 1200 0 0 {name=l106 lab=d2}
C {lab_pin.sym} 20 1200 0 0 {name=l107 lab=vss}
C {nfet.sym} 400 1200 0 0 {name=MN22 model=nmos_rvt nfin=2 l=20n}
T {2 fins: foot of stage 2, discharges b well inside half a d2 cycle} 450 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1170 0 0 {name=l108 lab=2s}
C {lab_pin.sym} 420 1230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l110 lab=2a}
C {lab_pin.sym} 420 1200 0 0 {name=l111 lab=vss}
C {pfet.sym} 800 1200 0 0 {name=MP24 model=pmos_rvt nfin=2 l=20n}
T {2 fins: raises y against the gates that it feeds} 850 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l113 lab=y2}
C {lab_pin.sym} 780 1200 0 0 {name=l114 lab=2b}
C {lab_pin.sym} 820 1200 0 0 {name=l115 lab=vdd}
C {nfet.sym} 1200 1200 0 0 {name=MN25 model=nmos_rvt nfin=2 l=20n}
T {2 fins: top of the two-stack; its source precharges so y cannot dip at once} 1250 1140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l116 lab=y2}
C {lab_pin.sym} 1220 1230 0 0 {name=l117 lab=2z}
C {lab_pin.sym} 1180 1200 0 0 {name=l118 lab=2b}
C {lab_pin.sym} 1220 1200 0 0 {name=l119 lab=vss}
C {nfet.sym} 0 1400 0 0 {name=MN24 model=nmos_rvt nfin=2 l=20n}
T {2 fins: clocked foot of the stack pulling y low} 50 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l120 lab=2z}
C {lab_pin.sym} 20 1430 0 0 {name=l121 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l122 lab=d2}
C {lab_pin.sym} 20 1400 0 0 {name=l123 lab=vss}
C {pfet.sym} 400 1400 0 0 {name=MP2R model=pmos_rvt nfin=1 l=20n}
T {1 fin: holds y high in reset (d2 is low then: pll_div2 holds it)} 450 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 420 1430 0 0 {name=l125 lab=y2}
C {lab_pin.sym} 380 1400 0 0 {name=l126 lab=rst_n}
C {lab_pin.sym} 420 1400 0 0 {name=l127 lab=vdd}
C {pfet.sym} 800 1400 0 0 {name=MPQ2 model=pmos_rvt nfin=1 l=20n}
T {1 fin: skewed low against a dip on y2; q2 = !s2 into flop 1} 850 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1370 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 820 1430 0 0 {name=l129 lab=q2}
C {lab_pin.sym} 780 1400 0 0 {name=l130 lab=y2}
C {lab_pin.sym} 820 1400 0 0 {name=l131 lab=vdd}
C {nfet.sym} 1200 1400 0 0 {name=MNQ2 model=nmos_rvt nfin=2 l=20n}
T {2 fins: sets the low switching point} 1250 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 0 {name=l132 lab=q2}
C {lab_pin.sym} 1220 1430 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l134 lab=y2}
C {lab_pin.sym} 1220 1400 0 0 {name=l135 lab=vss}
C {pfet.sym} 0 1600 0 0 {name=MP3A model=pmos_rvt nfin=2 l=20n}
T {2 fins: stage-1 pull-up, y3 = !s3 (s3' = s2)} 50 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l137 lab=3e}
C {lab_pin.sym} -20 1600 0 0 {name=l138 lab=y2}
C {lab_pin.sym} 20 1600 0 0 {name=l139 lab=vdd}
C {pfet.sym} 400 1600 0 0 {name=MP3K model=pmos_rvt nfin=2 l=20n}
T {2 fins: clocked pull-up, series with MP3A} 450 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1570 0 0 {name=l140 lab=3e}
C {lab_pin.sym} 420 1630 0 0 {name=l141 lab=3a}
C {lab_pin.sym} 380 1600 0 0 {name=l142 lab=d2}
C {lab_pin.sym} 420 1600 0 0 {name=l143 lab=vdd}
C {nfet.sym} 800 1600 0 0 {name=MN3A model=nmos_rvt nfin=1 l=20n}
T {1 fin: stage-1 pull-down} 850 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1570 0 0 {name=l144 lab=3a}
C {lab_pin.sym} 820 1630 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 780 1600 0 0 {name=l146 lab=y2}
C {lab_pin.sym} 820 1600 0 0 {name=l147 lab=vss}
C {pfet.sym} 1200 1600 0 0 {name=MP33 model=pmos_rvt nfin=1 l=20n}
T {1 fin: precharges b inside the d2 low half at the fastest ring} 1250 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1220 1630 0 0 {name=l149 lab=3b}
C {lab_pin.sym} 1180 1600 0 0 {name=l150 lab=d2}
C {lab_pin.sym} 1220 1600 0 0 {name=l151 lab=vdd}
C {nfet.sym} 0 1800 0 0 {name=MN33 model=nmos_rvt nfin=2 l=20n}
T {2 fins: clocked top of stage 2, its source sits at vss so b falls first} 50 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 0 {name=l152 lab=3b}
C {lab_pin.sym} 20 1830 0 0 {name=l153 lab=3s}
C {lab_pin.sym} -20 1800 0 0 {name=l154 lab=d2}
C {lab_pin.sym} 20 1800 0 0 {name=l155 lab=vss}
C {nfet.sym} 400 1800 0 0 {name=MN32 model=nmos_rvt nfin=2 l=20n}
T {2 fins: foot of stage 2, discharges b well inside half a d2 cycle} 450 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1770 0 0 {name=l156 lab=3s}
C {lab_pin.sym} 420 1830 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l158 lab=3a}
C {lab_pin.sym} 420 1800 0 0 {name=l159 lab=vss}
C {pfet.sym} 800 1800 0 0 {name=MP34 model=pmos_rvt nfin=2 l=20n}
T {2 fins: raises y against the gates that it feeds} 850 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1770 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 820 1830 0 0 {name=l161 lab=y3}
C {lab_pin.sym} 780 1800 0 0 {name=l162 lab=3b}
C {lab_pin.sym} 820 1800 0 0 {name=l163 lab=vdd}
C {nfet.sym} 1200 1800 0 0 {name=MN35 model=nmos_rvt nfin=2 l=20n}
T {2 fins: top of the two-stack; its source precharges so y cannot dip at once} 1250 1740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1770 0 0 {name=l164 lab=y3}
C {lab_pin.sym} 1220 1830 0 0 {name=l165 lab=3z}
C {lab_pin.sym} 1180 1800 0 0 {name=l166 lab=3b}
C {lab_pin.sym} 1220 1800 0 0 {name=l167 lab=vss}
C {nfet.sym} 0 2000 0 0 {name=MN34 model=nmos_rvt nfin=2 l=20n}
T {2 fins: clocked foot of the stack pulling y low} 50 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 0 {name=l168 lab=3z}
C {lab_pin.sym} 20 2030 0 0 {name=l169 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l170 lab=d2}
C {lab_pin.sym} 20 2000 0 0 {name=l171 lab=vss}
C {pfet.sym} 400 2000 0 0 {name=MP3R model=pmos_rvt nfin=1 l=20n}
T {1 fin: holds y high in reset (d2 is low then: pll_div2 holds it)} 450 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1970 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 420 2030 0 0 {name=l173 lab=y3}
C {lab_pin.sym} 380 2000 0 0 {name=l174 lab=rst_n}
C {lab_pin.sym} 420 2000 0 0 {name=l175 lab=vdd}
C {pfet.sym} 800 2000 0 0 {name=MPQ3 model=pmos_rvt nfin=1 l=20n}
T {1 fin: skewed low against a dip on y3; q3 = s3 into the output flop} 850 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1970 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 820 2030 0 0 {name=l177 lab=q3}
C {lab_pin.sym} 780 2000 0 0 {name=l178 lab=y3}
C {lab_pin.sym} 820 2000 0 0 {name=l179 lab=vdd}
C {nfet.sym} 1200 2000 0 0 {name=MNQ3 model=nmos_rvt nfin=2 l=20n}
T {2 fins: sets the low switching point} 1250 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1970 0 0 {name=l180 lab=q3}
C {lab_pin.sym} 1220 2030 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l182 lab=y3}
C {lab_pin.sym} 1220 2000 0 0 {name=l183 lab=vss}
C {pfet.sym} 0 2200 0 0 {name=MPOA model=pmos_rvt nfin=2 l=20n}
T {2 fins: pull-up !s1 branch of o's complement} 50 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2170 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l185 lab=oe}
C {lab_pin.sym} -20 2200 0 0 {name=l186 lab=y1}
C {lab_pin.sym} 20 2200 0 0 {name=l187 lab=vdd}
C {pfet.sym} 400 2200 0 0 {name=MPOB model=pmos_rvt nfin=2 l=20n}
T {2 fins: parallel with MPOA} 450 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2170 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 420 2230 0 0 {name=l189 lab=oe}
C {lab_pin.sym} 380 2200 0 0 {name=l190 lab=q3}
C {lab_pin.sym} 420 2200 0 0 {name=l191 lab=vdd}
C {pfet.sym} 800 2200 0 0 {name=MPOC model=pmos_rvt nfin=2 l=20n}
T {2 fins: series with MPOD, third parallel branch} 850 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2170 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 820 2230 0 0 {name=l193 lab=oe1}
C {lab_pin.sym} 780 2200 0 0 {name=l194 lab=y2}
C {lab_pin.sym} 820 2200 0 0 {name=l195 lab=vdd}
C {pfet.sym} 1200 2200 0 0 {name=MPOD model=pmos_rvt nfin=2 l=20n}
T {2 fins: o holds for one more d2 period at 001} 1250 2140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2170 0 0 {name=l196 lab=oe1}
C {lab_pin.sym} 1220 2230 0 0 {name=l197 lab=oe}
C {lab_pin.sym} 1180 2200 0 0 {name=l198 lab=fdiv}
C {lab_pin.sym} 1220 2200 0 0 {name=l199 lab=vdd}
C {pfet.sym} 0 2400 0 0 {name=MPOK model=pmos_rvt nfin=2 l=20n}
T {2 fins: clocked pull-up of stage 1, series with the logic} 50 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=l200 lab=oe}
C {lab_pin.sym} 20 2430 0 0 {name=l201 lab=oa}
C {lab_pin.sym} -20 2400 0 0 {name=l202 lab=d2}
C {lab_pin.sym} 20 2400 0 0 {name=l203 lab=vdd}
C {nfet.sym} 400 2400 0 0 {name=MNOA model=nmos_rvt nfin=2 l=20n}
T {2 fins: o' = !s1 s3 (s2 + o), three-stack} 450 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2370 0 0 {name=l204 lab=oa}
C {lab_pin.sym} 420 2430 0 0 {name=l205 lab=on1}
C {lab_pin.sym} 380 2400 0 0 {name=l206 lab=y1}
C {lab_pin.sym} 420 2400 0 0 {name=l207 lab=vss}
C {nfet.sym} 800 2400 0 0 {name=MNOB model=nmos_rvt nfin=2 l=20n}
T {2 fins: series, middle of the three-stack} 850 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2370 0 0 {name=l208 lab=on1}
C {lab_pin.sym} 820 2430 0 0 {name=l209 lab=on2}
C {lab_pin.sym} 780 2400 0 0 {name=l210 lab=q3}
C {lab_pin.sym} 820 2400 0 0 {name=l211 lab=vss}
C {nfet.sym} 1200 2400 0 0 {name=MNOC model=nmos_rvt nfin=2 l=20n}
T {2 fins: decode 011, the state before the counter's 001} 1250 2340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2370 0 0 {name=l212 lab=on2}
C {lab_pin.sym} 1220 2430 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l214 lab=y2}
C {lab_pin.sym} 1220 2400 0 0 {name=l215 lab=vss}
C {nfet.sym} 0 2600 0 0 {name=MNOD model=nmos_rvt nfin=1 l=20n}
T {1 fin: hold term, parallel with MNOC} 50 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2570 0 0 {name=l216 lab=on2}
C {lab_pin.sym} 20 2630 0 0 {name=l217 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l218 lab=fdiv}
C {lab_pin.sym} 20 2600 0 0 {name=l219 lab=vss}
C {pfet.sym} 400 2600 0 0 {name=MPo3 model=pmos_rvt nfin=1 l=20n}
T {1 fin: precharges b inside the d2 low half at the fastest ring} 450 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2570 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 420 2630 0 0 {name=l221 lab=ob}
C {lab_pin.sym} 380 2600 0 0 {name=l222 lab=d2}
C {lab_pin.sym} 420 2600 0 0 {name=l223 lab=vdd}
C {nfet.sym} 800 2600 0 0 {name=MNo3 model=nmos_rvt nfin=3 l=20n}
T {3 fins: clocked foot of stage 2 (MNo2 above it), so ob shares no charge at a d2 rise while oa is low (note 45)} 850 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2570 0 0 {name=l224 lab=os}
C {lab_pin.sym} 820 2630 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 780 2600 0 0 {name=l226 lab=d2}
C {lab_pin.sym} 820 2600 0 0 {name=l227 lab=vss}
C {nfet.sym} 1200 2600 0 0 {name=MNo2 model=nmos_rvt nfin=2 l=20n}
T {2 fins: top of stage 2, off while oa is low, so ob keeps its charge (note 45)} 1250 2540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2570 0 0 {name=l228 lab=ob}
C {lab_pin.sym} 1220 2630 0 0 {name=l229 lab=os}
C {lab_pin.sym} 1180 2600 0 0 {name=l230 lab=oa}
C {lab_pin.sym} 1220 2600 0 0 {name=l231 lab=vss}
C {pfet.sym} 0 2800 0 0 {name=MPo4 model=pmos_rvt nfin=3 l=20n}
T {3 fins: raises yo (fdiv falls) against MNo5 and the output inverter (note 44)} 50 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2770 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 20 2830 0 0 {name=l233 lab=yo}
C {lab_pin.sym} -20 2800 0 0 {name=l234 lab=ob}
C {lab_pin.sym} 20 2800 0 0 {name=l235 lab=vdd}
C {nfet.sym} 400 2800 0 0 {name=MNo5 model=nmos_rvt nfin=3 l=20n}
T {3 fins: pulls yo down from ob at a d2 rise (notes 44, 45)} 450 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2770 0 0 {name=l236 lab=yo}
C {lab_pin.sym} 420 2830 0 0 {name=l237 lab=oz}
C {lab_pin.sym} 380 2800 0 0 {name=l238 lab=ob}
C {lab_pin.sym} 420 2800 0 0 {name=l239 lab=vss}
C {nfet.sym} 800 2800 0 0 {name=MNo4 model=nmos_rvt nfin=1 l=20n}
T {1 fin: clocked foot pulling yo low; 1 fin bounds the dip of a held-high yo while ob falls (note 45)} 850 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2770 0 0 {name=l240 lab=oz}
C {lab_pin.sym} 820 2830 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 780 2800 0 0 {name=l242 lab=d2}
C {lab_pin.sym} 820 2800 0 0 {name=l243 lab=vss}
C {pfet.sym} 1200 2800 0 0 {name=MPoR model=pmos_rvt nfin=1 l=20n}
T {1 fin: holds y high in reset (d2 is low then: pll_div2 holds it)} 1250 2740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2770 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 1220 2830 0 0 {name=l245 lab=yo}
C {lab_pin.sym} 1180 2800 0 0 {name=l246 lab=rst_n}
C {lab_pin.sym} 1220 2800 0 0 {name=l247 lab=vdd}
C {pfet.sym} 0 3000 0 0 {name=MPD0 model=pmos_rvt nfin=1 l=20n}
T {1 fin: static NOR decode, nsel does not toggle} 50 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2970 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 20 3030 0 0 {name=l249 lab=dn}
C {lab_pin.sym} -20 3000 0 0 {name=l250 lab=nsel0}
C {lab_pin.sym} 20 3000 0 0 {name=l251 lab=vdd}
C {pfet.sym} 400 3000 0 0 {name=MPD1 model=pmos_rvt nfin=1 l=20n}
T {1 fin: series with MPD0} 450 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2970 0 0 {name=l252 lab=dn}
C {lab_pin.sym} 420 3030 0 0 {name=l253 lab=nor01}
C {lab_pin.sym} 380 3000 0 0 {name=l254 lab=nsel1}
C {lab_pin.sym} 420 3000 0 0 {name=l255 lab=vdd}
C {nfet.sym} 800 3000 0 0 {name=MND0 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static NOR decode} 850 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2970 0 0 {name=l256 lab=nor01}
C {lab_pin.sym} 820 3030 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 780 3000 0 0 {name=l258 lab=nsel0}
C {lab_pin.sym} 820 3000 0 0 {name=l259 lab=vss}
C {nfet.sym} 1200 3000 0 0 {name=MND1 model=nmos_rvt nfin=1 l=20n}
T {1 fin: static NOR decode} 1250 2940 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2970 0 0 {name=l260 lab=nor01}
C {lab_pin.sym} 1220 3030 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1180 3000 0 0 {name=l262 lab=nsel1}
C {lab_pin.sym} 1220 3000 0 0 {name=l263 lab=vss}
C {pfet.sym} 0 3200 0 0 {name=MPF model=pmos_rvt nfin=3 l=20n}
T {3 fins: fdiv edge into the detector input and 1 fF of wire} 50 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3170 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 20 3230 0 0 {name=l265 lab=fdiv}
C {lab_pin.sym} -20 3200 0 0 {name=l266 lab=yo}
C {lab_pin.sym} 20 3200 0 0 {name=l267 lab=vdd}
C {nfet.sym} 400 3200 0 0 {name=MNF model=nmos_rvt nfin=4 l=20n}
T {4 fins: skewed low so that a dip on yo at a d2 edge does not reach fdiv} 450 3140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 3170 0 0 {name=l268 lab=fdiv}
C {lab_pin.sym} 420 3230 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 380 3200 0 0 {name=l270 lab=yo}
C {lab_pin.sym} 420 3200 0 0 {name=l271 lab=vss}
C {capa.sym} 0 -700 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l272 lab=1a}
C {lab_pin.sym} 0 -670 0 0 {name=l273 lab=vss}
C {capa.sym} 400 -700 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 -730 0 0 {name=l274 lab=1b}
C {lab_pin.sym} 400 -670 0 0 {name=l275 lab=vss}
C {capa.sym} 800 -700 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 -730 0 0 {name=l276 lab=1s}
C {lab_pin.sym} 800 -670 0 0 {name=l277 lab=vss}
C {capa.sym} 1200 -700 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 -730 0 0 {name=l278 lab=1z}
C {lab_pin.sym} 1200 -670 0 0 {name=l279 lab=vss}
C {capa.sym} 1600 -700 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 -730 0 0 {name=l280 lab=1e}
C {lab_pin.sym} 1600 -670 0 0 {name=l281 lab=vss}
C {capa.sym} 2000 -700 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 -730 0 0 {name=l282 lab=1e1}
C {lab_pin.sym} 2000 -670 0 0 {name=l283 lab=vss}
C {capa.sym} 2400 -700 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2400 -730 0 0 {name=l284 lab=1e2}
C {lab_pin.sym} 2400 -670 0 0 {name=l285 lab=vss}
C {capa.sym} 2800 -700 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2800 -730 0 0 {name=l286 lab=1n}
C {lab_pin.sym} 2800 -670 0 0 {name=l287 lab=vss}
C {capa.sym} 3200 -700 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3200 -730 0 0 {name=l288 lab=1m}
C {lab_pin.sym} 3200 -670 0 0 {name=l289 lab=vss}
C {capa.sym} 3600 -700 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3600 -730 0 0 {name=l290 lab=2a}
C {lab_pin.sym} 3600 -670 0 0 {name=l291 lab=vss}
C {capa.sym} 4000 -700 0 0 {name=CW11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 -730 0 0 {name=l292 lab=2b}
C {lab_pin.sym} 4000 -670 0 0 {name=l293 lab=vss}
C {capa.sym} 4400 -700 0 0 {name=CW12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4400 -730 0 0 {name=l294 lab=2s}
C {lab_pin.sym} 4400 -670 0 0 {name=l295 lab=vss}
C {capa.sym} 4800 -700 0 0 {name=CW13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4800 -730 0 0 {name=l296 lab=2z}
C {lab_pin.sym} 4800 -670 0 0 {name=l297 lab=vss}
C {capa.sym} 5200 -700 0 0 {name=CW14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5200 -730 0 0 {name=l298 lab=2e}
C {lab_pin.sym} 5200 -670 0 0 {name=l299 lab=vss}
C {capa.sym} 5600 -700 0 0 {name=CW15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5600 -730 0 0 {name=l300 lab=3a}
C {lab_pin.sym} 5600 -670 0 0 {name=l301 lab=vss}
C {capa.sym} 6000 -700 0 0 {name=CW16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6000 -730 0 0 {name=l302 lab=3b}
C {lab_pin.sym} 6000 -670 0 0 {name=l303 lab=vss}
C {capa.sym} 6400 -700 0 0 {name=CW17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6400 -730 0 0 {name=l304 lab=3s}
C {lab_pin.sym} 6400 -670 0 0 {name=l305 lab=vss}
C {capa.sym} 6800 -700 0 0 {name=CW18 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6800 -730 0 0 {name=l306 lab=3z}
C {lab_pin.sym} 6800 -670 0 0 {name=l307 lab=vss}
C {capa.sym} 7200 -700 0 0 {name=CW19 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 7200 -730 0 0 {name=l308 lab=3e}
C {lab_pin.sym} 7200 -670 0 0 {name=l309 lab=vss}
C {capa.sym} 7600 -700 0 0 {name=CW20 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 7600 -730 0 0 {name=l310 lab=oa}
C {lab_pin.sym} 7600 -670 0 0 {name=l311 lab=vss}
C {capa.sym} 8000 -700 0 0 {name=CW21 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 8000 -730 0 0 {name=l312 lab=ob}
C {lab_pin.sym} 8000 -670 0 0 {name=l313 lab=vss}
C {capa.sym} 8400 -700 0 0 {name=CW22 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 8400 -730 0 0 {name=l314 lab=os}
C {lab_pin.sym} 8400 -670 0 0 {name=l315 lab=vss}
C {capa.sym} 8800 -700 0 0 {name=CW23 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 8800 -730 0 0 {name=l316 lab=oz}
C {lab_pin.sym} 8800 -670 0 0 {name=l317 lab=vss}
C {capa.sym} 9200 -700 0 0 {name=CW24 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 9200 -730 0 0 {name=l318 lab=oe}
C {lab_pin.sym} 9200 -670 0 0 {name=l319 lab=vss}
C {capa.sym} 9600 -700 0 0 {name=CW25 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 9600 -730 0 0 {name=l320 lab=oe1}
C {lab_pin.sym} 9600 -670 0 0 {name=l321 lab=vss}
C {capa.sym} 10000 -700 0 0 {name=CW26 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 10000 -730 0 0 {name=l322 lab=on1}
C {lab_pin.sym} 10000 -670 0 0 {name=l323 lab=vss}
C {capa.sym} 10400 -700 0 0 {name=CW27 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 10400 -730 0 0 {name=l324 lab=on2}
C {lab_pin.sym} 10400 -670 0 0 {name=l325 lab=vss}
C {capa.sym} 10800 -700 0 0 {name=CW28 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 10800 -730 0 0 {name=l326 lab=q1}
C {lab_pin.sym} 10800 -670 0 0 {name=l327 lab=vss}
C {capa.sym} 11200 -700 0 0 {name=CW29 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 11200 -730 0 0 {name=l328 lab=q2}
C {lab_pin.sym} 11200 -670 0 0 {name=l329 lab=vss}
C {capa.sym} 11600 -700 0 0 {name=CW30 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 11600 -730 0 0 {name=l330 lab=q3}
C {lab_pin.sym} 11600 -670 0 0 {name=l331 lab=vss}
C {capa.sym} 12000 -700 0 0 {name=CW31 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 12000 -730 0 0 {name=l332 lab=y1}
C {lab_pin.sym} 12000 -670 0 0 {name=l333 lab=vss}
C {capa.sym} 12400 -700 0 0 {name=CW32 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 12400 -730 0 0 {name=l334 lab=y2}
C {lab_pin.sym} 12400 -670 0 0 {name=l335 lab=vss}
C {capa.sym} 12800 -700 0 0 {name=CW33 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 12800 -730 0 0 {name=l336 lab=y3}
C {lab_pin.sym} 12800 -670 0 0 {name=l337 lab=vss}
C {capa.sym} 13200 -700 0 0 {name=CW34 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 13200 -730 0 0 {name=l338 lab=yo}
C {lab_pin.sym} 13200 -670 0 0 {name=l339 lab=vss}
C {capa.sym} 13600 -700 0 0 {name=CW35 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 13600 -730 0 0 {name=l340 lab=dn}
C {lab_pin.sym} 13600 -670 0 0 {name=l341 lab=vss}
C {capa.sym} 14000 -700 0 0 {name=CW36 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 14000 -730 0 0 {name=l342 lab=nor01}
C {lab_pin.sym} 14000 -670 0 0 {name=l343 lab=vss}
T {wire load 0.15 fF x wire on each local net} 0 -780 0 0 0.2 0.2 {}
