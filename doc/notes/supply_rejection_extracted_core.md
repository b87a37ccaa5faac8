# Supply rejection of the extracted core above 100 kHz

With the cascoded first stage drawn (input pair in its own well at TAIL), the psrr bench on the extracted core kept the schematic's rejection up to 10 kHz but lost 4 dB at 100 kHz and 7 to 11 dB at 1 MHz. The 36 dB row at 10 kHz is not at risk. All figures are at 1.5 V in and 1 mA, from `signoff sim signoff/stringtrim_ldo.toml psrr --corner tt,ss,ff`, with `--schematic` for the schematic column and on the extracted core (error_amp, beta_ref and trim_string drawn) for the others.

| Rejection (dB) | Schematic tt, ss, ff | Extracted, first drawing | Extracted, IBIAS moved |
|---|---|---|---|
| 100 Hz | 60.7, 58.5, 56.7 | 60.7, 58.4, 56.7 | 60.7, 58.4, 56.7 |
| 10 kHz | 54.8, 48.9, 54.2 | 56.0, 50.3, 54.7 | 55.8, 49.9, 54.6 |
| 100 kHz | 42.6, 42.8, 42.5 | 38.2, 40.4, 38.6 | 38.7, 41.4, 39.0 |
| 1 MHz | 35.1, 44.5, 33.0 | 27.9, 33.8, 26.4 | 28.4, 34.7, 26.8 |

## Cause

We took the extracted deck at tt and put back the schematic of one block at a time, then dropped the parasitic capacitance of one net at a time inside the extracted error_amp.

- The drawn trim_string costs the most: with its schematic back, 1 MHz rose from 28.4 to 32.7 dB and 100 kHz from 38.7 to 41.8 dB. Its tap switches and inverters sit in wells at VIN beside FB, as the note on the first stage's supply rejection found for its schematic.
- The drawn error_amp cost 1.8 dB at 1 MHz (27.9 against 29.7 dB with its schematic back), all of it wiring capacitance. The largest single term was 2.2 fF from INN to IBIAS, whose columns and tracks stood two apart. IBIAS is a PMOS gate bias, so it carries the input ripple, and FB sees it through about 290 kOhm. Dropping that capacitor alone gave back 0.65 dB at 1 MHz.
- The drawn beta_ref costs 0.4 dB.

## Fix

In layout/error_amp.py the IBIAS column now stands beside PMIR, with INP between it and INN. INN to IBIAS fell from 2.2 to 0.5 fF, and the extracted rejection at 1 MHz rose by 0.4 to 0.9 dB (table, last column). What remains above 100 kHz is mostly the drawn string's, which its own layout has to mend.
