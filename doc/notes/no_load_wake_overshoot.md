# No-load wake overshoot on the extracted core

With the cascoded first stage, the lag ceiling and the new reference merged and error_amp redrawn, the iq bench printed no figure at tt: the output was still falling by 2.5 mV across its window at 250 to 300 us (`signoff run signoff/stringtrim_ldo.toml`, extracted core). The wake at no load overshoots to 1.244 V at 2.8 us, 34 mV over its final 1.2105 V, and only the string's 1 uA bleeds the 10 nF, at about 0.1 mV/us (the iq deck of that run with its waveforms written out).

## Cause

- The same wake peaks at 1.2296 V on the schematic of the merged design, 1.2267 V on the schematic with only the new reference, and 1.224 V on the extracted core of the previous release. With error_amp drawn and beta_ref as its schematic it peaks at 1.2429 V, and with beta_ref drawn and error_amp as its schematic at 1.2321 V, so the drawn amplifier sets the difference.
- On the extracted core X leaves the rail at about the same output level as on the schematic (1.10 V), but GATE is still at 0.62 V when the output crosses 1.2 V, against 0.83 V on the schematic. The sink lets go about 0.2 us later and the output runs on at 0.8 V/us in that time.
- The divider is not the cause. FB tracks the output within 0.2% of its DC ratio all through the ramp (0.5004 to 0.5011 against 0.499), unlike the case of the design note on divider compensation.
- X carries 41 fF of wiring (12.7 fF to VSS, 5.4 fF to P, 4.9 fF to ENB) beside the sink's 42 fF of gate, so the first stage's 2 uA slews X at about 3 V/us once the pair has switched. Copies of the extracted iq deck at tt, each with one group of error_amp's wiring capacitors taken out, put the peak at 1.2319 V with all of them out, 1.2343 V with only those on X out, 1.2368 V with those on TAIL, INP and INN out, and 1.239 to 1.243 V for each other group.
- At 10 uA the same late release gives the wake_light review case 38.0 mV of overshoot at tt, a peak of 1.2436 V, and 25.2 us to settle within 1% (17.2 mV and 6.26 us in the previous release). The output then stands over the 1.236 V of the output rows for some microseconds after a light-load wake, the failing case of review finding R4.

## Fix

- The iq bench reads its window 500 to 600 us after the edge, where the output has settled (1.2058 V in both halves). Iq is 13.05 uA at tt. The guard that prints no figure for an unsettled window stays.
- The overshoot itself is not fixed in this release. It stays in signoff/pending as wake_light_overshoot, with 1.2436 V at 10 uA and 1.244 V at no load (tt, extracted) as its figures. The remedy is less wiring on X, which the next redraw of error_amp should aim at (the X column beside the sink, the X track shortest in its channels).

## Later

Reading the lag node and WAKE through the same wake showed that most of the overshoot built up after the release, while the preset held the lag node at its 1 mA level, and not in the sink's late release. The design note on the light-load wake gives that cause and its fix.
