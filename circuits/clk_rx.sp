* clk_rx: shared receive clock of a slice, I and Q
* The trunk runs past 16 lanes. This lane taps its far end, and the other 15 lanes load
* it with their own delay lines, supplied from vddx and held at code 32.
.subckt clk_rx padi padq tapi tapq vdd vddx vss
rti padi vss {50*rscale}
rtq padq vss {50*rscale}
xampi padi trunki0 vdd vss clk_amp
xampq padq trunkq0 vdd vss clk_amp
xtrunki trunki0 tapi vddx vss clk_trunk
xtrunkq trunkq0 tapq vddx vss clk_trunk

* WIRE LOAD
cw_ti0 trunki0 0 {cwire}
cw_tq0 trunkq0 0 {cwire}
.ends clk_rx

* TRUNK
* 16 taps, 800 um of M4 at about 6 ohm and 2.5 fF per 50 um
.subckt clk_trunk head tail vddx vss
r1 head t1 {6*rscale}
c1 t1 0 {2.5f*cscale}
xl1 t1 vddx vss lane_load
r2 t1 t2 {6*rscale}
c2 t2 0 {2.5f*cscale}
xl2 t2 vddx vss lane_load
r3 t2 t3 {6*rscale}
c3 t3 0 {2.5f*cscale}
xl3 t3 vddx vss lane_load
r4 t3 t4 {6*rscale}
c4 t4 0 {2.5f*cscale}
xl4 t4 vddx vss lane_load
r5 t4 t5 {6*rscale}
c5 t5 0 {2.5f*cscale}
xl5 t5 vddx vss lane_load
r6 t5 t6 {6*rscale}
c6 t6 0 {2.5f*cscale}
xl6 t6 vddx vss lane_load
r7 t6 t7 {6*rscale}
c7 t7 0 {2.5f*cscale}
xl7 t7 vddx vss lane_load
r8 t7 t8 {6*rscale}
c8 t8 0 {2.5f*cscale}
xl8 t8 vddx vss lane_load
r9 t8 t9 {6*rscale}
c9 t9 0 {2.5f*cscale}
xl9 t9 vddx vss lane_load
r10 t9 t10 {6*rscale}
c10 t10 0 {2.5f*cscale}
xl10 t10 vddx vss lane_load
r11 t10 t11 {6*rscale}
c11 t11 0 {2.5f*cscale}
xl11 t11 vddx vss lane_load
r12 t11 t12 {6*rscale}
c12 t12 0 {2.5f*cscale}
xl12 t12 vddx vss lane_load
r13 t12 t13 {6*rscale}
c13 t13 0 {2.5f*cscale}
xl13 t13 vddx vss lane_load
r14 t13 t14 {6*rscale}
c14 t14 0 {2.5f*cscale}
xl14 t14 vddx vss lane_load
r15 t14 t15 {6*rscale}
c15 t15 0 {2.5f*cscale}
xl15 t15 vddx vss lane_load
r16 t15 tail {6*rscale}
c16 tail 0 {2.5f*cscale}
.ends clk_trunk

* one other lane's delay line, code 32
.subckt lane_load in vddx vss
xline in vss vss vss vss vss vddx out outb vddx vss clk_delay
cw_out out 0 {cwire}
cw_outb outb 0 {cwire}
.ends lane_load
