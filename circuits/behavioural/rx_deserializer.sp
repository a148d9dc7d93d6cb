* behavioural rx_deserializer: capture on the ck4 edge inside each hold, shift four groups, load on the word clock
.subckt rx_deserializer s0 s1 s2 s3 ck4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g_rx vdd vss
aadc [s0 s1 s2 s3 ck4] [ds0 ds1 ds2 ds3 dck] bhv_adc
anck dck nck bhv_inv
af0 ds0 nck null null f0 null bhv_dff
af3 ds3 nck null null f3 null bhv_dff
af1 ds1 dck null null f1 null bhv_dff
af2 ds2 dck null null f2 null bhv_dff
ah0 f0 dck null null h0 null bhv_dff

* GROUP SHIFT
ag30 h0 dck null null r3_0 null bhv_dff
ag31 f1 dck null null r3_1 null bhv_dff
ag32 f2 dck null null r3_2 null bhv_dff
ag33 f3 dck null null r3_3 null bhv_dff
ag20 r3_0 dck null null r2_0 null bhv_dff
ag21 r3_1 dck null null r2_1 null bhv_dff
ag22 r3_2 dck null null r2_2 null bhv_dff
ag23 r3_3 dck null null r2_3 null bhv_dff
ag10 r2_0 dck null null r1_0 null bhv_dff
ag11 r2_1 dck null null r1_1 null bhv_dff
ag12 r2_2 dck null null r1_2 null bhv_dff
ag13 r2_3 dck null null r1_3 null bhv_dff
ag00 r1_0 dck null null r0_0 null bhv_dff
ag01 r1_1 dck null null r0_1 null bhv_dff
ag02 r1_2 dck null null r0_2 null bhv_dff
ag03 r1_3 dck null null r0_3 null bhv_dff

* DIVIDER
aj0 nj1 dck null null j0 null bhv_dff
aj1 j0 dck null null j1 nj1 bhv_dff

* OUTPUT WORD
ao0 r0_0 j0 null null o0 null bhv_dff
ao1 r0_1 j0 null null o1 null bhv_dff
ao2 r0_2 j0 null null o2 null bhv_dff
ao3 r0_3 j0 null null o3 null bhv_dff
ao4 r1_0 j0 null null o4 null bhv_dff
ao5 r1_1 j0 null null o5 null bhv_dff
ao6 r1_2 j0 null null o6 null bhv_dff
ao7 r1_3 j0 null null o7 null bhv_dff
ao8 r2_0 j0 null null o8 null bhv_dff
ao9 r2_1 j0 null null o9 null bhv_dff
ao10 r2_2 j0 null null o10 null bhv_dff
ao11 r2_3 j0 null null o11 null bhv_dff
ao12 r3_0 j0 null null o12 null bhv_dff
ao13 r3_1 j0 null null o13 null bhv_dff
ao14 r3_2 j0 null null o14 null bhv_dff
ao15 r3_3 j0 null null o15 null bhv_dff
adac [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 j0] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g_rx] bhv_dac
.ends rx_deserializer
