# False currents in sub-microampere branches

In the reference's own benches, IBIAS read 0.70 uA and drifted to 0.63 uA over 10 us while every node voltage held still. The operating point gives 0.588 uA.

## Cause

ngspice's default trapezoidal integration rings in branches of a few hundred nA with large junction and gate capacitances, and a current read from a transient then carries that error.

## Fix

Every sign-off and review run uses Gear integration (the spice options of both configurations), and every idle current is taken from a transient.
