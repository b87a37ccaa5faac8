# Reference current following the input

The reference's output current moved by 24%/V of VIN at ss, -20 C (19%/V at tt, 15%/V at ff), measured on the schematic into the amplifier's bias diode from 1.5 to 1.9 V in. The plan budgets 5%/V, so that the ripple rejection is set by the loop.

## Cause

The drains of xn2 (at pgate), of xp3 (at ngate) and of the output xnout (at the amplifier's VIN-referred bias diode) moved one for one with VIN while those of their partners did not. Every mirror then copied with an error of its output conductance times the input's change.

## Fix

Each mirror gets a cascode that shares its gate and has a lower threshold and a wider W/L (nfet_01v8_lvt W 4 L 1 on the NMOS side, pfet_01v8_lvt W 8 L 0.5 on the PMOS side), so no extra bias branch is needed. The cascodes hold each mirror's drain a fixed step from its rail, and xncout does the same for the output copy.

- A first cut with W 4 L 1 cascodes on both sides still gave 9.2%/V at ss, -20 C and 7.1%/V at ff, 85 C. The PMOS mirror (W 1 L 4, gm/ID 8.6) had only 0.125 V across it, short of its saturation, and xn2 had 40 mV less than xn1 because of the degeneration.
- xnc2 became four units, which gives xn2 the VDS of xn1, and the PMOS cascodes went to W 8 L 0.5: 4.4%/V at ss and 3.6%/V at ff.
- The mirror went to L 8, which raises its VSG and gives it 0.27 V at ss, -20 C and 1.5 V: 2.1%/V at ss and at ff.

With the degeneration then shortened to 107 kOhm, so that mismatch samples at ss stay inside the bias window, the extracted cell (bias bench of the beta_ref configuration) gives 0.485, 0.376 and 0.652 uA at tt, ss and ff, moving by 2.07, 2.14 and 2.20%/V. The cascodes also keep the core running down to about 0.9 V in, so a sag to 1.2 V lowers the bias by only 2.9 to 3.9% (extracted, startup_sag review case).
