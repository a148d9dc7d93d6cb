clk_delay bench

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vclk clock 0 pulse(0 {vdd} 820p 10p 10p 115p 250p)
rclk clock in 50

* CODE
* The code starts at 63 and steps down by one every 1031.25 ps, four clock periods and an eighth,
* so the 63 steps land at eight phases of the running clock.
vcode0 drive0 0 pulse({vdd} 0 1826.25p 10p 10p 1021.25p 2062.5p)
rcode0 drive0 code0 50
vcode1 drive1 0 pulse({vdd} 0 2857.5p 10p 10p 2052.5p 4125p)
rcode1 drive1 code1 50
vcode2 drive2 0 pulse({vdd} 0 4920p 10p 10p 4115p 8250p)
rcode2 drive2 code2 50
vcode3 drive3 0 pulse({vdd} 0 9045p 10p 10p 8240p 16500p)
rcode3 drive3 code3 50
vcode4 drive4 0 pulse({vdd} 0 17295p 10p 10p 16490p 33000p)
rcode4 drive4 code4 50
vcode5 drive5 0 pulse({vdd} 0 33795p 10p 10p 32990p 66000p)
rcode5 drive5 code5 50

* LINE AND SLICER CLOCK LOADS
x1 in code0 code1 code2 code3 code4 code5 out outb vdd vss clk_delay
cout out 0 4f
coutb outb 0 4f

* vntol is loosened because the time step otherwise collapses on the 50 ohm driven pins at some corners.
.option reltol=3e-3 vntol=1e-4
* KLU runs this deck about a tenth faster than the default solver, with the same figures.
.option klu

.control
* The operating point of the inverter chains does not converge reliably on these models, so the run starts from uic.
tran 3p 66800p uic
let half = v(vdd)[0] / 2
let window = 1031.25e-12
let start = 800e-12
let first = 825e-12
let delay = vector(64)
let high = vector(64)
let skew = vector(64)
let failures = 0

* DELAY, DUTY AND SKEW AT EVERY CODE
* Each code is read on the first clock edge launched 150 ps after its step. Results go to /dev/null
* so that only the figures below are printed.
let w = 0
while w < 64
  let code = 63 - w
  let edge = ceil((start + w * window + 150e-12 - first) / 250e-12) + 1
  let tin = -1
  let tout = -1
  let tfall = -1
  let tbar = -1
  meas tran tin when v(in)=$&half rise=$&edge > /dev/null
  meas tran tout when v(out)=$&half rise=$&edge td=810p > /dev/null
  meas tran tfall when v(out)=$&half fall=$&edge td=810p > /dev/null
  meas tran tbar when v(outb)=$&half rise=$&edge td=810p > /dev/null
  if tin < 0 | tout < 0 | tfall < 0 | tbar < 0
    let failures = failures + 1
  end
  let delay[code] = tout - tin
  let high[code] = tfall - tout
  let skew[code] = tbar - tfall
  let w = w + 1
end

* POWER AT CODE 32
let from = start + 31 * window + 250e-12
let to = from + 500e-12
meas tran supply avg i(vdd) from=$&from to=$&to > /dev/null
let power_uw = -supply * v(vdd)[0] * 1e6

* NARROWEST PHASE OF OUT OVER ALL 63 STEPS
let min_pulse = 1
let last = -1
let final = -1
meas tran last when v(out)=$&half cross=1 td=810p > /dev/null
meas tran final when v(out)=$&half cross=LAST > /dev/null
let n = 0
while last < final - 1e-13
  let after = last + 1e-12
  meas tran next when v(out)=$&half cross=1 td=$&after > /dev/null
  if next - last < min_pulse
    let min_pulse = next - last
  end
  let last = next
  let n = n + 1
  if n > 700
    let failures = failures + 1
    break
  end
end

* FIGURES
let steps = delay[1,63] - delay[0,62]
let step_max_ps = vecmax(steps) * 1e12
let step_min_ps = vecmin(steps) * 1e12
let range_ps = (delay[63] - delay[0]) * 1e12
let delay0_ps = delay[0] * 1e12
let duty_error_ps = vecmax(abs(high - 125e-12)) * 1e12
let skew_ps = vecmax(abs(skew)) * 1e12
let min_pulse_ps = min_pulse * 1e12
let steady = vecmin(high)
if vecmin(250e-12 - high) < steady
  let steady = vecmin(250e-12 - high)
end
let phase_cut_ps = (steady - min_pulse) * 1e12
let meas_failures = failures
print meas_failures
if failures = 0
  print step_max_ps step_min_ps range_ps delay0_ps duty_error_ps skew_ps power_uw min_pulse_ps phase_cut_ps
else
  echo "figures withheld because a measurement failed"
end

* DELAY TABLE
let c = 0
while c < 64
  let ps = delay[c] * 1e12
  echo "code $&c: $&ps ps"
  let c = c + 1
end
.endc
.end
