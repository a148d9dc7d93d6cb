v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=pad}
C {devices/opin.sym} -550 -400 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -600 -370 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vss}
C {devices/capa.sym} -460 -50 0 0 {name=C1 value="'80f*cscale'" m=1}
C {devices/lab_pin.sym} -460 -80 0 1 {name=l1 lab=pad}
C {devices/lab_pin.sym} -460 -20 0 1 {name=l2 lab=bias}
T {80 fF: 0.8 ns with R1, bias settles in 1.5 ns} -440 -60 0 0 0.2 0.2 {}
C {devices/res.sym} 80 -250 0 0 {name=R1 value="'10k*rscale'" m=1}
C {devices/lab_pin.sym} 80 -280 0 1 {name=l3 lab=amp}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l4 lab=bias}
T {10 k: holds the first stage at its trip point} 100 -260 0 0 0.2 0.2 {}
C {finfet/pfet.sym} 100 -100 0 0 {name=N1 model=pmos_slvt nfin=16}
T {slvt 16: trip point near vdd/2 at every corner} 170 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l7 lab=bias}
C {finfet/nfet.sym} 100 0 0 0 {name=N2 model=nmos_slvt nfin=16}
T {slvt 16: offset costs 0.5 ps of duty per sigma} 170 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 80 0 0 0 {name=l10 lab=bias}
N 120 -70 120 -30 {lab=amp}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l11 lab=amp}
C {finfet/pfet.sym} 620 -100 0 0 {name=N3 model=pmos_slvt nfin=16}
T {slvt 16: trips where the first stage is biased} 690 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l14 lab=amp}
C {finfet/nfet.sym} 620 0 0 0 {name=N4 model=nmos_slvt nfin=16}
T {slvt 16: matches the first stage} 690 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 640 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l17 lab=amp}
N 640 -70 640 -30 {lab=gain}
C {devices/lab_pin.sym} 640 -50 0 1 {name=l18 lab=gain}
C {finfet/pfet.sym} 1140 -100 0 0 {name=N5 model=pmos_rvt nfin=40}
T {40 fins: p to n 1.25 for equal edges} 1210 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l21 lab=gain}
C {finfet/nfet.sym} 1140 0 0 0 {name=N6 model=nmos_rvt nfin=32}
T {32 fins: fanout 3 to the buffer} 1210 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=gain}
N 1160 -70 1160 -30 {lab=pre}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l25 lab=pre}
C {finfet/pfet.sym} 1660 -100 0 0 {name=N7 model=pmos_rvt nfin=96}
T {96 fins: ratio trimmed for duty at the trunk end} 1730 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1680 -100 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l28 lab=pre}
C {finfet/nfet.sym} 1660 0 0 0 {name=N8 model=nmos_rvt nfin=80}
T {80 fins: 14 ps edges into the 64 fF trunk} 1730 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1640 0 0 0 {name=l31 lab=pre}
N 1680 -70 1680 -30 {lab=out}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l32 lab=out}
