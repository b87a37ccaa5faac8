* startup_long_ramp: the reference and its amplifier load on a 10 ms VIN ramp with EN tied to VIN
.param ripple=0 acsupply=0 code=8
.include ../benches/fixture.spice
venable enable 0 dc 0
vloadset loadset 0 dc 0
rvout VOUT 0 1k

* INPUT RAMP
* EN follows VINRAMP through 1 kOhm, as when it is tied to VIN.
vramp ramp 0 pwl(0 0 1u 0 10.001m {vdd})
rramp ramp VINRAMP 1
renramp ramp ENRAMP 1k
xpowerdown VINRAMP 0 ENRAMP ENO ENB GATE power_down
xreference VINRAMP 0 ENO ENB IBIAS beta_ref
vprobe IBIASAMP IBIAS dc 0
xamplifier VINRAMP 0 VREF VREF GATE IBIASAMP ENO ENB error_amp

.control
save v(VINRAMP) i(vprobe)
tran 1n 10.1m 0 5u
let bias = i(vprobe)
let tail = time ge 10.05m
let bias_final = mean(bias*tail)/mean(tail)
let bias_final_ua = bias_final*1e6
let t_reference = vecmin(time + 1*(1 - (v(VINRAMP) ge 1.5)))
let outside = abs(bias/bias_final - 1) gt 0.1
let t_outside = vecmax(time*outside)
let vin_settled_v = vecmax(v(VINRAMP)*(time le t_outside))
let t_start_us = (t_outside - t_reference)*1e6
if bias_final < 0.32u
  let t_start_us = (10.1m - t_reference)*1e6
end
if bias_final > 0.74u
  let t_start_us = (10.1m - t_reference)*1e6
end
if t_start_us < 0
  let t_start_us = 0
end
print bias_final_ua vin_settled_v t_start_us
.endc
.end
