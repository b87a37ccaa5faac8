* iq: input current with no load, enabled, from a transient
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 pulse(0 {vdd} 1u 10n 10n 1 2)
vloadset loadset 0 dc 0

.control
save i(vsupply) v(VOUT)
tran 50n 600u
* The wake overshoot at no load, up to 35 mV on the extracted core, bleeds through the string's 1 uA alone at about
* 0.1 mV/us, so the window starts 500 us after the edge.
meas tran supply_current avg i(vsupply) from=500u to=600u
meas tran vout_end avg v(VOUT) from=500u to=600u
meas tran vout_early avg v(VOUT) from=500u to=550u
meas tran vout_late avg v(VOUT) from=550u to=600u

* An output still bleeding an overshoot leaves the pass device off, so that window prints no figure and the row fails.
if abs(vout_late - vout_early) > 0.5m
  echo "Error: the output has not settled in the quiescent window"
else
  let iq_ua = -supply_current*1e6
  print iq_ua
end
.endc
.end
