* behavioural models of the analog leaves

* TRANSMIT
.subckt tx_driver q0 q1 q2 q3 ph0 ph1 ph2 ph3 vgu pad vdd vss
bsel sel vss v = 2*v(vgu)*((v(q0)>v(vdd)/2)*(v(ph0)>v(vdd)/2)*(v(ph3)>v(vdd)/2)
+ + (v(q1)>v(vdd)/2)*(v(ph1)>v(vdd)/2)*(v(ph0)>v(vdd)/2)
+ + (v(q2)>v(vdd)/2)*(v(ph2)>v(vdd)/2)*(v(ph1)>v(vdd)/2)
+ + (v(q3)>v(vdd)/2)*(v(ph3)>v(vdd)/2)*(v(ph2)>v(vdd)/2))
rsel sel edge 100
csel edge vss 80f
eout thevenin vss edge vss 1
rout thevenin pad 50
.ends tx_driver

.subckt tx_bias iref vgu vdd vss
riref iref vss 10k
bvgu vgu vss v = v(vdd)*170/700
.ends tx_bias

* RECEIVE
.subckt rx_slicer in ref clk q qb vdd vss
bcmp cmp vss v = v(vdd)*(v(in) > v(ref))
aadc [cmp clk] [dcmp dclk] bhv_adc
adff dcmp dclk null null dq dqb bhv_dff
adac [dq dqb] [q qb] bhv_dac
cin in vss 2f
.ends rx_slicer

.subckt rx_dac code0 code1 code2 code3 code4 code5 out vdd vss
bdac level vss v = v(vdd)*190/700/63*((v(code0)>v(vdd)/2) + 2*(v(code1)>v(vdd)/2) + 4*(v(code2)>v(vdd)/2)
+ + 8*(v(code3)>v(vdd)/2) + 16*(v(code4)>v(vdd)/2) + 32*(v(code5)>v(vdd)/2))
rout level out 1k
cout out vss 200f
.ends rx_dac

* CLOCKS
.subckt clk_amp pad out vdd vss
ravg pad avg 1k
cavg avg vss 1p
bcmp cmp vss v = v(vdd)*(v(pad) > v(avg))
rcmp cmp slow 100
ccmp slow vss 50f
eout drive vss slow vss 1
rout drive out 50
.ends clk_amp

* Each stage waits on a 40 ps RC node for a share of the swing that grows with the code.
* Shares stay between one half and 0.8, so the set and reset thresholds never overlap and the
* node always gets past them within half a period. Two stages give more than a UI of range.
.subckt clk_delay in code0 code1 code2 code3 code4 code5 out outb vdd vss
bcode share vss v = 0.52 + 0.28/63*((v(code0)>v(vdd)/2) + 2*(v(code1)>v(vdd)/2) + 4*(v(code2)>v(vdd)/2)
+ + 8*(v(code3)>v(vdd)/2) + 16*(v(code4)>v(vdd)/2) + 32*(v(code5)>v(vdd)/2))
xfirst in share mid midb vdd vss bhv_delay_stage
xsecond mid share out outb vdd vss bhv_delay_stage
.ends clk_delay

.subckt bhv_delay_stage in share out outb vdd vss
rx in x 1k
cx x vss 40f
bset set vss v = v(vdd)*(v(x) > v(vdd)*v(share))
breset reset vss v = v(vdd)*(v(x) < v(vdd)*(1-v(share)))
aadc [set reset vdd] [dset dreset high] bhv_adc
alatch dset dreset high null null dq dqb bhv_sr
adac [dq dqb] [out outb] bhv_dac
.ends bhv_delay_stage
