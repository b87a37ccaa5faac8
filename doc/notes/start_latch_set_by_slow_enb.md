# Start-up latch held set by a slow ENB

In the first cut of the start-up latch, xsetn pulled running low from ENB. On the schematic at tt, the startup bench's 1 ms EN edge took 1.57 us to start, against 0.31 us for the 10 ns edge, and the bias rang between 0.1 and 4.4 uA for about 1 us while the latch set and cleared several times.

## Cause

On a slow EN edge ENO rises in about 0.2 us, but ENB, the first inverter's output, falls through 0.7 V over several microseconds. xsetn and the ngate clamp xclampn stayed partly on while the core's copies tried to clear the latch, so the latch relaxed back and forth.

## Fix

beta_ref makes its own complement of EN (xdisablen, xdisablep), which falls as fast as ENO rises. xsetn takes it alone, and the ngate clamp is a stack of xclampn on ENB and xclampnlocal on the local complement, which also leaks less when EN is high. The same edge then started in 0.42 us at tt on the schematic, and in 0.50 to 0.74 us at the three corners on the extracted cell.
