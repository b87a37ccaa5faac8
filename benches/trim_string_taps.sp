* taps: feedback ratio at each trim code with VOUT held at 1.2 V and FB loaded by the amplifier's input
.param ripple=0 acsupply=0 code=0
.include fixture.spice
xpowerdown VIN 0 EN ENO ENB GATE power_down
xreference VIN 0 ENO ENB IBIAS beta_ref
xamplifier VIN 0 VREF FB GATE IBIAS ENO ENB error_amp
xpass VIN GATE VOUT pass_fet
xstring VOUT 0 FB TRIM0 TRIM1 TRIM2 TRIM3 VIN trim_string
venable enable 0 dc {vdd}
vloadset loadset 0 dc 0
vhold hold 0 dc 1.2
rhold hold VOUT 1

.control
save v(VOUT) v(FB) v(GATE) v(IBIAS)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  op
  let ratio = v(FB)/v(VOUT)
  let error_pct = 100*(0.5/ratio - 1)
  let tap_error_pct = abs(error_pct - (-3.0 + 0.4*$code))
  echo "code $code"
  print v(VOUT) v(GATE) error_pct
  print tap_error_pct
end
.endc
.end
