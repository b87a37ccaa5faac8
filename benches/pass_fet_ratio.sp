* pass_fet_ratio: pass-to-replica current ratio at 1 mA of pass current, VOUT held at 1.2 V and the replica fed by a current sink
xpass VIN GATE VOUT pass_fet
vsupply VIN 0 dc {vdd}
vhold VOUT 0 dc 1.2

* CLASS-AB SINK
* The amplifier's sink pulls the replica's diode. Its current is swept until the pass device carries 1 mA.
isink GATE 0 dc 25u

.control
set num_threads=1
save i(vhold)
dc isink 2u 200u 0.05u
let pass_ma = 1e3*i(vhold)
meas dc sink_a when pass_ma=1
let sink_ua = 1e6*sink_a
let ratio = 1e-3/sink_a
print sink_ua
print ratio
.endc
.end
