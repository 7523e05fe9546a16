v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vlo}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vmid}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vhi}
C {res.sym} 0 0 0 0 {name=RL1 value="\{9.6k*rfac\}" m=1}
T {ladder 0.4 vdd: 4 units of 2.4k; 6 k source at vlo and vmid settles 12 pF plus 7 k in 0.8 us at 5 RC} 30 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vlo}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {res.sym} 400 0 0 0 {name=RL2 value="\{2.4k*rfac\}" m=1}
T {ladder unit, 0.1 vdd} 430 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vmid}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vlo}
C {res.sym} 800 0 0 0 {name=RL3 value="\{2.4k*rfac\}" m=1}
T {ladder unit, 0.1 vdd} 830 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=vhi}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=vmid}
C {res.sym} 1200 0 0 0 {name=RL4 value="\{9.6k*rfac\}" m=1}
T {ladder 0.4 vdd; 29 uA through 24 k, 20 uW, always on, levels hold in standby} 1230 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=vhi}
C {res.sym} 1600 0 0 0 {name=RREF value="\{84k*rfac\}" m=1}
T {sets I = 0.6 vdd / R = 5 uA; same kind as the filter R, so I_cp x R is free of the R spread} 1630 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=vss}
C {nfet.sym} 2000 0 0 0 {name=MA model=nmos_slvt nfin=2 l=40n}
T {2 fins slvt: pair input at 0.42 V leaves the tail 0.15 V} 2050 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l11 lab=a}
C {lab_pin.sym} 1980 0 0 0 {name=l12 lab=x}
C {lab_pin.sym} 2020 30 0 0 {name=l13 lab=t}
C {lab_pin.sym} 2020 0 0 0 {name=l14 lab=vss}
C {nfet.sym} 0 200 0 0 {name=MB model=nmos_slvt nfin=2 l=40n}
T {2 fins slvt: matches MA; reference input at vhi = 0.6 vdd} 50 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=o}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=vhi}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=t}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vss}
C {pfet.sym} 400 200 0 0 {name=MLA model=pmos_rvt nfin=1 l=40n}
T {1 fin, 2x min L: pair load diode} 450 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=a}
C {lab_pin.sym} 380 200 0 0 {name=l20 lab=a}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l22 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=MLB model=pmos_rvt nfin=1 l=40n}
T {1 fin: mirror load, drives o} 850 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=o}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=a}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=vdd}
C {nfet.sym} 1200 200 0 0 {name=MT model=nmos_rvt nfin=2 l=40n}
T {2 fins: tail, 2x the bias diode, about 10 uA} 1250 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l27 lab=t}
C {lab_pin.sym} 1180 200 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1220 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l30 lab=vss}
C {pfet.sym} 1600 200 0 0 {name=MPP model=pmos_rvt nfin=2 l=80n}
T {2 fins, 4x min L: pass device, 5 uA into RREF, fed back to MA} 1650 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 230 0 0 {name=l31 lab=x}
C {lab_pin.sym} 1580 200 0 0 {name=l32 lab=o}
C {lab_pin.sym} 1620 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1620 200 0 0 {name=l34 lab=vdd}
C {pfet.sym} 2000 200 0 0 {name=MPO model=pmos_rvt nfin=2 l=80n}
T {2 fins, 4x min L: copies the 5 uA into ibias, same size as the pass device} 2050 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 230 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 1980 200 0 0 {name=l36 lab=o}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l38 lab=vdd}
C {pfet.sym} 0 400 0 0 {name=MPB model=pmos_rvt nfin=2 l=80n}
T {2 fins, 4x min L: 5 uA into the tail's bias diode} 50 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=o}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l42 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=MNB model=nmos_rvt nfin=1 l=40n}
T {1 fin: bias diode of the tail} 450 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 420 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l46 lab=vss}
C {capa.sym} 800 400 0 0 {name=CC value="\{20f*cfac\}" m=1}
T {compensation on o, the dominant pole of the loop} 830 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l48 lab=o}
C {pfet.sym} 1200 400 0 0 {name=MEN model=pmos_rvt nfin=1 l=40n}
T {1 fin: en = 0 holds o at vdd, all currents off} 1250 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 430 0 0 {name=l49 lab=o}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1220 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l52 lab=vdd}
C {nfet.sym} 1600 400 0 0 {name=MEB model=nmos_rvt nfin=1 l=40n}
T {1 fin: en = 0 empties the tail's gate} 1650 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 1580 400 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1620 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l56 lab=vss}
C {pfet.sym} 2000 400 0 0 {name=MIP model=pmos_rvt nfin=1 l=40n}
T {1 fin: en inverter} 2050 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 430 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 1980 400 0 0 {name=l58 lab=en}
C {lab_pin.sym} 2020 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l60 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=MIN model=nmos_rvt nfin=1 l=40n}
T {1 fin: en inverter} 50 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=enb}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
C {pfet.sym} 400 600 0 0 {name=MSP model=pmos_rvt nfin=1 l=160n}
T {1 fin, 8x min L: weak pull-up of the start-up sense, fed from en so it is off in disable} 450 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=s}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=x}
C {lab_pin.sym} 420 570 0 0 {name=l67 lab=en}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=MSN model=nmos_slvt nfin=2 l=20n}
T {2 fins slvt: s falls once x passes about 0.15 V, ends the start-up} 850 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l69 lab=s}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=x}
C {lab_pin.sym} 820 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l72 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=MST model=nmos_rvt nfin=1 l=40n}
T {1 fin: start-up kick, pulls o down while x sits near 0} 1250 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=o}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=s}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
C {capa.sym} 1600 600 0 0 {name=CW0 value="\{0.15f*wire\}" m=1}
T {wire load, local net x} 1630 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 570 0 0 {name=l77 lab=x}
C {lab_pin.sym} 1600 630 0 0 {name=l78 lab=vss}
C {capa.sym} 2000 600 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
T {wire load, local net a} 2030 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 570 0 0 {name=l79 lab=a}
C {lab_pin.sym} 2000 630 0 0 {name=l80 lab=vss}
C {capa.sym} 0 800 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
T {wire load, local net t} 30 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=t}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=vss}
C {capa.sym} 400 800 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
T {wire load, local net o} 430 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 770 0 0 {name=l83 lab=o}
C {lab_pin.sym} 400 830 0 0 {name=l84 lab=vss}
C {capa.sym} 800 800 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
T {wire load, local net vbn} 830 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 770 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 800 830 0 0 {name=l86 lab=vss}
C {capa.sym} 1200 800 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
T {wire load, local net s} 1230 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 770 0 0 {name=l87 lab=s}
C {lab_pin.sym} 1200 830 0 0 {name=l88 lab=vss}
C {capa.sym} 1600 800 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
T {wire load, local net enb} 1630 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 770 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 1600 830 0 0 {name=l90 lab=vss}
T {pll_bias: an OTA forces vhi = 0.6 vdd across RREF; the pass current is copied into ibias and the tail; a start-up kick while x is low} -400 -600 0 0 0.2 0.2 {}
T {vlo, vmid, vhi from a resistor ladder, always on} -400 -575 0 0 0.2 0.2 {}
