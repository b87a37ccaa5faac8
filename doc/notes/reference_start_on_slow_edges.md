# Reference stuck off after a slow enable edge

With EN ramped over 200 us at tt, 27 C and 1 mA, the regulator never came up within 300 us. The third design review (C8) also found ramps of 100 and 200 us that never started at ff, -20 C, a 20 us ramp that started 52 us late at ff, 85 C, a 100 us ramp 233 us late at tt, 85 C, and a 1 ms ramp at tt that never started.

## Cause

The start-up relied on the charge that a fast EN edge coupled through a 50 fF MIM onto the injector's gate. The hold device, gated by ENB, drained that node while ENB fell slowly on a slow edge, so the kick was gone before the core had moved, and nothing injected again while the core sat at zero current.

## Fix

A latch with two nodes, inject and running, now holds the start-up state, and the injector (xinject, in series with the EN switch xswitch) pulls pgate down for as long as inject is high.

- EN low sets the latch through xsetp and xsetn, and the clamps hold the core off, so no branch conducts in power-down.
- A rising VIN with the core off sets it too. running sits on a 50 fF MIM to VSS and has no pull-up but the core's PMOS copy, so the holder xholdp turns on as VIN rises past it.
- A copy of ngate (xclearn) pulls inject low and a copy of pgate (xclearp) pulls running high once the core runs. The holders are long (L 4), so the copies win at the flip, after which every latch device sits at zero VDS or zero VGS.

On the extracted beta_ref, loaded by the drawn error_amp with power_down as the EN buffer, the startup bench gave these times from ENO crossing mid-supply (or VIN reaching 1.5 V) to the bias within 10% of final:

| Case | tt | ss | ff |
|---|---|---|---|
| EN edge 10 ns (us) | 0.75 | 0.82 | 0.70 |
| EN edge 100 us (us) | 0.51 | 0.70 | 0.55 |
| EN edge 1 ms with 30 mV ripple (us) | 0.66 | 0.74 | 0.50 |
| VIN ramp 100 us, EN tied to VIN (us) | 0, settled at 0.85 V | 0, settled at 0.93 V | 0, settled at 0.86 V |
| VIN ramp 1 ms, EN tied to VIN (us) | 0, settled at 0.86 V | 0, settled at 0.94 V | 0, settled at 0.86 V |
| final bias (uA) | 0.485 | 0.376 | 0.652 |

With 8 fixed-seed mismatch samples at ss and at ff every case started, the slowest in 0.90 us (ss), and the final bias ran from 0.328 to 0.413 uA at ss and from 0.595 to 0.687 uA at ff.

The cascoded core keeps its mirrors' VDS equal down to about 0.9 V in, so on a ramp the bias is already within 10% when VIN reaches 1.5 V. Once the core runs, the start-up draws 0.004 nA at tt, 0.003 nA at ss and 0.25 nA at ff on the schematic (startup_branch review case), and the power-down current at ff, 85 C and 1.9 V is 15.7 nA with the extracted core.
