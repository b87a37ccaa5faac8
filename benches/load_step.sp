* load_step: 10 uA to 1 mA in 100 ns from a settled 10 uA, then two returns soon after a release
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
* steps at 150 us (settled), 205 us (5 us after a release) and 285 us (30 us after a release)
vloadset loadset 0 pwl(0 10u 150u 10u 150.1u 1m 200u 1m 200.1u 10u 205u 10u 205.1u 1m 255u 1m 255.1u 10u 285u 10u 285.1u 1m)

.control
save v(VOUT)
tran 10n 320u
meas tran before_settled find v(VOUT) at=150u
meas tran low_settled min v(VOUT) from=150u to=200u
meas tran before_return5 find v(VOUT) at=205u
meas tran low_return5 min v(VOUT) from=205u to=255u
meas tran before_return30 find v(VOUT) at=285u
meas tran low_return30 min v(VOUT) from=285u to=320u
let undershoot_mv = (before_settled - low_settled)*1e3
print undershoot_mv
let undershoot_mv = (before_return5 - low_return5)*1e3
print undershoot_mv
let undershoot_mv = (before_return30 - low_return30)*1e3
print undershoot_mv
.endc
.end
