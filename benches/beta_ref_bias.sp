* beta_ref_bias: the reference's output current into the amplifier's bias diode, settled after an enable edge, at the corner's supply and at 1.5 and 1.9 V
.param ripple=0 acsupply=0 code=8
.include fixture.spice
xpowerdown VIN 0 EN ENO ENB GATE power_down
xreference VIN 0 ENO ENB IBIAS beta_ref
xamplifier VIN 0 VREF VREF GATE IBIAS ENO ENB error_amp
xpass VIN GATE VOUT pass_fet
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vloadset loadset 0 dc 0

* OUTPUT HELD
* The amplifier runs open loop, so VOUT is held near 1.2 V and the pass device only loads GATE.
vhold hold 0 dc 1.2
rhold hold VOUT 1

.control
save @m.xamplifier.xbias.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 40u
let bias = @m.xamplifier.xbias.msky130_fd_pr__pfet_01v8_lvt[id]
let tail = time ge 30u
let ibias_ua = 1e6*mean(bias*tail)/mean(tail)
print ibias_ua

* SUPPLY SENSITIVITY
* The same settled current at both ends of the input range, per volt of VIN and relative to their mean.
alterparam vdd = 1.5
reset
tran 10n 40u
let bias = @m.xamplifier.xbias.msky130_fd_pr__pfet_01v8_lvt[id]
let tail = time ge 30u
let ibias_low_ua = 1e6*mean(bias*tail)/mean(tail)
* Each run is a new plot, so the low figure is carried over in a shell variable.
set low = "$&ibias_low_ua"
alterparam vdd = 1.9
reset
tran 10n 40u
let bias = @m.xamplifier.xbias.msky130_fd_pr__pfet_01v8_lvt[id]
let tail = time ge 30u
let ibias_high_ua = 1e6*mean(bias*tail)/mean(tail)
let ibias_low_ua = $low
let supply_sensitivity_pct = 100*(ibias_high_ua - ibias_low_ua)/(0.4*(ibias_high_ua + ibias_low_ua)/2)
print ibias_low_ua ibias_high_ua supply_sensitivity_pct
.endc
.end
