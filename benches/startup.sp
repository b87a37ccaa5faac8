* startup: the reference into the amplifier's bias diode, from EN edges of 10 ns, 100 us and 1 ms and from VIN ramps of 100 us and 1 ms with EN tied to VIN
.param ripple=0 acsupply=0 code=8
.param edge=10n ramp=1
.include fixture.spice
venable enable 0 pwl(0 0 2u 0 {2u+edge} {vdd})
vloadset loadset 0 dc 0
* No regulator drives VOUT here, so a resistor ties the fixture's output capacitor down.
rvout VOUT 0 1k

* AMPLIFIER INPUTS
* FB sits 20 mV over VREF, well past the pair's offset and short of starving it, so X rests low and no node of
* the amplifier switches during the run. At balance the open loop lets the offset wind X up until the lag ceiling
* trips, and the edge of WAKEB kicks IBIAS for about 10 ns, which the 10% band reads as a late start.
vfeedback feedback 0 0.62
rfeedback feedback FB 10k

* ENABLE EDGES
* The bench wires the probe itself, so the reference current needs no probe in the top netlist.
xpowerdown VIN 0 EN ENO ENB GATE power_down
xreference VIN 0 ENO ENB IBIAS beta_ref
vprobe IBIASAMP IBIAS dc 0
xamplifier VIN 0 VREF FB GATE IBIASAMP ENO ENB error_amp

* INPUT RAMPS
* EN follows VINRAMP through 1 kOhm, as when it is tied to VIN.
vramp ramp 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
rramp ramp VINRAMP 1
renramp ramp ENRAMP 1k
xpowerdownramp VINRAMP 0 ENRAMP ENORAMP ENBRAMP GATERAMP power_down
xreferenceramp VINRAMP 0 ENORAMP ENBRAMP IBIASRAMP beta_ref
vproberamp IBIASAMPRAMP IBIASRAMP dc 0
xamplifierramp VINRAMP 0 VREF FB GATERAMP IBIASAMPRAMP ENORAMP ENBRAMP error_amp

.control
save v(ENO) v(VIN) i(vprobe) v(VINRAMP) i(vproberamp)

* CASES
* kind 0 is an EN edge timed from ENO crossing mid-supply, kind 1 a VIN ramp timed from VIN reaching 1.5 V.
* Each case idles the other circuit: the ramp stays at 0 V for 1 s, or the EN edge starts after the run.
* The 1 ms edge carries the 30 mV input ripple.
compose kinds values 0 0 0 1 1
compose edges values 10n 100u 1m 1 1
compose ramps values 1 1 1 100u 1m
compose ripples values 0 0 0.03 0 0
compose steps values 20n 200n 1u 200n 1u
* the window of the beta_ref bias row
let bias_low = 0.32u
let bias_high = 0.74u
foreach index 0 1 2 3 4
  let kind = kinds[$index]
  let edge_s = edges[$index]
  let ramp_s = ramps[$index]
  let ripple_v = ripples[$index]
  let step = steps[$index]
  if kind = 0
    let tstop = 2u + edge_s + 20u
  else
    let tstop = 1u + ramp_s + 20u
  end
  alterparam edge = $&edge_s
  alterparam ramp = $&ramp_s
  alterparam ripple = $&ripple_v
  reset
  tran 1n $&tstop 0 $&step

  * Every figure comes from this run's vectors, so no value is left over from an earlier case.
  if kind = 0
    let bias = i(vprobe)
    let started = v(ENO) gt v(VIN)/2
  else
    let bias = i(vproberamp)
    let started = v(VINRAMP) ge 1.5
  end
  let t_reference = vecmin(time + 1*(1 - started))
  let tail = time ge (tstop - 5u)
  let bias_final = mean(bias*tail)/mean(tail)
  let outside = abs(bias/bias_final - 1) gt 0.1
  let t_outside = vecmax(time*outside)

  * A case that never starts, or settles outside the bias window, prints the time from its edge to the end of
  * the run, which is a lower bound on its start time and over 2 us.
  if t_reference > tstop
    let t_reference = tstop - 20u
  end
  let t_start_us = (t_outside - t_reference)*1e6
  if bias_final < bias_low
    let t_start_us = (tstop - t_reference)*1e6
  end
  if bias_final > bias_high
    let t_start_us = (tstop - t_reference)*1e6
  end
  let bias_final_ua = bias_final*1e6
  echo "case $index"
  print bias_final_ua
  if kind = 1
    let vin_settled_v = vecmax(v(VINRAMP)*(time le t_outside))
    print vin_settled_v
    if t_start_us < 0
      let t_start_us = 0
    end
  end
  print t_start_us
end
.endc
.end
