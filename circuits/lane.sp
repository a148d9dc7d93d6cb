* lane: one data lane with its forwarded I and Q clocks across the package
* Neighbour traces of each channel come out as ports for the bench aggressors:
* data (na0 na2 at the transmit end, nb0 nb2 at the receive end), I (ia, ib) and Q (qa, qb).
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3 ireftx irefclk
+ r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r1c0 r1c1 r1c2 r1c3 r1c4 r1c5 r2c0 r2c1 r2c2 r2c3 r2c4 r2c5 r3c0 r3c1 r3c2 r3c3 r3c4 r3c5
+ di0 di1 di2 di3 di4 di5 dq0 dq1 dq2 dq3 dq4 dq5
+ na0 na2 nb0 nb2 ia0 ia2 ib0 ib2 qa0 qa2 qb0 qb2
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 clk1g_rx vddtx vddrx vddclk vddsclk vss

* TRANSMIT
xtx d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3 ireftx padtx vddtx vss tx_lane

* FORWARDED CLOCKS
* I sends 1100 and Q 0110 through copies of the data driver, so both leave edge-aligned to the data
xdrvi vddsclk vddsclk vss vss ph0 ph1 ph2 ph3 vguclk padit vddsclk vss tx_driver
xdrvq vss vddsclk vddsclk vss ph0 ph1 ph2 ph3 vguclk padqt vddsclk vss tx_driver
xbiasclk irefclk vguclk vddsclk vss tx_bias

* PACKAGE
xchd na0 padtx na2 nb0 padrx nb2 channel
xchi ia0 padit ia2 ib0 padir ib2 channel
xchq qa0 padqt qa2 qb0 padqr qb2 channel

* RECEIVE
xclk padir padqr tapi tapq vddsclk vss clk_rx
xrx padrx tapi tapq r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r1c0 r1c1 r1c2 r1c3 r1c4 r1c5 r2c0 r2c1 r2c2 r2c3 r2c4 r2c5 r3c0 r3c1 r3c2 r3c3 r3c4 r3c5 di0 di1 di2 di3 di4 di5 dq0 dq1 dq2 dq3 dq4 dq5 rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 clk1g_rx vddrx vddclk vss rx_lane

* WIRE LOAD
cw_padtx padtx 0 {cwire}
cw_padit padit 0 {cwire}
cw_padqt padqt 0 {cwire}
cw_padrx padrx 0 {cwire}
cw_padir padir 0 {cwire}
cw_padqr padqr 0 {cwire}
cw_vguclk vguclk 0 {cwire}
cw_tapi tapi 0 {cwire}
cw_tapq tapq 0 {cwire}
.ends lane
