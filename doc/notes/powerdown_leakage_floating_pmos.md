# Power-down leakage through the floating PMOS

The power-down current at ff, 85 C and 1.9 V was 71 nA (ipd bench, schematic), where the budget gives the amplifier about 20 nA.

## Cause

In power-down the clamps hold P at VIN and X at VSS, so the floating pfet_01v8_lvt of the class-AB stage sits with 1.9 V across it and its gate at VIN. At L 0.5 this device leaks about 60 nA at ff 85 C.

## Fix

The floating PMOS and its replica moved to L 1, and both were widened four times (W 4 and W 8) so that VBP keeps 0.12 V of headroom for its sink at ss, -20 C and 1.5 V. The power-down current is now 15.8 nA at ff.
