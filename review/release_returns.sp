* release_returns: returns from 10 uA to 1 mA at 60, 100 and 200 us after a release, undershoot and lag node
.param ripple=0 acsupply=0 code=8
.include ../benches/fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vloadset loadset 0 pwl(0 10u 150u 10u 150.1u 1m 200u 1m 200.1u 10u 260u 10u 260.1u 1m 310u 1m 310.1u 10u 410u 10u
+ 410.1u 1m 460u 1m 460.1u 10u 660u 10u 660.1u 1m)

.control
save v(VOUT) v(xdut.xcore.xamplifier.LAG)
tran 10n 700u
compose returns values 260u 410u 660u
compose ends values 310u 460u 700u
foreach index 0 1 2
  let start = returns[$index]
  let stop = ends[$index]
  meas tran before find v(VOUT) at=$&start
  meas tran lowest min v(VOUT) from=$&start to=$&stop
  meas tran lag_at_return find v(xdut.xcore.xamplifier.LAG) at=$&start
  let undershoot_mv = (before - lowest)*1e3
  print undershoot_mv
end
.endc
.end
