tx_serializer bench

* SUPPLY
* The supply and every source start at 0 V, so that the operating point is found with every latch empty.
Vvdd vdd 0 pwl(0 0 100p {vdd})
Vvss vss 0 0

* CLOCKS
Vclk1g clk1g_drive 0 pulse(0 {vdd} 0 10p 10p 490p 1n)
Rclk1g clk1g_drive clk1g 50
Vph0 ph0_drive 0 pulse(0 {vdd} 0p 10p 10p 115p 250p)
Rph0 ph0_drive ph0 50
Vph1 ph1_drive 0 pulse(0 {vdd} 62.5p 10p 10p 115p 250p)
Rph1 ph1_drive ph1 50
Vph2 ph2_drive 0 pulse(0 {vdd} 125p 10p 10p 115p 250p)
Rph2 ph2_drive ph2 50
Vph3 ph3_drive 0 pulse(0 {vdd} 187.5p 10p 10p 115p 250p)
Rph3 ph3_drive ph3 50

* WORDS
* PRBS7 (x^7 + x^6 + 1, seed 1111111) with d0 sent first, changing 50 ps after clk1g rises
Vd0 d0_drive 0 pwl(0 0 5050p 0 5060p {vdd} 7050p {vdd} 7060p 0 11050p 0 11060p {vdd})
Rd0 d0_drive d0 50
Vd1 d1_drive 0 pwl(0 0 3050p 0 3060p {vdd} 4050p {vdd} 4060p 0 5050p 0 5060p {vdd}
+ 6050p {vdd} 6060p 0 9050p 0 9060p {vdd})
Rd1 d1_drive d1 50
Vd2 d2_drive 0 pwl(0 0 1050p 0 1060p {vdd} 5050p {vdd} 5060p 0 7050p 0 7060p {vdd}
+ 8050p {vdd} 8060p 0 11050p 0 11060p {vdd})
Rd2 d2_drive d2 50
Vd3 d3_drive 0 pwl(0 0 3050p 0 3060p {vdd} 4050p {vdd} 4060p 0 5050p 0 5060p {vdd}
+ 7050p {vdd} 7060p 0 9050p 0 9060p {vdd})
Rd3 d3_drive d3 50
Vd4 d4_drive 0 pwl(0 0 1050p 0 1060p {vdd} 4050p {vdd} 4060p 0 5050p 0 5060p {vdd}
+ 6050p {vdd} 6060p 0 7050p 0 7060p {vdd} 8050p {vdd} 8060p 0 10050p 0 10060p {vdd})
Rd4 d4_drive d4 50
Vd5 d5_drive 0 pwl(0 0 2050p 0 2060p {vdd} 7050p {vdd} 7060p 0 8050p 0 8060p {vdd}
+ 9050p {vdd} 9060p 0)
Rd5 d5_drive d5 50
Vd6 d6_drive 0 pwl(0 0 50p 0 60p {vdd} 1050p {vdd} 1060p 0 5050p 0 5060p {vdd}
+ 8050p {vdd} 8060p 0 11050p 0 11060p {vdd})
Rd6 d6_drive d6 50
Vd7 d7_drive 0 pwl(0 0 3050p 0 3060p {vdd} 4050p {vdd} 4060p 0 6050p 0 6060p {vdd}
+ 7050p {vdd} 7060p 0 9050p 0 9060p {vdd} 11050p {vdd} 11060p 0)
Rd7 d7_drive d7 50
Vd8 d8_drive 0 pwl(0 0 1050p 0 1060p {vdd} 3050p {vdd} 3060p 0 4050p 0 4060p {vdd}
+ 6050p {vdd} 6060p 0 7050p 0 7060p {vdd} 8050p {vdd} 8060p 0 9050p 0 9060p {vdd}
+ 11050p {vdd} 11060p 0)
Rd8 d8_drive d8 50
Vd9 d9_drive 0 pwl(0 0 1050p 0 1060p {vdd} 3050p {vdd} 3060p 0 4050p 0 4060p {vdd}
+ 8050p {vdd} 8060p 0 9050p 0 9060p {vdd} 11050p {vdd} 11060p 0)
Rd9 d9_drive d9 50
Vd10 d10_drive 0 pwl(0 0 1050p 0 1060p {vdd} 3050p {vdd} 3060p 0 6050p 0 6060p {vdd}
+ 8050p {vdd} 8060p 0 9050p 0 9060p {vdd} 10050p {vdd} 10060p 0)
Rd10 d10_drive d10 50
Vd11 d11_drive 0 pwl(0 0 1050p 0 1060p {vdd} 2050p {vdd} 2060p 0 4050p 0 4060p {vdd}
+ 5050p {vdd} 5060p 0 6050p 0 6060p {vdd} 9050p {vdd} 9060p 0 10050p 0 10060p {vdd})
Rd11 d11_drive d11 50
Vd12 d12_drive 0 pwl(0 0 50p 0 60p {vdd} 1050p {vdd} 1060p 0 2050p 0 2060p {vdd}
+ 5050p {vdd} 5060p 0 7050p 0 7060p {vdd} 9050p {vdd} 9060p 0 11050p 0 11060p {vdd})
Rd12 d12_drive d12 50
Vd13 d13_drive 0 pwl(0 0 50p 0 60p {vdd} 1050p {vdd} 1060p 0 3050p 0 3060p {vdd}
+ 4050p {vdd} 4060p 0 5050p 0 5060p {vdd} 6050p {vdd} 6060p 0 7050p 0 7060p {vdd}
+ 8050p {vdd} 8060p 0 9050p 0 9060p {vdd})
Rd13 d13_drive d13 50
Vd14 d14_drive 0 pwl(0 0 1050p 0 1060p {vdd} 8050p {vdd} 8060p 0)
Rd14 d14_drive d14 50
Vd15 d15_drive 0 pwl(0 0 6050p 0 6060p {vdd} 7050p {vdd} 7060p 0)
Rd15 d15_drive d15 50

* CELL AND LOADS
x1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk1g ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss tx_serializer
Cq0 q0 0 {2f*cscale}
Cq1 q1 0 {2f*cscale}
Cq2 q2 0 {2f*cscale}
Cq3 q3 0 {2f*cscale}

* CHECK
* Times are in ps, which after linearize is also the sample index, and a UI starts at the 50 % point of its phase.
* A bit counts only while q is within 20 % of vdd of its rail. Each window is searched 150 ps beyond its
* edges, so a margin of 150 means the bit did not change inside that span.
.control
tran 1p 13.55n 0 2p
linearize
let vsup = vecmax(v(vdd))

* expected bits
let count = 192
let expect = vector(count)
let state = 127
let n = 0
while n < count
  let feedback = (floor(state/64) + floor(state/32)) % 2
  let state = (state*2) % 128 + feedback
  let expect[n] = feedback
  let n = n + 1
end

* levels
foreach lane 0 1 2 3
  let high{$lane} = v(q{$lane}) gt 0.8*vsup
  let low{$lane} = v(q{$lane}) lt 0.2*vsup
end

* latency search over words 2 to 11, then margins at the latency found
let best = 0
let best_errors = 1e9
let latency = 0
let pass = 0
while pass < 7
  let errors = 0
  let setup = 1e9
  let hold = 1e9
  let checked = 0
  let word = 2
  while word < 12
    let slot = 0
    while slot < 4
      foreach lane 0 1 2 3
        let start = word*1000 + 5 + latency*250 + slot*250 + $lane*62.5
        let bit = expect[16*word + 4*slot + $lane]
        let middle = floor(start + 31)
        let first = floor(start - 40) - 150
        let early = bit*high{$lane}[first,middle] + (1 - bit)*low{$lane}[first,middle]
        let last_bad = vecmax((1 - early)*(vector(length(early)) + 1))
        let margin = start - 40 - (first + last_bad)
        if margin < setup
          let setup = margin
        end
        let final = ceil(start + 82.5) + 150
        let late = bit*high{$lane}[middle,final] + (1 - bit)*low{$lane}[middle,final]
        let first_bad = length(late) - vecmax((1 - late)*(length(late) - vector(length(late))))
        let spare = middle + first_bad - 1 - (start + 82.5)
        if spare < hold
          let hold = spare
        end
        if margin < 0 | spare < 0
          let errors = errors + 1
        end
        let checked = checked + 1
      end
      let slot = slot + 1
    end
    let word = word + 1
  end
  if pass < 6
    if errors < best_errors
      let best_errors = errors
      let best = latency
    end
    let latency = pass + 1
  end
  if pass = 5
    let latency = best
  end
  let pass = pass + 1
end

let supply = -vsup*mean(i(vvdd)[2005,12005])*1e6
echo "bits = $&checked"
echo "errors = $&errors"
echo "setup_margin_ps = $&setup"
echo "hold_margin_ps = $&hold"
echo "latency_cycles = $&latency"
echo "power_uw = $&supply"
.endc

.end
