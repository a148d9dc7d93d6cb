* clk_rx: shared receive clock of a slice, I and Q
* The trunk runs past 16 lanes. This lane taps its far end, and each of the other 15 lanes
* loads it with the input capacitance of its delay line, cdelayin, measured at the corner.
.subckt clk_rx padi padq tapi tapq vdd vss
rti padi vss {50*rscale}
rtq padq vss {50*rscale}
xampi padi trunki0 vdd vss clk_amp
xampq padq trunkq0 vdd vss clk_amp
xtrunki trunki0 tapi vss clk_trunk
xtrunkq trunkq0 tapq vss clk_trunk

* WIRE LOAD
cw_ti0 trunki0 0 {cwire}
cw_tq0 trunkq0 0 {cwire}
.ends clk_rx

* TRUNK
* 16 taps, 800 um of M4 at about 6 ohm and 2.5 fF per 50 um
* The segment capacitance follows cwire, whose nominal is 0.15 fF, so a doubled wire load doubles the trunk too.
.subckt clk_trunk head tail vss
r1 head t1 {6*rscale}
c1 t1 0 {2.5f*cscale*cwire/0.15f}
cl1 t1 vss {cdelayin}
r2 t1 t2 {6*rscale}
c2 t2 0 {2.5f*cscale*cwire/0.15f}
cl2 t2 vss {cdelayin}
r3 t2 t3 {6*rscale}
c3 t3 0 {2.5f*cscale*cwire/0.15f}
cl3 t3 vss {cdelayin}
r4 t3 t4 {6*rscale}
c4 t4 0 {2.5f*cscale*cwire/0.15f}
cl4 t4 vss {cdelayin}
r5 t4 t5 {6*rscale}
c5 t5 0 {2.5f*cscale*cwire/0.15f}
cl5 t5 vss {cdelayin}
r6 t5 t6 {6*rscale}
c6 t6 0 {2.5f*cscale*cwire/0.15f}
cl6 t6 vss {cdelayin}
r7 t6 t7 {6*rscale}
c7 t7 0 {2.5f*cscale*cwire/0.15f}
cl7 t7 vss {cdelayin}
r8 t7 t8 {6*rscale}
c8 t8 0 {2.5f*cscale*cwire/0.15f}
cl8 t8 vss {cdelayin}
r9 t8 t9 {6*rscale}
c9 t9 0 {2.5f*cscale*cwire/0.15f}
cl9 t9 vss {cdelayin}
r10 t9 t10 {6*rscale}
c10 t10 0 {2.5f*cscale*cwire/0.15f}
cl10 t10 vss {cdelayin}
r11 t10 t11 {6*rscale}
c11 t11 0 {2.5f*cscale*cwire/0.15f}
cl11 t11 vss {cdelayin}
r12 t11 t12 {6*rscale}
c12 t12 0 {2.5f*cscale*cwire/0.15f}
cl12 t12 vss {cdelayin}
r13 t12 t13 {6*rscale}
c13 t13 0 {2.5f*cscale*cwire/0.15f}
cl13 t13 vss {cdelayin}
r14 t13 t14 {6*rscale}
c14 t14 0 {2.5f*cscale*cwire/0.15f}
cl14 t14 vss {cdelayin}
r15 t14 t15 {6*rscale}
c15 t15 0 {2.5f*cscale*cwire/0.15f}
cl15 t15 vss {cdelayin}
r16 t15 tail {6*rscale}
c16 tail 0 {2.5f*cscale*cwire/0.15f}
.ends clk_trunk

