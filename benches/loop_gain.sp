* loop_gain: Tian's double injection where the string's tap meets the amplifier input, at {iload}
.param ripple=0 acsupply=0 code=8 iload=1e-5
.include fixture.spice
.include cells/stringtrim_ldo.spice
xdut VIN 0 VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FBSTRING FBAMP stringtrim_core
vinject FBAMP FBSTRING dc 0 ac 1
iinject 0 FBSTRING dc 0 ac 0
venable enable 0 dc {vdd}
vloadset loadset 0 dc {iload}

.control
op
* The reference starts from a kick that an operating point doesn't see, so check that the loop regulates.
let vout_op = v(VOUT)
print vout_op
* An operating point that does not regulate prints no figure, so the row fails.
* T = (Tv*Ti - 1)/(Tv + Ti + 2), from the voltage and the current injection
if abs(vout_op - 1.2) > 0.06
  echo "Error: the operating point does not regulate"
else
  ac dec 40 100 100meg
  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 40 100 100meg
  let voltage_return = -ac1.v(FBSTRING)/ac1.v(FBAMP)
  let current_return = -(1 + ac2.i(vinject))/ac2.i(vinject)
  let loop = (voltage_return*current_return - 1)/(voltage_return + current_return + 2)
  let loop_db = db(loop)
  let loop_phase = 180*cph(loop)/pi
  meas ac f_c when loop_db=0
  meas ac phase_c find loop_phase at=f_c
  meas ac gain_dc_db find loop_db at=100
  let f_c_khz = f_c/1e3
  let pm_deg = 180 + phase_c
  print f_c_khz
  print pm_deg
end
.endc
.end
