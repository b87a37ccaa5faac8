* line_step: input stepped 1.5 to 1.9 V and back with 10 us edges, at 1 mA and then at 10 uA
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut input 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo

* STEPPED INPUT
* A source in series with the fixture's input sets the pin to 1.5 and 1.9 V whatever {vdd} is. The 10 us edges
* (40 mV/us) are faster than a harvester's boost output can slew with microfarads on it.
vline input VIN pwl(0 {1.5-vdd} 40u {1.5-vdd} 50u {1.9-vdd} 90u {1.9-vdd} 100u {1.5-vdd}
+ 250u {1.5-vdd} 260u {1.9-vdd} 350u {1.9-vdd} 360u {1.5-vdd})

* EN follows the stepped input from 1 us, as when its driver runs from VIN. The trim pins stay at {vdd}.
venable enable input pwl(0 -1.5 1u -1.5 1.01u 0)
* 1 mA until 140 us, then 10 uA after a 100 ns edge
vloadset loadset 0 pwl(0 1m 140u 1m 140.1u 10u)

.control
save v(VOUT) v(input)
tran 10n 480u

* Each edge is judged from its start to the next event, against VOUT at its start.
* rise is the peak above that level and dip the peak below it.
meas tran before_up_1ma find v(VOUT) at=40u
meas tran high_up_1ma max v(VOUT) from=40u to=90u
meas tran low_up_1ma min v(VOUT) from=40u to=90u
let line_up_1ma_rise_mv = (high_up_1ma - before_up_1ma)*1e3
let line_up_1ma_dip_mv = (before_up_1ma - low_up_1ma)*1e3
print line_up_1ma_rise_mv line_up_1ma_dip_mv

meas tran before_down_1ma find v(VOUT) at=90u
meas tran high_down_1ma max v(VOUT) from=90u to=140u
meas tran low_down_1ma min v(VOUT) from=90u to=140u
let line_down_1ma_rise_mv = (high_down_1ma - before_down_1ma)*1e3
let line_down_1ma_dip_mv = (before_down_1ma - low_down_1ma)*1e3
print line_down_1ma_rise_mv line_down_1ma_dip_mv

meas tran before_up_10ua find v(VOUT) at=250u
meas tran high_up_10ua max v(VOUT) from=250u to=350u
meas tran low_up_10ua min v(VOUT) from=250u to=350u
let line_up_10ua_rise_mv = (high_up_10ua - before_up_10ua)*1e3
let line_up_10ua_dip_mv = (before_up_10ua - low_up_10ua)*1e3
print line_up_10ua_rise_mv line_up_10ua_dip_mv

meas tran before_down_10ua find v(VOUT) at=350u
meas tran high_down_10ua max v(VOUT) from=350u to=480u
meas tran low_down_10ua min v(VOUT) from=350u to=480u
let line_down_10ua_rise_mv = (high_down_10ua - before_down_10ua)*1e3
let line_down_10ua_dip_mv = (before_down_10ua - low_down_10ua)*1e3
print line_down_10ua_rise_mv line_down_10ua_dip_mv

* settled output at 1.9 V less that at 1.5 V, over the 5 us before each down edge and each up edge
meas tran settled_low_1ma avg v(VOUT) from=35u to=40u
meas tran settled_high_1ma avg v(VOUT) from=85u to=90u
let line_shift_1ma_mv = (settled_high_1ma - settled_low_1ma)*1e3
print line_shift_1ma_mv
meas tran settled_low_10ua avg v(VOUT) from=245u to=250u
meas tran settled_high_10ua avg v(VOUT) from=345u to=350u
let line_shift_10ua_mv = (settled_high_10ua - settled_low_10ua)*1e3
print line_shift_10ua_mv
.endc
.end
