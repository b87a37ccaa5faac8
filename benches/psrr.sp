* psrr: rejection of input ripple at 10 kHz and 1 mA, at {vdd}
.param ripple=0 acsupply=1 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 dc {vdd}
vloadset loadset 0 dc 1m

.control
op
print v(VOUT)
ac dec 20 1k 100k
meas ac ripple_gain find vm(VOUT) at=10k
let psrr_db = -20*log10(ripple_gain)
print psrr_db
.endc
.end
