.subckt stringtrim_ldo VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
* The core brings the feedback net out twice so the loop-gain bench can open it. Here both ends are one net.
xcore VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB FB stringtrim_core
.ends stringtrim_ldo

* The wiring between blocks is drawn, so its capacitance comes from the extracted macro, not from here.
.subckt stringtrim_core VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FBSTRING FBAMP
xpowerdown VIN VSS EN ENO ENB GATE power_down
xreference VIN VSS ENO ENB IBIAS beta_ref
xamplifier VIN VSS VREF FBAMP GATE IBIAS ENO ENB error_amp
xpass VIN GATE VOUT pass_fet
xstring VOUT VSS FBSTRING TRIM0 TRIM1 TRIM2 TRIM3 VIN trim_string
.ends stringtrim_core
