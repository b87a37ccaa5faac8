# Wake sink short of its budget at ss

The error_amp row wake_sink (signoff/error_amp.toml, bench error_amp_sink, FB at 0 V and VOUT held at 0 V) gave 181 uA at tt, 145 uA at ff and 119 uA at ss, against the 125 uA that the wake budget takes. The review case fb_sweep had run only at tt and ff, so ss had not been read before. The extracted cell gave the same figures as the schematic.

## Cause

At ss, -20 C and 1.5 V in, the replica needs almost all of its Vsg for 120 uA, so the sink stack pulls GATE down to 0.13 V. The limiting cascode xlimit (W 2, gated by VBN) then sits in triode with 0.13 V across the stack, and the stack's current at that voltage, not the cascode's saturation current, sets the sink.

## Fix

xlimit goes to W 3. The extracted cell then sinks 139.6 uA at ss, 253 uA at tt and 210 uA at ff, and GATE sits at 0.10 V at ss. The faster ramp at tt peaks 1.4% above the settled output for a moment, but every wake settles sooner: on the schematic the worst wake of the wakeup bench fell from 3.71 to 3.08 us at ss, from 3.18 to 1.45 us at tt and from 2.55 to 1.69 us at ff, and the loop gain did not move (63.5 degrees worst, at ff and 10 uA).
