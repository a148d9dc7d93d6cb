tx_bias bench

* SUPPLIES
* Every supply ramps from zero in 100 ps, as in the lane deck, so settle_ns sees the lane's start-up.
* The bias has its own source, which power_uw reads.
vsupply vdd 0 pwl(0 0 100p {vdd})
vsupply_bias vdd_bias 0 pwl(0 0 100p {vdd})

* REFERENCE CURRENT
iref 0 iref 20u
riref iref 0 1meg

* BIAS
x1 iref vgu vdd_bias 0 tx_bias

* PHASES
* ph_i rises at 100 ps + i * 62.5 ps, so UI k starts at 100 ps + k * 62.5 ps.
vph0 phs0 0 pulse(0 {vdd} 95p 10p 10p 115p 250p)
rph0 phs0 ph0 50
vph1 phs1 0 pulse(0 {vdd} 157.5p 10p 10p 115p 250p)
rph1 phs1 ph1 50
vph2 phs2 0 pulse(0 {vdd} 220p 10p 10p 115p 250p)
rph2 phs2 ph2 50
vph3 phs3 0 pulse(0 {vdd} 282.5p 10p 10p 115p 250p)
rph3 phs3 ph3 50

* DATA DRIVER
* UI 0-63 zeros while the bias settles, 64-79 a PRBS7 stretch, 80-103 ones, 104-111 PRBS7.
* Each q_i changes 20 ps after its UI ends, the hold edge of its budget.
vq0 qs0 0 pwl(0 0 3932.50p 0 3942.50p {vdd} 4432.50p {vdd} 4442.50p 0 4682.50p 0
+ 4692.50p {vdd} 6432.50p {vdd} 6442.50p 0 6682.50p 0 6692.50p {vdd})
rq0 qs0 q0 50
vq1 qs1 0 pwl(0 0 4995p 0 5005p {vdd} 6495p {vdd} 6505p 0)
rq1 qs1 q1 50
vq2 qs2 0 pwl(0 0 4307.50p 0 4317.50p {vdd} 6807.50p {vdd} 6817.50p 0)
rq2 qs2 q2 50
vq3 qs3 0 pwl(0 0 4370p 0 4380p {vdd} 4870p {vdd} 4880p 0 5120p 0
+ 5130p {vdd} 6870p {vdd} 6880p 0)
rq3 qs3 q3 50
x2 q0 q1 q2 q3 ph0 ph1 ph2 ph3 vgu pad_data vdd 0 tx_driver

* CLOCK DRIVER
* 1100 from the start, as the forwarded I clock
vclock_high clock_high 0 pwl(0 0 100p {vdd})
rclock0 clock_high clock_q0 50
rclock1 clock_high clock_q1 50
rclock2 0 clock_q2 50
rclock3 0 clock_q3 50
x3 clock_q0 clock_q1 clock_q2 clock_q3 ph0 ph1 ph2 ph3 vgu pad_clock vdd 0 tx_driver

* PAD LOADS
rpad_data pad_data 0 {50*rscale}
cpad_data pad_data 0 {150f*cscale}
rpad_clock pad_clock 0 {50*rscale}
cpad_clock pad_clock 0 {150f*cscale}

.control

* Vectors made here outlive the plot of the transient, which linearize leaves.
let voh_mv = 0
let target_mv = 0
let vgu_mv = 0
let vgu_ripple_mv = 0
let settle_ns = 0
let iref_v = 0
let power_uw = 0
let final = 0

tran 0.5p 7.1n

* LEVELS IN THE RUN OF ONES
* UI 84 to 100, clear of the rising edge and of the q edges that lead into the next zeros
meas tran high_level avg v(pad_data) from=5.35n to=6.4n
meas tran gate_level avg v(vgu) from=5.35n to=6.4n
meas tran gate_top max v(vgu) from=5.35n to=6.4n
meas tran gate_bottom min v(vgu) from=5.35n to=6.4n
meas tran iref_level avg v(iref) from=5.35n to=6.4n

* POWER OF THE BIAS
let bias_power = -v(vdd_bias) * i(vsupply_bias)
meas tran bias_power_avg avg bias_power from=4.1n to=7.1n

* LEVELS AS FIGURES
let voh_mv = 1000 * high_level
let target_mv = 1000 * v(vdd)[length(v(vdd)) - 1] * 170 / 700
let vgu_mv = 1000 * gate_level
let vgu_ripple_mv = 1000 * (gate_top - gate_bottom)
let iref_v = iref_level
let power_uw = 1e6 * bias_power_avg
let final = gate_level

* SETTLING
* vgu is averaged over each 250 ps clock period, which removes the clock driver's kick.
* settle_ns is the end of the last period whose mean is off the final level by more than 1 %,
* or the end of the first period when none is. linearize puts vgu on the 0.5 ps step of the
* transient, so index 200 is 100 ps.
linearize v(vgu)
let settle = 0.35e-9
let k = 0
while k < 16
  let first = 200 + k * 500
  let last = first + 499
  let period_mean = mean(v(vgu)[$&first,$&last])
  if abs(period_mean - final) > 0.01 * final
    let settle = (last + 1) * 0.5e-12
  end
  let k = k + 1
end
let settle_ns = 1e9 * settle

* FIGURES
echo "voh_mv = $&voh_mv"
echo "target_mv = $&target_mv"
echo "vgu_mv = $&vgu_mv"
echo "vgu_ripple_mv = $&vgu_ripple_mv"
echo "settle_ns = $&settle_ns"
echo "iref_v = $&iref_v"
echo "power_uw = $&power_uw"
.endc

.end
