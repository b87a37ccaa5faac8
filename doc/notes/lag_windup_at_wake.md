# Lag capacitor charged from zero at wake

The first wake of the loop at 1 mA (wakeup bench, tt, schematic, with ideal bias and a stand-in pass device) took 10.8 us to settle within 1%. The output reached 1.1 V in about 1 us and then crept up for 8 us more.

## Cause

The lag node starts at 0 V after power-down, because the power-down clamp holds the amplifier output at VSS and the lag capacitor discharges through the lag resistor. At wake the first stage is saturated and charges the 16 pF only through the lag resistor, so the integrator state ends the ramp far below its operating level. The proportional path then holds the output low while the capacitor charges at the first stage's full current, with the lag time constant of 4.8 us.

## Fix

A saturation detector in error_amp raises WAKE whenever either input device starves (a stack of two quarter-size mirrors of the first-stage diodes against a 50 nA pull-up). While WAKE is high, a follower from VBN and a diode at the sink density hold the lag node about 40 mV over its idle level. The lag capacitor is then near the operating level when the output arrives, and the loop settles in 2.1 us at tt, 3.9 us at ss and 2.6 us at ff (wakeup bench, schematic).
