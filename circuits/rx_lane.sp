* rx_lane: termination, four slicers with their DACs, deserialiser and the lane's two delay lines
.subckt rx_lane pad tapi tapq r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 r1c0 r1c1 r1c2 r1c3 r1c4 r1c5 r2c0 r2c1 r2c2 r2c3 r2c4 r2c5 r3c0 r3c1 r3c2 r3c3 r3c4 r3c5 di0 di1 di2 di3 di4 di5 dq0 dq1 dq2 dq3 dq4 dq5 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g_rx vdd vddclk vss
rterm pad vss {50*rscale}

* DESKEW
xdli tapi di0 di1 di2 di3 di4 di5 cki ckib vddclk vss clk_delay
xdlq tapq dq0 dq1 dq2 dq3 dq4 dq5 ckq ckqb vddclk vss clk_delay

* SLICERS
xdac0 r0c0 r0c1 r0c2 r0c3 r0c4 r0c5 ref0 vdd vss rx_dac
xslc0 pad ref0 cki s0 sb0 vdd vss rx_slicer
xdac1 r1c0 r1c1 r1c2 r1c3 r1c4 r1c5 ref1 vdd vss rx_dac
xslc1 pad ref1 ckq s1 sb1 vdd vss rx_slicer
xdac2 r2c0 r2c1 r2c2 r2c3 r2c4 r2c5 ref2 vdd vss rx_dac
xslc2 pad ref2 ckib s2 sb2 vdd vss rx_slicer
xdac3 r3c0 r3c1 r3c2 r3c3 r3c4 r3c5 ref3 vdd vss rx_dac
xslc3 pad ref3 ckqb s3 sb3 vdd vss rx_slicer

* DESERIALISER
xdes s0 s1 s2 s3 cki d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g_rx vdd vss rx_deserializer

* WIRE LOAD
cw_cki cki 0 {cwire}
cw_ckq ckq 0 {cwire}
cw_ckib ckib 0 {cwire}
cw_ckqb ckqb 0 {cwire}
cw_ref0 ref0 0 {cwire}
cw_ref1 ref1 0 {cwire}
cw_ref2 ref2 0 {cwire}
cw_ref3 ref3 0 {cwire}
cw_s0 s0 0 {cwire}
cw_s1 s1 0 {cwire}
cw_s2 s2 0 {cwire}
cw_s3 s3 0 {cwire}
cw_sb0 sb0 0 {cwire}
cw_sb1 sb1 0 {cwire}
cw_sb2 sb2 0 {cwire}
cw_sb3 sb3 0 {cwire}
.ends rx_lane
