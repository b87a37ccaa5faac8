.subckt stringtrim_ldo VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
* The core brings the feedback net out twice so the loop-gain bench can open it. Here both ends are one net.
xcore VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB FB stringtrim_core
.ends stringtrim_ldo

.subckt stringtrim_core VIN VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FBSTRING FBAMP
xpowerdown VIN VSS EN ENO ENB GATE power_down
xreference VIN VSS ENO ENB IBIAS beta_ref
xamplifier VIN VSS VREF FBAMP GATE IBIAS ENO ENB error_amp
xpass VIN GATE VOUT pass_fet
xstring VOUT VSS FBSTRING TRIM0 TRIM1 TRIM2 TRIM3 VIN trim_string

* ESTIMATED WIRE LOADS
* 0.1 fF/um of metal 2 over the lengths of a 250 by 200 um core
cwiregate GATE VSS 30f
cwirefbstring FBSTRING VSS 5f
cwirefbamp FBAMP VSS 10f
cwirebias IBIAS VSS 20f
cwireeno ENO VSS 30f
cwireenb ENB VSS 30f
cwirevref VREF VSS 10f
.ends stringtrim_core
