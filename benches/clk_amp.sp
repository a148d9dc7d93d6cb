clk_amp bench

* SUPPLIES
* Each amplifier has its own supply, so power_uw counts the 150 mV copy alone.
vsupply vdd 0 {vdd}
vsupply_100 vdd_100 0 {vdd}
vsupply_200 vdd_200 0 {vdd}

* PAD SOURCES
* Thevenin stand-ins for the pad. They start at the pad's DC level of 0 V, as the lane deck does.
vclock clock 0 pulse(0 0.15 0 30p 30p 95p 250p) ac 1
rclock clock pad 25
vclock_100 clock_100 0 pulse(0 0.10 0 30p 30p 95p 250p)
rclock_100 clock_100 pad_100 25
vclock_200 clock_200 0 pulse(0 0.20 0 30p 30p 95p 250p)
rclock_200 clock_200 pad_200 25

* AMPLIFIERS
x1 pad out vdd 0 clk_amp
x100 pad_100 out_100 vdd_100 0 clk_amp
x200 pad_200 out_200 vdd_200 0 clk_amp

* CLOCK TRUNK
* Four RC sections of wire, with four delay-line inputs of 1.5 fF on every tap
.subckt trunk near far
r1 near tap1 {25*rscale}
c1 tap1 0 {10f*cscale}
clanes1 tap1 0 6f
r2 tap1 tap2 {25*rscale}
c2 tap2 0 {10f*cscale}
clanes2 tap2 0 6f
r3 tap2 tap3 {25*rscale}
c3 tap3 0 {10f*cscale}
clanes3 tap3 0 6f
r4 tap3 far {25*rscale}
c4 far 0 {10f*cscale}
clanes4 far 0 6f
.ends

xtrunk out far trunk
xtrunk_100 out_100 far_100 trunk
xtrunk_200 out_200 far_200 trunk

* Steps of 0.5 ps also set the grid on which the duty cycle is computed below.
.tran 0.5p 6n

* DELAY AND POWER
.meas tran rise_delay trig v(pad) val=0.075 rise=1 td=5n targ v(out) val={vdd/2} rise=1 td=5n
.meas tran fall_delay trig v(pad) val=0.075 fall=1 td=5n targ v(out) val={vdd/2} fall=1 td=5n
.meas tran delay_ps param='(rise_delay+fall_delay)/2*1e12'
.meas tran supply_current avg i(vsupply) from=4n to=6n
.meas tran power_uw param='-supply_current*vdd*1e6'

.control
run

* DUTY CYCLE AT THE FAR END
* The high time is summed over a sliding window of one period, with the 50 % crossings
* interpolated inside each step, so every window gives one duty-cycle error. The settling
* time is the end of the last window whose error is beyond 3 ps.
linearize v(vdd) v(far) v(far_100) v(far_200)
let step = time[1] - time[0]
let points = length(time)
let period = floor(250p/step + 0.5)
let last = points - 2
let final = points - 1
let first = last - period
let later = period + 1
let start = first - floor(1n/step + 0.5)
let threshold = v(vdd)[0]/2
foreach case 150 100 200
  if $case = 150
    set node = far
  else
    set node = far_$case
  end
  let level = v($node) - threshold
  let left = level[0,$&last]
  let right = level[1,$&final]
  let fraction = (left + abs(left) + right + abs(right))/(2*(abs(left) + abs(right)) + 1e-12)
  let high = avg(fraction)*(vector(final) + 1)*step
  let error = high[$&period,$&last] - high[0,$&first] - 125p
  let ends = time[$&later,$&final]
  let tail = error[$&start,$&first]
  let duty_error_{$case}_ps = mean(tail)*1e12
  let settle_{$case}_ns = vecmax((abs(error) gt 3p)*ends)*1e9
  let swing_{$case}_mv = (vecmax(v($node)[$&start,$&final]) - vecmin(v($node)[$&start,$&final]))*1e3
end
let duty_error_ps = duty_error_150_ps
let settle_ns = settle_150_ns
let swing_mv = swing_150_mv
print duty_error_ps settle_ns swing_mv
print duty_error_100_ps settle_100_ns swing_100_mv
print duty_error_200_ps settle_200_ns swing_200_mv

* GAIN OF THE SELF-BIASED STAGE
ac lin 1 4g 4g
let amp_gain = mag(v(x1.amp))
print amp_gain

* Without quit, ngspice -b runs the analyses a second time after this block.
quit
.endc
