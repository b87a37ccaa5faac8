# Lag node wound down after a load release

After a 1 mA to 10 uA release, a return to 1 mA 30 us later undershot by 263 mV at tt and 287 mV at ss (load_step bench, schematic), against 27 mV and 39 mV for a step from a settled 10 uA.

## Cause

The release leaves the output about 30 mV high, and only the 11 uA of load and string discharge the 10 nF, so FB stays above VREF for about 30 us. The first stage is not saturated by so small an error, so the saturation detector stays quiet, and the linear first-stage current winds the lag node down about 0.3 V below its idle level. On the return the class-AB sink starts far below the level that 1 mA needs and the output falls until the lag capacitor recovers.

## Fix

An always-on nfet_01v8_lvt follower from VBN (W 0.42, L 8) floors the lag node about 0.17 V below idle, where it sources the 0.5 uA that the first stage pulls in this state. At idle it carries 7 nA, which moves the 10 uA output by about 2 mV. The return after 30 us now undershoots 45 mV at tt and 63 mV at ss.

## With the five-unit lag resistor and the lag hold

The floor now matters less. On the extracted core, with its gate moved to VR (the planted fault lag_floor_on_vr), the return 30 us after a release undershoots 59.4 mV at ss against 39.0 mV with the floor, and the worst row figure at ss rises from 45.1 to 59.4 mV, so the faults check cannot catch it against the 80 mV limit. The review case release_returns gives the same undershoot 60, 100 and 200 us after a release as from a settled 10 uA (27.3 mV at tt and 35.6 mV at ss), with the lag node back at its idle level. We keep the follower, since it costs 7 nA and still takes 20 mV off the return at 30 us.
