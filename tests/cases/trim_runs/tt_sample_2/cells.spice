* The cells of bench trim
* error_amp, extracted by Magic
.subckt error_amp VIN VSS INP INN GATE IBIAS EN ENB
.ends
* beta_ref, extracted by Magic
.subckt beta_ref VIN VSS EN ENB IBIAS
.ends
* trim_string, extracted by Magic
.subckt trim_string VOUT VSS FB TRIM0 TRIM1 TRIM2 TRIM3 VIN
.ends
* pass_fet, extracted by Magic
.subckt pass_fet VIN GATE VOUT
.ends
* power_down, extracted by Magic
.subckt power_down VIN VSS EN ENO ENB GATE
.ends
