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
C {pfet.sym} 0 0 0 0 {name=MP1A model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vco}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: light load on the ring output, about 0.2 fF} 50 -75 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=MP1B model=pmos_rvt nfin=1 l=20n}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {1 fin: en = 0 holds n1 high, so the chain and clkout stay static} 450 -75 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=MN1A model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vco}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {2 fins: series pair, fall matches the 1-fin rise} 850 -75 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=MN1B model=nmos_rvt nfin=2 l=20n}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=m1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {2 fins: series pair with the enable} 1250 -75 0 0 0.15 0.15 {}
C {pfet.sym} 1600 0 0 0 {name=MP2 model=pmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {3 fins: taper 3 from the gating NAND} 1650 -75 0 0 0.15 0.15 {}
C {nfet.sym} 2000 0 0 0 {name=MN2 model=nmos_rvt nfin=3 l=20n}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {3 fins: taper 3 from the gating NAND} 2050 -75 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=MP3 model=pmos_rvt nfin=10 l=20n}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {10 fins: taper 3; one fin more than n keeps the duty near 50 %} 50 125 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=MN3 model=nmos_rvt nfin=9 l=20n}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=n2}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {9 fins: taper 3} 450 125 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=MP4 model=pmos_rvt nfin=32 l=20n}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=n3}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=clkout}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
T {32 fins: 20-80 rise 20 ps into 21 fF at ss 125 C} 850 125 0 0 0.15 0.15 {}
C {nfet.sym} 1200 200 0 0 {name=MN4 model=nmos_rvt nfin=27 l=20n}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=clkout}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=n3}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {27 fins: 20-80 fall 18 ps into 21 fF at ss 125 C, duty 51-52 %} 1250 125 0 0 0.15 0.15 {}
C {capa.sym} 1600 200 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 1600 230 0 0 {name=l42 lab=vss}
T {wire load, local net n1} 1620 195 0 0 0.15 0.15 {}
C {capa.sym} 2000 200 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 2000 230 0 0 {name=l44 lab=vss}
T {wire load, local net n2} 2020 195 0 0 0.15 0.15 {}
C {capa.sym} 0 400 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l45 lab=n3}
C {lab_pin.sym} 0 430 0 0 {name=l46 lab=vss}
T {wire load, local net n3} 20 395 0 0 0.15 0.15 {}
C {capa.sym} 400 400 0 0 {name=CWM value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 370 0 0 {name=l47 lab=m1}
C {lab_pin.sym} 400 430 0 0 {name=l48 lab=vss}
T {wire load, local net m1} 420 395 0 0 0.15 0.15 {}
