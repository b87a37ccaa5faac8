* psrr: rejection of input ripple from 100 Hz to 10 MHz at 1 mA, at {vdd}
.param ripple=0 acsupply=1 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 dc {vdd}
vloadset loadset 0 dc 1m

.control
op
* The reference starts from a kick that an operating point doesn't see, so check that the loop regulates.
let vout_op = v(VOUT)
print vout_op
* An operating point that does not regulate prints no figure, so the row fails.
if abs(vout_op - 1.2) > 0.06
  echo "Error: the operating point does not regulate"
else
  ac dec 20 100 10meg
  meas ac ripple_gain find vm(VOUT) at=10k
  meas ac gain_100hz find vm(VOUT) at=100
  meas ac gain_100khz find vm(VOUT) at=100k
  meas ac gain_1mhz find vm(VOUT) at=1meg
  let psrr_db = -20*log10(ripple_gain)
  let psrr_100hz_db = -20*log10(gain_100hz)
  let psrr_100khz_db = -20*log10(gain_100khz)
  let psrr_1mhz_db = -20*log10(gain_1mhz)
  print psrr_db psrr_100hz_db psrr_100khz_db psrr_1mhz_db
end
.endc
.end
