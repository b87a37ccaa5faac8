* wake_light: enable edge from a long power-down at a light load, overshoot over the final level and time back inside 1%
.param ripple=0 acsupply=0 code=8 iload=10u
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vloadset loadset 0 dc {iload}

.control
save v(VOUT) v(xdut.xcore.xamplifier.LAG) v(xdut.xcore.xamplifier.WAKE)
tran 20n 300u
meas tran vout_final avg v(VOUT) from=280u to=300u
meas tran vout_peak max v(VOUT) from=1u to=300u
let overshoot_mv = (vout_peak - vout_final)*1e3
let band = abs(v(VOUT) - vout_final) - 0.01*vout_final
* A measure that fails leaves t_outside at 0, so the printed time is negative and fails the row.
let t_outside = 0
meas tran t_outside when band=0 cross=last
let t_settle_us = (t_outside - 1u)*1e6
print overshoot_mv t_settle_us
.endc
.end
