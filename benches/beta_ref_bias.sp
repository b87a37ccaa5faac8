* beta_ref_bias: the reference's output current into the amplifier's bias diode, settled after an enable edge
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
meas tran bias_final avg bias from=30u to=40u
let ibias_ua = bias_final*1e6
print ibias_ua
.endc
.end
