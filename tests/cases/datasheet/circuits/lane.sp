* lane: one data lane with its forwarded I and Q clocks across the package
* Neighbour traces of each channel come out as ports for the bench aggressors:
* data (na0 na2 at the transmit end, nb0 nb2 at the receive end), I (ia, ib) and Q (qa, qb).
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3 ireftx irefclk
+ r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r1c0 r1c1 r1c2 r1c3 r1c4 r1c5 r2c0 r2c1 r2c2 r2c3 r2c4 r2c5 r3c0 r3c1 r3c2 r3c3 r3c4 r3c5
+ di0 di1 di2 di3 di4 di5 dq0 dq1 dq2 dq3 dq4 dq5
+ na0 na2 nb0 nb2 ia0 ia2 ib0 ib2 qa0 qa2 qb0 qb2
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 clk1g_rx vddtx vddrx vddclk vddsclk vss
.ends lane
