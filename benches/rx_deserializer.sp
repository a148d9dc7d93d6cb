rx_deserializer bench

* Stack nodes between two off transistors float when cold, which leaves the matrix near singular and
* the operating point without a solution. A 1 Gohm shunt on every node (under 1 nA) cures it.
.option rshunt=1e9

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
.param tdec_early=20p tdec_late=60p
.param early_state0=0 early_state1=0 late_state0=1 late_state1=0
.csparam half={vdd/2}

* SLOT
.subckt slot ck s0 s1 s2 s3 supply
rck ck ck4 50
rs0 s0 s0_pin 50
rs1 s1 s1_pin 50
rs2 s2 s2_pin 50
rs3 s3 s3_pin 50
x1 s0_pin s1_pin s2_pin s3_pin ck4 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ clk1g_rx supply 0 rx_deserializer
cd0 d0 0 1f
cd1 d1 0 1f
cd2 d2 0 1f
cd3 d3 0 1f
cd4 d4 0 1f
cd5 d5 0 1f
cd6 d6 0 1f
cd7 d7 0 1f
cd8 d8 0 1f
cd9 d9 0 1f
cd10 d10 0 1f
cd11 d11 0 1f
cd12 d12 0 1f
cd13 d13 0 1f
cd14 d14 0 1f
cd15 d15 0 1f
cclk clk1g_rx 0 1f
.ends

* CLOCK
vck ck 0 pulse(0 {vdd} 50p 10p 10p 115p 250p)

* SLICER OUTPUTS
* PRBS7 in serial order up to cycle 28, slicer i carrying bits i, i+4, i+8 and so on. From cycle 28
* every lane toggles and its edges jump by 40 ps and then walk 2.5 ps a cycle, earlier in the
* early set and later in the late set, so the first wrong bit of a lane gives its hold or setup margin.
vearly0 early0 0 pwl(0 0 50p 0 60p {vdd} 550p {vdd} 560p 0 1300p 0 1310p {vdd} 1550p {vdd} 1560p 0 2050p 0 2060p {vdd}
+ 2300p {vdd} 2310p 0 2800p 0 2810p {vdd} 3300p {vdd} 3310p 0 3550p 0 3560p {vdd} 4050p {vdd} 4060p 0
+ 4300p 0 4310p {vdd} 4550p {vdd} 4560p 0 4800p 0 4810p {vdd} 5300p {vdd} 5310p 0 5550p 0 5560p {vdd}
+ 6550p {vdd} 6560p 0 6800p 0 6810p {vdd} 7010p {vdd} 7020p 0 7257.5p 0 7267.5p {vdd} 7505p {vdd}
+ 7515p 0 7752.5p 0 7762.5p {vdd} 8000p {vdd} 8010p 0 8247.5p 0 8257.5p {vdd} 8495p {vdd} 8505p 0
+ 8742.5p 0 8752.5p {vdd} 8990p {vdd} 9000p 0 9237.5p 0 9247.5p {vdd} 9485p {vdd} 9495p 0 9732.5p 0
+ 9742.5p {vdd} 9980p {vdd} 9990p 0 10227.5p 0 10237.5p {vdd} 10475p {vdd} 10485p 0 10722.5p 0
+ 10732.5p {vdd} 10970p {vdd} 10980p 0 11217.5p 0 11227.5p {vdd})
+ td={tdec_early}
vearly1 early1 0 pwl(0 0 112.5p 0 122.5p {vdd} 612.5p {vdd} 622.5p 0 862.5p 0 872.5p {vdd} 1112.5p {vdd} 1122.5p 0
+ 1612.5p 0 1622.5p {vdd} 1862.5p {vdd} 1872.5p 0 2112.5p 0 2122.5p {vdd} 2862.5p {vdd} 2872.5p 0
+ 3112.5p 0 3122.5p {vdd} 3862.5p {vdd} 3872.5p 0 4362.5p 0 4372.5p {vdd} 4862.5p {vdd} 4872.5p 0
+ 5362.5p 0 5372.5p {vdd} 5612.5p {vdd} 5622.5p 0 5862.5p 0 5872.5p {vdd} 6112.5p {vdd} 6122.5p 0
+ 6362.5p 0 6372.5p {vdd} 6612.5p {vdd} 6622.5p 0 6862.5p 0 6872.5p {vdd} 7072.5p {vdd} 7082.5p 0
+ 7320p 0 7330p {vdd} 7567.5p {vdd} 7577.5p 0 7815p 0 7825p {vdd} 8062.5p {vdd} 8072.5p 0 8310p 0
+ 8320p {vdd} 8557.5p {vdd} 8567.5p 0 8805p 0 8815p {vdd} 9052.5p {vdd} 9062.5p 0 9300p 0 9310p {vdd}
+ 9547.5p {vdd} 9557.5p 0 9795p 0 9805p {vdd} 10042.5p {vdd} 10052.5p 0 10290p 0 10300p {vdd}
+ 10537.5p {vdd} 10547.5p 0 10785p 0 10795p {vdd} 11032.5p {vdd} 11042.5p 0 11280p 0 11290p {vdd})
+ td={tdec_early}
vearly2 early2 0 pwl(0 0 175p 0 185p {vdd} 675p {vdd} 685p 0 2175p 0 2185p {vdd} 2425p {vdd} 2435p 0 3675p 0 3685p {vdd}
+ 4175p {vdd} 4185p 0 5175p 0 5185p {vdd} 5425p {vdd} 5435p 0 5675p 0 5685p {vdd} 5925p {vdd} 5935p 0
+ 6675p 0 6685p {vdd} 7135p {vdd} 7145p 0 7382.5p 0 7392.5p {vdd} 7630p {vdd} 7640p 0 7877.5p 0
+ 7887.5p {vdd} 8125p {vdd} 8135p 0 8372.5p 0 8382.5p {vdd} 8620p {vdd} 8630p 0 8867.5p 0
+ 8877.5p {vdd} 9115p {vdd} 9125p 0 9362.5p 0 9372.5p {vdd} 9610p {vdd} 9620p 0 9857.5p 0
+ 9867.5p {vdd} 10105p {vdd} 10115p 0 10352.5p 0 10362.5p {vdd} 10600p {vdd} 10610p 0 10847.5p 0
+ 10857.5p {vdd} 11095p {vdd} 11105p 0 11342.5p 0 11352.5p {vdd})
+ td={tdec_early}
vearly3 early3 0 pwl(0 0 237.5p 0 247.5p {vdd} 487.5p {vdd} 497.5p 0 1237.5p 0 1247.5p {vdd} 1487.5p {vdd} 1497.5p 0
+ 1737.5p 0 1747.5p {vdd} 2237.5p {vdd} 2247.5p 0 2737.5p 0 2747.5p {vdd} 3487.5p {vdd} 3497.5p 0
+ 3737.5p 0 3747.5p {vdd} 3987.5p {vdd} 3997.5p 0 4237.5p 0 4247.5p {vdd} 4487.5p {vdd} 4497.5p 0
+ 4987.5p 0 4997.5p {vdd} 6237.5p {vdd} 6247.5p 0 6487.5p 0 6497.5p {vdd} 6737.5p {vdd} 6747.5p 0
+ 7197.5p 0 7207.5p {vdd} 7445p {vdd} 7455p 0 7692.5p 0 7702.5p {vdd} 7940p {vdd} 7950p 0 8187.5p 0
+ 8197.5p {vdd} 8435p {vdd} 8445p 0 8682.5p 0 8692.5p {vdd} 8930p {vdd} 8940p 0 9177.5p 0
+ 9187.5p {vdd} 9425p {vdd} 9435p 0 9672.5p 0 9682.5p {vdd} 9920p {vdd} 9930p 0 10167.5p 0
+ 10177.5p {vdd} 10415p {vdd} 10425p 0 10662.5p 0 10672.5p {vdd} 10910p {vdd} 10920p 0 11157.5p 0
+ 11167.5p {vdd} 11405p {vdd} 11415p 0)
+ td={tdec_early}
vlate0 late0 0 pwl(0 0 50p 0 60p {vdd} 550p {vdd} 560p 0 1300p 0 1310p {vdd} 1550p {vdd} 1560p 0 2050p 0 2060p {vdd}
+ 2300p {vdd} 2310p 0 2800p 0 2810p {vdd} 3300p {vdd} 3310p 0 3550p 0 3560p {vdd} 4050p {vdd} 4060p 0
+ 4300p 0 4310p {vdd} 4550p {vdd} 4560p 0 4800p 0 4810p {vdd} 5300p {vdd} 5310p 0 5550p 0 5560p {vdd}
+ 6550p {vdd} 6560p 0 6800p 0 6810p {vdd} 7090p {vdd} 7100p 0 7342.5p 0 7352.5p {vdd} 7595p {vdd}
+ 7605p 0 7847.5p 0 7857.5p {vdd} 8100p {vdd} 8110p 0 8352.5p 0 8362.5p {vdd} 8605p {vdd} 8615p 0
+ 8857.5p 0 8867.5p {vdd} 9110p {vdd} 9120p 0 9362.5p 0 9372.5p {vdd} 9615p {vdd} 9625p 0 9867.5p 0
+ 9877.5p {vdd} 10120p {vdd} 10130p 0 10372.5p 0 10382.5p {vdd} 10625p {vdd} 10635p 0 10877.5p 0
+ 10887.5p {vdd} 11130p {vdd} 11140p 0 11382.5p 0 11392.5p {vdd})
+ td={tdec_late}
vlate1 late1 0 pwl(0 0 112.5p 0 122.5p {vdd} 612.5p {vdd} 622.5p 0 862.5p 0 872.5p {vdd} 1112.5p {vdd} 1122.5p 0
+ 1612.5p 0 1622.5p {vdd} 1862.5p {vdd} 1872.5p 0 2112.5p 0 2122.5p {vdd} 2862.5p {vdd} 2872.5p 0
+ 3112.5p 0 3122.5p {vdd} 3862.5p {vdd} 3872.5p 0 4362.5p 0 4372.5p {vdd} 4862.5p {vdd} 4872.5p 0
+ 5362.5p 0 5372.5p {vdd} 5612.5p {vdd} 5622.5p 0 5862.5p 0 5872.5p {vdd} 6112.5p {vdd} 6122.5p 0
+ 6362.5p 0 6372.5p {vdd} 6612.5p {vdd} 6622.5p 0 6862.5p 0 6872.5p {vdd} 7152.5p {vdd} 7162.5p 0
+ 7405p 0 7415p {vdd} 7657.5p {vdd} 7667.5p 0 7910p 0 7920p {vdd} 8162.5p {vdd} 8172.5p 0 8415p 0
+ 8425p {vdd} 8667.5p {vdd} 8677.5p 0 8920p 0 8930p {vdd} 9172.5p {vdd} 9182.5p 0 9425p 0 9435p {vdd}
+ 9677.5p {vdd} 9687.5p 0 9930p 0 9940p {vdd} 10182.5p {vdd} 10192.5p 0 10435p 0 10445p {vdd}
+ 10687.5p {vdd} 10697.5p 0 10940p 0 10950p {vdd} 11192.5p {vdd} 11202.5p 0 11445p 0 11455p {vdd})
+ td={tdec_late}
vlate2 late2 0 pwl(0 0 175p 0 185p {vdd} 675p {vdd} 685p 0 2175p 0 2185p {vdd} 2425p {vdd} 2435p 0 3675p 0 3685p {vdd}
+ 4175p {vdd} 4185p 0 5175p 0 5185p {vdd} 5425p {vdd} 5435p 0 5675p 0 5685p {vdd} 5925p {vdd} 5935p 0
+ 6675p 0 6685p {vdd} 7215p {vdd} 7225p 0 7467.5p 0 7477.5p {vdd} 7720p {vdd} 7730p 0 7972.5p 0
+ 7982.5p {vdd} 8225p {vdd} 8235p 0 8477.5p 0 8487.5p {vdd} 8730p {vdd} 8740p 0 8982.5p 0
+ 8992.5p {vdd} 9235p {vdd} 9245p 0 9487.5p 0 9497.5p {vdd} 9740p {vdd} 9750p 0 9992.5p 0
+ 10002.5p {vdd} 10245p {vdd} 10255p 0 10497.5p 0 10507.5p {vdd} 10750p {vdd} 10760p 0 11002.5p 0
+ 11012.5p {vdd} 11255p {vdd} 11265p 0 11507.5p 0 11517.5p {vdd})
+ td={tdec_late}
vlate3 late3 0 pwl(0 0 237.5p 0 247.5p {vdd} 487.5p {vdd} 497.5p 0 1237.5p 0 1247.5p {vdd} 1487.5p {vdd} 1497.5p 0
+ 1737.5p 0 1747.5p {vdd} 2237.5p {vdd} 2247.5p 0 2737.5p 0 2747.5p {vdd} 3487.5p {vdd} 3497.5p 0
+ 3737.5p 0 3747.5p {vdd} 3987.5p {vdd} 3997.5p 0 4237.5p 0 4247.5p {vdd} 4487.5p {vdd} 4497.5p 0
+ 4987.5p 0 4997.5p {vdd} 6237.5p {vdd} 6247.5p 0 6487.5p 0 6497.5p {vdd} 6737.5p {vdd} 6747.5p 0
+ 7277.5p 0 7287.5p {vdd} 7530p {vdd} 7540p 0 7782.5p 0 7792.5p {vdd} 8035p {vdd} 8045p 0 8287.5p 0
+ 8297.5p {vdd} 8540p {vdd} 8550p 0 8792.5p 0 8802.5p {vdd} 9045p {vdd} 9055p 0 9297.5p 0
+ 9307.5p {vdd} 9550p {vdd} 9560p 0 9802.5p 0 9812.5p {vdd} 10055p {vdd} 10065p 0 10307.5p 0
+ 10317.5p {vdd} 10560p {vdd} 10570p 0 10812.5p 0 10822.5p {vdd} 11065p {vdd} 11075p 0 11317.5p 0
+ 11327.5p {vdd} 11570p {vdd} 11580p 0)
+ td={tdec_late}

* SLOTS
vearly supply_early 0 {vdd}
xearly ck early0 early1 early2 early3 supply_early slot
vlate supply_late 0 {vdd}
xlate ck late0 late1 late2 late3 supply_late slot

* DIVIDER START STATES
.ic v(xearly.x1.divider0_q)={vdd*early_state0} v(xearly.x1.divider0_s)={vdd*(1-early_state0)}
.ic v(xearly.x1.divider1_q)={vdd*early_state1} v(xearly.x1.divider1_s)={vdd*(1-early_state1)}
.ic v(xlate.x1.divider0_q)={vdd*late_state0} v(xlate.x1.divider0_s)={vdd*(1-late_state0)}
.ic v(xlate.x1.divider1_q)={vdd*late_state1} v(xlate.x1.divider1_s)={vdd*(1-late_state1)}

.control
* Results that outlive a run are kept in the const plot.
setplot const
let errors = 0
let words_checked = 0
let start_states_ok = 0
let setup = vector(4) * 0 + 1
let hold = vector(4) * 0 + 1
let duty_error_ps = 0
let power_uw = 0

* EXPECTED BITS
let ramp_start = 28
let ramp_step = 2.5p
let ramp_jump = 40p
let bits = vector(184)
let n = 0
repeat 7
  let bits[n] = 1
  let n = n + 1
end
repeat 105
  let bits[n] = (bits[n - 7] + bits[n - 6]) % 2
  let n = n + 1
end
repeat 72
  let bits[n] = 1 - bits[n - 4]
  let n = n + 1
end
let guard = 100p
let first = 2n

* RUNS
* The first run takes divider states 0 and 1 through the ramp. The second takes states 2 and 3 through
* the PRBS words only.
foreach run 1 2
  if $run eq 2
    alterparam early_state0=1
    alterparam early_state1=1
    alterparam late_state0=0
    alterparam late_state1=1
    reset
  end
  save v(xearly.clk1g_rx) v(xearly.d0) v(xearly.d1) v(xearly.d2) v(xearly.d3) v(xearly.d4)
  save v(xearly.d5) v(xearly.d6) v(xearly.d7) v(xearly.d8) v(xearly.d9) v(xearly.d10) v(xearly.d11)
  save v(xearly.d12) v(xearly.d13) v(xearly.d14) v(xearly.d15) v(xlate.clk1g_rx) v(xlate.d0)
  save v(xlate.d1) v(xlate.d2) v(xlate.d3) v(xlate.d4) v(xlate.d5) v(xlate.d6) v(xlate.d7)
  save v(xlate.d8) v(xlate.d9) v(xlate.d10) v(xlate.d11) v(xlate.d12) v(xlate.d13) v(xlate.d14)
  save v(xlate.d15) i(vearly) i(vlate)
  * Steps of 4 ps or more stall at ff and -40 C (timestep too small), so the step is held to 2 ps.
  if $run eq 1
    tran 2p 14n
    let nwords = 11
  else
    tran 2p 5.6n
    let nwords = 3
  end

  * sample words
  * A bit reads 0 or 1 only when it holds from guard before to guard after the clk1g_rx fall.
  let words = vector(2 * 16 * nwords)
  foreach slot 0 1
    if $slot eq 0
      set name = early
    else
      set name = late
    end
    let k = 0
    while k lt nwords
      let fall = k + 1
      let edge = -1
      meas tran edge when v(x{$name}.clk1g_rx)=half fall=$&fall td=first > /dev/null
      let before = edge - guard
      let after = edge + guard
      foreach pin 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let early = -1
        let centre = -1
        let late = -1
        meas tran early find v(x{$name}.d{$pin}) at=before > /dev/null
        meas tran centre find v(x{$name}.d{$pin}) at=edge > /dev/null
        meas tran late find v(x{$name}.d{$pin}) at=after > /dev/null
        let bit = ((early gt half) + (centre gt half) + (late gt half)) / 3
        if edge lt 0
          let bit = 0.5
        end
        let words[($slot * nwords + k) * 16 + $pin] = bit
      end
      let k = k + 1
    end
  end

  * align and compare
  * Each slot's offset into the bit stream is found from its first word. Words that end before the ramp
  * are counted, and from the ramp on the first wrong bit of each lane is kept.
  foreach slot 0 1
    let base = $slot * nwords * 16
    let offset = -1
    let cand = 0
    repeat 96
      if offset lt 0
        let miss = mean(abs(bits[cand, cand + 15] - words[base, base + 15]))
        if miss eq 0
          let offset = cand
        end
      end
      let cand = cand + 1
    end
    let wrong = 0
    let checked = 0
    let fail = vector(4) * 0 - 1
    let k = 0
    while k lt nwords
      let pos = offset + 16 * k
      let here = base + 16 * k
      if pos + 16 le 4 * (ramp_start - 1)
        let checked = checked + 1
        let miss = mean(abs(bits[pos, pos + 15] - words[here, here + 15]))
        if (miss gt 0) or (offset lt 0)
          let wrong = wrong + 1
        end
      end
      if (pos + 16 gt 4 * (ramp_start - 1)) and (pos + 16 le 184) and (offset ge 0)
        foreach pin 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
          let lane = (pos + $pin) % 4
          if (pos + $pin ge 4 * (ramp_start - 1)) and (words[here + $pin] ne bits[pos + $pin]) and (fail[lane] lt 0)
            let fail[lane] = floor((pos + $pin) / 4)
          end
        end
      end
      let k = k + 1
    end
    let const.errors = const.errors + wrong
    let const.words_checked = const.words_checked + checked
    if (wrong eq 0) and (offset ge 0) and (checked gt 0)
      let const.start_states_ok = const.start_states_ok + 1
    end

    * margins, first run only
    * A margin is one step short of the last ramp bit that passed (late data: bit c - 1 met setup, early
    * data: edge c met hold), which covers the ramp's resolution. A lane that never failed is given the
    * end of the ramp, a lower bound, and a margin under the jump reads 0.
    if $run eq 1
      let last = floor((offset + 16 * nwords) / 4)
      if last gt 45
        let last = 45
      end
      foreach lane 0 1 2 3
        if fail[$lane] lt 0
          let fail[$lane] = last + 1
        end
        if $slot eq 1
          let margin = ramp_jump + (fail[$lane] - 2 - ramp_start) * ramp_step
          if fail[$lane] le ramp_start
            let margin = 0
          end
          let setup[$lane] = margin
        else
          let margin = ramp_jump + (fail[$lane] - 1 - ramp_start) * ramp_step
          if fail[$lane] lt ramp_start
            let margin = 0
          end
          let hold[$lane] = margin
        end
      end
    end
  end

  * clock and power, first run
  if $run eq 1
    let rise_time = -1
    let fall_time = -1
    let next_rise = -1
    meas tran rise_time when v(xearly.clk1g_rx)=half rise=3 td=first > /dev/null
    meas tran fall_time when v(xearly.clk1g_rx)=half fall=1 td=rise_time > /dev/null
    meas tran next_rise when v(xearly.clk1g_rx)=half rise=1 td=fall_time > /dev/null
    let const.duty_error_ps = (fall_time - rise_time - (next_rise - rise_time) / 2) / 1p
    meas tran current_early avg i(vearly) from=first to=6n > /dev/null
    meas tran current_late avg i(vlate) from=first to=6n > /dev/null
    let const.power_uw = -(current_early + current_late) / 2 * half * 2 / 1u
  end
end

* FIGURES
setplot const
let setup_margin_ps = vecmin(setup) / 1p
let hold_margin_ps = vecmin(hold) / 1p
let capture_margin_ps = setup_margin_ps
if hold_margin_ps lt setup_margin_ps
  let capture_margin_ps = hold_margin_ps
end
echo errors = $&errors
echo words_checked = $&words_checked
echo start_states_ok = $&start_states_ok
echo duty_error_ps = $&duty_error_ps
echo setup_margin_ps = $&setup_margin_ps
echo hold_margin_ps = $&hold_margin_ps
echo capture_margin_ps = $&capture_margin_ps
echo power_uw = $&power_uw
.endc

.end
