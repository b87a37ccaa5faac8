* psrr: rejection of input ripple at 10 kHz and 1 mA, at {vdd}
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
  ac dec 20 1k 100k
  meas ac ripple_gain find vm(VOUT) at=10k
  let psrr_db = -20*log10(ripple_gain)
  print psrr_db
end
.endc
.end
