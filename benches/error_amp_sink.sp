* error_amp_sink: class-AB sink into the pass replica with FB at 0 V and VOUT held at 0 V, as at wake
.param ripple=0 acsupply=0 code=8
.include fixture.spice
xpowerdown VIN 0 EN ENO ENB GATE power_down
xreference VIN 0 ENO ENB IBIAS beta_ref
xamplifier VIN 0 VREF FB GATE IBIAS ENO ENB error_amp
xpass VIN GATE VOUT pass_fet
vfeedback feedback 0 dc 0
rfeedback feedback FB 10k
vhold hold 0 dc 0
rhold hold VOUT 1
vloadset loadset 0 dc 0
venable enable 0 pwl(0 0 1u 0 1.01u {vdd})

.control
save v(GATE) v(xamplifier.X) @m.xpass.xreplica.msky130_fd_pr__pfet_01v8[id]
tran 10n 20u
let sink_a = @m.xpass.xreplica.msky130_fd_pr__pfet_01v8[id]
meas tran sink_avg avg sink_a from=15u to=20u
let sink_ua = sink_avg*1e6
print sink_ua
meas tran gate_v find v(GATE) at=20u
meas tran x_v find v(xamplifier.X) at=20u
.endc
.end
