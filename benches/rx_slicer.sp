rx_slicer bench

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param tper=250p tedge=10p tstart=350p
.param vmid=85m vover=5m vswing=170m vsmall=10m
.param vlow=70m vstep=0.5m kramp=6 nramp=50 kend=58

* CLOCK
* The pulse train stops after edge kend-1 and the hold source raises the clock at edge kend,
* so the input capacitance can also be read with the clock held high.
vclk clkrun 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper} {kend})
vhold clksrc clkrun pwl(0 0 {tstart+kend*tper} 0 {tstart+kend*tper+tedge} {vdd})
rclk clksrc clk 50

* DATA INPUT
* First run: a vsmall step in reset, vlow while the reference settles, a ramp of vstep per
* cycle from edge kramp, and a vsmall step with the clock held high. Later runs rewrite it.
vin insrc 0 pwl(0 {vlow-vsmall} 100p {vlow-vsmall} {100p+tedge} {vlow}
+ {tstart+(kramp-0.5)*tper} {vlow}
+ {tstart+(kramp+nramp-0.5)*tper} {vlow+nramp*vstep}
+ {tstart+kend*tper+150p} {vlow+nramp*vstep}
+ {tstart+kend*tper+150p+tedge} {vlow+nramp*vstep-vsmall})
rin insrc inprobe 50
vprobe inprobe in 0

* REFERENCE
vref refsrc 0 {vmid}
rref refsrc ref {3k*rscale}
cref ref 0 {100f*cscale}

* SLICER AND LOAD
vsup vdd 0 {vdd}
x1 in ref clk q qb vdd 0 rx_slicer
cq q 0 1f
cqb qb 0 1f

* CONSTANTS FOR THE CONTROL SECTION
.csparam vsupply={vdd}
.csparam tper_c={tper}
.csparam tedge_c={tedge}
.csparam tstart_c={tstart}
.csparam vmid_c={vmid}
.csparam vover_c={vover}
.csparam vswing_c={vswing}
.csparam vsmall_c={vsmall}
.csparam vlow_c={vlow}
.csparam vstep_c={vstep}
.csparam kramp_c={kramp}
.csparam kend_c={kend}

.control
let vhalf = vsupply/2
set vhalf = "$&vhalf"
let tstop = tstart_c + kend_c*tper_c + 300p
tran 1p $&tstop

* OFFSET
* Edge k sees vlow + (k - kramp + 0.5)*vstep. The threshold is taken midway between the first
* edge that decides a one and the edge before it.
let tfrom = tstart_c + kramp_c*tper_c
meas tran tflip when v(q)=$vhalf rise=1 td=$&tfrom
let kflip = floor((tflip - tstart_c)/tper_c)
let vthreshold = vlow_c + (kflip - kramp_c)*vstep_c
let offset_mv = 1e3*(vthreshold - vmid_c)

* INPUT CAPACITANCE
let tfrom = tstart_c + kend_c*tper_c + 100p
let tto = tfrom + 150p
meas tran qreset integ i(vprobe) from=60p to=300p
meas tran qhold integ i(vprobe) from=$&tfrom to=$&tto
let input_reset_ff = 1e15*abs(qreset)/vsmall_c
let input_hold_ff = 1e15*abs(qhold)/vsmall_c
let input_ff = max(input_reset_ff, input_hold_ff)
echo "offset_mv = $&offset_mv"
echo "input_ff = $&input_ff"
echo "input_reset_ff = $&input_reset_ff"
echo "input_hold_ff = $&input_hold_ff"

* DECISION, POWER AND KICKBACK
* Ten edges alternate 5 mV above and below the threshold found above, so the latch flips on
* every edge. Edges 8 and 9 are timed, and edges 4 to 7 are averaged.
set points = ( 0 )
let k = 0
while k < 10
  let level = vthreshold + vover_c*(1 - 2*(k - 2*floor(k/2)))
  let tchange = tstart_c + (k - 0.5)*tper_c
  let tsettled = tchange + tedge_c
  if k = 0
    set points = ( $points $&level )
  else
    set points = ( $points $&tchange $&previous $&tsettled $&level )
  end
  let previous = level
  let k = k + 1
end
alter @vin[pwl] = [ $points ]
let tstop = tstart_c + 9*tper_c + 150p
tran 1p $&tstop

let tfrom = tstart_c + 8*tper_c - 20p
meas tran pos_q trig v(clk) val=$vhalf rise=1 td=$&tfrom targ v(q) val=$vhalf cross=1 td=$&tfrom
meas tran pos_qb trig v(clk) val=$vhalf rise=1 td=$&tfrom targ v(qb) val=$vhalf cross=1 td=$&tfrom
let tfrom = tstart_c + 9*tper_c - 20p
meas tran neg_q trig v(clk) val=$vhalf rise=1 td=$&tfrom targ v(q) val=$vhalf cross=1 td=$&tfrom
meas tran neg_qb trig v(clk) val=$vhalf rise=1 td=$&tfrom targ v(qb) val=$vhalf cross=1 td=$&tfrom
let decision_pos_ps = 1e12*max(pos_q, pos_qb)
let decision_neg_ps = 1e12*max(neg_q, neg_qb)
let decision_ps = max(decision_pos_ps, decision_neg_ps)

let tfrom = tstart_c + 4*tper_c
let tto = tstart_c + 8*tper_c
meas tran isupply avg i(vsup) from=$&tfrom to=$&tto
meas tran refmax max v(ref) from=$&tfrom to=$&tto
meas tran refmin min v(ref) from=$&tfrom to=$&tto
let power_uw = -1e6*isupply*vsupply
let kickback_mv = 1e3*max(refmax - vmid_c, vmid_c - refmin)

echo "decision_ps = $&decision_ps"
echo "decision_pos_ps = $&decision_pos_ps"
echo "decision_neg_ps = $&decision_neg_ps"
echo "kickback_mv = $&kickback_mv"
echo "power_uw = $&power_uw"

* APERTURE
* Edge 1 is sampled after a full step across vmid. A bisection over the step time finds the
* latest step that edge 1 still decides as the new level, once for each direction. Loop values
* are kept in variables because every run opens a plot of its own.
meas tran tclock when v(clk)=$vhalf rise=2
let tcheck = tclock + 140p
set tclock = "$&tclock"
set tcheck = "$&tcheck"
set tedge = "$&tedge_c"
foreach sign 1 -1
  let vold = vmid_c - $sign*vswing_c/2
  let vnew = vmid_c + $sign*vswing_c/2
  set vold = "$&vold"
  set vnew = "$&vnew"
  set early = -30e-12
  set late = 30e-12
  repeat 8
    let tmid = ($early + $late)/2
    let tbegin = $tclock + tmid - $tedge/2
    let tend = $tclock + tmid + $tedge/2
    set tmid = "$&tmid"
    set tbegin = "$&tbegin"
    set tend = "$&tend"
    alter @vin[pwl] = [ 0 $vold $tbegin $vold $tend $vnew ]
    tran 1p $tcheck
    meas tran qlevel find v(q) at=$tcheck > /dev/null
    if (qlevel - $vhalf)*($vnew - $vold) > 0
      set early = "$tmid"
    else
      set late = "$tmid"
    end
    destroy $curplot
  end
  let result = 1e12*($early + $late)/2
  if $sign > 0
    set aperture_rise = "$&result"
  else
    set aperture_fall = "$&result"
  end
end
let aperture_ps = ($aperture_rise + $aperture_fall)/2
echo "aperture_ps = $&aperture_ps"
echo "aperture_rise_ps = $aperture_rise"
echo "aperture_fall_ps = $aperture_fall"
.endc

.end
