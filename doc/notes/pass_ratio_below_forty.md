# Pass-to-replica ratio below 40

The pass device is 40 units of the replica's size, but the current ratio measured 29 to 43 over corners, VIN and load (pass_fet cell bench, schematic).

## Cause

The replica is diode-connected, so its Vsd equals its Vsg (0.9 to 1.3 V), while the pass device sees only VIN - VOUT (0.3 to 0.7 V). Channel-length modulation at L 0.25 makes the ratio fall at low VIN and at ss.

## Fix

None in this cut. The loop crossover moves with the ratio, and the benches show its effect. The worst case is ss at 1.5 V, where the wake ramp current is about 25% below the 5 mA budget and the wake still settles in 3.9 us. A longer L or a cascoded replica would restore the ratio at the cost of gate capacitance.
