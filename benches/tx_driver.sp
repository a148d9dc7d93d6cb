tx_driver bench

* SUPPLY AND BIAS
* The bias block is stood in for by a source behind 1 kohm, with 2 pF of decap on vgu.
vsup vdd 0 {vdd}
vbias vgu_set 0 0.5
rbias vgu_set vgu 1k
cbias vgu 0 2p

* PHASES
* ph_i rises at -31.25 ps + i * 62.5 ps, so the operating point sits in the middle of UI 0 (leg 0).
vph0 phs0 0 pulse({vdd} 0 88.75p 10p 10p 115p 250p)
rph0 phs0 ph0 50
vph1 phs1 0 pulse(0 {vdd} 26.25p 10p 10p 115p 250p)
rph1 phs1 ph1 50
vph2 phs2 0 pulse(0 {vdd} 88.75p 10p 10p 115p 250p)
rph2 phs2 ph2 50
vph3 phs3 0 pulse({vdd} 0 26.25p 10p 10p 115p 250p)
rph3 phs3 ph3 50

* DATA
* UI 0-23 ones, 24-39 zeros, 40-55 1010, 56-103 a PRBS7 stretch with 24 ones in 48 bits.
* Each q_i changes 20 ps after its UI ends, which is the hold edge of its budget.
* vforce pulls q0 low for the pull-down operating point.
vq0 qs0 qf pwl(0 {vdd} 1301.25p {vdd} 1311.25p 0 2301.25p 0 2311.25p {vdd} 3301.25p {vdd} 3311.25p 0
+ 3551.25p 0 3561.25p {vdd} 4051.25p {vdd} 4061.25p 0 4551.25p 0 4561.25p {vdd}
+ 5301.25p {vdd} 5311.25p 0 5551.25p 0 5561.25p {vdd} 5801.25p {vdd} 5811.25p 0
+ 6051.25p 0 6061.25p {vdd})
rq0 qs0 q0 50
vq1 qs1 0 pwl(0 {vdd} 1363.75p {vdd} 1373.75p 0 3863.75p 0 3873.75p {vdd} 4113.75p {vdd} 4123.75p 0
+ 4613.75p 0 4623.75p {vdd} 5113.75p {vdd} 5123.75p 0 5363.75p 0 5373.75p {vdd}
+ 5863.75p {vdd} 5873.75p 0 6113.75p 0 6123.75p {vdd})
rq1 qs1 q1 50
vq2 qs2 0 pwl(0 {vdd} 1426.25p {vdd} 1436.25p 0 2426.25p 0 2436.25p {vdd} 3676.25p {vdd} 3686.25p 0
+ 3926.25p 0 3936.25p {vdd} 4676.25p {vdd} 4686.25p 0 4926.25p 0 4936.25p {vdd}
+ 5676.25p {vdd} 5686.25p 0 6176.25p 0 6186.25p {vdd})
rq2 qs2 q2 50
vq3 qs3 0 pwl(0 {vdd} 1488.75p {vdd} 1498.75p 0 3988.75p 0 3998.75p {vdd} 4238.75p {vdd} 4248.75p 0
+ 5488.75p 0 5498.75p {vdd} 5988.75p {vdd} 5998.75p 0)
rq3 qs3 q3 50
vforce qf 0 0

* LOAD
* the receiver's termination and pad, with the passives' spread as in the lane
rload pad 0 {50*rscale}
cload pad 0 {150f*cscale}
iprobe pad 0 0

x1 q0 q1 q2 q3 ph0 ph1 ph2 ph3 vgu pad vdd 0 tx_driver

* The switched-off legs leave floating nodes at the operating points, so each node gets a tiny shunt.
.options rshunt=1e9

.control

* Vectors made here outlive the plots of the analyses below.
let vset = 0
let vup1 = 0
let vup2 = 0
let vdn1 = 0
let vdn2 = 0

* VGU FOR A STATIC HIGH LEVEL OF 170 MV
dc vbias 0.35 0.7 0.01
meas dc vgu_found when v(pad)=0.17
let vset = vgu_found
alter vbias dc = $&vset

* IMPEDANCE FROM TWO LOADS
* q0 is forced low rather than swept, because a sweep through the predriver threshold fails to
* converge at ff.
dc iprobe -0.5m 0.5m 1m
let vup1 = v(pad)[0]
let vup2 = v(pad)[1]
let vlow_q0 = -1 * v(vdd)[0]
alter vforce dc = $&vlow_q0
dc iprobe -1m 0 1m
let vdn1 = v(pad)[0]
let vdn2 = v(pad)[1]
alter vforce dc = 0
alter iprobe dc = 0

tran 0.5p 6468.75p

* LEVELS
meas tran vhigh avg v(pad) from=218.75p to=1218.75p
meas tran vtop max v(pad) from=218.75p to=1218.75p
meas tran vbottom min v(pad) from=218.75p to=1218.75p
meas tran vlow avg v(pad) from=1718.75p to=2218.75p
meas tran vlow_top max v(pad) from=1718.75p to=2218.75p
meas tran vlow_bottom min v(pad) from=1718.75p to=2218.75p

* CROSSINGS OF THE 1010 PATTERN
* Boundaries 44-51 lie clear of the data changes that start the PRBS stretch.
let vmid = (vhigh + vlow) / 2
let k = 44
let dsum = 0
let dmax = -1
let dmin = 1
while k < 52
  let tfrom = -31.25e-12 + k * 62.5e-12 - 25e-12
  meas tran tcross when v(pad)=$&vmid cross=1 td=$&tfrom
  let dev = tcross - (-31.25e-12 + k * 62.5e-12)
  let dsum = dsum + dev
  let dmax = (dev gt dmax) * dev + (dev le dmax) * dmax
  let dmin = (dev lt dmin) * dev + (dev ge dmin) * dmin
  let k = k + 1
end
let dmean = dsum / 8

* POWER OVER THE PRBS SECTION
let psup = -v(vdd) * i(vsup)
meas tran psup_avg avg psup from=3468.75p to=6468.75p

* FIGURES
let vgu_mv = 1000 * vset
let voh_mv = 1000 * vhigh
let vol_mv = 1000 * vlow
let sag_mv = 1000 * (vtop - vbottom)
let low_ripple_mv = 1000 * (vlow_top - vlow_bottom)
let late = dmax - dmean
let early = dmean - dmin
let crossing_error_ps = 1e12 * ((late ge early) * late + (late lt early) * early)
let delay_ps = 1e12 * dmean
let rload_ohm = @rload[resistance]
let rpar = (vup1 - vup2) / 1m
let rup_ohm = 1 / (1 / rpar - 1 / rload_ohm)
let rpar = (vdn1 - vdn2) / 1m
let rdn_ohm = 1 / (1 / rpar - 1 / rload_ohm)
let power_uw = 1e6 * psup_avg
echo "vgu_mv = $&vgu_mv"
echo "voh_mv = $&voh_mv"
echo "vol_mv = $&vol_mv"
echo "sag_mv = $&sag_mv"
echo "low_ripple_mv = $&low_ripple_mv"
echo "crossing_error_ps = $&crossing_error_ps"
echo "delay_ps = $&delay_ps"
echo "rup_ohm = $&rup_ohm"
echo "rdn_ohm = $&rdn_ohm"
echo "power_uw = $&power_uw"
.endc

.end
