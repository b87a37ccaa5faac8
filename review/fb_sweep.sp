* fb_sweep: first stage and class-AB sink with FB swept from 0 to 0.6 V and VOUT held at 0 V, as at wake
.param ripple=0 acsupply=0 code=8
.include ../benches/fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FBSTRING FBAMP stringtrim_core
vfeedback FBAMP 0 dc 0
vloadset loadset 0 dc 0
venable enable 0 dc {vdd}
vhold hold 0 dc 0
rhold hold VOUT 1

.control
save all @m.xdut.xamplifier.xsink.msky130_fd_pr__nfet_01v8_lvt[id]
dc vfeedback 0 0.6 0.05
let sink_ua = @m.xdut.xamplifier.xsink.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let x_v = v(xdut.xamplifier.X)
print x_v sink_ua v(xdut.GATE)
meas dc sink_at_zero_ua find sink_ua at=0
.endc
.end
