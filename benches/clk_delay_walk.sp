clk_delay walk bench

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vss vss 0 0
vclk clock 0 pulse(0 {vdd} 820p 10p 10p 115p 250p)
rclk clock in 50

* CODE
* The code holds 40 from the start and walks down to 24, one step every 1031.25 ps. The first step is
* at 2050 ps, a whole number of clock periods from where the delay bench steps 40 to 39, so every
* step here meets the running clock at the same phase as in that bench's full sweep.
* Moving the walk 250 ps earlier stops the ff run on a time step too small at in, just after the
* step from 32 to 31.
vcode0 drive0 0 pulse(0 {vdd} 2045p 10p 10p 1021.25p 2062.5p 8)
rcode0 drive0 code0 50
vcode1 drive1 0 pulse(0 {vdd} 2045p 10p 10p 2052.5p 4125p 4)
rcode1 drive1 code1 50
vcode2 drive2 0 pulse(0 {vdd} 2045p 10p 10p 4115p 8250p 2)
rcode2 drive2 code2 50
vcode3 drive3 0 pulse({vdd} 0 2045p 10p 10p 8240p 16500p 1)
rcode3 drive3 code3 50
vcode4 drive4 0 pwl(0 0 10295p 0 10305p {vdd})
rcode4 drive4 code4 50
vcode5 drive5 0 pwl(0 {vdd} 10295p {vdd} 10305p 0)
rcode5 drive5 code5 50

* LINE AND SLICER CLOCK LOADS
x1 in code0 code1 code2 code3 code4 code5 out outb vdd vss clk_delay
cout out 0 4f
coutb outb 0 4f

* DESERIALIZER
vdes vdd_des 0 {vdd}
xdes s0 s1 s2 s3 out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g_rx vdd_des vss rx_deserializer

* SLICER OUTPUTS
* Each output inverts after four clock periods, which toggles all the deserializer's flops in each word.
vs0 drive_s0 0 pulse(0 {vdd} 1000p 10p 10p 990p 2000p)
rs0 drive_s0 s0 50
vs1 drive_s1 0 pulse(0 {vdd} 1062.5p 10p 10p 990p 2000p)
rs1 drive_s1 s1 50
vs2 drive_s2 0 pulse(0 {vdd} 1125p 10p 10p 990p 2000p)
rs2 drive_s2 s2 50
vs3 drive_s3 0 pulse(0 {vdd} 1187.5p 10p 10p 990p 2000p)
rs3 drive_s3 s3 50

* WORD LOADS
cd0 d0 0 {1f+cwire}
cd1 d1 0 {1f+cwire}
cd2 d2 0 {1f+cwire}
cd3 d3 0 {1f+cwire}
cd4 d4 0 {1f+cwire}
cd5 d5 0 {1f+cwire}
cd6 d6 0 {1f+cwire}
cd7 d7 0 {1f+cwire}
cd8 d8 0 {1f+cwire}
cd9 d9 0 {1f+cwire}
cd10 d10 0 {1f+cwire}
cd11 d11 0 {1f+cwire}
cd12 d12 0 {1f+cwire}
cd13 d13 0 {1f+cwire}
cd14 d14 0 {1f+cwire}
cd15 d15 0 {1f+cwire}
cclk clk1g_rx 0 {1f+cwire}

* vntol is loosened because the time step otherwise collapses on the 50 ohm driven pins at some corners.
.option reltol=3e-3 vntol=1e-4
* KLU runs this deck about a tenth faster than the default solver.
.option klu

.control
* The operating point of the inverter chains does not converge reliably on these models, so the run starts from uic.
* The last code is held for its own window and one word more, so the word clock's answer to the last
* step lies inside the run.
tran 3p 19550p uic
let half = v(vdd)[0] / 2
let window = 1031.25e-12
let start = 800e-12
let first = 825e-12
let first_step = 2050e-12
let last_step = first_step + 15 * window
let codes = vector(17)
let delay = vector(17)
let failures = 0

* CODE AND DELAY AT EVERY STEP
* Each code is read from its pins half a window before the step that ends it, and its delay on the
* first clock edge launched 150 ps after the step that set it.
let w = 0
while w < 17
  let at = first_step + (w - 0.5) * window
  let code = 0
  let weight = 1
  foreach pin code0 code1 code2 code3 code4 code5
    let level = -1
    meas tran level find v($pin) at=$&at > /dev/null
    if abs(level) > half / 2 & abs(level - 2 * half) > half / 2
      let failures = failures + 1
    end
    let code = code + weight * (level gt half)
    let weight = 2 * weight
  end
  let codes[w] = code

  let edge = ceil((first_step + (w - 1) * window + 150e-12 - first) / 250e-12) + 1
  let tin = -1
  let tout = -1
  meas tran tin when v(in)=$&half rise=$&edge > /dev/null
  meas tran tout when v(out)=$&half rise=$&edge td=$&start > /dev/null
  if tin < 0 | tout < 0
    let failures = failures + 1
  end
  let delay[w] = tout - tin
  let w = w + 1
end

* one-step changes
let steps = 0
let w = 1
while w < 17
  if abs(codes[w] - codes[w - 1]) = 1
    let steps = steps + 1
  end
  let w = w + 1
end

* NARROWEST PHASE OF OUT
let out_phase = 1
let last = -1
let final = -1
meas tran last when v(out)=$&half cross=1 td=$&start > /dev/null
meas tran final when v(out)=$&half cross=LAST > /dev/null
if last < 0 | final < 0
  let failures = failures + 1
end
let n = 0
while last < final - 1e-13
  let after = last + 1e-12
  let next = -1
  meas tran next when v(out)=$&half cross=1 td=$&after > /dev/null
  if next < 0 | n > 300
    let failures = failures + 1
    break
  end
  if next - last < out_phase
    let out_phase = next - last
  end
  let last = next
  let n = n + 1
end

* WORD CLOCK OVER THE WALK
* The count runs from start, before the first rise of out, to the last word-clock rise, which must
* come after every edge launched before the last step has left the line. The divider's state at start
* sets how many rises of out precede the first word-clock rise, and each later word takes four.
let word_first = -1
let word_last = -1
let out_final = -1
let state0 = -1
let state1 = -1
meas tran word_first when v(clk1g_rx)=$&half rise=1 td=$&start > /dev/null
meas tran word_last when v(clk1g_rx)=$&half rise=LAST > /dev/null
meas tran out_final when v(out)=$&half rise=LAST > /dev/null
meas tran state0 find v(xdes.divider0_q) at=$&start > /dev/null
meas tran state1 find v(xdes.divider1_q) at=$&start > /dev/null
if word_first < 0 | word_last < 0 | out_final < 0 | state0 < 0 | state1 < 0
  let failures = failures + 1
end
if word_last < last_step + vecmax(delay) + 250e-12
  let failures = failures + 1
end

* divider state at start
* (divider0_q, divider1_q) steps through (0,0) (1,0) (1,1) (0,1), and the word clock rises on the step back to (0,0).
if abs(state0 - half) < half / 2 | abs(state1 - half) < half / 2
  let failures = failures + 1
end
let bit0 = state0 gt half
let bit1 = state1 gt half
let leading = 4 - 2 * bit1 - abs(bit0 - bit1)

* word-clock phases and periods
let words = 0
let word_phase = 1
let word_period_min = 1
let word_period_max = 0
let crossing = word_first
let rising = word_first
let k = 0
while crossing < word_last - 1e-13
  let after = crossing + 1e-12
  let following = -1
  meas tran following when v(clk1g_rx)=$&half cross=1 td=$&after > /dev/null
  if following < 0 | k > 100
    let failures = failures + 1
    break
  end
  if following - crossing < word_phase
    let word_phase = following - crossing
  end
  let k = k + 1
  if k % 2 = 0
    let period = following - rising
    if period < word_period_min
      let word_period_min = period
    end
    if period > word_period_max
      let word_period_max = period
    end
    let rising = following
    let words = words + 1
  end
  let crossing = following
end
if k % 2 = 1
  let failures = failures + 1
end

* rises of out up to the last word
let edges = 0
let rise = start
let k = 0
while rise < word_last & rise < out_final - 1e-13
  let after = rise + 1e-12
  let following = -1
  meas tran following when v(out)=$&half rise=1 td=$&after > /dev/null
  if following < 0 | k > 200
    let failures = failures + 1
    break
  end
  if following < word_last
    let edges = edges + 1
  end
  let rise = following
  let k = k + 1
end

* FIGURES
let word_clock_slips = abs(words - (edges - leading) / 4)
let word_phase_min_ps = word_phase * 1e12
let word_period_min_ps = word_period_min * 1e12
let word_period_max_ps = word_period_max * 1e12
let out_phase_min_ps = out_phase * 1e12
let code_first = codes[0]
let code_last = codes[16]
if failures = 0
  echo "word_clock_slips = $&word_clock_slips"
  echo "word_phase_min_ps = $&word_phase_min_ps"
  echo "word_period_min_ps = $&word_period_min_ps"
  echo "word_period_max_ps = $&word_period_max_ps"
  echo "out_phase_min_ps = $&out_phase_min_ps"
  echo "steps = $&steps"
else
  echo "figures withheld because $&failures measurements failed"
end
echo "code walk: $&code_first to $&code_last, word clock: $&words periods after its first rise, against $&edges rises of out with $&leading before it"
.endc
.end
