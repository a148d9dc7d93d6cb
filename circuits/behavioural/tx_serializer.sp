* behavioural tx_serializer: word register on the falling clk1g, a four-bit shift register a leg
.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss
aadc [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3] [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dd9 dd10 dd11 dd12 dd13 dd14 dd15 dclk dph0 dph1 dph2 dph3] bhv_adc
anclk dclk nclk bhv_inv
alate dclk late bhv_late
aw0 dd0 nclk null null w0 null bhv_dff
aw1 dd1 nclk null null w1 null bhv_dff
aw2 dd2 nclk null null w2 null bhv_dff
aw3 dd3 nclk null null w3 null bhv_dff
aw4 dd4 nclk null null w4 null bhv_dff
aw5 dd5 nclk null null w5 null bhv_dff
aw6 dd6 nclk null null w6 null bhv_dff
aw7 dd7 nclk null null w7 null bhv_dff
aw8 dd8 nclk null null w8 null bhv_dff
aw9 dd9 nclk null null w9 null bhv_dff
aw10 dd10 nclk null null w10 null bhv_dff
aw11 dd11 nclk null null w11 null bhv_dff
aw12 dd12 nclk null null w12 null bhv_dff
aw13 dd13 nclk null null w13 null bhv_dff
aw14 dd14 nclk null null w14 null bhv_dff
aw15 dd15 nclk null null w15 null bhv_dff

* LEG 0
aa0 late dph2 null null a0 null bhv_dff
ab0 a0 dph2 null null b0 null bhv_dff
ana0 a0 na0 bhv_inv
ald0 [na0 b0] ld0 bhv_and
anld0 ld0 nld0 bhv_inv
ax03 [ld0 w12] x0_3 bhv_and
ay03 [nld0 s0_3] y0_3 bhv_and
ao03 [x0_3 y0_3] n0_3 bhv_or
as03 n0_3 dph2 null null s0_3 null bhv_dff
ax02 [ld0 w8] x0_2 bhv_and
ay02 [nld0 s0_3] y0_2 bhv_and
ao02 [x0_2 y0_2] n0_2 bhv_or
as02 n0_2 dph2 null null s0_2 null bhv_dff
ax01 [ld0 w4] x0_1 bhv_and
ay01 [nld0 s0_2] y0_1 bhv_and
ao01 [x0_1 y0_1] n0_1 bhv_or
as01 n0_1 dph2 null null s0_1 null bhv_dff
ax00 [ld0 w0] x0_0 bhv_and
ay00 [nld0 s0_1] y0_0 bhv_and
ao00 [x0_0 y0_0] n0_0 bhv_or
as00 n0_0 dph2 null null s0_0 null bhv_dff

* LEG 1
aa1 late dph3 null null a1 null bhv_dff
ab1 a1 dph3 null null b1 null bhv_dff
ana1 a1 na1 bhv_inv
ald1 [na1 b1] ld1 bhv_and
anld1 ld1 nld1 bhv_inv
ax13 [ld1 w13] x1_3 bhv_and
ay13 [nld1 s1_3] y1_3 bhv_and
ao13 [x1_3 y1_3] n1_3 bhv_or
as13 n1_3 dph3 null null s1_3 null bhv_dff
ax12 [ld1 w9] x1_2 bhv_and
ay12 [nld1 s1_3] y1_2 bhv_and
ao12 [x1_2 y1_2] n1_2 bhv_or
as12 n1_2 dph3 null null s1_2 null bhv_dff
ax11 [ld1 w5] x1_1 bhv_and
ay11 [nld1 s1_2] y1_1 bhv_and
ao11 [x1_1 y1_1] n1_1 bhv_or
as11 n1_1 dph3 null null s1_1 null bhv_dff
ax10 [ld1 w1] x1_0 bhv_and
ay10 [nld1 s1_1] y1_0 bhv_and
ao10 [x1_0 y1_0] n1_0 bhv_or
as10 n1_0 dph3 null null s1_0 null bhv_dff

* LEG 2
aa2 late dph0 null null a2 null bhv_dff
ab2 a2 dph0 null null b2 null bhv_dff
ana2 a2 na2 bhv_inv
ald2 [na2 b2] ld2 bhv_and
anld2 ld2 nld2 bhv_inv
ax23 [ld2 w14] x2_3 bhv_and
ay23 [nld2 s2_3] y2_3 bhv_and
ao23 [x2_3 y2_3] n2_3 bhv_or
as23 n2_3 dph0 null null s2_3 null bhv_dff
ax22 [ld2 w10] x2_2 bhv_and
ay22 [nld2 s2_3] y2_2 bhv_and
ao22 [x2_2 y2_2] n2_2 bhv_or
as22 n2_2 dph0 null null s2_2 null bhv_dff
ax21 [ld2 w6] x2_1 bhv_and
ay21 [nld2 s2_2] y2_1 bhv_and
ao21 [x2_1 y2_1] n2_1 bhv_or
as21 n2_1 dph0 null null s2_1 null bhv_dff
ax20 [ld2 w2] x2_0 bhv_and
ay20 [nld2 s2_1] y2_0 bhv_and
ao20 [x2_0 y2_0] n2_0 bhv_or
as20 n2_0 dph0 null null s2_0 null bhv_dff

* LEG 3
aa3 late dph1 null null a3 null bhv_dff
ab3 a3 dph1 null null b3 null bhv_dff
ana3 a3 na3 bhv_inv
ald3 [na3 b3] ld3 bhv_and
anld3 ld3 nld3 bhv_inv
ax33 [ld3 w15] x3_3 bhv_and
ay33 [nld3 s3_3] y3_3 bhv_and
ao33 [x3_3 y3_3] n3_3 bhv_or
as33 n3_3 dph1 null null s3_3 null bhv_dff
ax32 [ld3 w11] x3_2 bhv_and
ay32 [nld3 s3_3] y3_2 bhv_and
ao32 [x3_2 y3_2] n3_2 bhv_or
as32 n3_2 dph1 null null s3_2 null bhv_dff
ax31 [ld3 w7] x3_1 bhv_and
ay31 [nld3 s3_2] y3_1 bhv_and
ao31 [x3_1 y3_1] n3_1 bhv_or
as31 n3_1 dph1 null null s3_1 null bhv_dff
ax30 [ld3 w3] x3_0 bhv_and
ay30 [nld3 s3_1] y3_0 bhv_and
ao30 [x3_0 y3_0] n3_0 bhv_or
as30 n3_0 dph1 null null s3_0 null bhv_dff
adac [s0_0 s1_0 s2_0 s3_0] [q0 q1 q2 q3] bhv_dac
.ends tx_serializer
