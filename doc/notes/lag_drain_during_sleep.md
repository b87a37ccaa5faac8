# Lag capacitor drained during a short sleep

Regulating at 1 mA at ss, the regulator was put to sleep for a few microseconds and woken again. On the schematic, with the wakeup bench that wakes from a long power-down and again after sleeps of 1, 2, 3, 5 and 10 us, the output took 3.90, 6.82, 9.85, 8.64, 6.45 and 3.55 us to return within 1%. The 2 us sleep came within 0.15 us of the 10 us limit.

## Cause

While EN is low the power-down clamp holds the amplifier output X at VSS, and the lag capacitor drained into it through the lag resistor with a time constant of about 5 us. After a 1 us sleep the lag node sat at 0.55 V and after 2 us at 0.47 V, where regulation at 1 mA holds it near 0.64 V. The output had fallen only 0.2 V, so the input pair starved for well under a microsecond at re-wake and the lag preset had no time to restore the node. The loop then unwound the missing charge with the lag time constant.

## Fix

A transmission gate (xholdn, xholdp) in series with the lag resistor opens while EN is low, so the lag capacitor floats and keeps its charge through a sleep. After a long power-down its leakage takes it down, and the preset restores it at wake as before. The gate adds 4 to 13 kOhm to the 375 kOhm lag resistor.

With the gate (and the lag resistor at five units), the same bench on the schematic gave 3.71, 0.50, 0.81, 1.15, 1.77 and 3.18 us at ss, and the lag node read 0.637 to 0.638 V at every re-wake.
