* wakeup: enable edge at 1 mA, time to within 1% of the final output
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vloadset loadset 0 dc 1m

.control
save v(VOUT) v(xdut.xcore.GATE) v(xdut.xcore.xamplifier.X) v(xdut.xcore.xamplifier.LAG)
tran 5n 40u
meas tran vout_final avg v(VOUT) from=35u to=40u
let band = abs(v(VOUT) - vout_final) - 0.01*vout_final
meas tran t_outside when band=0 cross=last
let t_settle_us = (t_outside - 1u)*1e6
print t_settle_us
meas tran vout_peak max v(VOUT) from=1u to=40u
meas tran lag_peak max v(xdut.xcore.xamplifier.LAG) from=1u to=40u
meas tran x_peak max v(xdut.xcore.xamplifier.X) from=1u to=40u
meas tran gate_min min v(xdut.xcore.GATE) from=1u to=40u
.endc
.end
