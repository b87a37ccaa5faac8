* classab: class-AB sink, source and replica currents at no load, 10 uA, 100 uA and 1 mA
.param ripple=0 acsupply=0 code=8
.include ../benches/fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 dc {vdd}
vloadset loadset 0 dc 0

.control
foreach load 0 10u 100u 1m
  alter vloadset dc=$load
  op
  echo "load $load"
  let sink_ua = @m.xdut.xcore.xamplifier.xsink.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let source_ua = @m.xdut.xcore.xamplifier.xsource.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let x_v = v(xdut.xcore.xamplifier.X)
  let vout_v = v(VOUT)
  print vout_v sink_ua source_ua x_v
end
.endc
.end
