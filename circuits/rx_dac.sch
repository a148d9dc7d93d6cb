v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -700 -370 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -700 -340 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -700 -310 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -700 -280 0 0 {name=p5 lab=code4}
C {devices/ipin.sym} -700 -250 0 0 {name=p6 lab=code5}
C {devices/opin.sym} -700 -190 0 0 {name=p8 lab=out}
C {devices/iopin.sym} -700 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -700 -130 0 0 {name=p10 lab=vss}
T {CODE BUFFERS AND LEG SWITCHES} -40 -500 0 0 0.2 0.2 {}
T {R-2R LADDER} -40 60 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 0 -420 0 0 {name=N1 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l2 lab=code_bar0}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l3 lab=code0}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 lab=vdd}
T {nfin=1: drives gates only} 120 -430 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 0 -300 0 0 {name=N2 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=code_bar0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=code0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {nfin=1: drives gates only} 120 -310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 0 -200 0 0 {name=N3 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=leg0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=code_bar0}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
T {nfin=11: 0.73k at tt, as the nfet} 120 -210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 0 -90 0 0 {name=N4 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l13 lab=leg0}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l15 lab=code_bar0}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l16 lab=vss}
T {nfin=8: 0.73k at tt, 1.2 % of 2R} 120 -100 0 0 0.2 0.2 {}
C {devices/res.sym} 20 10 0 0 {name=R1 value="'59.3k*rscale'" m=1}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l17 lab=leg0}
C {devices/lab_pin.sym} 20 40 0 1 {name=l18 lab=node0}
T {2R less the switch} -110 0 0 0 0.2 0.2 {}
C {devices/res.sym} 200 130 0 0 {name=R2 value="'30k*rscale'" m=1}
C {devices/lab_pin.sym} 200 100 0 1 {name=l19 lab=node0}
C {devices/lab_pin.sym} 200 160 0 1 {name=l20 lab=node1}
T {R: sets 8.2k at out} 60 120 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 450 -420 0 0 {name=N5 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 470 -450 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 470 -390 0 1 {name=l22 lab=code_bar1}
C {devices/lab_pin.sym} 430 -420 0 0 {name=l23 lab=code1}
C {devices/lab_pin.sym} 470 -420 0 1 {name=l24 lab=vdd}
T {nfin=1: drives gates only} 570 -430 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 450 -300 0 0 {name=N6 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l25 lab=code_bar1}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l27 lab=code1}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l28 lab=vss}
T {nfin=1: drives gates only} 570 -310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 450 -200 0 0 {name=N7 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 470 -170 0 1 {name=l30 lab=leg1}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l31 lab=code_bar1}
C {devices/lab_pin.sym} 470 -200 0 1 {name=l32 lab=vdd}
T {nfin=11: 0.73k at tt, as the nfet} 570 -210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 450 -90 0 0 {name=N8 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l33 lab=leg1}
C {devices/lab_pin.sym} 470 -60 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 430 -90 0 0 {name=l35 lab=code_bar1}
C {devices/lab_pin.sym} 470 -90 0 1 {name=l36 lab=vss}
T {nfin=8: 0.73k at tt, 1.2 % of 2R} 570 -100 0 0 0.2 0.2 {}
C {devices/res.sym} 470 10 0 0 {name=R3 value="'59.3k*rscale'" m=1}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l37 lab=leg1}
C {devices/lab_pin.sym} 470 40 0 1 {name=l38 lab=node1}
T {2R less the switch} 340 0 0 0 0.2 0.2 {}
C {devices/res.sym} 650 130 0 0 {name=R4 value="'30k*rscale'" m=1}
C {devices/lab_pin.sym} 650 100 0 1 {name=l39 lab=node1}
C {devices/lab_pin.sym} 650 160 0 1 {name=l40 lab=node2}
T {R: sets 8.2k at out} 510 120 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 900 -420 0 0 {name=N9 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l42 lab=code_bar2}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l43 lab=code2}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l44 lab=vdd}
T {nfin=1: drives gates only} 1020 -430 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 900 -300 0 0 {name=N10 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l45 lab=code_bar2}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l47 lab=code2}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l48 lab=vss}
T {nfin=1: drives gates only} 1020 -310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 900 -200 0 0 {name=N11 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l50 lab=leg2}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l51 lab=code_bar2}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l52 lab=vdd}
T {nfin=11: 0.73k at tt, as the nfet} 1020 -210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 900 -90 0 0 {name=N12 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l53 lab=leg2}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 880 -90 0 0 {name=l55 lab=code_bar2}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l56 lab=vss}
T {nfin=8: 0.73k at tt, 1.2 % of 2R} 1020 -100 0 0 0.2 0.2 {}
C {devices/res.sym} 920 10 0 0 {name=R5 value="'59.3k*rscale'" m=1}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l57 lab=leg2}
C {devices/lab_pin.sym} 920 40 0 1 {name=l58 lab=node2}
T {2R less the switch} 790 0 0 0 0.2 0.2 {}
C {devices/res.sym} 1100 130 0 0 {name=R6 value="'30k*rscale'" m=1}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l59 lab=node2}
C {devices/lab_pin.sym} 1100 160 0 1 {name=l60 lab=node3}
T {R: sets 8.2k at out} 960 120 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1350 -420 0 0 {name=N13 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1370 -450 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1370 -390 0 1 {name=l62 lab=code_bar3}
C {devices/lab_pin.sym} 1330 -420 0 0 {name=l63 lab=code3}
C {devices/lab_pin.sym} 1370 -420 0 1 {name=l64 lab=vdd}
T {nfin=1: drives gates only} 1470 -430 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1350 -300 0 0 {name=N14 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1370 -330 0 1 {name=l65 lab=code_bar3}
C {devices/lab_pin.sym} 1370 -270 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l67 lab=code3}
C {devices/lab_pin.sym} 1370 -300 0 1 {name=l68 lab=vss}
T {nfin=1: drives gates only} 1470 -310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1350 -200 0 0 {name=N15 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l70 lab=leg3}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l71 lab=code_bar3}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l72 lab=vdd}
T {nfin=11: 0.73k at tt, as the nfet} 1470 -210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1350 -90 0 0 {name=N16 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 1370 -120 0 1 {name=l73 lab=leg3}
C {devices/lab_pin.sym} 1370 -60 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1330 -90 0 0 {name=l75 lab=code_bar3}
C {devices/lab_pin.sym} 1370 -90 0 1 {name=l76 lab=vss}
T {nfin=8: 0.73k at tt, 1.2 % of 2R} 1470 -100 0 0 0.2 0.2 {}
C {devices/res.sym} 1370 10 0 0 {name=R7 value="'59.3k*rscale'" m=1}
C {devices/lab_pin.sym} 1370 -20 0 1 {name=l77 lab=leg3}
C {devices/lab_pin.sym} 1370 40 0 1 {name=l78 lab=node3}
T {2R less the switch} 1240 0 0 0 0.2 0.2 {}
C {devices/res.sym} 1550 130 0 0 {name=R8 value="'30k*rscale'" m=1}
C {devices/lab_pin.sym} 1550 100 0 1 {name=l79 lab=node3}
C {devices/lab_pin.sym} 1550 160 0 1 {name=l80 lab=node4}
T {R: sets 8.2k at out} 1410 120 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1800 -420 0 0 {name=N17 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l82 lab=code_bar4}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l83 lab=code4}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l84 lab=vdd}
T {nfin=1: drives gates only} 1920 -430 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1800 -300 0 0 {name=N18 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l85 lab=code_bar4}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l87 lab=code4}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l88 lab=vss}
T {nfin=1: drives gates only} 1920 -310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1800 -200 0 0 {name=N19 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l90 lab=leg4}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l91 lab=code_bar4}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l92 lab=vdd}
T {nfin=11: 0.73k at tt, as the nfet} 1920 -210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1800 -90 0 0 {name=N20 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l93 lab=leg4}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1780 -90 0 0 {name=l95 lab=code_bar4}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l96 lab=vss}
T {nfin=8: 0.73k at tt, 1.2 % of 2R} 1920 -100 0 0 0.2 0.2 {}
C {devices/res.sym} 1820 10 0 0 {name=R9 value="'59.3k*rscale'" m=1}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l97 lab=leg4}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l98 lab=node4}
T {2R less the switch} 1690 0 0 0 0.2 0.2 {}
C {devices/res.sym} 2000 130 0 0 {name=R10 value="'30k*rscale'" m=1}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l99 lab=node4}
C {devices/lab_pin.sym} 2000 160 0 1 {name=l100 lab=out}
T {R: sets 8.2k at out} 1860 120 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2250 -420 0 0 {name=N21 model=pmos_rvt nfin=1}
C {devices/lab_pin.sym} 2270 -450 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2270 -390 0 1 {name=l102 lab=code_bar5}
C {devices/lab_pin.sym} 2230 -420 0 0 {name=l103 lab=code5}
C {devices/lab_pin.sym} 2270 -420 0 1 {name=l104 lab=vdd}
T {nfin=1: drives gates only} 2370 -430 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2250 -300 0 0 {name=N22 model=nmos_rvt nfin=1}
C {devices/lab_pin.sym} 2270 -330 0 1 {name=l105 lab=code_bar5}
C {devices/lab_pin.sym} 2270 -270 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2230 -300 0 0 {name=l107 lab=code5}
C {devices/lab_pin.sym} 2270 -300 0 1 {name=l108 lab=vss}
T {nfin=1: drives gates only} 2370 -310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2250 -200 0 0 {name=N23 model=pmos_rvt nfin=11}
C {devices/lab_pin.sym} 2270 -230 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2270 -170 0 1 {name=l110 lab=leg5}
C {devices/lab_pin.sym} 2230 -200 0 0 {name=l111 lab=code_bar5}
C {devices/lab_pin.sym} 2270 -200 0 1 {name=l112 lab=vdd}
T {nfin=11: 0.73k at tt, as the nfet} 2370 -210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2250 -90 0 0 {name=N24 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} 2270 -120 0 1 {name=l113 lab=leg5}
C {devices/lab_pin.sym} 2270 -60 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2230 -90 0 0 {name=l115 lab=code_bar5}
C {devices/lab_pin.sym} 2270 -90 0 1 {name=l116 lab=vss}
T {nfin=8: 0.73k at tt, 1.2 % of 2R} 2370 -100 0 0 0.2 0.2 {}
C {devices/res.sym} 2270 10 0 0 {name=R11 value="'59.3k*rscale'" m=1}
C {devices/lab_pin.sym} 2270 -20 0 1 {name=l117 lab=leg5}
C {devices/lab_pin.sym} 2270 40 0 1 {name=l118 lab=out}
T {2R less the switch} 2140 0 0 0 0.2 0.2 {}
C {devices/res.sym} -230 10 0 0 {name=R12 value="'59.3k*rscale'" m=1}
C {devices/lab_pin.sym} -230 -20 0 1 {name=l119 lab=tail}
C {devices/lab_pin.sym} -230 40 0 1 {name=l120 lab=node0}
T {2R less the switch} -360 0 0 0 0.2 0.2 {}
C {finfet/nfet.sym} -250 -100 0 0 {name=N25 model=nmos_rvt nfin=8}
C {devices/lab_pin.sym} -230 -130 0 1 {name=l121 lab=tail}
C {devices/lab_pin.sym} -230 -70 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} -270 -100 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -230 -100 0 1 {name=l124 lab=vss}
T {nfin=8: always on, as a leg} -420 -170 0 0 0.2 0.2 {}
T {OUTPUT DIVIDER AND DECAP} 2450 60 0 0 0.2 0.2 {}
C {devices/res.sym} 2500 200 0 0 {name=R13 value="'11.34k*rscale'" m=1}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l125 lab=out}
C {devices/lab_pin.sym} 2500 230 0 1 {name=l126 lab=vss}
T {with the ladder's R: 192/700 of vdd} 2290 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 330 0 0 {name=C1 value="'100f*cscale'" m=1}
C {devices/lab_pin.sym} 2500 300 0 1 {name=l127 lab=out}
C {devices/lab_pin.sym} 2500 360 0 1 {name=l128 lab=vss}
T {kickback 2 mV pp, tau 0.85 ns} 2320 320 0 0 0.2 0.2 {}
