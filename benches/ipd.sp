* ipd: input current with enable low, from a transient
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
venable enable 0 dc 0
vloadset loadset 0 dc 0

.control
save i(vsupply) v(VOUT)
tran 100n 200u
meas tran supply_current avg i(vsupply) from=150u to=200u
meas tran vout_end avg v(VOUT) from=150u to=200u
let ipd_na = -supply_current*1e9
print ipd_na
.endc
.end
