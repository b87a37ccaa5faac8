# Operating points taken at trim code 0

The first loop-gain and class-AB runs regulated at 1.169 V at tt, 3% below the transient benches' 1.207 V.

## Cause

The trim pins were driven by pulse sources that start at 0 V and rise in the first 10 ns. An operating point sees a pulse source at its initial value, so every analysis that starts from .op (loop_gain, psrr and the review's class-AB case) ran at code 0.

## Fix

The fixture drives the trim pins with DC levels, as they are after test. loop_gain and psrr also stop with an error when the operating point is more than 5% from 1.2 V, because the reference's kick start is invisible to an operating point.
