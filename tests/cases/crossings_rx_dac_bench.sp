rx_dac bench

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f

* SUPPLY
vsupply vdd 0 {vdd}

* CODE INPUTS
* The sweep below sets the dc levels. The pwl steps the code 31, 32, 0, 63 at 0, 20, 40 and 60 ns.
vcode0 drive0 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.01n 0 60n 0 60.01n {vdd})
vcode1 drive1 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.01n 0 60n 0 60.01n {vdd})
vcode2 drive2 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.01n 0 60n 0 60.01n {vdd})
vcode3 drive3 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.01n 0 60n 0 60.01n {vdd})
vcode4 drive4 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.01n 0 60n 0 60.01n {vdd})
vcode5 drive5 0 dc 0 pwl(0 0 20n 0 20.01n {vdd} 40n {vdd} 40.01n 0 60n 0 60.01n {vdd})
rcode0 drive0 code0 50
rcode1 drive1 code1 50
rcode2 drive2 code2 50
rcode3 drive3 code3 50
rcode4 drive4 code4 50
rcode5 drive5 code5 50

* DEVICE UNDER TEST
x1 code0 code1 code2 code3 code4 code5 out vdd 0 rx_dac

* SLICER REFERENCE INPUT
cslicer out 0 2f
vclock clock_drive 0 pulse(0 {vdd} 0.1n 10p 10p 115p 250p)
rclock clock_drive clock 50
ckick clock out 0.3f

.control

* STATIC TRANSFER, ALL 64 CODES
* Results are kept in the const plot, which outlives the op plots dropped after each code.
op
let level = v(vdd)
set rail = $&level
destroy
setplot const
let rail = $rail
let volts = vector(64)
let supply = vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = rail * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let volts[code] = v(out)
  let supply[code] = -i(vsupply)
  destroy
  let code = code + 1
end

* CODE STEPS WITH KICKBACK
* Settling is judged against the static level of the new code with the kickback ripple present,
* so the ripple uses up part of the half-LSB band.
alter vcode5 dc = 0
foreach bit 0 1 2 3 4
  alter vcode$bit dc = $rail
end
tran 5p 80n
let lsb = (volts[63] - volts[0]) / 63
let band = lsb / 2
let error_mid = abs(v(out) - volts[32])
let error_full = abs(v(out) - volts[63])
meas tran settled_mid when error_mid=band cross=last from=20n to=40n
meas tran settled_full when error_full=band cross=last from=60n to=80n
meas tran ripple pp v(out) from=15n to=20n

* FIGURES
let codes = vector(64)
let inl = (volts - volts[0] - lsb * codes) / lsb
let dnl = (volts[1,63] - volts[0,62]) / lsb - 1
let lsb_mv = lsb * 1e3
let full_scale_mv = volts[63] * 1e3
let code28_mv = volts[28] * 1e3
let full_scale_of_vdd = volts[63] / rail
let code28_of_vdd = volts[28] / rail
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let settle_ns = (settled_mid - 20n) * 1e9
let settle_full_ns = (settled_full - 60n) * 1e9
let kickback_mv = ripple * 1e3
let power_uw = vecmax(supply) * rail * 1e6
let power_code28_uw = supply[28] * rail * 1e6
print lsb_mv full_scale_mv code28_mv full_scale_of_vdd code28_of_vdd
print inl_lsb dnl_lsb settle_ns settle_full_ns kickback_mv power_uw power_code28_uw
.endc

.end
