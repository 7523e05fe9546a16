v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vco}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=en}
C {opin.sym} -600 -320 0 0 {name=p5 lab=clkout}
C {pfet.sym} 0 0 0 0 {name=MPI model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vco}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vcob}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: with MNI the ring's load on vco as before (1 p fin, 2 n fins), so its frequency does not move} 50 -75 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=MNI model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vcob}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vco}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {2 fins: the ring's old n load on vco; vcob's rise is the slower edge, taken up by MNC1 and MPC2} 450 -75 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=MPC1 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vcob}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=clockn}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {3 fins: clockn drives 14 fins (both latches' clocks and MPC2, MNC2) from the 1-fin input stage} 850 -75 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=MNC1 model=nmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=clockn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vcob}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {3 fins: speeds clkout's rising path after vcob's slow rise (duty near 50 %)} 1250 -75 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=MPC2 model=pmos_rvt nfin=5 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=clockn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=clock}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {5 fins (not 4): clock opens the NAND; its faster rise lengthens clkout's high time (duty 47.7 % at tt with 4 here and 2 in MNC1)} 1650 -75 0 0 0.15 0.15 {}
C {nfet.sym} 2000 0 0 0 {name=MNC2 model=nmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=clock}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=clockn}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {3 fins: clock's fall ends the pulse; drives the NAND's 3 p fins and the latches' clocks} 2050 -75 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=MPE model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {1 fin: en inverted ahead of latch 1, so that latch 1 comes up disabled from discharged nodes with en low (store1 = 0 has no pull-up then)} 50 125 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=MNE model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {1 fin: the load on en stays 1 p fin and 1 n fin} 450 125 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=MPD1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=up1}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
T {1 fin: latch 1 data, clocked inverter open while clock is high} 850 125 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=MPK1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=up1}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=clockn}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=store1}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
T {1 fin: latch 1 clock (clockn low), C2MOS so that no race runs into latch 2} 1250 125 0 0 0.15 0.15 {}
C {nfet.sym} 1600 200 0 0 {name=MNK1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=store1}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=clock}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=down1}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=vss}
T {1 fin: latch 1 clock (clock high)} 1650 125 0 0 0.15 0.15 {}
C {nfet.sym} 2000 200 0 0 {name=MND1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2020 170 0 0 {name=l45 lab=down1}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 2020 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l48 lab=vss}
T {1 fin: latch 1 data} 2050 125 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=MPB1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=store1}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=back1}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {1 fin: latch 1 keeper inverter} 50 325 0 0 0.15 0.15 {}
C {nfet.sym} 400 400 0 0 {name=MNB1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 420 370 0 0 {name=l53 lab=back1}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=store1}
C {lab_pin.sym} 420 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l56 lab=vss}
T {1 fin: latch 1 keeper inverter} 450 325 0 0 0.15 0.15 {}
C {pfet.sym} 800 400 0 0 {name=MPF1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=back1}
C {lab_pin.sym} 820 430 0 0 {name=l59 lab=hup1}
C {lab_pin.sym} 820 400 0 0 {name=l60 lab=vdd}
T {1 fin: latch 1 feedback, on while clock is low} 850 325 0 0 0.15 0.15 {}
C {pfet.sym} 1200 400 0 0 {name=MPH1 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=hup1}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=clock}
C {lab_pin.sym} 1220 430 0 0 {name=l63 lab=store1}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vdd}
T {1 fin: latch 1 feedback clock} 1250 325 0 0 0.15 0.15 {}
C {nfet.sym} 1600 400 0 0 {name=MNH1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1620 370 0 0 {name=l65 lab=store1}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=clockn}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=hdown1}
C {lab_pin.sym} 1620 400 0 0 {name=l68 lab=vss}
T {1 fin: latch 1 feedback clock} 1650 325 0 0 0.15 0.15 {}
C {nfet.sym} 2000 400 0 0 {name=MNF1 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=hdown1}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=back1}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {1 fin: latch 1 feedback} 2050 325 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=MPD2 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=store1}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=up2}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {2 fins: latch 2 data, open while clock is low; settles store2 well within half a ring cycle} 50 525 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=MPK2 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 420 570 0 0 {name=l77 lab=up2}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=clock}
C {lab_pin.sym} 420 630 0 0 {name=l79 lab=store2}
C {lab_pin.sym} 420 600 0 0 {name=l80 lab=vdd}
T {2 fins: latch 2 clock (clock low): transparent while the ring is stopped (vco = 1)} 450 525 0 0 0.15 0.15 {}
C {nfet.sym} 800 600 0 0 {name=MNK2 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=store2}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=clockn}
C {lab_pin.sym} 820 630 0 0 {name=l83 lab=down2}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
T {2 fins: latch 2 clock (clockn high)} 850 525 0 0 0.15 0.15 {}
C {nfet.sym} 1200 600 0 0 {name=MND2 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1220 570 0 0 {name=l85 lab=down2}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=store1}
C {lab_pin.sym} 1220 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l88 lab=vss}
T {2 fins: latch 2 data} 1250 525 0 0 0.15 0.15 {}
C {pfet.sym} 1600 600 0 0 {name=MPB2 model=pmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1620 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=store2}
C {lab_pin.sym} 1620 630 0 0 {name=l91 lab=back2}
C {lab_pin.sym} 1620 600 0 0 {name=l92 lab=vdd}
T {2 fins: keeper inverter, back2 is the retimed enable and drives the NAND's 7 fins} 1650 525 0 0 0.15 0.15 {}
C {nfet.sym} 2000 600 0 0 {name=MNB2 model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 2020 570 0 0 {name=l93 lab=back2}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=store2}
C {lab_pin.sym} 2020 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l96 lab=vss}
T {2 fins: keeper inverter, back2 drives the NAND} 2050 525 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=MPF2 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=back2}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=hup2}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {1 fin: latch 2 feedback, on while clock is high (the pulse)} 50 725 0 0 0.15 0.15 {}
C {pfet.sym} 400 800 0 0 {name=MPH2 model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 420 770 0 0 {name=l101 lab=hup2}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=clockn}
C {lab_pin.sym} 420 830 0 0 {name=l103 lab=store2}
C {lab_pin.sym} 420 800 0 0 {name=l104 lab=vdd}
T {1 fin: latch 2 feedback clock} 450 725 0 0 0.15 0.15 {}
C {nfet.sym} 800 800 0 0 {name=MNH2 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 820 770 0 0 {name=l105 lab=store2}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=clock}
C {lab_pin.sym} 820 830 0 0 {name=l107 lab=hdown2}
C {lab_pin.sym} 820 800 0 0 {name=l108 lab=vss}
T {1 fin: latch 2 feedback clock} 850 725 0 0 0.15 0.15 {}
C {nfet.sym} 1200 800 0 0 {name=MNF2 model=nmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 1220 770 0 0 {name=l109 lab=hdown2}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=back2}
C {lab_pin.sym} 1220 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l112 lab=vss}
T {1 fin: latch 2 feedback} 1250 725 0 0 0.15 0.15 {}
C {pfet.sym} 1600 800 0 0 {name=MPG1 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 1620 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=clock}
C {lab_pin.sym} 1620 830 0 0 {name=l115 lab=gate}
C {lab_pin.sym} 1620 800 0 0 {name=l116 lab=vdd}
T {3 fins: gating NAND, clock's fall ends each pulse} 1650 725 0 0 0.15 0.15 {}
C {pfet.sym} 2000 800 0 0 {name=MPG2 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 2020 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=back2}
C {lab_pin.sym} 2020 830 0 0 {name=l119 lab=gate}
C {lab_pin.sym} 2020 800 0 0 {name=l120 lab=vdd}
T {3 fins: gating NAND, retimed enable} 2050 725 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=MNG1 model=nmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=gate}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=clock}
C {lab_pin.sym} 20 1030 0 0 {name=l123 lab=stack}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vss}
T {4 fins: series pair, clock on top (it arrives last), fall near the 3-fin rise} 50 925 0 0 0.15 0.15 {}
C {nfet.sym} 400 1000 0 0 {name=MNG2 model=nmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 420 970 0 0 {name=l125 lab=stack}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=back2}
C {lab_pin.sym} 420 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l128 lab=vss}
T {4 fins: series pair with the retimed enable} 450 925 0 0 0.15 0.15 {}
C {pfet.sym} 800 1000 0 0 {name=MP3 model=pmos_rvt nfin=5 l=20n}
C {lab_pin.sym} 820 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=gate}
C {lab_pin.sym} 820 1030 0 0 {name=l131 lab=drive1}
C {lab_pin.sym} 820 1000 0 0 {name=l132 lab=vdd}
T {5 fins: taper about 2.5 from the NAND} 850 925 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1000 0 0 {name=MN3 model=nmos_rvt nfin=4 l=20n}
C {lab_pin.sym} 1220 970 0 0 {name=l133 lab=drive1}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=gate}
C {lab_pin.sym} 1220 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=vss}
T {4 fins: taper about 2.5 from the NAND} 1250 925 0 0 0.15 0.15 {}
C {pfet.sym} 1600 1000 0 0 {name=MP4 model=pmos_rvt nfin=12 l=20n}
C {lab_pin.sym} 1620 970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=drive1}
C {lab_pin.sym} 1620 1030 0 0 {name=l139 lab=drive2}
C {lab_pin.sym} 1620 1000 0 0 {name=l140 lab=vdd}
T {12 fins: taper about 2.5} 1650 925 0 0 0.15 0.15 {}
C {nfet.sym} 2000 1000 0 0 {name=MN4 model=nmos_rvt nfin=12 l=20n}
C {lab_pin.sym} 2020 970 0 0 {name=l141 lab=drive2}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=drive1}
C {lab_pin.sym} 2020 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l144 lab=vss}
T {12 fins (not 11): clkout rises earlier, duty 49.3-50.9 % at the five corners (bench obuf)} 2050 925 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=MP5 model=pmos_rvt nfin=32 l=20n}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=drive2}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=clkout}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vdd}
T {32 fins: 20-80 rise 20.4 ps into 21 fF at ss 125 C (bench obuf)} 50 1125 0 0 0.15 0.15 {}
C {nfet.sym} 400 1200 0 0 {name=MN5 model=nmos_rvt nfin=27 l=20n}
C {lab_pin.sym} 420 1170 0 0 {name=l149 lab=clkout}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=drive2}
C {lab_pin.sym} 420 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l152 lab=vss}
T {27 fins: 20-80 fall 18.2 ps into 21 fF at ss 125 C (bench obuf)} 450 1125 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l153 lab=vcob}
C {lab_pin.sym} 0 1630 0 0 {name=l154 lab=vss}
T {wire load, local net vcob} 20 1595 0 0 0.15 0.15 {}
C {capa.sym} 400 1600 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l155 lab=clockn}
C {lab_pin.sym} 400 1630 0 0 {name=l156 lab=vss}
T {wire load, local net clockn} 420 1595 0 0 0.15 0.15 {}
C {capa.sym} 800 1600 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l157 lab=clock}
C {lab_pin.sym} 800 1630 0 0 {name=l158 lab=vss}
T {wire load, local net clock} 820 1595 0 0 0.15 0.15 {}
C {capa.sym} 1200 1600 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l159 lab=enb}
C {lab_pin.sym} 1200 1630 0 0 {name=l160 lab=vss}
T {wire load, local net enb} 1220 1595 0 0 0.15 0.15 {}
C {capa.sym} 1600 1600 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l161 lab=up1}
C {lab_pin.sym} 1600 1630 0 0 {name=l162 lab=vss}
T {wire load, local net up1} 1620 1595 0 0 0.15 0.15 {}
C {capa.sym} 2000 1600 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l163 lab=down1}
C {lab_pin.sym} 2000 1630 0 0 {name=l164 lab=vss}
T {wire load, local net down1} 2020 1595 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l165 lab=store1}
C {lab_pin.sym} 0 1830 0 0 {name=l166 lab=vss}
T {wire load, local net store1} 20 1795 0 0 0.15 0.15 {}
C {capa.sym} 400 1800 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l167 lab=back1}
C {lab_pin.sym} 400 1830 0 0 {name=l168 lab=vss}
T {wire load, local net back1} 420 1795 0 0 0.15 0.15 {}
C {capa.sym} 800 1800 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l169 lab=hup1}
C {lab_pin.sym} 800 1830 0 0 {name=l170 lab=vss}
T {wire load, local net hup1} 820 1795 0 0 0.15 0.15 {}
C {capa.sym} 1200 1800 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l171 lab=hdown1}
C {lab_pin.sym} 1200 1830 0 0 {name=l172 lab=vss}
T {wire load, local net hdown1} 1220 1795 0 0 0.15 0.15 {}
C {capa.sym} 1600 1800 0 0 {name=CW11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l173 lab=up2}
C {lab_pin.sym} 1600 1830 0 0 {name=l174 lab=vss}
T {wire load, local net up2} 1620 1795 0 0 0.15 0.15 {}
C {capa.sym} 2000 1800 0 0 {name=CW12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l175 lab=down2}
C {lab_pin.sym} 2000 1830 0 0 {name=l176 lab=vss}
T {wire load, local net down2} 2020 1795 0 0 0.15 0.15 {}
C {capa.sym} 0 2000 0 0 {name=CW13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l177 lab=store2}
C {lab_pin.sym} 0 2030 0 0 {name=l178 lab=vss}
T {wire load, local net store2} 20 1995 0 0 0.15 0.15 {}
C {capa.sym} 400 2000 0 0 {name=CW14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1970 0 0 {name=l179 lab=back2}
C {lab_pin.sym} 400 2030 0 0 {name=l180 lab=vss}
T {wire load, local net back2} 420 1995 0 0 0.15 0.15 {}
C {capa.sym} 800 2000 0 0 {name=CW15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 1970 0 0 {name=l181 lab=hup2}
C {lab_pin.sym} 800 2030 0 0 {name=l182 lab=vss}
T {wire load, local net hup2} 820 1995 0 0 0.15 0.15 {}
C {capa.sym} 1200 2000 0 0 {name=CW16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l183 lab=hdown2}
C {lab_pin.sym} 1200 2030 0 0 {name=l184 lab=vss}
T {wire load, local net hdown2} 1220 1995 0 0 0.15 0.15 {}
C {capa.sym} 1600 2000 0 0 {name=CW17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l185 lab=gate}
C {lab_pin.sym} 1600 2030 0 0 {name=l186 lab=vss}
T {wire load, local net gate} 1620 1995 0 0 0.15 0.15 {}
C {capa.sym} 2000 2000 0 0 {name=CW18 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l187 lab=stack}
C {lab_pin.sym} 2000 2030 0 0 {name=l188 lab=vss}
T {wire load, local net stack} 2020 1995 0 0 0.15 0.15 {}
C {capa.sym} 0 2200 0 0 {name=CW19 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l189 lab=drive1}
C {lab_pin.sym} 0 2230 0 0 {name=l190 lab=vss}
T {wire load, local net drive1} 20 2195 0 0 0.15 0.15 {}
C {capa.sym} 400 2200 0 0 {name=CW20 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 2170 0 0 {name=l191 lab=drive2}
C {lab_pin.sym} 400 2230 0 0 {name=l192 lab=vss}
T {wire load, local net drive2} 420 2195 0 0 0.15 0.15 {}
