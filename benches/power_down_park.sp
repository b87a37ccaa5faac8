* power_down_park: time from EN falling to GATE within 50 mV of VIN, the regulator regulating 1 mA before the edge
.param ripple=0 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 stringtrim_ldo
* Wake at 1 us, settle at 1 mA, then a 10 ns EN fall at 30 us.
venable enable 0 pwl(0 0 1u 0 1.01u {vdd} 30u {vdd} 30.01u 0)
vloadset loadset 0 dc 1m

.control
set num_threads=1
save v(EN) v(VIN) v(VOUT) v(xdut.xcore.GATE)
tran 2n 33u

meas tran vout_before avg v(VOUT) from=26u to=30u
meas tran gate_before avg v(xdut.xcore.GATE) from=26u to=30u
meas tran vin_before avg v(VIN) from=26u to=30u
let en_half = vin_before/2
meas tran t_edge when v(EN)=$&en_half fall=1 from=29u

* The gate counts as parked from its last entry into the 50 mV band.
let gap = v(VIN) - v(xdut.xcore.GATE)
meas tran t_parked when gap=0.05 fall=last from=$&t_edge
let park_us = (t_parked - t_edge)*1e6
print park_us
meas tran gate_end find v(xdut.xcore.GATE) at=33u
meas tran vin_end find v(VIN) at=33u
.endc
.end
