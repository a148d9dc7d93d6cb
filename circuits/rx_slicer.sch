v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -700 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -670 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -200 -640 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 -610 0 0 {name=p4 lab=q}
C {devices/opin.sym} -200 -580 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -200 -550 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -520 0 0 {name=p7 lab=vss}
T {CLOCK INVERTER} -60 -360 0 0 0.4 0.4 {}
T {STRONGARM} 400 -760 0 0 0.4 0.4 {}
T {OUTPUT BUFFERS} 1300 -560 0 0 0.4 0.4 {}
T {SR LATCH} 1750 -760 0 0 0.4 0.4 {}
C {finfet/pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt nfin=10}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l2 lab=clkb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l4 lab=clk}
T {nfin=10: switching point near vdd/2} -60 -275 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 0 0 0 0 {name=N2 model=nmos_lvt nfin=6}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=clk}
T {nfin=6: clkb falls in about 5 ps at ss} -60 -75 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 675 -600 0 0 {name=N3 model=pmos_slvt nfin=28}
C {devices/lab_pin.sym} 695 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 695 -570 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 695 -600 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 655 -600 0 0 {name=l12 lab=clkb}
T {slvt, nfin=28: no narrower than the pair} 615 -675 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 450 -400 0 0 {name=N4 model=pmos_rvt nfin=28}
C {devices/lab_pin.sym} 470 -430 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 470 -370 0 1 {name=l14 lab=din}
C {devices/lab_pin.sym} 470 -400 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l16 lab=in}
T {rvt, nfin=28: 4.7 mV per device of the 12 mV offset sigma at ss} 390 -475 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 900 -400 0 0 {name=N5 model=pmos_rvt nfin=28}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l18 lab=dref}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l20 lab=ref}
T {as N4} 840 -475 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 450 -200 0 0 {name=N6 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l21 lab=din}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l22 lab=outn}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l24 lab=outp}
T {slvt, nfin=20: low Vt holds its offset share to 5 mV} 390 -275 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 900 -200 0 0 {name=N7 model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l25 lab=dref}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l28 lab=outn}
T {as N6} 840 -275 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 450 0 0 0 {name=N8 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 470 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 470 0 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 430 0 0 0 {name=l32 lab=outp}
T {rvt, nfin=8: offset share near 5 mV at ss at any width} 390 -75 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 900 0 0 0 {name=N9 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l36 lab=outn}
T {as N8} 840 -75 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 450 200 0 0 {name=N10 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 470 170 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 470 230 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 470 200 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 430 200 0 0 {name=l40 lab=clkb}
T {nfin=2: output at ground within the low phase} 390 125 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 900 200 0 0 {name=N11 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 170 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 920 230 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 880 200 0 0 {name=l44 lab=clkb}
T {as N10} 840 125 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 450 400 0 0 {name=N12 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 470 370 0 1 {name=l45 lab=din}
C {devices/lab_pin.sym} 470 430 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 470 400 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 430 400 0 0 {name=l48 lab=clkb}
T {nfin=2: no memory of the last decision} 390 325 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 900 400 0 0 {name=N13 model=nmos_lvt nfin=2}
C {devices/lab_pin.sym} 920 370 0 1 {name=l49 lab=dref}
C {devices/lab_pin.sym} 920 430 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 880 400 0 0 {name=l52 lab=clkb}
T {as N12} 840 325 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1350 -400 0 0 {name=N14 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1370 -430 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1370 -370 0 1 {name=l54 lab=setb}
C {devices/lab_pin.sym} 1370 -400 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1330 -400 0 0 {name=l56 lab=outp}
T {nfin=4: setb stays high through the common rise at 5 mV} 1290 -475 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1350 -200 0 0 {name=N15 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l57 lab=setb}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l60 lab=outp}
T {nfin=3: keeps the latch state off outp} 1290 -275 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1350 100 0 0 {name=N16 model=pmos_lvt nfin=4}
C {devices/lab_pin.sym} 1370 70 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1370 130 0 1 {name=l62 lab=resetb}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l64 lab=outn}
T {as N14} 1290 25 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1350 300 0 0 {name=N17 model=nmos_lvt nfin=3}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l65 lab=resetb}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l68 lab=outn}
T {as N15} 1290 225 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1800 -600 0 0 {name=N18 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l70 lab=q}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l72 lab=setb}
T {nfin=6: q rises in 10 ps into 1 fF at ss} 1740 -675 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2250 -600 0 0 {name=N19 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 2270 -630 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2270 -570 0 1 {name=l74 lab=q}
C {devices/lab_pin.sym} 2270 -600 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2230 -600 0 0 {name=l76 lab=qb}
T {as N18} 2190 -675 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1800 -400 0 0 {name=N20 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l77 lab=q}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l78 lab=qmid}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l80 lab=qb}
T {nfin=8 stacked: qb follows q within 10 ps at ss} 1740 -475 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1800 -200 0 0 {name=N21 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l81 lab=qmid}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l84 lab=setb}
T {as N20} 1740 -275 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1800 50 0 0 {name=N22 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l86 lab=qb}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1780 50 0 0 {name=l88 lab=resetb}
T {as N18} 1740 -25 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2250 50 0 0 {name=N23 model=pmos_lvt nfin=6}
C {devices/lab_pin.sym} 2270 20 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2270 80 0 1 {name=l90 lab=qb}
C {devices/lab_pin.sym} 2270 50 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2230 50 0 0 {name=l92 lab=q}
T {as N18} 2190 -25 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1800 250 0 0 {name=N24 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l94 lab=qbmid}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l96 lab=q}
T {as N20} 1740 175 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1800 450 0 0 {name=N25 model=nmos_lvt nfin=8}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l97 lab=qbmid}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l100 lab=resetb}
T {as N20} 1740 375 0 0 0.2 0.2 {}
