* startup_sag: the reference and its amplifier load through input sags to 1.2 V, 0.5 V and 0 V with EN high, returning at 60 mV/us
.param ripple=0 acsupply=0 code=8
.param bottom=1.2
.include ../benches/fixture.spice
venable enable 0 dc 0
vloadset loadset 0 dc 0
rvout VOUT 0 1k

* SAGGING INPUT
* VIN falls at 60 mV/us from 1.8 V, holds 50 us at the bottom and returns at 60 mV/us. EN is held at 1.8 V.
vsag sag 0 pwl(0 1.8 20u 1.8 {20u+(1.8-bottom)/60k} {bottom} {70u+(1.8-bottom)/60k} {bottom} {70u+(1.8-bottom)/30k} 1.8)
rsag sag VINSAG 1
venablesag enablesag 0 dc 1.8
renablesag enablesag ENSAG 1k
xpowerdown VINSAG 0 ENSAG ENO ENB GATE power_down
xreference VINSAG 0 ENO ENB IBIAS beta_ref
vprobe IBIASAMP IBIAS dc 0
xamplifier VINSAG 0 VREF VREF GATE IBIASAMP ENO ENB error_amp

.control
save v(VINSAG) i(vprobe)
compose floors values 1.2 0.5 0
foreach index 0 1 2
  let floor_v = floors[$index]
  let t_return = 70u + 2*(1.8 - floor_v)/60k
  let tstop = t_return + 30u
  alterparam bottom = $&floor_v
  reset
  tran 1n $&tstop 0 100n
  let bias = i(vprobe)
  let before = time ge 15u and time le 20u
  let bias_before_ua = 1e6*mean(bias*before)/mean(before)
  let sag = time ge 20u and time le t_return
  let bias_sag_min_ua = 1e6*vecmin(bias + 1*(1 - sag))
  let tail = time ge (tstop - 5u)
  let bias_final = mean(bias*tail)/mean(tail)
  let bias_final_ua = bias_final*1e6
  * restart from VIN back at 1.5 V on the return, to the bias within 10% of its final value
  let back = (v(VINSAG) ge 1.5) and (time gt 30u)
  let t_back = vecmin(time + 1*(1 - back))
  let outside = abs(bias/bias_final - 1) gt 0.1
  let t_outside = vecmax(time*outside)
  let t_restart_us = (t_outside - t_back)*1e6
  let vin_settled_v = vecmax(v(VINSAG)*(time le t_outside)*(time ge t_return - (1.8 - floor_v)/60k))
  if t_restart_us < 0
    let t_restart_us = 0
  end
  echo "sag to $&floor_v V"
  print bias_before_ua bias_sag_min_ua bias_final_ua vin_settled_v t_restart_us
end
.endc
.end
