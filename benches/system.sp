* system: wake at 1 mA, then 10 uA, with 30 mV of 10 kHz ripple on VIN, trim code 8
.param ripple=0.03 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
* 1 mA until 150 us, then 10 uA after a 100 ns edge
vloadset loadset 0 pwl(0 1m 150u 1m 150.1u 10u)

.control
save v(VOUT)
tran 20n 350u
* one ripple period at each load, the 10 uA window after the release overshoot has bled off
meas tran vout_1ma_min min v(VOUT) from=45u to=145u
meas tran vout_1ma_max max v(VOUT) from=45u to=145u
meas tran vout_10ua_min min v(VOUT) from=250u to=350u
meas tran vout_10ua_max max v(VOUT) from=250u to=350u
let vout = vout_1ma_min
print vout
let vout = vout_1ma_max
print vout
let vout = vout_10ua_min
print vout
let vout = vout_10ua_max
print vout
.endc
.end
