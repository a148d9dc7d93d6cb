* run at ss, 0.665 V, -40 C
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp -40.0
.param vdd=0.665
.param rscale=1.2
.param cscale=1.1
.param cwire=1.5e-16
.include cells.spice
vsupply vdd 0 pwl(0 0 100p {vdd})
vsupply_bias vdd_bias 0 pwl(0 0 100p {vdd})
iref 0 iref 20u
riref iref 0 1meg
x1 iref vgu vdd_bias 0 tx_bias
vph0 phs0 0 pulse(0 {vdd} 95p 10p 10p 115p 250p)
rph0 phs0 ph0 50
vph1 phs1 0 pulse(0 {vdd} 157.5p 10p 10p 115p 250p)
rph1 phs1 ph1 50
vph2 phs2 0 pulse(0 {vdd} 220p 10p 10p 115p 250p)
rph2 phs2 ph2 50
vph3 phs3 0 pulse(0 {vdd} 282.5p 10p 10p 115p 250p)
rph3 phs3 ph3 50
vq0 qs0 0 pwl(0 0 3932.50p 0 3942.50p {vdd} 4432.50p {vdd} 4442.50p 0 4682.50p 0  4692.50p {vdd} 6432.50p {vdd} 6442.50p 0 6682.50p 0 6692.50p {vdd})
rq0 qs0 q0 50
vq1 qs1 0 pwl(0 0 4995p 0 5005p {vdd} 6495p {vdd} 6505p 0)
rq1 qs1 q1 50
vq2 qs2 0 pwl(0 0 4307.50p 0 4317.50p {vdd} 6807.50p {vdd} 6817.50p 0)
rq2 qs2 q2 50
vq3 qs3 0 pwl(0 0 4370p 0 4380p {vdd} 4870p {vdd} 4880p 0 5120p 0  5130p {vdd} 6870p {vdd} 6880p 0)
rq3 qs3 q3 50
x2 q0 q1 q2 q3 ph0 ph1 ph2 ph3 vgu pad_data vdd 0 tx_driver
vclock_high clock_high 0 pwl(0 0 100p {vdd})
rclock0 clock_high clock_q0 50
rclock1 clock_high clock_q1 50
rclock2 0 clock_q2 50
rclock3 0 clock_q3 50
x3 clock_q0 clock_q1 clock_q2 clock_q3 ph0 ph1 ph2 ph3 vgu pad_clock vdd 0 tx_driver
rpad_data pad_data 0 {50*rscale}
cpad_data pad_data 0 {150f*cscale}
rpad_clock pad_clock 0 {50*rscale}
cpad_clock pad_clock 0 {150f*cscale}
.control
let voh_mv = 0
let target_mv = 0
let vgu_mv = 0
let vgu_ripple_mv = 0
let settle_ns = 0
let iref_v = 0
let power_uw = 0
let final = 0
tran 0.5p 7.1n
meas tran high_level avg v(pad_data) from=5.35n to=6.4n
meas tran gate_level avg v(vgu) from=5.35n to=6.4n
meas tran gate_top max v(vgu) from=5.35n to=6.4n
meas tran gate_bottom min v(vgu) from=5.35n to=6.4n
meas tran iref_level avg v(iref) from=5.35n to=6.4n
let bias_power = -v(vdd_bias) * i(vsupply_bias)
meas tran bias_power_avg avg bias_power from=4.1n to=7.1n
let voh_mv = 1000 * high_level
let target_mv = 1000 * v(vdd)[length(v(vdd)) - 1] * 170 / 700
let vgu_mv = 1000 * gate_level
let vgu_ripple_mv = 1000 * (gate_top - gate_bottom)
let iref_v = iref_level
let power_uw = 1e6 * bias_power_avg
let final = gate_level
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
echo "voh_mv = $&voh_mv"
echo "target_mv = $&target_mv"
echo "vgu_mv = $&vgu_mv"
echo "vgu_ripple_mv = $&vgu_ripple_mv"
echo "settle_ns = $&settle_ns"
echo "iref_v = $&iref_v"
echo "power_uw = $&power_uw"
.endc
.param vdd=0.665
.param rscale=1.2
.param cscale=1.1
.param cwire=1.5e-16
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
