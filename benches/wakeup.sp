* wakeup: enable edges at 1 mA, from a long power-down and after sleeps of 1, 2, 3, 5 and 10 us, time to within 1%
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
* Wakes at 1, 31, 62, 93, 125 and 160 us. Each wake is held 29 us or more, then a sleep of 1, 2, 3, 5 or 10 us follows.
venable enable 0 pwl(0 0 1u 0 1.01u {vdd} 30u {vdd} 30.01u 0 31u 0 31.01u {vdd} 60u {vdd} 60.01u 0 62u 0 62.01u {vdd}
+ 90u {vdd} 90.01u 0 93u 0 93.01u {vdd} 120u {vdd} 120.01u 0 125u 0 125.01u {vdd}
+ 150u {vdd} 150.01u 0 160u 0 160.01u {vdd})
vloadset loadset 0 dc 1m

.control
save v(VOUT) v(VIN) v(xdut.xcore.GATE) v(xdut.xcore.xamplifier.X) v(xdut.xcore.xamplifier.LAG) v(xdut.xcore.xamplifier.WAKE)
tran 5n 190u

* Each wake is judged against the mean of the last 4 us before the next sleep. A measure that fails leaves
* t_outside at 0, so the printed time is negative and fails the row rather than repeating the previous wake.
compose wakes values 1u 31u 62u 93u 125u 160u
compose sleeps values 30u 60u 90u 120u 150u 190u
foreach index 0 1 2 3 4 5
  let start = wakes[$index]
  let stop = sleeps[$index]
  let final_from = stop - 4e-6
  let t_outside = 0
  meas tran vout_final avg v(VOUT) from=$&final_from to=$&stop
  let band = abs(v(VOUT) - vout_final) - 0.01*vout_final
  meas tran t_outside when band=0 cross=last from=$&start to=$&stop
  let t_settle_us = (t_outside - start)*1e6
  echo "wake at $&start s"
  print t_settle_us
  meas tran lag_at_wake find v(xdut.xcore.xamplifier.LAG) at=$&start

  * Lag error where WAKE last falls through half of VIN, against the lag node's settled 1 mA level. A wake in which
  * WAKE never falls, or a failed measure, prints 9999 mV or more.
  let vin_final = 0
  let lag_final = -10
  meas tran vin_final avg v(VIN) from=$&final_from to=$&stop
  meas tran lag_final avg v(xdut.xcore.xamplifier.LAG) from=$&final_from to=$&stop
  let wake_half = vin_final/2
  let t_release = 0
  meas tran t_release when v(xdut.xcore.xamplifier.WAKE)=$&wake_half fall=last from=$&start to=$&final_from
  let lag_error_mv = 9999
  if t_release > start
    meas tran lag_at_release find v(xdut.xcore.xamplifier.LAG) at=$&t_release
    let lag_error_mv = (lag_at_release - lag_final)*1e3
  end
  print lag_error_mv
  meas tran vout_at_wake find v(VOUT) at=$&start
  meas tran vout_peak max v(VOUT) from=$&start to=$&stop
end
.endc
.end
