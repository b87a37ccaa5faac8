* startup: the reference with its amplifier load, after an enable edge and after a 100 us input ramp with enable high
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vloadset loadset 0 dc 1m

* SECOND REGULATOR ON A RAMPED INPUT
* Its enable and trim pins follow the ramp through 1 kOhm, as when they are tied to VIN.
vramp ramp 0 pwl(0 0 100u {vdd})
rramp ramp VINRAMP 1
renramp ramp ENRAMP 1k
rtrimramp ramp TRIM3RAMP 1k
xramped VINRAMP 0 VOUTRAMP VREF ENRAMP 0 0 0 TRIM3RAMP stringtrim_ldo
coutramp VOUTRAMP esrramp 10n
resrramp esrramp 0 50m
bloadramp VOUTRAMP 0 i = 1m*min(1, max(0, v(VOUTRAMP)/0.05))

.control
save i(v.xdut.xcore.vbiasprobe) i(v.xramped.xcore.vbiasprobe)
tran 10n 150u
let bias = i(v.xdut.xcore.vbiasprobe)
let bias_ramp = i(v.xramped.xcore.vbiasprobe)
meas tran bias_final avg bias from=140u to=150u
meas tran bias_ramp_final avg bias_ramp from=140u to=150u
let bias_error = abs(bias/bias_final - 1) - 0.1
let bias_ramp_error = abs(bias_ramp/bias_ramp_final - 1) - 0.1
meas tran t_enable when bias_error=0 cross=last
meas tran t_ramp when bias_ramp_error=0 cross=last
* from the enable edge, and from the end of the ramp (0 where the bias was already within 10%)
let t_start_us = (t_enable - 1u)*1e6
print t_start_us
let t_start_us = (t_ramp - 100u)*1e6
if t_start_us < 0
  let t_start_us = 0
end
print t_start_us
let bias_na = bias_final*1e9
print bias_na
.endc
.end
