v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -860 0 0 0.3 0.3 {}
C {devices/ipin.sym} -640 -800 0 0 {name=p1 lab=q0}
C {devices/ipin.sym} -640 -770 0 0 {name=p2 lab=q1}
C {devices/ipin.sym} -640 -740 0 0 {name=p3 lab=q2}
C {devices/ipin.sym} -640 -710 0 0 {name=p4 lab=q3}
C {devices/ipin.sym} -640 -680 0 0 {name=p5 lab=ph0}
C {devices/ipin.sym} -640 -650 0 0 {name=p6 lab=ph1}
C {devices/ipin.sym} -640 -620 0 0 {name=p7 lab=ph2}
C {devices/ipin.sym} -640 -590 0 0 {name=p8 lab=ph3}
C {devices/ipin.sym} -640 -560 0 0 {name=p9 lab=vgu}
C {devices/opin.sym} -640 -530 0 0 {name=p10 lab=pad}
C {devices/iopin.sym} -640 -500 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -640 -470 0 0 {name=p12 lab=vss}
T {PHASE BUFFERS} 0 -860 0 0 0.3 0.3 {}
T {A buffered phase gates pull-down legs directly and the pull-up legs of the opposite phase} 0 -820 0 0 0.2 0.2 {}
T {through PMOS, so one edge starts both halves of a transition.} 0 -800 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 0 -680 0 0 {name=NPH0AP model=pmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l2 lab=ph0}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l3 lab=ph0_bar}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l4 lab=vdd}
T {light load on the 50 ohm source} 210 -690 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 0 -580 0 0 {name=NPH0AN model=nmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l5 lab=ph0_bar}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l6 lab=ph0}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l8 lab=vss}
T {light load on the 50 ohm source} 210 -590 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 650 -680 0 0 {name=NPH0BP model=pmos_slvt nfin=235}
C {devices/lab_pin.sym} 670 -710 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 630 -680 0 0 {name=l10 lab=ph0_bar}
C {devices/lab_pin.sym} 670 -650 0 1 {name=l11 lab=ph0_buf}
C {devices/lab_pin.sym} 670 -680 0 1 {name=l12 lab=vdd}
T {drives 4000 fins of switches} 860 -690 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 650 -580 0 0 {name=NPH0BN model=nmos_slvt nfin=250}
C {devices/lab_pin.sym} 670 -610 0 1 {name=l13 lab=ph0_buf}
C {devices/lab_pin.sym} 630 -580 0 0 {name=l14 lab=ph0_bar}
C {devices/lab_pin.sym} 670 -550 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 670 -580 0 1 {name=l16 lab=vss}
T {N to P ratio sets rising against falling crossings} 860 -590 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 0 -380 0 0 {name=NPH1AP model=pmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l18 lab=ph1}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l19 lab=ph1_bar}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l20 lab=vdd}
T {as phase 0} 210 -390 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 0 -280 0 0 {name=NPH1AN model=nmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l21 lab=ph1_bar}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l22 lab=ph1}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l24 lab=vss}
T {as phase 0} 210 -290 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 650 -380 0 0 {name=NPH1BP model=pmos_slvt nfin=235}
C {devices/lab_pin.sym} 670 -410 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 630 -380 0 0 {name=l26 lab=ph1_bar}
C {devices/lab_pin.sym} 670 -350 0 1 {name=l27 lab=ph1_buf}
C {devices/lab_pin.sym} 670 -380 0 1 {name=l28 lab=vdd}
T {as phase 0} 860 -390 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 650 -280 0 0 {name=NPH1BN model=nmos_slvt nfin=250}
C {devices/lab_pin.sym} 670 -310 0 1 {name=l29 lab=ph1_buf}
C {devices/lab_pin.sym} 630 -280 0 0 {name=l30 lab=ph1_bar}
C {devices/lab_pin.sym} 670 -250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 670 -280 0 1 {name=l32 lab=vss}
T {as phase 0} 860 -290 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 0 -80 0 0 {name=NPH2AP model=pmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l34 lab=ph2}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l35 lab=ph2_bar}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l36 lab=vdd}
T {as phase 0} 210 -90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 0 20 0 0 {name=NPH2AN model=nmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l37 lab=ph2_bar}
C {devices/lab_pin.sym} -20 20 0 0 {name=l38 lab=ph2}
C {devices/lab_pin.sym} 20 50 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 20 0 1 {name=l40 lab=vss}
T {as phase 0} 210 10 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 650 -80 0 0 {name=NPH2BP model=pmos_slvt nfin=235}
C {devices/lab_pin.sym} 670 -110 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 630 -80 0 0 {name=l42 lab=ph2_bar}
C {devices/lab_pin.sym} 670 -50 0 1 {name=l43 lab=ph2_buf}
C {devices/lab_pin.sym} 670 -80 0 1 {name=l44 lab=vdd}
T {as phase 0} 860 -90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 650 20 0 0 {name=NPH2BN model=nmos_slvt nfin=250}
C {devices/lab_pin.sym} 670 -10 0 1 {name=l45 lab=ph2_buf}
C {devices/lab_pin.sym} 630 20 0 0 {name=l46 lab=ph2_bar}
C {devices/lab_pin.sym} 670 50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 670 20 0 1 {name=l48 lab=vss}
T {as phase 0} 860 10 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 0 220 0 0 {name=NPH3AP model=pmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 190 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l50 lab=ph3}
C {devices/lab_pin.sym} 20 250 0 1 {name=l51 lab=ph3_bar}
C {devices/lab_pin.sym} 20 220 0 1 {name=l52 lab=vdd}
T {as phase 0} 210 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 0 320 0 0 {name=NPH3AN model=nmos_slvt nfin=42}
C {devices/lab_pin.sym} 20 290 0 1 {name=l53 lab=ph3_bar}
C {devices/lab_pin.sym} -20 320 0 0 {name=l54 lab=ph3}
C {devices/lab_pin.sym} 20 350 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l56 lab=vss}
T {as phase 0} 210 310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 650 220 0 0 {name=NPH3BP model=pmos_slvt nfin=235}
C {devices/lab_pin.sym} 670 190 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 630 220 0 0 {name=l58 lab=ph3_bar}
C {devices/lab_pin.sym} 670 250 0 1 {name=l59 lab=ph3_buf}
C {devices/lab_pin.sym} 670 220 0 1 {name=l60 lab=vdd}
T {as phase 0} 860 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 650 320 0 0 {name=NPH3BN model=nmos_slvt nfin=250}
C {devices/lab_pin.sym} 670 290 0 1 {name=l61 lab=ph3_buf}
C {devices/lab_pin.sym} 630 320 0 0 {name=l62 lab=ph3_bar}
C {devices/lab_pin.sym} 670 350 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 670 320 0 1 {name=l64 lab=vss}
T {as phase 0} 860 310 0 0 0.2 0.2 {}
T {PREDRIVERS} 1400 -860 0 0 0.3 0.3 {}
T {q_bar gates the data PMOS of the pull-up leg and the data NMOS of the pull-down leg.} 1400 -820 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1400 -680 0 0 {name=NQ0AP model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1420 -710 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1380 -680 0 0 {name=l66 lab=q0}
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l67 lab=q0_first}
C {devices/lab_pin.sym} 1420 -680 0 1 {name=l68 lab=vdd}
T {light load on the serializer} 1610 -690 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1400 -580 0 0 {name=NQ0AN model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l69 lab=q0_first}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l70 lab=q0}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l72 lab=vss}
T {light load on the serializer} 1610 -590 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2000 -680 0 0 {name=NQ0BP model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 2020 -710 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1980 -680 0 0 {name=l74 lab=q0_first}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l75 lab=q0_second}
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l76 lab=vdd}
T {taper of 4 to 5} 2210 -690 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2000 -580 0 0 {name=NQ0BN model=nmos_slvt nfin=24}
C {devices/lab_pin.sym} 2020 -610 0 1 {name=l77 lab=q0_second}
C {devices/lab_pin.sym} 1980 -580 0 0 {name=l78 lab=q0_first}
C {devices/lab_pin.sym} 2020 -550 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2020 -580 0 1 {name=l80 lab=vss}
T {taper of 4 to 5} 2210 -590 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2600 -680 0 0 {name=NQ0CP model=pmos_slvt nfin=180}
C {devices/lab_pin.sym} 2620 -710 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2580 -680 0 0 {name=l82 lab=q0_second}
C {devices/lab_pin.sym} 2620 -650 0 1 {name=l83 lab=q0_bar}
C {devices/lab_pin.sym} 2620 -680 0 1 {name=l84 lab=vdd}
T {drives 2700 fins of data gates} 2810 -690 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2600 -580 0 0 {name=NQ0CN model=nmos_slvt nfin=120}
C {devices/lab_pin.sym} 2620 -610 0 1 {name=l85 lab=q0_bar}
C {devices/lab_pin.sym} 2580 -580 0 0 {name=l86 lab=q0_second}
C {devices/lab_pin.sym} 2620 -550 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2620 -580 0 1 {name=l88 lab=vss}
T {settles before the window at ss} 2810 -590 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1400 -380 0 0 {name=NQ1AP model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l90 lab=q1}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l91 lab=q1_first}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l92 lab=vdd}
T {as q0} 1610 -390 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1400 -280 0 0 {name=NQ1AN model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l93 lab=q1_first}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l94 lab=q1}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l96 lab=vss}
T {as q0} 1610 -290 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2000 -380 0 0 {name=NQ1BP model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 2020 -410 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1980 -380 0 0 {name=l98 lab=q1_first}
C {devices/lab_pin.sym} 2020 -350 0 1 {name=l99 lab=q1_second}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=l100 lab=vdd}
T {as q0} 2210 -390 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2000 -280 0 0 {name=NQ1BN model=nmos_slvt nfin=24}
C {devices/lab_pin.sym} 2020 -310 0 1 {name=l101 lab=q1_second}
C {devices/lab_pin.sym} 1980 -280 0 0 {name=l102 lab=q1_first}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l104 lab=vss}
T {as q0} 2210 -290 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2600 -380 0 0 {name=NQ1CP model=pmos_slvt nfin=180}
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2580 -380 0 0 {name=l106 lab=q1_second}
C {devices/lab_pin.sym} 2620 -350 0 1 {name=l107 lab=q1_bar}
C {devices/lab_pin.sym} 2620 -380 0 1 {name=l108 lab=vdd}
T {as q0} 2810 -390 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2600 -280 0 0 {name=NQ1CN model=nmos_slvt nfin=120}
C {devices/lab_pin.sym} 2620 -310 0 1 {name=l109 lab=q1_bar}
C {devices/lab_pin.sym} 2580 -280 0 0 {name=l110 lab=q1_second}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l112 lab=vss}
T {as q0} 2810 -290 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1400 -80 0 0 {name=NQ2AP model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l114 lab=q2}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l115 lab=q2_first}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l116 lab=vdd}
T {as q0} 1610 -90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1400 20 0 0 {name=NQ2AN model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l117 lab=q2_first}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l118 lab=q2}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l120 lab=vss}
T {as q0} 1610 10 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2000 -80 0 0 {name=NQ2BP model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 2020 -110 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1980 -80 0 0 {name=l122 lab=q2_first}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l123 lab=q2_second}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l124 lab=vdd}
T {as q0} 2210 -90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2000 20 0 0 {name=NQ2BN model=nmos_slvt nfin=24}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l125 lab=q2_second}
C {devices/lab_pin.sym} 1980 20 0 0 {name=l126 lab=q2_first}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l128 lab=vss}
T {as q0} 2210 10 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2600 -80 0 0 {name=NQ2CP model=pmos_slvt nfin=180}
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l130 lab=q2_second}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l131 lab=q2_bar}
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l132 lab=vdd}
T {as q0} 2810 -90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2600 20 0 0 {name=NQ2CN model=nmos_slvt nfin=120}
C {devices/lab_pin.sym} 2620 -10 0 1 {name=l133 lab=q2_bar}
C {devices/lab_pin.sym} 2580 20 0 0 {name=l134 lab=q2_second}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2620 20 0 1 {name=l136 lab=vss}
T {as q0} 2810 10 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1400 220 0 0 {name=NQ3AP model=pmos_slvt nfin=8}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l138 lab=q3}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l139 lab=q3_first}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l140 lab=vdd}
T {as q0} 1610 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1400 320 0 0 {name=NQ3AN model=nmos_slvt nfin=6}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l141 lab=q3_first}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l142 lab=q3}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l144 lab=vss}
T {as q0} 1610 310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2000 220 0 0 {name=NQ3BP model=pmos_slvt nfin=32}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l146 lab=q3_first}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l147 lab=q3_second}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l148 lab=vdd}
T {as q0} 2210 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2000 320 0 0 {name=NQ3BN model=nmos_slvt nfin=24}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l149 lab=q3_second}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l150 lab=q3_first}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l152 lab=vss}
T {as q0} 2210 310 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 2600 220 0 0 {name=NQ3CP model=pmos_slvt nfin=180}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2580 220 0 0 {name=l154 lab=q3_second}
C {devices/lab_pin.sym} 2620 250 0 1 {name=l155 lab=q3_bar}
C {devices/lab_pin.sym} 2620 220 0 1 {name=l156 lab=vdd}
T {as q0} 2810 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 2600 320 0 0 {name=NQ3CN model=nmos_slvt nfin=120}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l157 lab=q3_bar}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l158 lab=q3_second}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l160 lab=vss}
T {as q0} 2810 310 0 0 0.2 0.2 {}
T {PULL-UP LEGS AND FOLLOWER} 3400 -860 0 0 0.3 0.3 {}
T {The legs feed the shared follower drain. The follower sets the high level from vgu and stays} 3400 -820 0 0 0.2 0.2 {}
T {in saturation through the hand-off, so the pad does not see one leg take over from the next.} 3400 -800 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 3400 -680 0 0 {name=NU0Q model=pmos_slvt nfin=1500}
C {devices/lab_pin.sym} 3420 -710 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 3380 -680 0 0 {name=l162 lab=q0_bar}
C {devices/lab_pin.sym} 3420 -650 0 1 {name=l163 lab=pullup0_upper}
C {devices/lab_pin.sym} 3420 -680 0 1 {name=l164 lab=vdd}
T {low drop, switches at data rate only} 3610 -690 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 3400 -560 0 0 {name=NU0A model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 3420 -590 0 1 {name=l165 lab=pullup0_upper}
C {devices/lab_pin.sym} 3380 -560 0 0 {name=l166 lab=ph1_buf}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=l167 lab=pullup0_lower}
C {devices/lab_pin.sym} 3420 -560 0 1 {name=l168 lab=vdd}
T {follower drain above 0.47 V at ss} 3610 -570 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 3400 -440 0 0 {name=NU0B model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 3420 -470 0 1 {name=l169 lab=pullup0_lower}
C {devices/lab_pin.sym} 3380 -440 0 0 {name=l170 lab=ph2_buf}
C {devices/lab_pin.sym} 3420 -410 0 1 {name=l171 lab=follower_drain}
C {devices/lab_pin.sym} 3420 -440 0 1 {name=l172 lab=vdd}
T {as NU0A} 3610 -450 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 4000 -680 0 0 {name=NU1Q model=pmos_slvt nfin=1500}
C {devices/lab_pin.sym} 4020 -710 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 3980 -680 0 0 {name=l174 lab=q1_bar}
C {devices/lab_pin.sym} 4020 -650 0 1 {name=l175 lab=pullup1_upper}
C {devices/lab_pin.sym} 4020 -680 0 1 {name=l176 lab=vdd}
T {as leg 0} 4210 -690 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 4000 -560 0 0 {name=NU1A model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 4020 -590 0 1 {name=l177 lab=pullup1_upper}
C {devices/lab_pin.sym} 3980 -560 0 0 {name=l178 lab=ph2_buf}
C {devices/lab_pin.sym} 4020 -530 0 1 {name=l179 lab=pullup1_lower}
C {devices/lab_pin.sym} 4020 -560 0 1 {name=l180 lab=vdd}
T {as leg 0} 4210 -570 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 4000 -440 0 0 {name=NU1B model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 4020 -470 0 1 {name=l181 lab=pullup1_lower}
C {devices/lab_pin.sym} 3980 -440 0 0 {name=l182 lab=ph3_buf}
C {devices/lab_pin.sym} 4020 -410 0 1 {name=l183 lab=follower_drain}
C {devices/lab_pin.sym} 4020 -440 0 1 {name=l184 lab=vdd}
T {as leg 0} 4210 -450 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 4600 -680 0 0 {name=NU2Q model=pmos_slvt nfin=1500}
C {devices/lab_pin.sym} 4620 -710 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 4580 -680 0 0 {name=l186 lab=q2_bar}
C {devices/lab_pin.sym} 4620 -650 0 1 {name=l187 lab=pullup2_upper}
C {devices/lab_pin.sym} 4620 -680 0 1 {name=l188 lab=vdd}
T {as leg 0} 4810 -690 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 4600 -560 0 0 {name=NU2A model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 4620 -590 0 1 {name=l189 lab=pullup2_upper}
C {devices/lab_pin.sym} 4580 -560 0 0 {name=l190 lab=ph3_buf}
C {devices/lab_pin.sym} 4620 -530 0 1 {name=l191 lab=pullup2_lower}
C {devices/lab_pin.sym} 4620 -560 0 1 {name=l192 lab=vdd}
T {as leg 0} 4810 -570 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 4600 -440 0 0 {name=NU2B model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 4620 -470 0 1 {name=l193 lab=pullup2_lower}
C {devices/lab_pin.sym} 4580 -440 0 0 {name=l194 lab=ph0_buf}
C {devices/lab_pin.sym} 4620 -410 0 1 {name=l195 lab=follower_drain}
C {devices/lab_pin.sym} 4620 -440 0 1 {name=l196 lab=vdd}
T {as leg 0} 4810 -450 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 5200 -680 0 0 {name=NU3Q model=pmos_slvt nfin=1500}
C {devices/lab_pin.sym} 5220 -710 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 5180 -680 0 0 {name=l198 lab=q3_bar}
C {devices/lab_pin.sym} 5220 -650 0 1 {name=l199 lab=pullup3_upper}
C {devices/lab_pin.sym} 5220 -680 0 1 {name=l200 lab=vdd}
T {as leg 0} 5410 -690 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 5200 -560 0 0 {name=NU3A model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 5220 -590 0 1 {name=l201 lab=pullup3_upper}
C {devices/lab_pin.sym} 5180 -560 0 0 {name=l202 lab=ph0_buf}
C {devices/lab_pin.sym} 5220 -530 0 1 {name=l203 lab=pullup3_lower}
C {devices/lab_pin.sym} 5220 -560 0 1 {name=l204 lab=vdd}
T {as leg 0} 5410 -570 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 5200 -440 0 0 {name=NU3B model=pmos_slvt nfin=800}
C {devices/lab_pin.sym} 5220 -470 0 1 {name=l205 lab=pullup3_lower}
C {devices/lab_pin.sym} 5180 -440 0 0 {name=l206 lab=ph1_buf}
C {devices/lab_pin.sym} 5220 -410 0 1 {name=l207 lab=follower_drain}
C {devices/lab_pin.sym} 5220 -440 0 1 {name=l208 lab=vdd}
T {as leg 0} 5410 -450 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 3400 -240 0 0 {name=NF model=nmos_slvt nfin=2000}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l209 lab=follower_drain}
C {devices/lab_pin.sym} 3380 -240 0 0 {name=l210 lab=vgu}
C {devices/lab_pin.sym} 3420 -210 0 1 {name=l211 lab=follower_source}
C {devices/lab_pin.sym} 3420 -240 0 1 {name=l212 lab=vss}
T {weak inversion, 1/gm near 13 ohm at tt} 3610 -250 0 0 0.2 0.2 {}
C {devices/res.sym} 4000 -240 0 0 {name=R1 value="'35.5*rscale'" m=1}
C {devices/lab_pin.sym} 4000 -270 0 1 {name=l213 lab=follower_source}
C {devices/lab_pin.sym} 4000 -210 0 1 {name=l214 lab=pad}
T {centres both impedances between their ss and ff limits} 4210 -250 0 0 0.2 0.2 {}
T {PULL-DOWN LEGS} 3400 -60 0 0 0.3 0.3 {}
T {The data device is placed at the output, so the phase edges behind it do not reach the pad in a run of ones.} 3400 -20 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 3400 100 0 0 {name=ND0Q model=nmos_rvt nfin=1200}
C {devices/lab_pin.sym} 3420 70 0 1 {name=l215 lab=follower_source}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l216 lab=q0_bar}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l217 lab=pulldown0_upper}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l218 lab=vss}
T {rvt stays off when its source is kicked low} 3610 90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 3400 220 0 0 {name=ND0A model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 3420 190 0 1 {name=l219 lab=pulldown0_upper}
C {devices/lab_pin.sym} 3380 220 0 0 {name=l220 lab=ph0_buf}
C {devices/lab_pin.sym} 3420 250 0 1 {name=l221 lab=pulldown0_lower}
C {devices/lab_pin.sym} 3420 220 0 1 {name=l222 lab=vss}
T {leg 13 ohm, 50 ohm with R1} 3610 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 3400 340 0 0 {name=ND0B model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 3420 310 0 1 {name=l223 lab=pulldown0_lower}
C {devices/lab_pin.sym} 3380 340 0 0 {name=l224 lab=ph3_buf}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 3420 340 0 1 {name=l226 lab=vss}
T {as ND0A} 3610 330 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 4000 100 0 0 {name=ND1Q model=nmos_rvt nfin=1200}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l227 lab=follower_source}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l228 lab=q1_bar}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l229 lab=pulldown1_upper}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l230 lab=vss}
T {as leg 0} 4210 90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 4000 220 0 0 {name=ND1A model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 4020 190 0 1 {name=l231 lab=pulldown1_upper}
C {devices/lab_pin.sym} 3980 220 0 0 {name=l232 lab=ph1_buf}
C {devices/lab_pin.sym} 4020 250 0 1 {name=l233 lab=pulldown1_lower}
C {devices/lab_pin.sym} 4020 220 0 1 {name=l234 lab=vss}
T {as leg 0} 4210 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 4000 340 0 0 {name=ND1B model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 4020 310 0 1 {name=l235 lab=pulldown1_lower}
C {devices/lab_pin.sym} 3980 340 0 0 {name=l236 lab=ph0_buf}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 4020 340 0 1 {name=l238 lab=vss}
T {as leg 0} 4210 330 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 4600 100 0 0 {name=ND2Q model=nmos_rvt nfin=1200}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l239 lab=follower_source}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l240 lab=q2_bar}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l241 lab=pulldown2_upper}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l242 lab=vss}
T {as leg 0} 4810 90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 4600 220 0 0 {name=ND2A model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 4620 190 0 1 {name=l243 lab=pulldown2_upper}
C {devices/lab_pin.sym} 4580 220 0 0 {name=l244 lab=ph2_buf}
C {devices/lab_pin.sym} 4620 250 0 1 {name=l245 lab=pulldown2_lower}
C {devices/lab_pin.sym} 4620 220 0 1 {name=l246 lab=vss}
T {as leg 0} 4810 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 4600 340 0 0 {name=ND2B model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 4620 310 0 1 {name=l247 lab=pulldown2_lower}
C {devices/lab_pin.sym} 4580 340 0 0 {name=l248 lab=ph1_buf}
C {devices/lab_pin.sym} 4620 370 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 4620 340 0 1 {name=l250 lab=vss}
T {as leg 0} 4810 330 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 5200 100 0 0 {name=ND3Q model=nmos_rvt nfin=1200}
C {devices/lab_pin.sym} 5220 70 0 1 {name=l251 lab=follower_source}
C {devices/lab_pin.sym} 5180 100 0 0 {name=l252 lab=q3_bar}
C {devices/lab_pin.sym} 5220 130 0 1 {name=l253 lab=pulldown3_upper}
C {devices/lab_pin.sym} 5220 100 0 1 {name=l254 lab=vss}
T {as leg 0} 5410 90 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 5200 220 0 0 {name=ND3A model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 5220 190 0 1 {name=l255 lab=pulldown3_upper}
C {devices/lab_pin.sym} 5180 220 0 0 {name=l256 lab=ph3_buf}
C {devices/lab_pin.sym} 5220 250 0 1 {name=l257 lab=pulldown3_lower}
C {devices/lab_pin.sym} 5220 220 0 1 {name=l258 lab=vss}
T {as leg 0} 5410 210 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 5200 340 0 0 {name=ND3B model=nmos_slvt nfin=1200}
C {devices/lab_pin.sym} 5220 310 0 1 {name=l259 lab=pulldown3_lower}
C {devices/lab_pin.sym} 5180 340 0 0 {name=l260 lab=ph2_buf}
C {devices/lab_pin.sym} 5220 370 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 5220 340 0 1 {name=l262 lab=vss}
T {as leg 0} 5410 330 0 0 0.2 0.2 {}
