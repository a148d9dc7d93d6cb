* tx_lane: serializer, driver and bias of one data lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3 iref pad vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss tx_serializer
xdrv q0 q1 q2 q3 ph0 ph1 ph2 ph3 vgu pad vdd vss tx_driver
xbias iref vgu vdd vss tx_bias

* WIRE LOAD
cw_q0 q0 0 {cwire}
cw_q1 q1 0 {cwire}
cw_q2 q2 0 {cwire}
cw_q3 q3 0 {cwire}
cw_vgu vgu 0 {cwire}
.ends tx_lane
