* sag: input sag to 1.2 V and return at 60 mV/us at 1 mA and 10 uA, and a 1 ms input ramp with enable tied to the input
.param ripple=0.03 acsupply=0 code=8
.include fixture.spice
.include cells/stringtrim_ldo.spice
venable enable 0 dc 0
vloadset loadset 0 dc 1m

* SAGGING INPUT
* Down to 1.2 V over 100 us from 20 us, held 50 us, then back to {vdd} at 60 mV/us, with the input ripple on top.
* Enable and code 8 are tied to each regulator's input, so both start regulating from the operating point.
.param return_end={170u + (vdd - 1.2)/60e3}
vsag sagramp 0 pwl(0 {vdd} 20u {vdd} 120u 1.2 170u 1.2 {return_end} {vdd})
vsagripple sag sagramp sin(0 {ripple/2} 10k)
rsagfull sag VINFULL 1
rsaglight sag VINLIGHT 1
renfull sag ENFULL 1k
renlight sag ENLIGHT 1k
rtrimfull sag TRIM3FULL 1k
rtrimlight sag TRIM3LIGHT 1k
* 1 mA on the shared load
xfull VINFULL 0 VOUT VREF ENFULL 0 0 0 TRIM3FULL stringtrim_ldo
* 10 uA
xlight VINLIGHT 0 VOUTLIGHT VREF ENLIGHT 0 0 0 TRIM3LIGHT stringtrim_ldo
coutlight VOUTLIGHT esrlight 10n
resrlight esrlight 0 50m
bloadlight VOUTLIGHT 0 i = 10u*min(1, max(0, v(VOUTLIGHT)/0.05))

* RAMPED INPUT
* From 0 to {vdd} in 1 ms at 1 mA, with enable and code 8 tied to the input.
vramp rampbase 0 pwl(0 0 1m {vdd})
vrampripple ramp rampbase sin(0 {ripple/2} 10k)
rramp ramp VINRAMP 1
renramp ramp ENRAMP 1k
rtrimramp ramp TRIM3RAMP 1k
xramped VINRAMP 0 VOUTRAMP VREF ENRAMP 0 0 0 TRIM3RAMP stringtrim_ldo
coutramp VOUTRAMP esrramp 10n
resrramp esrramp 0 50m
bloadramp VOUTRAMP 0 i = 1m*min(1, max(0, v(VOUTRAMP)/0.05))

.control
save v(VOUT) v(VOUTLIGHT) v(VOUTRAMP)
tran 50n 1.04m

* Each final level is the mean over the last 30 us, long after every event. The defaults fail the row if a
* measure fails, rather than leave a figure from another load.
let final_full = 0
let final_light = 0
let final_ramp = 0
let peak_full = 1
let peak_light = 1
let peak_ramp = 1
meas tran final_full avg v(VOUT) from=1.01m to=1.04m
meas tran final_light avg v(VOUTLIGHT) from=1.01m to=1.04m
meas tran final_ramp avg v(VOUTRAMP) from=1.01m to=1.04m
meas tran peak_full max v(VOUT) from=120u to=1.04m
meas tran peak_light max v(VOUTLIGHT) from=120u to=1.04m
meas tran peak_ramp max v(VOUTRAMP) from=0 to=1.04m

echo "1 mA"
let overshoot_mv = (peak_full - final_full)*1e3
print overshoot_mv
echo "10 uA"
let overshoot_mv = (peak_light - final_light)*1e3
print overshoot_mv
let poweron_overshoot_mv = (peak_ramp - final_ramp)*1e3
print poweron_overshoot_mv
.endc
.end
