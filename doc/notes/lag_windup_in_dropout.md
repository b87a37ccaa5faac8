# Lag node wound up in dropout

At 1 mA the sag bench lets VIN fall from 1.8 to 1.2 V over 100 us, holds it for 50 us and returns it at 60 mV/us, with the 30 mV input ripple on. The output then overshot its final level by 75.0 mV at tt, against the 36 mV that the plan allows (sag bench, tt, schematic). The same run gave 14.4 mV at 10 uA and 13.1 mV for a 1 ms input ramp with EN tied to VIN, over the 12 mV of the 1% band.

## Cause

- In dropout the pass device runs out of headroom, the gate is pulled to about 0.05 V, and FB sits only 40 to 60 mV under VREF. Neither input device starves, so WAKE stays low and the lag preset never acts.
- The first stage pushes about 1 uA into X meanwhile, and the lag node climbs from its 1 mA level of 0.578 V to 1.10 V.
- On the return X has to fall back through R_lag before the sink lets go of the gate, so the output rises past 1.2 V until the lag capacitor has been pulled down.
- A slow power-on with EN tied to VIN tracks VIN in dropout for most of the ramp, so the lag node winds up in the same way.

## Fix

WAKE is now also raised when X asks the sink for three to seven times its full-load current, which it does in regulation only during a large load step, where WAKE may rise anyway. A copy of the sink on X (xceilsense, W 0.42, L 2) is set against a 1 uA reference from two bias units, and once the copy carries more, a pull-up overrides the detector stack. The trip point lies 55 mV over the 1 mA level of X at ss, 88 mV at tt and 127 mV at ff (a DC sweep of the copy against the sink at each corner, with the bias current taken as 0.36 uA at ss, 0.5 uA at tt and 0.68 uA at ff). In a dropout the preset then holds the lag node at its 1 mA level, so this works as the ceiling. We chose the trip over a follower on the lag node: a follower that takes the first stage's 1 uA within 50 mV of the 1 mA level still draws a fifth of that at the level itself, and that current would become an input offset of about 20 mV.

The preset level itself is the subject of the note on the preset level under mismatch. Its switch must keep its drive at 1.2 V in. With an nfet_01v8 switch between the copy and the lag node, the gate had about 0.6 V of drive in the dropout, the lag node wound up past the copy, and the return at 1 mA overshot 64.0 mV at tt and 66.7 mV at ss (sag bench, schematic). An nfet_01v8_lvt switch of the same size holds it.

| Case (sag bench, schematic) | Before, tt | After, tt | After, ss | After, ff |
|---|---|---|---|---|
| Return at 1 mA (mV) | 75.0 | 0.67 | 13.2 | 0.63 |
| Return at 10 uA (mV) | 14.4 | 8.29 | 22.6 | 17.3 |
| Power-on, 1 ms ramp, 1 mA (mV) | 13.1 | 0.017 | 0.021 | 0.015 |

With the lag node held, the output comes back from below after a return and at tt and ff barely passes its final level at 1 mA. At 10 uA the held level is the 1 mA level, about 90 mV over the light-load level, so the return overshoots a little while the lag node winds down.
