v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vco}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=rst_n}
C {opin.sym} -400 -320 0 0 {name=p5 lab=d2}
C {pfet.sym} 0 0 0 0 {name=MPCK model=pmos_rvt nfin=4 l=20n}
T {4 fins: inverts vco, so the flop counts the ring's falling edges (it stops high)} 50 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=ck}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=vco}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=MNCK model=nmos_rvt nfin=3 l=20n}
T {3 fins: drives the clocked gates (9 fins) with edges as sharp as the ring's} 450 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=vco}
C {lab_pin.sym} 420 0 0 0 {name=l13 lab=vss}
C {pfet.sym} 800 0 0 0 {name=MP1 model=pmos_rvt nfin=2 l=20n}
T {2 fins: stage-1 pull-up from y, D = y toggles} 850 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=ee}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=y}
C {lab_pin.sym} 820 0 0 0 {name=l17 lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=MP2 model=pmos_rvt nfin=2 l=20n}
T {2 fins: clocked stage-1 pull-up, series with MP1} 1250 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=ee}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 1220 0 0 0 {name=l21 lab=vdd}
C {nfet.sym} 0 200 0 0 {name=MN1 model=nmos_rvt nfin=1 l=20n}
T {1 fin: stage-1 pull-down, a need only fall in half a cycle} 50 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l22 lab=a}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=y}
C {lab_pin.sym} 20 200 0 0 {name=l25 lab=vss}
C {pfet.sym} 400 200 0 0 {name=MP3 model=pmos_rvt nfin=2 l=20n}
T {2 fins: precharges b within the clock's low half at 1.5 x the fastest ring} 450 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 170 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 420 200 0 0 {name=l29 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=MN3 model=nmos_rvt nfin=3 l=20n}
T {3 fins: clocked foot of stage 2 (MN2 above it), so b shares no charge with s at a clock rise while a is low (note 67)} 850 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 170 0 0 {name=l30 lab=s}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 820 200 0 0 {name=l33 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=MN2 model=nmos_rvt nfin=3 l=20n}
T {3 fins: top of stage 2, off while a is low so b stays at vdd and y falls from a full gate; discharges b within the clock's high half at 1.5 x} 1250 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 0 {name=l34 lab=b}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=s}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=a}
C {lab_pin.sym} 1220 200 0 0 {name=l37 lab=vss}
C {pfet.sym} 0 400 0 0 {name=MP4 model=pmos_rvt nfin=3 l=20n}
T {3 fins: raises y against the buffer's first gate and stage 1} 50 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=y}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=b}
C {lab_pin.sym} 20 400 0 0 {name=l41 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=MN5 model=nmos_rvt nfin=3 l=20n}
T {3 fins: top of the three-stack; y settles inside the clock's high half at 1.5 x} 450 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l42 lab=y}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=z}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=b}
C {lab_pin.sym} 420 400 0 0 {name=l45 lab=vss}
C {nfet.sym} 800 400 0 0 {name=MN4 model=nmos_rvt nfin=3 l=20n}
T {3 fins: clocked middle of the three-stack pulling y low} 850 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l46 lab=z}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=w}
C {lab_pin.sym} 780 400 0 0 {name=l48 lab=ck}
C {lab_pin.sym} 820 400 0 0 {name=l49 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=MNR model=nmos_rvt nfin=3 l=20n}
T {3 fins: reset foot of the stack, on in normal run} 1250 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l50 lab=w}
C {lab_pin.sym} 1220 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l52 lab=rst_n}
C {lab_pin.sym} 1220 400 0 0 {name=l53 lab=vss}
C {pfet.sym} 0 600 0 0 {name=MPR model=pmos_rvt nfin=1 l=20n}
T {1 fin: holds y high (d2 low) in reset, the stack is open then} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=y}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=rst_n}
C {lab_pin.sym} 20 600 0 0 {name=l57 lab=vdd}
C {pfet.sym} 400 600 0 0 {name=MPB1 model=pmos_rvt nfin=2 l=20n}
T {2 fins: first buffer stage, keeps y's load small} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=yb}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=y}
C {lab_pin.sym} 420 600 0 0 {name=l61 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=MNB1 model=nmos_rvt nfin=2 l=20n}
T {2 fins: as the pull-up} 850 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=l62 lab=yb}
C {lab_pin.sym} 820 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l64 lab=y}
C {lab_pin.sym} 820 600 0 0 {name=l65 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=MPB2 model=pmos_rvt nfin=4 l=20n}
T {4 fins: taper of 2 to the output stage} 1250 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=ybb}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=yb}
C {lab_pin.sym} 1220 600 0 0 {name=l69 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=MNB2 model=nmos_rvt nfin=3 l=20n}
T {3 fins: as the pull-up} 50 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l70 lab=ybb}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=yb}
C {lab_pin.sym} 20 800 0 0 {name=l73 lab=vss}
C {pfet.sym} 400 800 0 0 {name=MPO model=pmos_rvt nfin=8 l=20n}
T {8 fins: d2 edge ~10 ps into the divider's clock load and 1 fF of wire} 450 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 770 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=d2}
C {lab_pin.sym} 380 800 0 0 {name=l76 lab=ybb}
C {lab_pin.sym} 420 800 0 0 {name=l77 lab=vdd}
C {nfet.sym} 800 800 0 0 {name=MNO model=nmos_rvt nfin=6 l=20n}
T {6 fins: matches the pull-up's edge into the same load} 850 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 770 0 0 {name=l78 lab=d2}
C {lab_pin.sym} 820 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l80 lab=ybb}
C {lab_pin.sym} 820 800 0 0 {name=l81 lab=vss}
C {capa.sym} 0 -700 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l82 lab=a}
C {lab_pin.sym} 0 -670 0 0 {name=l83 lab=vss}
C {capa.sym} 400 -700 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 -730 0 0 {name=l84 lab=b}
C {lab_pin.sym} 400 -670 0 0 {name=l85 lab=vss}
C {capa.sym} 800 -700 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 -730 0 0 {name=l86 lab=s}
C {lab_pin.sym} 800 -670 0 0 {name=l87 lab=vss}
C {capa.sym} 1200 -700 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 -730 0 0 {name=l88 lab=z}
C {lab_pin.sym} 1200 -670 0 0 {name=l89 lab=vss}
C {capa.sym} 1600 -700 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 -730 0 0 {name=l90 lab=w}
C {lab_pin.sym} 1600 -670 0 0 {name=l91 lab=vss}
C {capa.sym} 2000 -700 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 -730 0 0 {name=l92 lab=ee}
C {lab_pin.sym} 2000 -670 0 0 {name=l93 lab=vss}
C {capa.sym} 2400 -700 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2400 -730 0 0 {name=l94 lab=y}
C {lab_pin.sym} 2400 -670 0 0 {name=l95 lab=vss}
C {capa.sym} 2800 -700 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2800 -730 0 0 {name=l96 lab=yb}
C {lab_pin.sym} 2800 -670 0 0 {name=l97 lab=vss}
C {capa.sym} 3200 -700 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3200 -730 0 0 {name=l98 lab=ybb}
C {lab_pin.sym} 3200 -670 0 0 {name=l99 lab=vss}
C {capa.sym} 3600 -700 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3600 -730 0 0 {name=l100 lab=ck}
C {lab_pin.sym} 3600 -670 0 0 {name=l101 lab=vss}
T {wire load 0.15 fF x wire on each local net} 0 -780 0 0 0.2 0.2 {}
