v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -500 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -700 -470 0 0 {name=p2 lab=vgu}
C {devices/iopin.sym} -700 -440 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -700 -410 0 0 {name=p4 lab=vss}
T {BIAS} -300 -560 0 0 0.3 0.3 {}
C {finfet/nfet.sym} -300 -300 0 0 {name=NBIAS model=nmos_slvt nfin=10}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l4 lab=vss}
T {nfin=10: iref diode, 2 uA a fin} -180 -310 0 0 0.2 0.2 {}
C {finfet/nfet.sym} -300 -180 0 0 {name=NSINK model=nmos_slvt nfin=5}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} -320 -180 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l8 lab=vss}
T {nfin=5: half of iref} -180 -190 0 0 0.2 0.2 {}
C {finfet/pfet.sym} -300 -460 0 0 {name=NPBIAS model=pmos_slvt nfin=5}
C {devices/lab_pin.sym} -280 -490 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -320 -460 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l11 lab=pbias}
C {devices/lab_pin.sym} -280 -460 0 1 {name=l12 lab=vdd}
T {nfin=5: 10 uA diode} -180 -470 0 0 0.2 0.2 {}
T {AMPLIFIER} 200 -560 0 0 0.3 0.3 {}
T {rep_source is compared with target, so an input offset moves VOH by only 1/1.71 of itself.} 200 -530 0 0 0.2 0.2 {}
T {RMIRROR and RMIRROUT degenerate the mirror to cut its share of the offset.} 200 -510 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 200 -420 0 0 {name=NTAIL model=pmos_slvt nfin=40}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l16 lab=vdd}
T {nfin=40: 80 uA tail} 320 -430 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 200 -300 0 0 {name=NFEED model=pmos_slvt nfin=40}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l18 lab=rep_source}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l20 lab=vdd}
T {nfin=40: weak inversion, low offset} 320 -310 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 200 -160 0 0 {name=NMIRROR model=nmos_slvt nfin=40}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l23 lab=mirror_source}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l24 lab=vss}
T {nfin=40: 1 uA a fin} 320 -170 0 0 0.2 0.2 {}
C {devices/res.sym} 220 -70 0 0 {name=RMIRROR value="'500*rscale'" m=1}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l25 lab=mirror_source}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l26 lab=vss}
T {20 mV at 40 uA} 260 -80 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 700 -300 0 0 {name=NTARGET model=pmos_slvt nfin=40}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l28 lab=target}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l29 lab=stage1}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l30 lab=vdd}
T {nfin=40: as NFEED} 820 -310 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 700 -160 0 0 {name=NMIRROUT model=nmos_slvt nfin=40}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l31 lab=stage1}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l32 lab=mirror}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l33 lab=mirrout_source}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l34 lab=vss}
T {nfin=40: as NMIRROR} 820 -170 0 0 0.2 0.2 {}
C {devices/res.sym} 720 -70 0 0 {name=RMIRROUT value="'500*rscale'" m=1}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l35 lab=mirrout_source}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l36 lab=vss}
T {as RMIRROR} 760 -80 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1200 -420 0 0 {name=NLOAD model=pmos_slvt nfin=20}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l39 lab=vgu}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l40 lab=vdd}
T {nfin=20: 40 uA, pulls vgu up} 1320 -430 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1200 -300 0 0 {name=NOUT model=nmos_slvt nfin=32}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l41 lab=vgu}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l42 lab=stage1}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l44 lab=vss}
T {nfin=32: the mirror's Vgs plus 20 mV} 1320 -310 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1200 -160 0 0 {name=NCLAMP model=nmos_rvt nfin=6}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l45 lab=stage1}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l46 lab=stage1}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l48 lab=vss}
T {nfin=6 rvt: off at the 0.2 V of stage1} 1320 -170 0 0 0.2 0.2 {}
T {NCLAMP holds stage1 near 0.4 V while vgu falls from its landing level. NOUT then} 1200 -90 0 0 0.2 0.2 {}
T {pulls down less hard, and vgu does not undershoot into the slow pull-up of NLOAD.} 1200 -70 0 0 0.2 0.2 {}
T {REPLICA} 1900 -560 0 0 0.3 0.3 {}
T {One pull-up leg of tx_driver at 1/50, with its 35.5 ohm and the 50 ohm far end scaled alike.} 1900 -530 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1900 -420 0 0 {name=NREPDATA model=pmos_slvt nfin=30}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1880 -420 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1920 -390 0 1 {name=l51 lab=rep_data}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l52 lab=vdd}
T {nfin=30: data device / 50} 2020 -430 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1900 -320 0 0 {name=NREPPHASEA model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l53 lab=rep_data}
C {devices/lab_pin.sym} 1880 -320 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l55 lab=rep_phase}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=l56 lab=vdd}
T {nfin=16: phase device / 50} 2020 -330 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 1900 -220 0 0 {name=NREPPHASEB model=pmos_slvt nfin=16}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l57 lab=rep_phase}
C {devices/lab_pin.sym} 1880 -220 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l59 lab=rep_drain}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l60 lab=vdd}
T {nfin=16: phase device / 50} 2020 -230 0 0 0.2 0.2 {}
C {finfet/nfet.sym} 1900 -100 0 0 {name=NREPFOLLOW model=nmos_slvt nfin=40}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l61 lab=rep_drain}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l62 lab=vgu}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l63 lab=rep_source}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l64 lab=vss}
T {nfin=40: NF / 50} 2020 -110 0 0 0.2 0.2 {}
C {devices/res.sym} 1920 0 0 0 {name=RSERIES value="'1775*rscale'" m=1}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l65 lab=rep_source}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l66 lab=rep_out}
T {50 x 35.5 ohm} 1960 -10 0 0 0.2 0.2 {}
C {devices/res.sym} 1920 100 0 0 {name=RLOAD value="'2500*rscale'" m=1}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l67 lab=rep_out}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l68 lab=vss}
T {50 x 50 ohm} 1960 90 0 0 0.2 0.2 {}
T {TARGET} 2500 -560 0 0 0.3 0.3 {}
C {devices/res.sym} 2520 -420 0 0 {name=RTOP value="'40.93k*rscale'" m=1}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2520 -390 0 1 {name=l70 lab=target}
T {tap at 290.7/700 of vdd} 2560 -430 0 0 0.2 0.2 {}
C {devices/res.sym} 2520 -320 0 0 {name=RBOTTOM value="'29.07k*rscale'" m=1}
C {devices/lab_pin.sym} 2520 -350 0 1 {name=l71 lab=target}
C {devices/lab_pin.sym} 2520 -290 0 1 {name=l72 lab=vss}
T {170/700 x 1.71, 10 uA} 2560 -330 0 0 0.2 0.2 {}
T {DECAP} 2500 -220 0 0 0.3 0.3 {}
T {Most of the decap goes to vdd, so vgu lands above its target after the supply ramp} 2500 -190 0 0 0.2 0.2 {}
T {and NOUT, which sinks far more than NLOAD sources, pulls it down.} 2500 -170 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 -90 0 0 {name=CTOP value="'3.4p*cscale'" m=1}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2520 -60 0 1 {name=l74 lab=vgu}
T {against the data kick} 2560 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2520 10 0 0 {name=CBOTTOM value="'0.6p*cscale'" m=1}
C {devices/lab_pin.sym} 2520 -20 0 1 {name=l75 lab=vgu}
C {devices/lab_pin.sym} 2520 40 0 1 {name=l76 lab=vss}
T {lands vgu near 0.8 vdd} 2560 0 0 0 0.2 0.2 {}
